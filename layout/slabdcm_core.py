#!/usr/bin/env python3
import argparse
import dataclasses
import os
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
LABEL = 5  # signoff and Magic read texts of this purpose on a metal as net names (68/5 is Magic's MET1TXT)

METALS = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3}
STACK = ["li", "met1", "met2", "met3"]

# CUTS
# (cut layer, size, space, enclosure below, enclosure above); enclosures are taken on all four sides
CUTS = {
    "li": (MCON, 170, 190, 80, 60),
    "met1": (VIA1, 150, 170, 85, 85),
    "met2": (VIA2, 200, 200, 85, 65),
}
MIN_PAD = {"li": 330, "met1": 290, "met2": 270, "met3": 490}  # squares that meet the minimum areas
MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300}

# DEVICE RULES (nm)
GRID = 5
SD = 290                # source or drain column across, licon 170 with 60 to the gate and the edge
CONTACT = 170
CONTACT_SPACE = 170
MCON_SPACE = 190
CONTACT_END = 60        # diffusion beyond the last licon of a column
POLY_END = 150          # gate beyond the diffusion, at the far side from the strap
STRAP_GAP = 160         # diffusion to the gate strap; the strap's licons must be 235 from p+ diffusion
STRAP = 330             # poly strap height, licon with 80 above and below
STRIP = 260             # source and drain met1 strips, wide enough for a via1 with 55 on each side
STRIP_TOP = 25          # strip end above the diffusion, 150 below the gate's met1
GATE_METAL = (175, 475) # gate met1 strap, above the diffusion
TRACK = 320             # met2 track width
TRACK_PITCH = 600
GATE_VIA_SPACE = 850

# RING RULES (nm)
RING_GAP = 300          # device shapes to the inner edge of the tap ring
RING = 340              # tap ring width
RING_CORNER = 100       # no contact within this of a ring corner, so the sides' contacts keep apart
IMPLANT = 125           # implant beyond diffusion and tap
WELL = 180              # n-well beyond diffusion and tap
UNIT_GAP = 400          # diffusion to diffusion between units in one island
ISLAND_GAP = 1630       # ring to ring between islands, for 1.27 um of n-well spacing

MODELS = {
    ("p", False): "sky130_fd_pr__pfet_01v8",
    ("p", True): "sky130_fd_pr__pfet_01v8_lvt",
    ("n", False): "sky130_fd_pr__nfet_01v8",
    ("n", True): "sky130_fd_pr__nfet_01v8_lvt",
}


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    return value // GRID * GRID


