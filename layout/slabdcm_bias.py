#!/usr/bin/env python3
import sys

import klayout.db as db

from units import (MET3, MET4, MET5, MIM_CLEAR, PLATE, VIA3, VIA4, box, command, mim, nfet, nm, pfet, snap,
                   spines, stack, unit_row)

# BIAS PARAMETERS
# Width and length in um, and the fingers of a device of several
NU = (2, 8)
TU = (4, 8)
LU = (15, 20)
SU = (0.42, 20)
PU = (40, 0.21, 10)
STRING = (0.84, 20)          # the unit of the servo's loads, dividers and Q and X stacks
VH_DIODE = (10, 20, 10)      # xh2
GM2_FINGER = (8, 4)          # xr2
PAIR_FINGER = (9.1, 4)       # xsp, xsn
VC_FINGER = (7, 4)           # xsv
TAIL = (0.84, 16)            # xst
SWITCH = (0.42, 2)           # xws, nfet_01v8
INTEGRATOR = (8, 2)          # xix1, xix2
INTEGRATOR_LOAD = (4, 20)    # xix3, xix4
CONTACT_PITCH = 1.0
ROW_GAP = 2.0

# MIRROR ROWS
# The reference and every output of several units share one centroid. Fourteen NU with five on IREF and five
# on WT can share one only on a slot, so a dummy takes the middle slot and IREF and WT stand unevenly about it.
NU_ORDER = "-ICWPWIW-IWIPICW-"
NU_UNITS = {
    "I": {"source": "VSS", "drain": "IREF", "well": "VSS"},   # xn0a-e, the reference
    "P": {"source": "VSS", "drain": "VBP", "well": "VSS"},    # xn1a-b
    "C": {"source": "VSS", "drain": "VBPC", "well": "VSS"},   # xn2a-b
    "W": {"source": "VSS", "drain": "WT", "well": "VSS"},     # xwt, drawn as five NU
}
NU_TRACKS = ["VSS", "IREF", "VBP", "VBPC", "WT"]
VN_ORDER = "-" + "N" * 20 + "-"
VN_UNITS = {"N": {"source": "VSS", "drain": "VN", "well": "VSS"}}  # xvn2-21
VN_TRACKS = ["VSS", "VN", "VSS"]

# The VBP diode V is the reference of the TU row. The single outputs stand next to it, and c, the VBPC diode,
# is a reference of its own.
TU_ORDER = "-QcRQNgGMV1Q2QHRQ-"
TU_UNITS = {
    "V": {"source": "VDD", "drain": "VBP", "well": "VDD"},    # xp1, the reference
    "c": {"source": "VDD", "drain": "VBPC", "gate": "VBPC", "well": "VDD"},  # xp2
    "M": {"source": "VDD", "drain": "VOCM", "well": "VDD"},   # xp3
    "R": {"source": "VDD", "drain": "VOCR", "well": "VDD"},   # xp9, xp10
    "Q": {"source": "VDD", "drain": "VCQ", "well": "VDD"},    # xp4a-e
    "1": {"source": "VDD", "drain": "VR1", "well": "VDD"},    # xp5
    "G": {"source": "VDD", "drain": "VG1", "well": "VDD"},    # xp6
    "2": {"source": "VDD", "drain": "VR2", "well": "VDD"},    # xp7
    "g": {"source": "VDD", "drain": "VG2", "well": "VDD"},    # xp8
    "N": {"source": "VDD", "drain": "VN", "well": "VDD"},     # xvn1
    "H": {"source": "VDD", "drain": "VH", "well": "VDD"},     # xh1
}
TU_TRACKS = ["VDD", "VBP", "VOCM", "VOCR", "VCQ", "VR1", "VG1", "VR2", "VG2", "VN", "VH", "VBPC"]

# Largest distance in um from each output's centroid to the reference's, by drain net. A single unit can only
# stand beside the reference, one TU pitch (8.98 um) a place.
MIRROR_CENTROIDS = {
    "nu": ("IREF", {"VBP": 0.005, "VBPC": 0.005, "WT": 0.005}),
    "tu": ("VBP", {"VCQ": 0.005, "VOCR": 0.005, "VOCM": 9.0, "VR1": 9.0, "VG1": 18.0, "VG2": 27.0, "VR2": 27.0,
                   "VN": 36.0, "VH": 45.0}),
}

