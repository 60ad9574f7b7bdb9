#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

from units import nm, nfet, pfet, snap, snapshot, spines, unit_row

# CORE PARAMETERS
PU = (40, 0.21, 10)          # finger width and length in um, fingers
TU = (4, 8)
LU = (15, 20)
SU = (0.42, 20)
CONTACT_PITCH = 1.0
ROW_GAP = 2.0

# unit letter: instance count in the schematic
COUNTS = {
    "pair": {"A": 6, "B": 6, "C": 6, "D": 6, "a": 1, "b": 1, "f": 2},
    "tail": {"1": 6, "2": 6},
    "boost": {"C": 6, "E": 2},
    "load": {"P": 12, "N": 12},
    "gain": {"G": 6},
}

# PAIR ROW
# A and B are the input pair, C and D the control pair, a and b the extractor and f the CM amplifier's
# feedback device. Each PU has an n-well island of its own with a VSS p-tap stripe on each side, and every
# A and B has one VC well and one well of the other input beside it. The extractor sits in f a D b f near
# the middle. On thirty slots the INP wells (A and a) can share their centroid with the INN wells (B and b)
# only off the middle, so A and B stand 1.37 um either side of it to bring both sets onto one point.
PAIR_ORDER = "- C A B D B A C D C D B A f a D b f B A C D B A C C A B D -"
PAIR_UNITS = {
    "A": {"source": "S1", "drain": "OUTN", "well": "INP"},   # xgm1 xa1-6
    "B": {"source": "S1", "drain": "OUTP", "well": "INN"},   # xgm1 xb1-6
    "C": {"source": "S2", "drain": "OUTP", "well": "VC"},    # xgm1 xc1-6
    "D": {"source": "S2", "drain": "OUTN", "well": "VC"},    # xgm1 xd1-6
    "a": {"source": "VE", "drain": "VSS", "well": "INP"},    # xext xa
    "b": {"source": "VE", "drain": "VSS", "well": "INN"},    # xext xb
    "f": {"source": "VE", "drain": "VSS", "well": "VC"},     # xcma xf1, xf2
}
PAIR_DUMMY_NET = "VDD"    # the dummies at the row ends have islands of their own
PAIR_TIES = "VSS"

# Largest distance in um between the centroids of two groups of the pair row; "" is the row's middle
PAIR_CENTROIDS = {
    ("Aa", "Bb"): 1.0,    # INP wells and INN wells
    ("a", "b"): 16.5,     # one unit between them
    ("f", "ab"): 0.005,
    ("ab", ""): 4.2,      # half a unit
    ("A", ""): 1.5,
    ("B", ""): 1.5,
    ("C", ""): 1.5,
    ("D", ""): 1.5,
}

# Tracks are listed top first. The input and output tracks are mirrored about S1 between two VSS
# shields, so INP and INN (and OUTP and OUTN) have like neighbours.
PAIR_TRACKS = ["VSS", "INP", "OUTN", "S1", "OUTP", "INN", "VSS", "VE", "S2", "VC", "VDD"]

# TAIL ROWS
TAIL_ORDER = "-122112211221-"
TAIL_UNITS = {
    "1": {"source": "VDD", "drain": "S1", "well": "VDD"},    # xgm1 xt1-6
    "2": {"source": "VDD", "drain": "S2", "well": "VDD"},    # xgm1 xu1-6
}
TAIL_TRACKS = ["VDD", "S1", "VDD", "S2", "VDD"]
BOOST_ORDER = "-CCCEECCC-"
BOOST_UNITS = {
    "C": {"source": "VDD", "drain": "VC", "well": "VDD"},    # xcma xb1-6
    "E": {"source": "VDD", "drain": "VE", "well": "VDD"},    # xext xt1-2
}
BOOST_TRACKS = ["VDD", "VC", "VDD", "VE", "VDD"]

# LOAD AND GAIN ROWS
LOAD_ORDERS = ["-PNNPPNNP-", "-NPPNNPPN-", "-PNNPPNNP-"]
LOAD_UNITS = {
    "P": {"source": "VSS", "drain": "OUTP", "well": "VSS"},  # xgm1 xlp1-12
    "N": {"source": "VSS", "drain": "OUTN", "well": "VSS"},  # xgm1 xln1-12
}
# OUTP takes the track next to the gate's in load1 and load3, OUTN in load2, whose units are exchanged too
LOAD_TRACKS = [["VSS", "OUTP", "VSS", "OUTN", "VSS"], ["VSS", "OUTN", "VSS", "OUTP", "VSS"], ["VSS", "OUTP", "VSS", "OUTN", "VSS"]]
GAIN_ORDER = "-GGGGGG-"
GAIN_UNITS = {"G": {"source": "VSS", "drain": "VC", "well": "VSS"}}  # xcma xg1-6
GAIN_TRACKS = ["VC", "VSS"]

