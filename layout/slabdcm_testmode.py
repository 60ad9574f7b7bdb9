#!/usr/bin/env python3
import sys

from units import command, nfet, pfet, spines, stack, unit_row

# TEST-MODE PARAMETERS
TU = (4, 8)
NU = (2, 8)
SWITCH = (0.42, 1)
ACCESS = (2, 0.5)
PULLDOWN = (0.42, 15, 8)     # eight in series on one diffusion
FOLLOWER = (5, 1)            # the followers' finger: xf1 has four, xf2 and xf3 two each
ROW_GAP = 2.0

# PULL-DOWN ROWS
OPEN_ORDER, OBS_ORDER = "o", "b"
OPEN_UNITS = {"o": {"source": "VSS", "drain": "TM_OPEN", "well": "VSS"}}  # xpdo1-8, gates on VDD
OBS_UNITS = {"b": {"source": "VSS", "drain": "TM_OBS", "well": "VSS"}}    # xpdb1-8
OPEN_TRACKS = ["TM_OPEN", "VSS"]
OBS_TRACKS = ["TM_OBS", "VSS"]

# SWITCH AND ACCESS ROWS
SWITCH_ORDER = "cpr"
SWITCH_UNITS = {
    "c": {"source": "VCQ", "drain": "VC", "well": "VSS"},                      # xs1
    "p": {"source": "VDD", "drain": "VBPC", "well": "VSS"},                    # xs2
    "r": {"source": "VBN", "drain": "VBR", "gate": "TM_OBS", "well": "VSS"},   # xrs
}
SWITCH_TRACKS = ["VSS", "VC", "VCQ", "VBPC", "VDD", "VBR", "VBN"]
SWITCH_GATES = ["TM_OPEN", "TM_OBS"]
ACCESS_ORDER = "12"
ACCESS_UNITS = {
    "1": {"source": "ATP1", "drain": "F1", "well": "VSS"},   # xa1
    "2": {"source": "ATP2", "drain": "F2", "well": "VSS"},   # xa2
}
ACCESS_TRACKS = ["VSS", "F1", "ATP1", "ATP2", "F2"]

# BIAS ROWS
NU_ORDER = "-1221-"
NU_UNITS = {
    "1": {"source": "VSS", "drain": "VBN", "well": "VSS"},   # xn1a, xn1b, the diode
    "2": {"source": "VSS", "drain": "VBT", "well": "VSS"},   # xn2a, xn2b
}
NU_TRACKS = ["VSS", "VBN", "VBT"]

# The TU of the two followers share one centroid with the VBT diode p between them. Read backwards, the island
# is itself with 1 and 2 exchanged, so the F1 and F2 units have like neighbours.
TU_ORDER = "-122p112- r"
TU_UNITS = {
    "p": {"source": "TM_OBS", "drain": "VBT", "well": "TM_OBS"},              # xp, the diode
    "1": {"source": "TM_OBS", "drain": "F1", "well": "TM_OBS"},               # xi1a-c
    "2": {"source": "TM_OBS", "drain": "F2", "well": "TM_OBS"},               # xi2a-c
    "r": {"source": "VDD", "drain": "VBR", "gate": "VBP", "well": "VDD"},     # xr
}
TU_TRACKS = ["TM_OBS", "F1", "VBT", "F2", "TM_OBS", "VDD", "VBR"]
TU_GATES = ["VBT", "VBP"]
TU_CENTROIDS = {("F1", "VBT"): 0.005, ("F2", "VBT"): 0.005}   # um, by drain net

# FOLLOWER ROWS
VC_ORDER = "-f-"
VC_UNITS = {"f": {"source": "F1", "drain": "VSS", "well": "F1"}}   # xf1
VC_TRACKS = ["VSS", "F1"]
# xf2 and xf3 stand side by side in one well between two dummies, mirrored about the row's middle. The OUTP
# and OUTN gate tracks lie between two F2 tracks, so each has F2 on one side and the other output on the other.
OUT_ORDER = "-23-"
OUT_UNITS = {
    "2": {"source": "F2", "drain": "VSS", "well": "F2"},                  # xf2
    "3": {"source": "F2", "drain": "VSS", "gate": "OUTN", "well": "F2"},  # xf3
}
OUT_TRACKS = ["F2", "VSS"]
OUT_GATES = ["OUTP", "OUTN", "F2"]
OUT_SYMMETRY = 0.005         # um, the two halves' centres about the row's middle

# unit letter: instance count in the schematic
COUNTS = {
    "switch": {"c": 1, "p": 1, "r": 1},
    "access": {"1": 1, "2": 1},
    "nu": {"1": 2, "2": 2},
    "tu": {"p": 1, "1": 3, "2": 3, "r": 1},
    "out": {"2": 1, "3": 1},
}

# SPINES
# Ports first, in the schematic's order, with OUTP and OUTN in the middle of an empty place on each side
SPINE_ORDER = ["VDD", "VSS", "TM_OPEN", "TM_OBS", "VC", "VCQ", "VBPC", "VBP", None, "OUTP", "OUTN", None, "ATP1",
               "ATP2", "VBR", "VBN", "VBT", "F1", "F2"]
MATCHED_SPINES = [("OUTP", "OUTN"), ("ATP1", "ATP2"), ("F1", "F2")]


def _counted(kind, order):
    counts = {letter: order.count(letter) for letter in COUNTS[kind]}
    if counts != COUNTS[kind]:
        raise ValueError(f"the {kind} order holds {counts}, not {COUNTS[kind]}")


