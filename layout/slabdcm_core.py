#!/usr/bin/env python3
import collections
import sys
from pathlib import Path

from units import command, nfet, pfet, spines, stack, unit_row

# CORE PARAMETERS
PU = (40, 0.21, 10)          # finger width and length in um, fingers
TU = (4, 8)
LU = (15, 20)
SU = (0.42, 20)
PFET, PFET_LVT, NFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"
CONTACT_PITCH = 1.0
ROW_GAP = 2.0

SCHEMATIC = Path(__file__).resolve().parent.parent / "netlist" / "slabdcm_core.spice"

# PAIR ROW
# A and B are the input pair, C and D the control pair, a and b the extractor and f the CM amplifier's
# feedback device. Each PU has an n-well island of its own with a VSS p-tap stripe on each side. Every A has
# a C and a B beside it and every B an A and a D, so the inputs see like neighbours with OUTP and OUTN
# exchanged. The extractor sits in f a b f in the middle. With every island on one pitch, A and B could share
# their centroid only with a and b apart by more than the 1 um that the INP and INN wells may differ, so the
# p-tap stripe at "|" is wider by PAIR_SPACER: it moves one more A than B, and puts A 0.33 um from B and the
# INP wells 0.89 um from the INN wells.
PAIR_ORDER = "- C A B D D B A C A B D C f a b f C D B | A C A B D D B A C -"
PAIR_SPACER = 2.0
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

# Groups of pair units by their nets, and the largest distance in um between the centroids of two groups;
# None is the row's middle
INPUT_WELLS = ({"well": "INP"}, {"well": "INN"})
INPUT_PAIR = ({"well": "INP", "source": "S1"}, {"well": "INN", "source": "S1"})
CONTROL_PAIR = ({"well": "VC", "drain": "OUTP"}, {"well": "VC", "drain": "OUTN"})
OUTPUTS = ({"drain": "OUTP"}, {"drain": "OUTN"})
EXTRACTOR = {"source": "VE", "well": ("INP", "INN")}
FEEDBACK = {"source": "VE", "well": "VC"}
PAIR_CENTROIDS = [
    (*INPUT_WELLS, 1.0),
    (*INPUT_PAIR, 0.5),
    (*CONTROL_PAIR, 0.5),
    (*OUTPUTS, 0.5),
    (FEEDBACK, EXTRACTOR, 0.005),
    (EXTRACTOR, None, 1.5),
    (INPUT_PAIR[0], None, 1.5),
    (INPUT_PAIR[1], None, 1.5),
    (CONTROL_PAIR[0], None, 1.5),
    (CONTROL_PAIR[1], None, 1.5),
]

# Tracks are listed top first. The input and output tracks are mirrored about S1 between two VSS
# shields, so INP and INN (and OUTP and OUTN) have like neighbours.
PAIR_TRACKS = ["VSS", "INP", "OUTN", "S1", "OUTP", "INN", "VSS", "VE", "S2", "VC", "VDD"]

# TAIL ROWS
TAIL_ORDER = "-122112211221-"
TAIL_UNITS = {
    "1": {"source": "VDD", "drain": "S1", "well": "VDD"},    # xgm1 xt1-6
    "2": {"source": "VDD", "drain": "S2", "well": "VDD"},    # xgm1 xu1-6
}
TAIL_TRACKS = ["VDD", "S1", "VDD", "S2", "VDD", "VSS"]
BOOST_ORDER = "-CCCEECCC-"
BOOST_UNITS = {
    "C": {"source": "VDD", "drain": "VC", "well": "VDD"},    # xcma xb1-6
    "E": {"source": "VDD", "drain": "VE", "well": "VDD"},    # xext xt1-2
}
BOOST_TRACKS = ["VDD", "VC", "VDD", "VE", "VDD", "VSS"]
TAIL_TIES = "VSS"         # a p-tap ring around the tail and boost wells, on their bottom track