# DIODES
LU_ORDER = "-RQMQR-"
LU_UNITS = {
    "M": {"source": "VSS", "drain": "VOCM", "gate": "VOCM", "well": "VSS"},  # xn3
    "R": {"source": "VSS", "drain": "VOCR", "gate": "VOCR", "well": "VSS"},  # xn9, xn10
    "Q": {"source": "VSS", "drain": "VCQ", "gate": "VCQ", "well": "VSS"},    # xn4a-b
}
LU_TRACKS = ["VSS", "VOCM", "VOCR", "VCQ", "VSS"]
VH_ORDER = "H"
VH_UNITS = {"H": {"source": "VSS", "drain": "VH", "well": "VSS"}}  # xh2, ten fingers
VH_TRACKS = ["VSS", "VH"]

# GATE SERVOS
# Each PU replica has a well island of its own between VSS p-tap stripes, as in the core's pair row.
PU_ORDER = "R R"
PU_UNITS = {"R": {"source": "VR1", "drain": "VSS", "well": "VCR"}}  # xr1a, xr1b
PU_TRACKS = ["VSS", "VR1", "VCR"]
GM2_ORDER = "-r-"
GM2_UNITS = {"r": {"source": "VR2", "drain": "VSS", "well": "VOCR"}}  # xr2, one finger of the GM2 unit
GM2_TRACKS = ["VOCR", "VR2", "VSS"]
SENSE_ORDER = "-12t- w"
SENSE_UNITS = {
    "1": {"source": "VSS", "drain": "VG1", "gate": "VR1", "well": "VSS"},  # xn5
    "2": {"source": "VSS", "drain": "VG2", "gate": "VR2", "well": "VSS"},  # xn6
    "t": {"source": "VSS", "drain": "SET", "gate": "VN", "well": "VSS"},   # xts
    "w": {"source": "WT", "drain": "ST", "gate": "SET", "well": "VSS"},    # xws, nfet_01v8
}
SENSE_TRACKS = ["VSS", "VG1", "VG2", "SET", "ST", "WT"]
SENSE_GATES = ["VR1", "VR2", "VN", "SET"]

# CONTROL-WELL SERVO
# Input pair: p and n are the INP and INN fingers, v the VC fingers, and the n fingers are the p fingers
# mirrored about the middle. The gate tracks run VC, INP, INN and a VC shield upwards, so each input lies
# between VC and the other input. Every finger is a device of its own once extracted, and ngspice puts gmin
# on each, so the pair has few wide fingers: ST then carries ten finger sources rather than 48, and PA and PB
# carry four drains each. The v fingers are 20/26 as wide as the others.
PAIR_ORDER = "-vpnvvnpv-"
PAIR_UNITS = {
    "p": {"source": "ST", "drain": "PA", "gate": "INP", "well": "VSS"},  # xsp, 2 fingers
    "n": {"source": "ST", "drain": "PA", "gate": "INN", "well": "VSS"},  # xsn, 2 fingers
    "v": {"source": "ST", "drain": "PB", "gate": "VC", "well": "VSS"},   # xsv, 4 fingers
}
PAIR_TRACKS = ["VSS", "PA", "ST", "PB", "VSS"]
PAIR_GATES = ["VC", "INP", "INN", "VC"]
PAIR_CENTROIDS = {("INP", "INN"): 0.005, ("VC", "INP INN"): 0.005}  # by gate net, um

# The Q and X stacks, six units in series each, mirrored about the tail xst
STACK_ORDER = "qsx"
STACK_UNITS = {
    "q": {"source": "VSS", "drain": "Q", "well": "VSS"},                 # xkq1-6
    "s": {"source": "VSS", "drain": "ST", "gate": "VN", "well": "VSS"},  # xst
    "x": {"source": "X", "drain": "VSS", "well": "VSS"},                 # xkx1-6
}
STACK_TRACKS = ["VSS", "Q", "ST", "X", "VSS"]
INTEGRATOR_ORDER = "-12-"
INTEGRATOR_UNITS = {
    "1": {"source": "VSS", "drain": "EX", "gate": "VH", "well": "VSS"},  # xix1
    "2": {"source": "VSS", "drain": "VCR", "gate": "X", "well": "VSS"},  # xix2
}
INTEGRATOR_TRACKS = ["VSS", "EX", "VCR"]
MIRROR_ORDER = "-34-"
MIRROR_UNITS = {
    "3": {"source": "VDD", "drain": "EX", "well": "VDD"},   # xix3
    "4": {"source": "VDD", "drain": "VCR", "well": "VDD"},  # xix4
}
MIRROR_TRACKS = ["VDD", "EX", "VCR"]

