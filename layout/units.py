import argparse
import dataclasses
import os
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
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
CAP2M = (97, 44)
MET3_LABEL = (70, 5)  # signoff and Magic read texts of purpose 5 on a metal as net names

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
RISER_END = 160         # a riser beyond the centre of its via1, for 85 of met1 at the via's end
VIA2_CUT = 200
VIA2_MET2 = 370         # met2 pad, 85 around the cut
VIA2_MET3 = 490         # met3 pad, a square of the minimum area

# RING RULES (nm)
RING_GAP = 300          # device shapes to the inner edge of the tap ring
RING = 340              # tap ring width
RING_CORNER = 100       # no contact within this of a ring corner, so the sides' contacts keep apart
IMPLANT = 125           # implant beyond diffusion and tap
WELL = 180              # n-well beyond diffusion and tap
UNIT_GAP = 400          # diffusion to diffusion between units in one island
ISLAND_GAP = 1630       # ring to ring between islands, for 1.27 um of n-well spacing
TIE_GAP = (ISLAND_GAP - 2 * WELL - RING) // 2  # n-well to a p-tap stripe in the middle between islands

# MIM RULES (nm)
MIM_MAX = 30000         # Magic's cap_mim generator stops at 30 um, inside the KLayout deck's 40 um (capm.6)
MIM_MIN = 2000
PLATE = 200             # bottom and middle plates beyond capm, 140 for capm.3 and cap2m.3
VIA3_CUT = 200
VIA3_SPACE = 200
VIA3_INSET = 260        # capm around a via3 cut, 140 in Magic's capm.4
VIA4_CUT = 800
VIA4_SPACE = 800
VIA4_INSET = 400        # cap2m and met5 around a via4 cut, 200 for cap2m.4 and 310 for met5.3
RIM = 1000              # the met4 ring of an unstacked unit, inside capm
MIM_CLEAR = 1340        # capm or cap2m to unrelated met3 or met4 (capm.11, cap2m.11)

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


def square(cell, layer, x, y, size):
    half = size // 2
    box(cell, layer, x - half, y - half, x + half, y + half)


@dataclasses.dataclass
class Ring:
    outer: db.Box
    sides: list          # the left and right met1 sides, where wells meet their tracks


@dataclasses.dataclass
class Device:
    cell: db.Cell
    kind: str            # "p" or "n"
    w: int
    columns: list        # (x centre, "s" or "d") of each source and drain strip
    gate: db.Box         # the gate's met1 strap
    tracks: list         # y centre of each met2 track over the strips, top first
    gate_track: int      # y centre of the met2 track over the gate strap
    core: db.Box         # every shape of the device
    diffusion: db.Box
    lvt: bool