# SPINES
# INP, OUTN, OUTP and INN are mirrored like their tracks, with an empty place on each side.
SPINE_ORDER = ["VDD", "VBP", "VBPC", "S1", "S2", "VE", "VG1", "VC", "VOCM", None, "INP", "OUTN", "OUTP", "INN", None, "VSS"]
MATCHED_SPINES = [("OUTN", "OUTP"), ("INP", "INN")]

# S1 and S2 are nets of xgm1. Labelled with their schematic path, they keep that name in the extracted
# netlist even when LVS fails, so a bench can still probe v(xdut.xgm1.S1) under a layout fault.
SPINE_TEXTS = {"S1": "xgm1/S1", "S2": "xgm1/S2"}


def _counted(kind, orders):
    counts = {letter: sum(order.count(letter) for order in orders) for letter in COUNTS[kind]}
    if counts != COUNTS[kind]:
        raise ValueError(f"the {kind} orders hold {counts}, not {COUNTS[kind]}")


def centroids(made, letters, pairs):
    """Distance in um between the centroids of each pair of letter groups of a row; "" is the row's middle."""
    def centre(group):
        xs = [x for x, letter in zip(made.centres, letters) if letter in group] if group else [made.box.center().x]
        return sum(xs) / len(xs)

    return {pair: abs(centre(pair[0]) - centre(pair[1])) / 1000 for pair in pairs}


def _neighbours(letters):
    wells = [PAIR_UNITS[letter]["well"] if letter in PAIR_UNITS else PAIR_DUMMY_NET for letter in letters]
    other = {"INP": "INN", "INN": "INP"}
    for index, letter in enumerate(letters):
        if letter in "AB" and sorted(wells[index - 1:index + 2:2]) != sorted(["VC", other[wells[index]]]):
            raise ValueError(f"the {letter} in slot {index} of the pair row lies between the wells {wells[index - 1:index + 2:2]}")


def core(layout, name):
    """The slabdcm core: GM1, the extractor and the CM amplifier, rows stacked and wired to met3 spines on the right."""
    top = layout.create_cell(name)
    _counted("pair", [PAIR_ORDER])
    _counted("tail", [TAIL_ORDER])
    _counted("boost", [BOOST_ORDER])
    _counted("load", LOAD_ORDERS)
    _counted("gain", [GAIN_ORDER])

    # UNITS
    width, length, fingers = PU
    pair_unit = pfet(layout, width, length, fingers, tracks=len(PAIR_TRACKS), contact_pitch=CONTACT_PITCH)
    tail = pfet(layout, *TU, lvt=True, tracks=len(TAIL_TRACKS), drain_ends=False, contact_pitch=CONTACT_PITCH)
    load = nfet(layout, *LU, tracks=len(LOAD_TRACKS[0]), contact_pitch=CONTACT_PITCH)
    gain = nfet(layout, *SU, tracks=len(GAIN_TRACKS))

    # ROWS, BOTTOM UP
    specs = [(f"{name}_gain", gain, GAIN_ORDER, GAIN_UNITS, GAIN_TRACKS, "VE")]
    specs += [(f"{name}_load{index + 1}", load, order, LOAD_UNITS, tracks, "VOCM") for index, (order, tracks) in enumerate(zip(LOAD_ORDERS, LOAD_TRACKS))]
    specs += [(f"{name}_pair", pair_unit, PAIR_ORDER, PAIR_UNITS, PAIR_TRACKS, "VG1", PAIR_DUMMY_NET, PAIR_TIES),
              (f"{name}_boost", tail, BOOST_ORDER, BOOST_UNITS, BOOST_TRACKS, "VBPC"),
              (f"{name}_tail", tail, TAIL_ORDER, TAIL_UNITS, TAIL_TRACKS, "VBP")]
    built = [unit_row(layout, *spec) for spec in specs]
    middle = max(made.box.width() for _, made, _ in built) // 2
    rows, y = {}, 0
    for cell, made, letters in built:
        dx, dy = snap(middle - made.box.center().x), y - made.box.bottom
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        rows[cell.name] = (made.moved(dx, dy), letters)
        y = rows[cell.name][0].box.top + nm(ROW_GAP)

    # MATCHING
    # A hand edit of the pair order can break these.
    pair_row, letters = rows[f"{name}_pair"]
    _neighbours(letters)
    for (group, other), distance in centroids(pair_row, letters, PAIR_CENTROIDS).items():
        if distance > PAIR_CENTROIDS[group, other]:
            raise ValueError(f"the centroids of {group} and {other or 'the pair row'} are {distance:.3f} um apart, "
                             f"more than {PAIR_CENTROIDS[group, other]} um")

    spines(top, [made for made, _ in rows.values()], SPINE_ORDER, MATCHED_SPINES, SPINE_TEXTS)
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the slabdcm core.")
    parser.add_argument("gds", help="GDS to write; its file name without .gds names the top cell")
    parser.add_argument("--png", help="picture of the layout to write")
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    core(layout, gds.stem)
    layout.write(str(gds))
    if args.png:
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        snapshot(gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