# Loads and dividers: a string is one diffusion of units in series, drain on the left. The PA and PB sides
# are mirror images in every row and change places in the middle row, whose strings (upper case) have their
# ends exchanged.
LOAD_ORDERS = ["ab", "BA", "ab"]
LOAD_UNITS = {
    "a": {"drain": "VDD", "source": "PA", "gate": "PA", "well": "VDD"},  # xla1-3
    "A": {"drain": "PA", "source": "VDD", "gate": "PA", "well": "VDD"},
    "b": {"drain": "PB", "source": "VDD", "gate": "PB", "well": "VDD"},  # xlb1-3
    "B": {"drain": "VDD", "source": "PB", "gate": "PB", "well": "VDD"},
}
LOAD_TRACKS = ["VDD", "PA", "VDD", "PB", "VDD"]
DIVIDER_ORDERS = ["ab", "BA", "cd"]
DIVIDER_UNITS = [
    {"a": {"drain": "VDD", "source": "DQ1", "gate": "PA", "well": "VDD"},   # xdq1
     "b": {"drain": "DX1", "source": "VDD", "gate": "PB", "well": "VDD"}},  # xdx1
    {"B": {"drain": "DX1", "source": "DX2", "gate": "PB", "well": "VDD"},   # xdx2
     "A": {"drain": "DQ2", "source": "DQ1", "gate": "PA", "well": "VDD"}},  # xdq2
    {"c": {"drain": "DQ2", "source": "Q", "gate": "PA", "well": "VDD"},     # xdq3
     "d": {"drain": "X", "source": "DX2", "gate": "PB", "well": "VDD"}},    # xdx3
]
DIVIDER_TRACKS = [["VDD", "DQ1", "VDD", "DX1", "VDD"], ["DQ1", "DQ2", "VDD", "DX2", "DX1"], ["DQ2", "Q", "VDD", "X", "DX2"]]
MIRRORED = [("PA", "PB"), ("Q", "X"), ("DQ1", "DX1"), ("DQ2", "DX2")]

# unit letter: instance count in the schematic
COUNTS = {
    "nu": {"I": 5, "P": 2, "C": 2, "W": 5},
    "vn": {"N": 20},
    "vh": {"H": 1},
    "tu": {"V": 1, "c": 1, "M": 1, "R": 2, "Q": 5, "1": 1, "G": 1, "2": 1, "g": 1, "N": 1, "H": 1},
    "lu": {"M": 1, "R": 2, "Q": 2},
    "pu": {"R": 2},
    "gm2": {"r": 1},
    "sense": {"1": 1, "2": 1, "t": 1, "w": 1},
    "pair": {"p": 2, "n": 2, "v": 4},
    "stack": {"q": 1, "s": 1, "x": 1},
    "integrator": {"1": 1, "2": 1},
    "mirror": {"3": 1, "4": 1},
}

# SPINES
# Ports first, in the schematic's order, then the inner nets with the mirrored pairs about PA and PB
SPINE_ORDER = ["VDD", "VSS", "IREF", "VBP", "VBPC", "VG1", "VG2", "VOCM", "VOCR", "VCQ", "VC", None, "INP", "INN", None, "VC",
               "VR1", "VR2", "VN", "WT", "SET", "ST", "EX", "VH", "VCR", "DX1", "DX2", "X", "PB", "PA", "Q", "DQ2", "DQ1"]
MATCHED_SPINES = [("INP", "INN"), ("PA", "PB"), ("Q", "X"), ("DQ2", "DX2"), ("DQ1", "DX1")]