# DEVICES
def _mos(layout, kind, w, l, nf, lvt, tracks, drain_ends, contact_pitch, series=False):
    w, l = nm(w), nm(l)
    pitch = nm(contact_pitch) if contact_pitch else 0
    licon_space, mcon_space = max(CONTACT_SPACE, pitch - CONTACT), max(MCON_SPACE, pitch - CONTACT)
    if nf < 1 or w < 420 or l < 150:
        raise ValueError(f"no sky130 device has w = {w} nm, l = {l} nm and nf = {nf}")
    model = MODELS[kind, lvt]
    cell = layout.create_cell(f"slabdcm_{model.split('__')[1]}_w{w}_l{l}_nf{nf}_t{tracks}{'_d' if drain_ends else '_s'}{f'_c{pitch}' if pitch else ''}{'_series' if series else ''}")
    finger, length = l + SD, nf * l + (nf + 1) * SD
    top = w + STRIP_TOP

    # DIFFUSION AND GATES
    diffusion = box(cell, DIFF, 0, 0, length, w)
    core = db.Box(diffusion)
    strap = box(cell, POLY, SD - 100, w + STRAP_GAP, length - SD + 100, w + STRAP_GAP + STRAP)
    for index in range(nf):
        left = index * finger + SD
        core += box(cell, POLY, left, -POLY_END, left + l, strap.top)
    contacts = spread(strap.left + 50, strap.right - 50, CONTACT, CONTACT_SPACE)
    low = w + STRAP_GAP + 80
    for x in contacts:
        box(cell, LICON, x, low, x + CONTACT, low + CONTACT)
    core += box(cell, NPC, contacts[0] - 100, low - 100, contacts[-1] + CONTACT + 100, low + CONTACT + 100)
    gate_li = box(cell, LI, contacts[0] - 80, low, contacts[-1] + CONTACT + 80, low + CONTACT)
    for x in spread(gate_li.left + 60, gate_li.right - 60, CONTACT, MCON_SPACE):
        box(cell, MCON, x, low, x + CONTACT, low + CONTACT)
    gate = box(cell, MET1, gate_li.left, w + GATE_METAL[0], gate_li.right, w + GATE_METAL[1])
    core += gate

    # SOURCE AND DRAIN STRIPS
    rows = spread(CONTACT_END, w - CONTACT_END, CONTACT, licon_space)
    strip_low = min(top - TRACK_PITCH * tracks, rows[0])
    columns = []
    for column in range(nf + 1):
        if series and 0 < column < nf:
            continue
        left = column * finger
        inset = left + (SD - CONTACT) // 2
        for y in rows:
            box(cell, LICON, inset, y, inset + CONTACT, y + CONTACT)
        li_low, li_high = rows[0] - 80, rows[-1] + CONTACT + 80
        li_low = min(li_low, li_high - 350)  # li.6 wants 0.0561 um2
        core += box(cell, LI, inset, li_low, inset + CONTACT, li_high)
        cuts = spread(li_low, min(li_high, top - 60), CONTACT, mcon_space)
        for y in cuts:
            box(cell, MCON, inset, y, inset + CONTACT, y + CONTACT)
        strip_low = min(strip_low, cuts[0] - 60)
        role = ("d" if column == 0 else "s") if series else "d" if (column % 2 == 0) == drain_ends else "s"
        columns.append((left + SD // 2, role))
    for x, _ in columns:
        core += box(cell, MET1, x - STRIP // 2, strip_low, x + STRIP // 2, top)

    track_rows = [top - TRACK_PITCH // 2 - TRACK_PITCH * index for index in range(tracks)]
    return Device(cell, kind, w, columns, gate, track_rows, w + sum(GATE_METAL) // 2, core, diffusion, lvt)


def pfet(layout, w, l, nf=1, lvt=False, tracks=3, drain_ends=True, contact_pitch=None, series=False):
    """pfet_01v8 (or _lvt) of nf fingers of w by l um, drains at both ends unless drain_ends is False.

    Source and drain strips on met1 run under the row's met2 tracks, and the gates' poly strap is on met1
    above the diffusion. contact_pitch (um) spaces the contacts along each source and drain column, by
    default as close as the rules allow. With series, the fingers are nf devices in series on one diffusion,
    contacted only at its ends, the drain on the left and the source on the right.
    """
    return _mos(layout, "p", w, l, nf, lvt, tracks, drain_ends, contact_pitch, series)


def nfet(layout, w, l, nf=1, lvt=True, tracks=3, drain_ends=False, contact_pitch=None, series=False):
    """nfet_01v8_lvt (or plain with lvt False) in the p-substrate."""
    return _mos(layout, "n", w, l, nf, lvt, tracks, drain_ends, contact_pitch, series)


@dataclasses.dataclass
class Mim:
    cell: db.Cell
    capm: db.Box
    bottom: db.Box       # met3
    top: db.Box          # met4, the second capacitor's bottom plate when stacked
    cap2m: db.Box = None
    top2: db.Box = None  # met5


def _cuts(cell, layer, area, size, space, hole=None):
    for x in spread(area.left, area.right, size, space):
        for y in spread(area.bottom, area.top, size, space):
            cut = db.Box(x, y, x + size, y + size)
            if not (hole and cut.overlaps(hole)):
                shapes(cell, layer).insert(cut)


def mim(layout, w, l, stacked=False):
    """cap_mim_m3_1 of w by l um in a cell of its own, its capm at the origin, and over it a cap_mim_m3_2 of the
    same size when stacked.

    The met3 plate and the outline of the met4 plate reach 0.2 um beyond capm. Alone, the met4 plate is a ring
    whose inner edge is 1 um inside capm, with two rows of via3 to capm. Magic counts met4 over met3 as wiring
    even across capm, whose top electrode shields them in silicon, so a full plate would add 84 aF/um2 that is
    not there. Stacked, the met4 plate is whole, with a full via3 array, and is the bottom plate of the second
    capacitor, whose cap2m has a full via4 array to a met5 plate of its own size. Wires of other nets on met3 or
    met4 must keep 1.34 um from capm, and met2 and via2 must keep 1.2 um from it, because the kit's KLayout deck
    checks its capm rules against them.
    """
    w, l = nm(w), nm(l)
    if not (MIM_MIN <= w <= MIM_MAX and MIM_MIN <= l <= MIM_MAX) or w % GRID or l % GRID:
        raise ValueError(f"a MIM unit of {w} by {l} nm is outside 2 to 30 um or off the grid; draw an array of units")
    cell = layout.create_cell(f"slabdcm_cap_mim_w{w}_l{l}{'_stacked' if stacked else ''}")
    capm = box(cell, CAPM, 0, 0, w, l)
    plate = capm.enlarged(PLATE, PLATE)
    shapes(cell, MET3).insert(plate)
    hole = None if stacked else capm.enlarged(-RIM, -RIM)
    shapes(cell, MET4).insert(db.Region(plate) - db.Region(hole) if hole else plate)
    _cuts(cell, VIA3, capm.enlarged(-VIA3_INSET, -VIA3_INSET), VIA3_CUT, VIA3_SPACE, hole and hole.enlarged(140, 140))
    made = Mim(cell, capm, db.Box(plate), db.Box(plate))
    if stacked:
        made.cap2m = box(cell, CAP2M, 0, 0, w, l)
        made.top2 = box(cell, MET5, 0, 0, w, l)
        _cuts(cell, VIA4, capm.enlarged(-VIA4_INSET, -VIA4_INSET), VIA4_CUT, VIA4_SPACE)
    return made


# TAPS
def tap_contacts(cell, inner, sides="lrtb"):
    """licon and mcon rows along the middle of the given sides of a tap ring, whose inner edge is inner."""
    middle = RING // 2 - CONTACT // 2
    for layer, space in ((LICON, CONTACT_SPACE), (MCON, MCON_SPACE)):
        for x in spread(inner.left + RING_CORNER, inner.right - RING_CORNER, CONTACT, space):
            if "t" in sides:
                box(cell, layer, x, inner.top + middle, x + CONTACT, inner.top + middle + CONTACT)
            if "b" in sides:
                box(cell, layer, x, inner.bottom - middle - CONTACT, x + CONTACT, inner.bottom - middle)
        for y in spread(inner.bottom + RING_CORNER, inner.top - RING_CORNER, CONTACT, space):
            if "l" in sides:
                box(cell, layer, inner.left - middle - CONTACT, y, inner.left - middle, y + CONTACT)
            if "r" in sides:
                box(cell, layer, inner.right + middle, y, inner.right + middle + CONTACT, y + CONTACT)


def island(cell, core, kind, lvt=()):
    """A tap ring around core (nm), with its implants, its n-well for kind "p", and lvtn over the diffusions in lvt."""
    inner = core.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING, RING)
    sides = [db.Box(outer.left + 10, outer.bottom + 10, inner.left - 10, outer.top - 10),
             db.Box(inner.right + 10, outer.bottom + 10, outer.right - 10, outer.top - 10)]
    ring = db.Region(outer) - db.Region(inner)
    shapes(cell, TAP).insert(ring)
    shapes(cell, LI).insert(db.Region(outer.enlarged(-5, -5)) - db.Region(inner.enlarged(5, 5)))
    shapes(cell, MET1).insert(db.Region(outer.enlarged(-10, -10)) - db.Region(inner.enlarged(10, 10)))
    tap_contacts(cell, inner)
    device_implant, ring_implant = (PSDM, NSDM) if kind == "p" else (NSDM, PSDM)
    shapes(cell, ring_implant).insert(db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT)))
    shapes(cell, device_implant).insert(inner.enlarged(-IMPLANT, -IMPLANT))
    if kind == "p":
        shapes(cell, NWELL).insert(outer.enlarged(WELL, WELL))
    if lvt:
        shapes(cell, LVTN).insert(sum((db.Region(one) for one in lvt), db.Region()).bbox().enlarged(180, 180))
    return Ring(outer, sides)


def substrate(cell, made, net):
    """A p-tap ring around a row's islands with a stripe between each two, on met1 to the row's tracks of net."""
    holes = [one.enlarged(TIE_GAP, TIE_GAP) for one in made.islands]
    inner = sum(holes, db.Box())
    outer = inner.enlarged(RING, RING)
    tap = db.Region(outer) - db.Region(holes)
    shapes(cell, TAP).insert(tap)
    shapes(cell, LI).insert(tap.sized(-5))
    shapes(cell, MET1).insert(tap.sized(-10))
    shapes(cell, PSDM).insert(tap.sized(IMPLANT))
    for index, hole in enumerate(holes):
        tap_contacts(cell, hole, "rtb" + ("l" if index == 0 else ""))
    for x in [inner.left - RING // 2] + [hole.right + RING // 2 for hole in holes]:
        for y in made.tracks[net]:
            _via1(cell, x, y)
    return Row(outer.enlarged(IMPLANT, IMPLANT), made.tracks, outer.left, outer.right, made.centres, made.islands)


# ROWS
@dataclasses.dataclass
class Row:
    box: db.Box
    tracks: dict         # net: [y centre] of its met2 tracks
    left: int
    right: int
    centres: list        # x centre of each device's diffusion, in slot order
    islands: list        # each island's ring with its n-well margin

    def moved(self, dx, dy):
        return Row(self.box.moved(dx, dy), {net: [y + dy for y in ys] for net, ys in self.tracks.items()},
                   self.left + dx, self.right + dx, [x + dx for x in self.centres],
                   [one.moved(dx, dy) for one in self.islands])

    def reach(self, cell, spines, ends=None):
        """Run each track from the row's left end to the farthest of its net's met3 spines at x (nm), with a via2
        at each of them.

        ends may give a net's tracks a farther end (nm) than its spines.
        """
        for net, ys in self.tracks.items():
            end = max(self.right, max(spines[net]) + 300, (ends or {}).get(net, 0))
            for y in ys:
                box(cell, MET2, self.left, y - TRACK // 2, end, y + TRACK // 2)
                for x in spines[net]:
                    box(cell, VIA2, x - VIA2_CUT // 2, y - VIA2_CUT // 2, x + VIA2_CUT // 2, y + VIA2_CUT // 2)
                    square(cell, MET2, x, y, VIA2_MET2)
                    square(cell, MET3, x, y, VIA2_MET3)


def _via1(cell, x, y):
    box(cell, VIA1, x - 75, y - 75, x + 75, y + 75)


def _tie_gate(cell, device, offset, y, roles="sd"):
    """Join a dummy's or a diode's gate strap on met1 to the strip of the given roles nearest its middle."""
    strap = device.gate.moved(offset, y)
    x = min((offset + column for column, role in device.columns if role in roles), key=lambda one: abs(one - strap.center().x))
    box(cell, MET1, x - STRIP // 2, y + device.w, x + STRIP // 2, strap.top)
    box(cell, MET1, min(x - STRIP // 2, strap.left), strap.bottom, max(x + STRIP // 2, strap.right), strap.top)


def _riser(device, index):
    """The met1 riser from a device's gate strap to the index-th gate track above it, in the device's frame."""
    x = snap(device.gate.center().x)
    return db.Box(x - STRIP // 2, device.gate.bottom, x + STRIP // 2, device.gate_track + index * TRACK_PITCH + RISER_END)


def row(cell, slots, tracks, gate):
    """Place devices left to right, the row's rings starting at the origin, each slot a (Device, nets) or None.

    nets maps "source", "drain", "gate" and "well" to net names. Devices share one island while their wells
    are on one net, and a None slot starts a new island. An integer slot widens the gap before the next
    island by that many nm. tracks names the met2 tracks over the strips, top
    first, and a net may have several. The track over the gate straps carries gate. gate may also be a list
    of nets, whose tracks are stacked upwards from the straps, and a unit whose gate is higher up reaches its
    track with a met1 riser. A slot with every terminal on one net is a dummy, and a diode whose gate is not
    a row gate has its gate strap tied to its own drain or source strip. Devices of different widths are
    aligned at their tops, where their strips, gate straps and tracks lie.
    """
    gates = [gate] if isinstance(gate, str) else list(gate)
    devices = [slot for slot in slots if isinstance(slot, tuple)]
    first = devices[0][0]

    def lift(one):
        return first.w - one.w

    def frame(one):
        return [track - one.w for track in one.tracks], one.gate_track - one.w

    y = RING + RING_GAP - min(one.core.bottom + lift(one) for one, _ in devices)
    if any(frame(one) != frame(first) or len(one.tracks) != len(tracks) for one, _ in devices):
        raise ValueError("the devices of a row must share their track rows")
    islands, spacers, fresh, extra = [], [], True, 0
    for slot in slots:
        if slot is None:
            fresh = True
            continue
        if isinstance(slot, int):
            fresh, extra = True, extra + slot
            continue
        if fresh or islands[-1][0][1]["well"] != slot[1]["well"]:
            islands.append([])
            spacers.append(extra)
            extra = 0
        islands[-1].append(slot)
        fresh = False

    track_y = {}
    for net, offset in zip(tracks, first.tracks):
        track_y.setdefault(net, []).append(y + offset)
    placed, extents, cursor = [], [], 0
    for members, spacer in zip(islands, spacers):
        cursor += spacer
        offsets, core, start = [], db.Box(), cursor + RING + RING_GAP
        for one, nets in members:
            offsets.append(start - one.core.left)
            core += one.core.moved(offsets[-1], y + lift(one))
            if nets["gate"] in gates[1:]:
                core += _riser(one, gates.index(nets["gate"])).moved(offsets[-1], y + lift(one))
            start = offsets[-1] + one.diffusion.right + UNIT_GAP
        lvt = [one.diffusion.moved(offset, y + lift(one)) for (one, _), offset in zip(members, offsets) if one.lvt]
        ring = island(cell, core, members[0][0].kind, lvt)
        for (one, nets), offset in zip(members, offsets):
            cell.insert(db.CellInstArray(one.cell.cell_index(), db.Trans(offset, y + lift(one))))
            placed.append((one, nets, offset, ring))
        extents.append(ring.outer.enlarged(WELL, WELL))
        cursor = ring.outer.right + ISLAND_GAP

    # VIAS
    for device, nets, offset, ring in placed:
        bottom = y + lift(device)
        for column, role in device.columns:
            net = nets["source" if role == "s" else "drain"]
            if net not in track_y:
                raise ValueError(f"no track carries {net}")
            for track in track_y[net]:
                _via1(cell, offset + column, track)
        if nets["gate"] in gates[:1]:
            strap = device.gate.moved(offset, bottom)
            for left in spread(strap.left + 85, strap.right - 85, 150, GATE_VIA_SPACE):
                _via1(cell, left + 75, bottom + device.gate_track)
        elif nets["gate"] in gates:
            riser = _riser(device, gates.index(nets["gate"])).moved(offset, bottom)
            shapes(cell, MET1).insert(riser)
            _via1(cell, riser.center().x, riser.top - RISER_END)
        elif len(set(nets.values())) == 1:
            _tie_gate(cell, device, offset, bottom)
        elif nets["gate"] in (nets["source"], nets["drain"]):
            _tie_gate(cell, device, offset, bottom, "s" if nets["gate"] == nets["source"] else "d")
        else:
            raise ValueError(f"the gate net {nets['gate']} is neither a row gate {gates} nor the unit's own drain or source")
    for ring in {id(one[3]): one[3] for one in placed}.values():
        net = next(nets["well"] for _, nets, _, other in placed if other is ring)
        if net not in track_y:
            raise ValueError(f"no track carries the well net {net}")
        for side in ring.sides:
            for track in track_y[net]:
                _via1(cell, side.center().x, track)

    found = {net: list(ys) for net, ys in track_y.items()}
    for index, net in enumerate(gates):
        found.setdefault(net, []).append(y + first.gate_track + index * TRACK_PITCH)
    centres = [offset + device.diffusion.center().x for device, _, offset, _ in placed]
    extent = sum(extents, db.Box())
    return Row(extent, found, extent.left + WELL, extent.right - WELL, centres, extents)


def unit_row(layout, name, unit, order, units, tracks, gate, alone=None, ties=None, spacer=0):
    """A row of one unit in its own cell, from an order string of unit letters.

    units maps each letter to the unit's source, drain and well nets, and to its gate net where that is not the
    row's (first) gate. unit may also map each letter, "-" included, to a device of its own. A space starts a
    new island, and "-" is a dummy unit with every terminal on its island's well net, or on alone in an island
    of its own. A "|" widens the gap between two islands by spacer (um). ties names the net of a p-tap ring
    around the islands and between them.
    """
    default = gate if isinstance(gate, str) else next(iter(gate), None)
    cell = layout.create_cell(name)
    slots, letters = [], []
    for part in order.split():
        if part == "|":
            slots.append(nm(spacer))
            continue
        wells = {units[letter]["well"] for letter in part if letter != "-"} or {alone}
        if len(wells) != 1 or None in wells:
            raise ValueError(f"the island {part} of {name} has the well nets {sorted(wells)}")
        well = wells.pop()
        slots.append(None)
        for letter in part:
            nets = dict.fromkeys(("source", "drain", "gate", "well"), well) if letter == "-" else {"gate": default, **units[letter]}
            slots.append((unit[letter] if isinstance(unit, dict) else unit, nets))
            letters.append(letter)
    made = row(cell, slots, tracks, gate)
    if ties:
        made = substrate(cell, made, ties)
    return cell, made, letters


def spines(cell, rows, order, matched=(), texts=None, gap=2.0, pitch=1.0, width=0.5):
    """A vertical met3 spine for each net right of the rows, in the given order, joined to its tracks and labelled at its top.

    A None in order leaves a place empty, and a net named twice gets a second spine, a shield joined to the same
    tracks. The spines of each group of nets in matched start at the same height, and their tracks end at the
    group's farthest spine, so the nets cross the same wires. texts may give a spine's label another text than
    its net.
    """
    missing = {net for one in rows for net in one.tracks} - set(order)
    if missing:
        raise ValueError(f"no spine is given for {sorted(missing)}")
    right = max(one.right for one in rows) + nm(gap)
    places = {}
    for index, net in enumerate(order):
        if net:
            places.setdefault(net, []).append(right + nm(pitch) * index)
    bottom = {net: min(track for one in rows for track in one.tracks.get(net, [])) for net in places}
    ends = {}
    for group in matched:
        for net in group:
            bottom[net] = min(bottom[other] for other in group)
            ends[net] = max(max(places[other]) for other in group) + 300
    for one in rows:
        one.reach(cell, places, ends)
    ceiling = max(one.box.top for one in rows) + 1000
    half = nm(width) // 2
    for net, xs in places.items():
        for x in xs:
            box(cell, MET3, x - half, bottom[net] - half, x + half, ceiling + half)
        shapes(cell, MET3_LABEL).insert(db.Text((texts or {}).get(net, net), db.Trans(xs[0], ceiling)))
    return places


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


def stack(top, built, gap):
    """Place unit rows (cell, row, letters) bottom up in top, centred on one axis and gap um apart.

    Returns each row, moved to its place, with its letters, by cell name.
    """
    middle = max(made.box.width() for _, made, _ in built) // 2
    rows, y = {}, 0
    for cell, made, letters in built:
        dx, dy = snap(middle - made.box.center().x), y - made.box.bottom
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        rows[cell.name] = (made.moved(dx, dy), letters)
        y = rows[cell.name][0].box.top + nm(gap)
    return rows


def command(block, description, argv=None):
    """A block script's command line: draw the block into the GDS given, whose file name names the top cell."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", help="GDS to write; its file name without .gds names the top cell")
    parser.add_argument("--png", help="picture of the layout to write")
    args = parser.parse_args(argv)
    layout = db.Layout()
    layout.dbu = 0.001
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    block(layout, gds.stem)
    layout.write(str(gds))
    if args.png:
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        snapshot(gds, args.png)
    return 0