def spread(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred on the grid."""
    count = max(0, (high - low + space) // (size + space))
    used = count * (size + space) - space
    start = snap(low + (high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


def shapes(cell, layer):
    return cell.shapes(cell.layout().layer(*layer))


def box(cell, layer, left, bottom, right, top):
    shape = db.Box(left, bottom, right, top)
    shapes(cell, layer).insert(shape)
    return shape


@dataclasses.dataclass
class Ring:
    inner: db.Box
    outer: db.Box
    sides: list          # the left and right met1 sides, where wells meet their tracks


@dataclasses.dataclass
class Device:
    cell: db.Cell
    kind: str            # "p" or "n"
    model: str
    w: int
    l: int
    nf: int
    columns: list        # (x centre, "s" or "d") of each source and drain strip
    gate: db.Box         # the gate's met1 strap
    tracks: list         # y centre of each met2 track over the strips, top first
    gate_track: int      # y centre of the met2 track over the gate strap
    core: db.Box         # every shape but the ring
    diffusion: db.Box
    lvt: bool
    ring: Ring = None


# HELPERS
def via_stack(cell, x, y, bottom, top, rows=1, columns=1):
    """Cuts centred on (x, y) in um from metal bottom up to metal top, with a pad on each level."""
    x, y = nm(x), nm(y)
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    need = {metal: 0 for metal in levels}
    for lower, upper in zip(levels, levels[1:]):
        layer, size, space, below, above = CUTS[lower]
        across, up = columns * (size + space) - space, rows * (size + space) - space
        left, base = snap(x - across // 2), snap(y - up // 2)
        for row in range(rows):
            for column in range(columns):
                step = size + space
                box(cell, layer, left + column * step, base + row * step, left + column * step + size, base + row * step + size)
        need[lower] = max(need[lower], max(across, up) + 2 * below)
        need[upper] = max(need[upper], max(across, up) + 2 * above)
    for metal in levels:
        half = snap((max(need[metal], MIN_PAD[metal]) + GRID) // 2)
        box(cell, METALS[metal], x - half, y - half, x + half, y + half)


def wire(cell, metal, points, width):
    """A rectilinear wire in um through points, with square ends reaching half the width past the end points."""
    half = snap(max(nm(width), MIN_WIDTH[metal]) // 2)
    points = [(nm(x), nm(y)) for x, y in points]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment ({x1}, {y1}) to ({x2}, {y2}) is not rectilinear")
        box(cell, METALS[metal], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, metal, text, x, y):
    """A net name on the metal's label purpose, at a point in um that lies on that metal."""
    layer = METALS[metal]
    shapes(cell, (layer[0], LABEL)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# DEVICES
def _mos(layout, kind, w, l, nf, lvt, tracks, drain_ends, ring, contact_pitch):
    w, l = nm(w), nm(l)
    pitch = nm(contact_pitch) if contact_pitch else 0
    licon_space, mcon_space = max(CONTACT_SPACE, pitch - CONTACT), max(MCON_SPACE, pitch - CONTACT)
    if nf < 1 or w < 420 or l < 150:
        raise ValueError(f"no sky130 device has w = {w} nm, l = {l} nm and nf = {nf}")
    model = MODELS[kind, lvt]
    name = f"slabdcm_{model.split('__')[1]}_w{w}_l{l}_nf{nf}_t{tracks}{'_d' if drain_ends else '_s'}{f'_c{pitch}' if pitch else ''}{'_ring' if ring else ''}"
    drawn = layout.has_cell(name)
    cell = layout.cell(name) if drawn else layout.create_cell(name)
    finger, length = l + SD, nf * l + (nf + 1) * SD
    top = w + STRIP_TOP
    diffusion = db.Box(0, 0, length, w)
    put = (lambda *args: db.Box(*args[1:])) if drawn else (lambda layer, *args: box(cell, layer, *args))

    # DIFFUSION AND GATES
    core = db.Box(put(DIFF, 0, 0, length, w))
    strap = put(POLY, SD - 100, w + STRAP_GAP, length - SD + 100, w + STRAP_GAP + STRAP)
    for index in range(nf):
        left = index * finger + SD
        core += put(POLY, left, -POLY_END, left + l, strap.top)
    contacts = spread(strap.left + 50, strap.right - 50, CONTACT, CONTACT_SPACE)
    low = w + STRAP_GAP + 80
    for x in contacts:
        put(LICON, x, low, x + CONTACT, low + CONTACT)
    core += put(NPC, contacts[0] - 100, low - 100, contacts[-1] + CONTACT + 100, low + CONTACT + 100)
    gate_li = put(LI, contacts[0] - 80, low, contacts[-1] + CONTACT + 80, low + CONTACT)
    for x in spread(gate_li.left + 60, gate_li.right - 60, CONTACT, MCON_SPACE):
        put(MCON, x, low, x + CONTACT, low + CONTACT)
    gate = put(MET1, gate_li.left, w + GATE_METAL[0], gate_li.right, w + GATE_METAL[1])
    core += gate

    # SOURCE AND DRAIN STRIPS
    rows = spread(CONTACT_END, w - CONTACT_END, CONTACT, licon_space)
    strip_low = min(top - TRACK_PITCH * tracks, rows[0])
    columns = []
    for column in range(nf + 1):
        left = column * finger
        inset = left + (SD - CONTACT) // 2
        for y in rows:
            put(LICON, inset, y, inset + CONTACT, y + CONTACT)
        li_low, li_high = rows[0] - 80, rows[-1] + CONTACT + 80
        li_low = min(li_low, li_high - 350)  # li.6 wants 0.0561 um2
        core += put(LI, inset, li_low, inset + CONTACT, li_high)
        cuts = spread(li_low, min(li_high, top - 60), CONTACT, mcon_space)
        for y in cuts:
            put(MCON, inset, y, inset + CONTACT, y + CONTACT)
        strip_low = min(strip_low, cuts[0] - 60)
        columns.append((left + SD // 2, "d" if (column % 2 == 0) == drain_ends else "s"))
    for x, _ in columns:
        core += put(MET1, x - STRIP // 2, strip_low, x + STRIP // 2, top)

    track_rows = [top - TRACK_PITCH // 2 - TRACK_PITCH * index for index in range(tracks)]
    device = Device(cell, kind, model, w, l, nf, columns, gate, track_rows, w + sum(GATE_METAL) // 2, core, diffusion, lvt)
    if ring:
        device.ring = island(cell, core, kind, [diffusion] if lvt else [], drawn)
    return device


def pfet(layout, w, l, nf=1, lvt=False, tracks=3, drain_ends=True, ring=True, contact_pitch=None):
    """pfet_01v8 (or _lvt) of nf fingers of w by l um, drains at both ends unless drain_ends is False.

    Source and drain strips on met1 run under the row's met2 tracks, and the gates' poly strap is on met1
    above the diffusion. With ring, the device sits in its own n-well inside an n-tap ring. contact_pitch
    (um) spaces the contacts along each source and drain column, by default as close as the rules allow.
    """
    return _mos(layout, "p", w, l, nf, lvt, tracks, drain_ends, ring, contact_pitch)


def nfet(layout, w, l, nf=1, lvt=True, tracks=3, drain_ends=False, ring=True, contact_pitch=None):
    """nfet_01v8_lvt (or plain with lvt False) in the p-substrate, inside a p-tap ring when ring is set."""
    return _mos(layout, "n", w, l, nf, lvt, tracks, drain_ends, ring, contact_pitch)


def island(cell, core, kind, lvt=(), drawn=False):
    """A tap ring around core (nm), with its implants, its n-well for kind "p", and lvtn over the diffusions in lvt."""
    inner = core.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING, RING)
    sides = [db.Box(outer.left + 10, outer.bottom + 10, inner.left - 10, outer.top - 10),
             db.Box(inner.right + 10, outer.bottom + 10, outer.right - 10, outer.top - 10)]
    if drawn:
        return Ring(inner, outer, sides)
    ring = db.Region(outer) - db.Region(inner)
    shapes(cell, TAP).insert(ring)
    shapes(cell, LI).insert(db.Region(outer.enlarged(-5, -5)) - db.Region(inner.enlarged(5, 5)))
    shapes(cell, MET1).insert(db.Region(outer.enlarged(-10, -10)) - db.Region(inner.enlarged(10, 10)))
    middle = RING // 2 - CONTACT // 2
    for layer, space in ((LICON, CONTACT_SPACE), (MCON, MCON_SPACE)):
        for x in spread(inner.left + RING_CORNER, inner.right - RING_CORNER, CONTACT, space):
            box(cell, layer, x, inner.top + middle, x + CONTACT, inner.top + middle + CONTACT)
            box(cell, layer, x, inner.bottom - middle - CONTACT, x + CONTACT, inner.bottom - middle)
        for y in spread(inner.bottom + RING_CORNER, inner.top - RING_CORNER, CONTACT, space):
            box(cell, layer, inner.left - middle - CONTACT, y, inner.left - middle, y + CONTACT)
            box(cell, layer, inner.right + middle, y, inner.right + middle + CONTACT, y + CONTACT)
    device_implant, ring_implant = (PSDM, NSDM) if kind == "p" else (NSDM, PSDM)
    shapes(cell, ring_implant).insert(db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))
    shapes(cell, device_implant).insert(inner.enlarged(-IMPLANT, -IMPLANT))
    if kind == "p":
        shapes(cell, NWELL).insert(outer.enlarged(WELL, WELL))
    if lvt:
        shapes(cell, LVTN).insert(sum((db.Region(one) for one in lvt), db.Region()).bbox().enlarged(180, 180))
    return Ring(inner, outer, sides)


# ROWS
@dataclasses.dataclass
class Row:
    box: db.Box
    tracks: dict         # net: [y centre] of its met2 tracks
    left: int
    right: int
    centres: list        # x centre of each device's diffusion, in slot order

    def moved(self, dx, dy):
        return Row(self.box.moved(dx, dy), {net: [y + dy for y in ys] for net, ys in self.tracks.items()},
                   self.left + dx, self.right + dx, [x + dx for x in self.centres])

    def reach(self, cell, spines, ends=None):
        """Run each track from the row's left end to its net's met3 spine at x (nm), with a via2 there.

        ends may give a net's tracks a farther end (nm) than its spine.
        """
        for net, ys in self.tracks.items():
            end = max(self.right, spines[net] + 300, (ends or {}).get(net, 0))
            for y in ys:
                box(cell, MET2, self.left, y - TRACK // 2, end, y + TRACK // 2)
                via_stack(cell, spines[net] / 1000, y / 1000, "met2", "met3")


def _via1(cell, x, y):
    box(cell, VIA1, x - 75, y - 75, x + 75, y + 75)


def _tie_gate(cell, device, offset, y):
    """Join a dummy's gate strap on met1 to the source or drain strip nearest its middle."""
    strap = device.gate.moved(offset, y)
    x = min((offset + column for column, _ in device.columns), key=lambda one: abs(one - strap.center().x))
    box(cell, MET1, x - STRIP // 2, y + device.w, x + STRIP // 2, strap.top)
    box(cell, MET1, min(x - STRIP // 2, strap.left), strap.bottom, max(x + STRIP // 2, strap.right), strap.top)


def row(cell, x, y, slots, tracks, gate):
    """Place devices left to right, the row's rings starting at (x, y) in um, each slot a (Device, nets) or None.

    nets maps "source", "drain", "gate" and "well" to net names. Devices without a ring of their own share one
    island while their wells are on one net, and a None slot starts a new island. tracks names the met2 tracks
    over the strips, top first, and a net may have several. The track over the gate straps carries gate. A slot
    with every terminal on one net is a dummy, whose gate strap is tied to one of its own strips.
    """
    first = next(slot for slot in slots if slot)[0]
    x, y = nm(x), nm(y) - (first.ring.outer.bottom if first.ring else first.core.bottom - RING_GAP - RING)
    if any((one.tracks, one.gate_track) != (first.tracks, first.gate_track) or len(one.tracks) != len(tracks) for one, _ in filter(None, slots)):
        raise ValueError("the devices of a row must share their track rows")
    islands, fresh = [], True
    for slot in slots:
        if slot is None:
            fresh = True
            continue
        device, nets = slot
        if fresh or device.ring or islands[-1][0][0].ring or islands[-1][0][1]["well"] != nets["well"]:
            islands.append([])
        islands[-1].append(slot)
        fresh = False

    track_y = {}
    for net, offset in zip(tracks, first.tracks):
        track_y.setdefault(net, []).append(y + offset)
    placed, extent, cursor = [], db.Box(), x
    for members in islands:
        device = members[0][0]
        if device.ring:
            shift = cursor - device.ring.outer.left
            ring = Ring(*(part.moved(shift, y) for part in (device.ring.inner, device.ring.outer)),
                        [side.moved(shift, y) for side in device.ring.sides])
            offsets = [shift]
        else:
            offsets, core, start = [], db.Box(), cursor + RING + RING_GAP
            for one, _ in members:
                offsets.append(start - one.core.left)
                core += one.core.moved(offsets[-1], y)
                start = offsets[-1] + one.diffusion.right + UNIT_GAP
            lvt = [one.diffusion.moved(offset, y) for (one, _), offset in zip(members, offsets) if one.lvt]
            ring = island(cell, core, device.kind, lvt)
        for (one, nets), offset in zip(members, offsets):
            cell.insert(db.CellInstArray(one.cell.cell_index(), db.Trans(offset, y)))
            placed.append((one, nets, offset, ring))
        extent += ring.outer.enlarged(WELL, WELL)
        cursor = ring.outer.right + ISLAND_GAP

    # VIAS
    for device, nets, offset, ring in placed:
        for column, role in device.columns:
            net = nets["source" if role == "s" else "drain"]
            if net not in track_y:
                raise ValueError(f"no track carries {net}")
            for track in track_y[net]:
                _via1(cell, offset + column, track)
        if nets["gate"] == gate:
            strap = device.gate.moved(offset, y)
            for left in spread(strap.left + 85, strap.right - 85, 150, GATE_VIA_SPACE):
                _via1(cell, left + 75, y + device.gate_track)
        elif len(set(nets.values())) == 1:
            _tie_gate(cell, device, offset, y)
        else:
            raise ValueError(f"the gate net {nets['gate']} is neither the row's gate {gate} nor the dummy's only net")
    for ring in {id(one[3]): one[3] for one in placed}.values():
        net = next(nets["well"] for _, nets, _, other in placed if other is ring)
        if net not in track_y:
            raise ValueError(f"no track carries the well net {net}")
        for side in ring.sides:
            for track in track_y[net]:
                _via1(cell, side.center().x, track)

    found = {net: list(ys) for net, ys in track_y.items()}
    found.setdefault(gate, []).append(y + first.gate_track)
    centres = [offset + device.diffusion.center().x for device, _, offset, _ in placed]
    return Row(extent, found, extent.left + WELL, extent.right - WELL, centres)


def unit_row(layout, name, unit, order, units, tracks, gate, alone=None):
    """A row of one unit in its own cell, from an order string of unit letters.

    units maps each letter to the unit's source, drain and well nets. A space starts a new island, and "-" is a
    dummy unit with every terminal on its island's well net, or on alone in an island of its own.
    """
    cell = layout.create_cell(name)
    slots, letters = [], []
    for part in order.split():
        wells = {units[letter]["well"] for letter in part if letter != "-"} or {alone}
        if len(wells) != 1 or None in wells:
            raise ValueError(f"the island {part} of {name} has the well nets {sorted(wells)}")
        well = wells.pop()
        slots.append(None)
        for letter in part:
            nets = dict.fromkeys(("source", "drain", "gate", "well"), well) if letter == "-" else {**units[letter], "gate": gate}
            slots.append((unit, nets))
            letters.append(letter)
    made = row(cell, 0, 0, slots, tracks, gate)
    return cell, made, letters


def spines(cell, rows, order, matched=(), texts=None, gap=2.0, pitch=1.0, width=0.5):
    """A vertical met3 spine for each net right of the rows, in the given order, joined to its tracks and labelled at its top.

    A None in order leaves a place empty. The spines of each pair of nets in matched start at the same height,
    and the tracks of both end at the farther spine, so the two nets cross the same wires. texts may give a
    spine's label another text than its net.
    """
    missing = {net for one in rows for net in one.tracks} - set(order)
    if missing:
        raise ValueError(f"no spine is given for {sorted(missing)}")
    right = max(one.right for one in rows) + nm(gap)
    places = {net: right + nm(pitch) * index for index, net in enumerate(order) if net}
    bottom = {net: min(track for one in rows for track in one.tracks.get(net, [])) for net in places}
    ends = {}
    for pair in matched:
        for net in pair:
            bottom[net] = min(bottom[other] for other in pair)
            ends[net] = max(places[other] for other in pair) + 300
    for one in rows:
        one.reach(cell, places, ends)
    ceiling = max(one.box.top for one in rows) + 1000
    for net, x in places.items():
        wire(cell, "met3", [(x / 1000, bottom[net] / 1000), (x / 1000, ceiling / 1000)], width)
        label(cell, "met3", (texts or {}).get(net, net), x / 1000, ceiling / 1000)
    return places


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
# feedback device. Every group is mirrored about the row's middle, so all centroids meet there. Each PU has
# an n-well island of its own, so every unit has the same surroundings and INP and INN get equal wells.
# In the repeated C A B D D B A C every A lies between C and B and every B between A and D, so the two
# inputs see the same neighbours with OUTP and OUTN exchanged.
PAIR_ORDER = "- a f C A B D D B A C C A B D D B A C C A B D D B A C f b -"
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
LOAD_TRACKS = ["VSS", "OUTP", "VSS", "OUTN", "VSS"]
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
    pair_unit = pfet(layout, width, length, fingers, tracks=len(PAIR_TRACKS), ring=False, contact_pitch=CONTACT_PITCH)
    tail = pfet(layout, *TU, lvt=True, tracks=len(TAIL_TRACKS), drain_ends=False, ring=False, contact_pitch=CONTACT_PITCH)
    load = nfet(layout, *LU, tracks=len(LOAD_TRACKS), ring=False, contact_pitch=CONTACT_PITCH)
    gain = nfet(layout, *SU, tracks=len(GAIN_TRACKS), ring=False)

    # ROWS, BOTTOM UP
    specs = [(f"{name}_gain", gain, GAIN_ORDER, GAIN_UNITS, GAIN_TRACKS, "VE")]
    specs += [(f"{name}_load{index + 1}", load, order, LOAD_UNITS, LOAD_TRACKS, "VOCM") for index, order in enumerate(LOAD_ORDERS)]
    specs += [(f"{name}_pair", pair_unit, PAIR_ORDER, PAIR_UNITS, PAIR_TRACKS, "VG1", PAIR_DUMMY_NET),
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

    # CENTROIDS
    # The pair row's groups must share one centroid, which a hand edit of the order can break.
    pair_row, letters = rows[f"{name}_pair"]
    for group in ("A", "B", "C", "D", "ab", "f"):
        xs = [x for x, letter in zip(pair_row.centres, letters) if letter in group]
        off = sum(xs) / len(xs) - pair_row.box.center().x
        if abs(off) > 5:
            raise ValueError(f"the centroid of {group} is {off:.0f} nm off the pair row's middle")

    spines(top, [made for made, _ in rows.values()], SPINE_ORDER, MATCHED_SPINES, SPINE_TEXTS)
    return top


# OUTPUT
def snapshot(gds, png, width=900):
    """A PNG of the layout through KLayout's view, with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    extent = view.cellview(0).cell.dbbox()
    height = max(200, min(2 * width, int(width * extent.height() / max(extent.width(), 1e-9))))
    view.resize(width, height)
    view.zoom_box(extent.enlarged(0.02 * extent.width(), 0.02 * extent.height()))
    view.save_image(str(png), width, height)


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