# CAPACITORS
# C_X is 7 by 7 units of cap_mim_m3_1 with cap_mim_m3_2 stacked over them, VCR on met3 and met5 and X on
# met4 between them, so X is shielded by the integrator's output. C_T is 3 by 3 units, VDD on met3 and SET
# on met4. Each plate is one sheet over its array, reached from below at its bottom edge.
CX = (7, 26.715)             # units a side, unit size in um: 49 units of 713.7 um2 for 187 by 187 um
CT = (3, 23.665)             # 9 units for 71 by 71 um
CAP_GAP = 1.2                # capm to capm
CAP_MARGIN = 6.0             # met3 plate below the array, where the landings are
CAP_SPACE = 10.0             # C_X to C_T
LEVEL_PITCH = 2.0            # the met4 levels between the rows and the caps, one a net


def _counted(kind, orders):
    counts = {letter: sum(order.count(letter) for order in orders) for letter in COUNTS[kind]}
    if counts != COUNTS[kind]:
        raise ValueError(f"the {kind} orders hold {counts}, not {COUNTS[kind]}")


def _units(made, letters, units, devices):
    """(nets, device, x offset of the device's frame) of each unit of a row but the dummies."""
    placed = []
    for x, letter in zip(made.centres, letters):
        if letter != "-":
            device = devices[letter] if isinstance(devices, dict) else devices
            placed.append((units[letter], device, x - device.diffusion.center().x))
    return placed


def _centre(placed, nets, terminal):
    xs = [device.diffusion.center().x + offset for one, device, offset in placed if one[terminal] in nets.split()]
    if not xs:
        raise ValueError(f"no unit has its {terminal} on {nets}")
    return sum(xs) / len(xs)


def _check_mirror(name, made, placed):
    """Every column and gate of a net in MIRRORED has one of its partner at the mirrored place."""
    axis = made.box.center().x
    for first, second in MIRRORED:
        spots = {first: [], second: []}
        for nets, device, offset in placed:
            for x, role in device.columns:
                net = nets["source" if role == "s" else "drain"]
                if net in spots:
                    spots[net].append(offset + x)
            if nets.get("gate") in spots:
                spots[nets["gate"]].append(offset + device.gate.center().x)
        mirrored = sorted(2 * axis - x for x in spots[first])
        if len(mirrored) != len(spots[second]) or any(abs(a - b) > 5 for a, b in zip(mirrored, sorted(spots[second]))):
            raise ValueError(f"the {first} and {second} sides of the {name} row are not mirror images")


