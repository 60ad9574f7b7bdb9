#!/usr/bin/env python3
import sys

from units import command, pfet, spines, stack, unit_row

# GM2 PARAMETERS
HALF = (8, 4, 3)             # finger width and length in um, fingers
TU = (4, 8)
CONTACT_PITCH = 1.0
ROW_GAP = 2.0

# unit letter: instance count in the schematic, a GM2 device counting as two halves
COUNTS = {
    "pair": {"P": 2, "p": 2, "N": 2, "n": 2},
    "tail": {"P": 12, "N": 12},
}

# PAIR ROWS
# Each GM2 device is drawn as two halves of three fingers, one in each row, which LVS merges. The output
# devices have n-well islands of their own at the row ends, each beside its own reference device, and the
# second row is the first mirrored, so the halves of the two sides share one centroid.
PAIR_ORDERS = ["- P pn N -", "- N np P -"]
PAIR_UNITS = {
    "P": {"source": "SP", "drain": "OUTP", "well": "OUTP"},  # xop
    "p": {"source": "SP", "drain": "VSS", "well": "VOCR"},   # xrp
    "N": {"source": "SN", "drain": "OUTN", "well": "OUTN"},  # xon
    "n": {"source": "SN", "drain": "VSS", "well": "VOCR"},   # xrn
}
PAIR_DUMMY_NET = "VDD"    # the dummies at the row ends have islands of their own
PAIR_TIES = "VSS"

# Tracks are listed top first. OUTP and OUTN are mirrored about VOCR, and the second row exchanges them
# with its units, so each output takes the track next to the gate's once.
PAIR_TRACKS = [["VSS", "OUTP", "SP", "VOCR", "SN", "OUTN", "VSS", "VDD"],
               ["VSS", "OUTN", "SN", "VOCR", "SP", "OUTP", "VSS", "VDD"]]

# TAIL ROWS
TAIL_ORDERS = ["-PNNPPNNPPNNP-", "-NPPNNPPNNPPN-"]
TAIL_UNITS = {
    "P": {"source": "VDD", "drain": "SP", "well": "VDD"},    # xtp1-12
    "N": {"source": "VDD", "drain": "SN", "well": "VDD"},    # xtn1-12
}
TAIL_TRACKS = [["VDD", "SP", "VDD", "SN", "VDD"], ["VDD", "SN", "VDD", "SP", "VDD"]]

# MATCHING
# Largest distance in um between the centroids of the units on two nets, over both rows of a kind
CENTROIDS = [
    ("tail", "drain", "SP", "SN", 0.5),
    ("pair", "source", "SP", "SN", 0.5),     # the two half-pairs
    ("pair", "well", "OUTP", "OUTN", 0.5),   # the output devices
]

# SPINES
# SP, OUTP, OUTN and SN are mirrored about a VSS spine, with a VSS spine outside each source.
SPINE_ORDER = ["VDD", "VBP", "VG2", "VOCR", "VSS", "SP", "OUTP", "VSS", "OUTN", "SN", "VSS"]
MATCHED_SPINES = [("OUTP", "OUTN"), ("SP", "SN")]


def _counted(kind, orders):
    counts = {letter: sum(order.count(letter) for order in orders) for letter in COUNTS[kind]}
    if counts != COUNTS[kind]:
        raise ValueError(f"the {kind} orders hold {counts}, not {COUNTS[kind]}")


def centroids(placed, units, role, net, other):
    """Distance in um between the centroids of the units whose role is on net and those on other."""
    def centre(group):
        points = [(x, y) for x, y, letter in placed if letter in units and units[letter][role] == group]
        if not points:
            raise ValueError(f"no unit has its {role} on {group}")
        return [sum(axis) / len(points) for axis in zip(*points)]

    (x, y), (x_other, y_other) = centre(net), centre(other)
    return ((x - x_other) ** 2 + (y - y_other) ** 2) ** 0.5 / 1000


def _neighbours(letters):
    """Every output device stands between a dummy and a reference device of its own half-pair."""
    for index, letter in enumerate(letters):
        unit = PAIR_UNITS.get(letter)
        if not unit or unit["drain"] != unit["well"]:
            continue
        beside = letters[max(0, index - 1):index] + letters[index + 1:index + 2]
        found = sorted(PAIR_UNITS[one]["source"] if one in PAIR_UNITS else "dummy" for one in beside)
        if found != sorted(["dummy", unit["source"]]):
            raise ValueError(f"the output device {letter} in slot {index} stands beside {beside}")


def gm2(layout, name):
    """GM2: its two half-pairs and their tails, rows stacked and wired to met3 spines on the right."""
    top = layout.create_cell(name)
    _counted("pair", PAIR_ORDERS)
    _counted("tail", TAIL_ORDERS)

    # UNITS
    width, length, fingers = HALF
    half = pfet(layout, width, length, fingers, lvt=True, tracks=len(PAIR_TRACKS[0]), contact_pitch=CONTACT_PITCH)
    tail = pfet(layout, *TU, lvt=True, tracks=len(TAIL_TRACKS[0]), drain_ends=False, contact_pitch=CONTACT_PITCH)

    # ROWS, BOTTOM UP
    specs = [(f"{name}_pair{index + 1}", half, order, PAIR_UNITS, tracks, "VG2", PAIR_DUMMY_NET, PAIR_TIES)
             for index, (order, tracks) in enumerate(zip(PAIR_ORDERS, PAIR_TRACKS))]
    specs += [(f"{name}_tail{index + 1}", tail, order, TAIL_UNITS, tracks, "VBP")
              for index, (order, tracks) in enumerate(zip(TAIL_ORDERS, TAIL_TRACKS))]
    rows = stack(top, [unit_row(layout, *spec) for spec in specs], ROW_GAP)

    # MATCHING
    # A hand edit of an order or a unit table can break these.
    units = {"pair": PAIR_UNITS, "tail": TAIL_UNITS}
    for kind, role, net, other, limit in CENTROIDS:
        placed = [(x, made.box.center().y, letter) for cell_name, (made, letters) in rows.items()
                  if cell_name.startswith(f"{name}_{kind}") for x, letter in zip(made.centres, letters)]
        distance = centroids(placed, units[kind], role, net, other)
        if distance > limit:
            raise ValueError(f"the centroids of the {kind} units with their {role} on {net} and on {other} "
                             f"are {distance:.3f} um apart, more than {limit} um")
    for index in range(len(PAIR_ORDERS)):
        _neighbours(rows[f"{name}_pair{index + 1}"][1])

    spines(top, [made for made, _ in rows.values()], SPINE_ORDER, MATCHED_SPINES)
    return top


if __name__ == "__main__":
    sys.exit(command(gm2, "Draw slabdcm's GM2."))