def _centre(made, letters, units, terminal, net):
    xs = [x for x, letter in zip(made.centres, letters) if letter in units and units[letter].get(terminal) == net]
    if not xs:
        raise ValueError(f"no unit has its {terminal} on {net}")
    return sum(xs) / len(xs)


def _neighbours(letters, units, terminal, net):
    """The nets of each unit's two neighbours in a row, "-" for a dummy and "|" for the row's end, for the units
    with terminal on net."""
    kinds = ["|"] + [units[letter].get(terminal, "") if letter in units else "-" for letter in letters] + ["|"]
    return sorted(tuple(sorted((kinds[index - 1], kinds[index + 1]))) for index, kind in enumerate(kinds) if kind == net)


def check(rows, units):
    """The TU row's centroids by drain net, and the two output followers' symmetry by gate net."""
    made, letters = rows["tu"]
    for (net, reference), limit in TU_CENTROIDS.items():
        distance = abs(_centre(made, letters, units["tu"], "drain", net) - _centre(made, letters, units["tu"], "drain", reference)) / 1000
        if distance > limit:
            raise ValueError(f"the centroid of the {net} units is {distance:.3f} um from the {reference} unit's, more than {limit} um")
    swap = {"F1": "F2", "F2": "F1"}
    mirrored = sorted(tuple(sorted(swap.get(one, one) for one in pair)) for pair in _neighbours(letters, units["tu"], "drain", "F2"))
    if _neighbours(letters, units["tu"], "drain", "F1") != mirrored:
        raise ValueError("the F1 and F2 units of the TU row have unlike neighbours")

    made, letters = rows["out"]
    gated = {letter: {**nets, "gate": nets.get("gate", OUT_GATES[0])} for letter, nets in units["out"].items()}
    first, second = OUT_GATES[:2]
    offset = abs(_centre(made, letters, gated, "gate", first) + _centre(made, letters, gated, "gate", second) - 2 * made.box.center().x) / 1000
    if offset > OUT_SYMMETRY:
        raise ValueError(f"the {first} and {second} followers are not mirrored about the row's middle ({offset:.3f} um off)")
    if _neighbours(letters, gated, "gate", first) != [("-", second)] or _neighbours(letters, gated, "gate", second) != [("-", first)]:
        raise ValueError(f"the {first} and {second} followers must stand side by side between two dummies")
    return offset


def testmode(layout, name):
    """The slabdcm test-mode block: switches, follower bias, ATP followers and pin pull-downs, rows stacked and wired to met3 spines on the right."""
    top = layout.create_cell(name)
    for kind, order in (("switch", SWITCH_ORDER), ("access", ACCESS_ORDER), ("nu", NU_ORDER), ("tu", TU_ORDER), ("out", OUT_ORDER)):
        _counted(kind, order)

    # UNITS
    width, length, series = PULLDOWN
    pulldown = nfet(layout, width, length, series, lvt=False, tracks=len(OPEN_TRACKS), series=True)
    switch = nfet(layout, *SWITCH, lvt=False, tracks=len(SWITCH_TRACKS))
    access = nfet(layout, *ACCESS, lvt=False, tracks=len(ACCESS_TRACKS))
    nu = nfet(layout, *NU, tracks=len(NU_TRACKS))
    tu = pfet(layout, *TU, lvt=True, tracks=len(TU_TRACKS), drain_ends=False)
    xf1 = pfet(layout, *FOLLOWER, 4, lvt=True, tracks=len(VC_TRACKS))
    half = pfet(layout, *FOLLOWER, 2, lvt=True, tracks=len(OUT_TRACKS))

    # ROWS, BOTTOM UP
    specs = [
        ("open", pulldown, OPEN_ORDER, OPEN_UNITS, OPEN_TRACKS, "VDD"),
        ("obs", pulldown, OBS_ORDER, OBS_UNITS, OBS_TRACKS, "VDD"),
        ("switch", switch, SWITCH_ORDER, SWITCH_UNITS, SWITCH_TRACKS, SWITCH_GATES),
        ("access", access, ACCESS_ORDER, ACCESS_UNITS, ACCESS_TRACKS, "TM_OBS"),
        ("nu", nu, NU_ORDER, NU_UNITS, NU_TRACKS, "VBN"),
        ("tu", tu, TU_ORDER, TU_UNITS, TU_TRACKS, TU_GATES),
        ("vc", xf1, VC_ORDER, VC_UNITS, VC_TRACKS, "VC"),
        ("out", half, OUT_ORDER, OUT_UNITS, OUT_TRACKS, OUT_GATES),
    ]
    stacked = stack(top, [unit_row(layout, f"{name}_{spec[0]}", *spec[1:]) for spec in specs], ROW_GAP)
    rows = {spec[0]: stacked[f"{name}_{spec[0]}"] for spec in specs}
    units = {spec[0]: spec[3] for spec in specs}

    # MATCHING
    # A hand edit of an order or a unit table can break these.
    offset = check(rows, units)
    print(f"{name}: the TU of F1 and F2 share the VBT diode's centroid, and the OUTP and OUTN followers are "
          f"mirrored within {offset:.3f} um")

    spines(top, [made for made, _ in rows.values()], SPINE_ORDER, MATCHED_SPINES)
    return top


if __name__ == "__main__":
    sys.exit(command(testmode, "Draw the slabdcm test-mode block."))