def bias(layout, name):
    """The slabdcm bias block: mirror tree, gate servos and control-well servo, rows stacked under C_X and C_T."""
    top = layout.create_cell(name)
    for kind, order in (("nu", NU_ORDER), ("vn", VN_ORDER), ("vh", VH_ORDER), ("tu", TU_ORDER), ("lu", LU_ORDER), ("pu", PU_ORDER),
                        ("gm2", GM2_ORDER), ("sense", SENSE_ORDER), ("pair", PAIR_ORDER), ("stack", STACK_ORDER),
                        ("integrator", INTEGRATOR_ORDER), ("mirror", MIRROR_ORDER)):
        _counted(kind, [order])
    if sorted("".join(LOAD_ORDERS).lower()) != sorted("ababab") or sorted("".join(DIVIDER_ORDERS).lower()) != sorted("ababcd"):
        raise ValueError("the load and divider orders must hold each string once")

    # UNITS
    nu = nfet(layout, *NU, tracks=len(NU_TRACKS))
    vn = nfet(layout, *NU, tracks=len(VN_TRACKS))
    tu = pfet(layout, *TU, lvt=True, tracks=len(TU_TRACKS), drain_ends=False, contact_pitch=CONTACT_PITCH)
    lu = nfet(layout, *LU, tracks=len(LU_TRACKS), contact_pitch=CONTACT_PITCH)
    vh = nfet(layout, *VH_DIODE, tracks=len(VH_TRACKS), contact_pitch=CONTACT_PITCH)
    width, length, fingers = PU
    pu = pfet(layout, width, length, fingers, tracks=len(PU_TRACKS), contact_pitch=CONTACT_PITCH)
    gm2 = pfet(layout, *GM2_FINGER, lvt=True, tracks=len(GM2_TRACKS), drain_ends=False, contact_pitch=CONTACT_PITCH)
    su = nfet(layout, *SU, tracks=len(SENSE_TRACKS))
    switch = nfet(layout, *SWITCH, lvt=False, tracks=len(SENSE_TRACKS))
    finger = nfet(layout, *PAIR_FINGER, tracks=len(PAIR_TRACKS), contact_pitch=CONTACT_PITCH)
    vc_finger = nfet(layout, *VC_FINGER, tracks=len(PAIR_TRACKS), contact_pitch=CONTACT_PITCH)
    pair = {"p": finger, "n": finger, "v": vc_finger, "-": vc_finger}
    diode_stack = nfet(layout, *STRING, 6, tracks=len(STACK_TRACKS), series=True)
    tail = nfet(layout, *TAIL, tracks=len(STACK_TRACKS))
    integrator = nfet(layout, *INTEGRATOR, tracks=len(INTEGRATOR_TRACKS), contact_pitch=CONTACT_PITCH)
    mirror = pfet(layout, *INTEGRATOR_LOAD, lvt=True, tracks=len(MIRROR_TRACKS), drain_ends=False, contact_pitch=CONTACT_PITCH)
    string = pfet(layout, *STRING, 5, lvt=True, tracks=len(LOAD_TRACKS), series=True)
    divider = pfet(layout, *STRING, 7, lvt=True, tracks=len(DIVIDER_TRACKS[0]), series=True)
    sense = {"1": su, "2": su, "t": su, "-": su, "w": switch}

    # ROWS, BOTTOM UP
    specs = [
        ("lu", lu, LU_ORDER, LU_UNITS, LU_TRACKS, []),
        ("vh", vh, VH_ORDER, VH_UNITS, VH_TRACKS, "VH"),
        ("vn", vn, VN_ORDER, VN_UNITS, VN_TRACKS, "VN"),
        ("nu", nu, NU_ORDER, NU_UNITS, NU_TRACKS, "IREF"),
        ("sense", sense, SENSE_ORDER, SENSE_UNITS, SENSE_TRACKS, SENSE_GATES),
        ("integrator", integrator, INTEGRATOR_ORDER, INTEGRATOR_UNITS, INTEGRATOR_TRACKS, ["VH", "X"]),
        ("stack", {"q": diode_stack, "x": diode_stack, "s": tail}, STACK_ORDER, STACK_UNITS, STACK_TRACKS, ["Q", "VN"]),
        ("pair", pair, PAIR_ORDER, PAIR_UNITS, PAIR_TRACKS, PAIR_GATES),
        ("pu", pu, PU_ORDER, PU_UNITS, PU_TRACKS, "VG1", None, "VSS"),
        ("gm2", gm2, GM2_ORDER, GM2_UNITS, GM2_TRACKS, "VG2"),
        ("mirror", mirror, MIRROR_ORDER, MIRROR_UNITS, MIRROR_TRACKS, "EX"),
        ("tu", tu, TU_ORDER, TU_UNITS, TU_TRACKS, "VBP"),
    ]
    specs += [(f"divider{index + 1}", divider, order, units, tracks, ["PA", "PB"])
              for index, (order, units, tracks) in enumerate(zip(DIVIDER_ORDERS, DIVIDER_UNITS, DIVIDER_TRACKS))]
    specs += [(f"load{index + 1}", string, order, LOAD_UNITS, LOAD_TRACKS, []) for index, order in enumerate(LOAD_ORDERS)]
    stacked = stack(top, [unit_row(layout, f"{name}_{spec[0]}", *spec[1:]) for spec in specs], ROW_GAP)
    rows = {}
    for kind, devices, _, units, *_ in specs:
        moved, letters = stacked[f"{name}_{kind}"]
        rows[kind] = (moved, _units(moved, letters, units, devices))

    # MATCHING
    # A hand edit of an order or a unit table can break these.
    for kind, (reference, limits) in MIRROR_CENTROIDS.items():
        placed = rows[kind][1]
        origin = _centre(placed, reference, "drain")
        for net, limit in limits.items():
            distance = abs(_centre(placed, net, "drain") - origin) / 1000
            if distance > limit:
                raise ValueError(f"the centroid of the {net} units is {distance:.3f} um from the {reference} units', more than {limit} um")
    placed = rows["pair"][1]
    for (first, second), limit in PAIR_CENTROIDS.items():
        distance = abs(_centre(placed, first, "gate") - _centre(placed, second, "gate")) / 1000
        if distance > limit:
            raise ValueError(f"the centroids of the {first} and {second} fingers are {distance:.3f} um apart, more than {limit} um")
    drains = [nets["drain"] for nets, _, _ in placed]
    if drains.count("PA") != drains.count("PB"):
        raise ValueError(f"PA has {drains.count('PA')} fingers and PB {drains.count('PB')}, so their gmin currents differ")
    for kind in ["stack"] + [f"divider{index}" for index in (1, 2, 3)] + [f"load{index}" for index in (1, 2, 3)]:
        _check_mirror(kind, *rows[kind])

    drawn = [made for made, _ in rows.values()]
    places = spines(top, drawn, SPINE_ORDER, MATCHED_SPINES)
    capacitors(layout, top, min(made.box.left for made in drawn), max(made.box.top for made in drawn) + nm(1.0), places)
    return top