# LOAD AND GAIN ROWS
# Four rows of six LU in a two-dimensional common centroid. The middle two have OUTP and OUTN exchanged in their
# units and their tracks alike, so each output takes the track next to the gate's in two rows.
LOAD_ORDERS = ["-PNNPPN-", "-NPPNNP-", "-NPPNNP-", "-PNNPPN-"]
LOAD_UNITS = {
    "P": {"source": "VSS", "drain": "OUTP", "well": "VSS"},  # xgm1 xlp1-12
    "N": {"source": "VSS", "drain": "OUTN", "well": "VSS"},  # xgm1 xln1-12
}
LOAD_TRACKS = [["VSS", "OUTP", "VSS", "OUTN", "VSS"], ["VSS", "OUTN", "VSS", "OUTP", "VSS"],
               ["VSS", "OUTN", "VSS", "OUTP", "VSS"], ["VSS", "OUTP", "VSS", "OUTN", "VSS"]]
GAIN_ORDER = "-GGGGGG-"
GAIN_UNITS = {"G": {"source": "VSS", "drain": "VC", "well": "VSS"}}  # xcma xg1-6
GAIN_TRACKS = ["VC", "VSS"]

# SPINES
# INP, OUTN, OUTP and INN are mirrored like their tracks between two VSS shields, and run down together to the
# lowest of them, so each output has the other and an input beside it over its whole length.
SPINE_ORDER = ["VDD", "VBP", "VBPC", "S1", "S2", "VE", "VG1", "VC", "VOCM", "VSS", "INP", "OUTN", "OUTP", "INN", "VSS"]
MATCHED_SPINES = [("INP", "OUTN", "OUTP", "INN")]

# S1 and S2 are nets of xgm1. Labelled with their schematic path, they keep that name in the extracted
# netlist even when LVS fails, so a bench can still probe v(xdut.xgm1.S1) under a layout fault.
SPINE_TEXTS = {"S1": "xgm1/S1", "S2": "xgm1/S2"}