def _array(layout, top, count, size, stacked, left, bottom):
    """count by count MIM units from (left, bottom), their plates joined into one sheet a layer."""
    unit = mim(layout, size, size, stacked)
    pitch = unit.capm.width() + nm(CAP_GAP)
    top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(left, bottom), db.Vector(pitch, 0), db.Vector(0, pitch), count, count))
    capm = db.Box(left, bottom, left + (count - 1) * pitch + unit.capm.width(), bottom + (count - 1) * pitch + unit.capm.height())
    sheet = capm.enlarged(PLATE, PLATE)
    box(top, MET3, sheet.left, capm.bottom - nm(CAP_MARGIN), sheet.right, sheet.top)
    box(top, MET4, sheet.left, sheet.bottom, sheet.right, sheet.top)
    if stacked:
        box(top, MET5, capm.left, capm.bottom, capm.right, capm.top)
    return capm


def _landing(top, capm, x, up):
    """A met4 island on the met3 plate below capm at x, with via3 down to it and, with up, a via4 to met5."""
    island = db.Box(x - 1100, capm.bottom - nm(CAP_MARGIN) + 200, x + 1100, capm.bottom - MIM_CLEAR - 300)
    box(top, MET4, island.left, island.bottom, island.right, island.top)
    for cut_x in (x - 500, x + 300):
        for cut_y in (island.bottom + 300, island.bottom + 700):
            box(top, VIA3, cut_x, cut_y, cut_x + 200, cut_y + 200)
    if up:
        box(top, VIA4, x - 400, island.top - 1100, x + 400, island.top - 300)
        box(top, MET5, x - 1100, island.top - 1500, x + 1100, capm.bottom + 100)
    return island


def capacitors(layout, top, left, ceiling, places):
    """C_X from the rows' left end and C_T right of it, each plate run on met4 to the top of its net's spine."""
    pitch = nm(LEVEL_PITCH)
    bottom = ceiling + 5 * pitch + nm(CAP_MARGIN)
    cx = _array(layout, top, *CX, True, left, bottom)
    ct = _array(layout, top, *CT, False, cx.right + PLATE + nm(CAP_SPACE), bottom)

    # LANDINGS, LEFT TO RIGHT
    # Each net runs down on met4 from its landing, then right on a met4 level of its own to its spine, and the
    # spine rises on met3 to that level. The level rises with the landing's x, so no two nets cross on met4.
    middle_x, middle_t = snap(cx.center().x), snap(ct.center().x)
    landings = [("X", db.Box(middle_x - 1000, cx.bottom - nm(CAP_MARGIN), middle_x + 1000, cx.bottom)),
                ("VCR", _landing(top, cx, middle_x + 6000, True)),
                ("SET", db.Box(middle_t - 1000, ct.bottom - nm(CAP_MARGIN), middle_t + 1000, ct.bottom)),
                ("VDD", _landing(top, ct, middle_t + 6000, False))]
    if max(landing.right for _, landing in landings) + 1000 > min(x for xs in places.values() for x in xs):
        raise ValueError("the capacitors' landings must lie left of the spines")
    for index, (net, landing) in enumerate(landings):
        level = ceiling + pitch * (index + 1)
        spine = places[net][0]
        box(top, MET4, landing.left, level - 500, landing.right, landing.top)
        box(top, MET4, landing.left, level - 500, spine + 500, level + 500)
        box(top, MET3, spine - 250, ceiling - 250, spine + 250, level + 500)
        for cut in (level - 300, level + 100):
            box(top, VIA3, spine - 100, cut, spine + 100, cut + 200)


if __name__ == "__main__":
    sys.exit(command(bias, "Draw the slabdcm bias block."))