def schematic_devices(path, top):
    """Every device under the subcircuit top, flattened, as (model, w, l, drain, gate, source, body) in um.

    A net inside an instance keeps its own name (S1 of xgm1 is S1), as the rows name it.
    """
    blocks, lines = {}, []
    pending = [Path(path)]
    while pending:
        source = pending.pop()
        for line in source.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0].lower() == ".include":
                pending.append(source.parent / words[1])
            else:
                lines.append(words)
    current = None
    for words in lines:
        if words and words[0].lower() == ".subckt":
            current = blocks[words[1]] = (words[2:], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current and words[0][0].lower() == "x":
            current[1].append(words)
    if top not in blocks:
        raise ValueError(f"{path}: no subcircuit {top}")

    def flatten(name, nets):
        ports, body = blocks[name]
        found = []
        for words in body:
            terminals = [word for word in words[1:] if "=" not in word]
            cell, pins = terminals[-1], [nets.get(net, net) for net in terminals[:-1]]
            if cell in blocks:
                found += flatten(cell, dict(zip(blocks[cell][0], pins)))
            else:
                sizes = dict(word.split("=") for word in words[1:] if "=" in word)
                found.append((cell, float(sizes["w"]), float(sizes["l"]), *pins))
        return found

    return flatten(top, {})


def _matches_schematic(specs):
    """The rows' units, by model, size and the nets on their four terminals, are the schematic's devices."""
    drawn = collections.Counter()
    for name, (model, w, l), order, units, gate in specs:
        for letter in order.replace("|", ""):
            if letter in units:
                nets = units[letter]
                drawn[model, w, l, nets["drain"], gate, nets["source"], nets["well"]] += 1
    wanted = collections.Counter(schematic_devices(SCHEMATIC, "slabdcm_core"))
    if drawn != wanted:
        extra, missing = sorted((drawn - wanted).elements()), sorted((wanted - drawn).elements())
        raise ValueError(f"the rows differ from {SCHEMATIC.name}: drawn but not in it {extra}, in it but not drawn {missing}")


def members(letters, group):
    """Slots of the pair row whose unit's nets match every net of group (a net or a tuple of nets)."""
    def matches(letter):
        nets = PAIR_UNITS.get(letter)
        return nets is not None and all(nets[key] in (value if isinstance(value, tuple) else (value,))
                                        for key, value in group.items())
    return [index for index, letter in enumerate(letters) if matches(letter)]


def centroid_distances(made, letters, checks):
    """Distance in um between the centroids of two groups of pair units, for each check, grouped by their nets."""
    def centre(group):
        if group is None:
            return made.box.center().x
        slots = members(letters, group)
        if not slots:
            raise ValueError(f"no unit of the pair row has the nets {group}")
        return sum(made.centres[index] for index in slots) / len(slots)

    return [(group, other, abs(centre(group) - centre(other)) / 1000, limit) for group, other, limit in checks]


def _neighbours(letters):
    """Every input-pair unit has one VC well and one well of the other input beside it."""
    wells = [PAIR_UNITS[letter]["well"] if letter in PAIR_UNITS else PAIR_DUMMY_NET for letter in letters]
    other = {"INP": "INN", "INN": "INP"}
    for side in INPUT_PAIR:
        for index in members(letters, side):
            beside = sorted(wells[index - 1:index + 2:2])
            if beside != sorted(["VC", other[wells[index]]]):
                raise ValueError(f"the {wells[index]} input unit in slot {index} of the pair row lies between the wells {beside}")


def core(layout, name):
    """The slabdcm core: GM1, the extractor and the CM amplifier, rows stacked and wired to met3 spines on the right."""
    top = layout.create_cell(name)
    pu, tu, lu, su = [(model, round(size[0] * (size[2] if len(size) > 2 else 1), 3), size[1])
                      for model, size in ((PFET, PU), (PFET_LVT, TU), (NFET_LVT, LU), (NFET_LVT, SU))]
    _matches_schematic([("pair", pu, PAIR_ORDER, PAIR_UNITS, "VG1"), ("tail", tu, TAIL_ORDER, TAIL_UNITS, "VBP"),
                        ("boost", tu, BOOST_ORDER, BOOST_UNITS, "VBPC"), ("gain", su, GAIN_ORDER, GAIN_UNITS, "VE")]
                       + [("load", lu, order, LOAD_UNITS, "VOCM") for order in LOAD_ORDERS])

    # UNITS
    width, length, fingers = PU
    pair_unit = pfet(layout, width, length, fingers, tracks=len(PAIR_TRACKS), contact_pitch=CONTACT_PITCH)
    tail = pfet(layout, *TU, lvt=True, tracks=len(TAIL_TRACKS), drain_ends=False, contact_pitch=CONTACT_PITCH)
    load = nfet(layout, *LU, tracks=len(LOAD_TRACKS[0]), contact_pitch=CONTACT_PITCH)
    gain = nfet(layout, *SU, tracks=len(GAIN_TRACKS))

    # ROWS, BOTTOM UP
    specs = [(f"{name}_gain", gain, GAIN_ORDER, GAIN_UNITS, GAIN_TRACKS, "VE")]
    specs += [(f"{name}_load{index + 1}", load, order, LOAD_UNITS, tracks, "VOCM") for index, (order, tracks) in enumerate(zip(LOAD_ORDERS, LOAD_TRACKS))]
    specs += [(f"{name}_pair", pair_unit, PAIR_ORDER, PAIR_UNITS, PAIR_TRACKS, "VG1", PAIR_DUMMY_NET, PAIR_TIES, PAIR_SPACER),
              (f"{name}_boost", tail, BOOST_ORDER, BOOST_UNITS, BOOST_TRACKS, "VBPC", None, TAIL_TIES),
              (f"{name}_tail", tail, TAIL_ORDER, TAIL_UNITS, TAIL_TRACKS, "VBP", None, TAIL_TIES)]
    rows = stack(top, [unit_row(layout, *spec) for spec in specs], ROW_GAP)

    # MATCHING
    # A hand edit of the pair order can break these.
    pair_row, letters = rows[f"{name}_pair"]
    _neighbours(letters)
    for group, other, distance, limit in centroid_distances(pair_row, letters, PAIR_CENTROIDS):
        if distance > limit:
            raise ValueError(f"the centroids of the units on {group} and {other or 'the pair row middle'} are "
                             f"{distance:.3f} um apart, more than {limit} um")

    spines(top, [made for made, _ in rows.values()], SPINE_ORDER, MATCHED_SPINES, SPINE_TEXTS)
    return top


if __name__ == "__main__":
    sys.exit(command(core, "Draw the slabdcm core."))
