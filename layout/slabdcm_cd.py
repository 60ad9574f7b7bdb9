#!/usr/bin/env python3
import sys

import klayout.db as db

from units import MET3, MET3_LABEL, MET4, MIM_CLEAR, VIA3, box, command, mim, nm

# FILTER CAPACITOR PARAMETERS
UNIT = 30            # capm side in um; each 60 um device of the schematic is four units
COLUMN_GAP = 2.0     # capm to capm
ROW_GAP = 7.0        # capm to capm, room for a channel's two buses

# Rows top first. P has its top plate on OUTP and N on OUTN, so neighbours in the array always belong to the
# other half, and both halves share the array's middle. A "-" is a dummy unit with both plates on VSS.
ORDER = [
    "------",
    "-PNPN-",
    "-NPNP-",
    "-PNPN-",
    "-NPNP-",
    "------",
]
UNITS = {
    "P": {"top": "OUTP", "bottom": "OUTN"},   # xcd1, xcd3
    "N": {"top": "OUTN", "bottom": "OUTP"},   # xcd2, xcd4
    "-": {"top": "VSS", "bottom": "VSS"},
}
COUNTS = {"OUTP": 8, "OUTN": 8}   # units by top plate, two 60 um devices each
CENTROID_LIMIT = 0.005            # um between the centroids of the two halves

# CHANNELS (nm from the row's capm)
# Each row of units has a channel below it in the lower half of the array and above it in the upper half, so
# the channels are mirrored about the middle. The near bus is met4 and the far bus met3, and the two nets take
# turns on them from row to row. A unit whose top plate is on the far bus's net turns its met4 tab to met3 at
# TURN, 1.34 um clear of its capm.
TAB = 1000
TURN = 2000
TURN_END = 2400
NEAR = (2900, 3900)
FAR = (4300, 5300)
NEAR_TAB_END = 3650

# SPINES (um right of the last column's capm)
# OUTP and OUTN each have VSS on one side and the other output on the other. The bottom dummy's tab joins the
# two VSS spines below the outputs' spines.
EXIT = 1.8           # the far bus goes up to met4 here
SPINES = [("VSS", 3.0), ("OUTP", 4.0), ("OUTN", 5.0), ("VSS", 6.0)]
PORTS = ["OUTP", "OUTN", "VSS"]
SPINE = 500


def check(order):
    """The array's rules, by net: a ring of dummies, the unit counts, one centroid and unlike neighbours."""
    if not order or any(len(line) != len(order[0]) or set(line) - set(UNITS) for line in order) or len(order[0]) < 3:
        raise ValueError(f"the array {order} is not a rectangle of the units {sorted(UNITS)}")
    grid = {(row, column): UNITS[letter] for row, line in enumerate(order) for column, letter in enumerate(line)}
    last_row, last_column = len(order) - 1, len(order[0]) - 1
    for (row, column), nets in grid.items():
        edge = row in (0, last_row) or column in (0, last_column)
        if edge != (nets["top"] == nets["bottom"]):
            raise ValueError(f"the unit in row {row}, column {column} has its plates on {nets['top']} and "
                             f"{nets['bottom']}, but the array must be exactly its ring of dummies")
    halves = {net: [place for place, nets in grid.items() if nets["top"] == net and nets["bottom"] != net] for net in COUNTS}
    counts = {net: len(places) for net, places in halves.items()}
    if counts != COUNTS:
        raise ValueError(f"the array holds {counts} units by top plate, not {COUNTS}")

    pitch = (UNIT + ROW_GAP, UNIT + COLUMN_GAP)
    centres = {net: [sum(place[axis] for place in places) / len(places) * pitch[axis] for axis in (0, 1)]
               for net, places in halves.items()}
    (first, one), (second, other) = centres.items()
    distance = ((one[0] - other[0]) ** 2 + (one[1] - other[1]) ** 2) ** 0.5
    if distance > CENTROID_LIMIT:
        raise ValueError(f"the centroids of the {first} and {second} top plates are {distance:.3f} um apart, "
                         f"more than {CENTROID_LIMIT} um")

    tallies = {}
    for net, places in halves.items():
        for row, column in places:
            around = [grid[row + dy, column + dx] for dy, dx in ((-1, 0), (1, 0), (0, -1), (0, 1))]
            if any(nets["top"] == net for nets in around):
                raise ValueError(f"the {net} unit in row {row}, column {column} has a neighbour of its own half")
            tallies.setdefault(net, []).append(sum(nets["top"] == nets["bottom"] for nets in around))
    if len({tuple(sorted(tally)) for tally in tallies.values()}) != 1:
        raise ValueError(f"the halves have {tallies} dummy neighbours per unit")
    return distance


def _via3(cell, x, y, upright=False):
    """Two via3 cuts centred on x, y, side by side or one above the other."""
    for offset in (-200, 200):
        cx, cy = (x, y + offset) if upright else (x + offset, y)
        box(cell, VIA3, cx - 100, cy - 100, cx + 100, cy + 100)


def _span(cell, layer, left, right, edge, sign, near, far):
    """A box from left to right, near to far nm from edge on the side that sign gives."""
    one, other = edge + sign * near, edge + sign * far
    box(cell, layer, left, min(one, other), right, max(one, other))


def _tabs(cell, x, edge, sign, nets, near):
    """The two tabs of the unit whose capm starts at x, from its edge into its channel."""
    middle = lambda pair: sum(pair) // 2
    top_x, bottom_x = x + nm(UNIT) // 4, x + 3 * nm(UNIT) // 4
    if nets["top"] == near:
        _span(cell, MET4, top_x - TAB // 2, top_x + TAB // 2, edge, sign, 0, middle(NEAR))
        _span(cell, MET3, bottom_x - TAB // 2, bottom_x + TAB // 2, edge, sign, 0, middle(FAR))
    else:
        _span(cell, MET4, top_x - TAB // 2, top_x + TAB // 2, edge, sign, 0, TURN_END)
        _via3(cell, top_x, edge + sign * TURN)
        _span(cell, MET3, top_x - TAB // 2, top_x + TAB // 2, edge, sign, TURN - 300, middle(FAR))
        _span(cell, MET3, bottom_x - TAB // 2, bottom_x + TAB // 2, edge, sign, 0, NEAR_TAB_END)
        _via3(cell, bottom_x, edge + sign * middle(NEAR))


def cd(layout, name):
    """The filter capacitor: a common-centroid array of MIM units in a ring of dummies, wired to met3 spines on the right."""
    distance = check(ORDER)
    top = layout.create_cell(name)
    unit = mim(layout, UNIT, UNIT)
    pitch_x, pitch_y = nm(UNIT + COLUMN_GAP), nm(UNIT + ROW_GAP)
    rows, columns = len(ORDER), len(ORDER[0])
    right = (columns - 1) * pitch_x + nm(UNIT)
    spine_x = {}
    for net, offset in SPINES:
        spine_x.setdefault(net, []).append(right + nm(offset))
    reach = {net: [] for net in spine_x}   # y of every wire that meets a spine

    # UNITS
    for row, line in enumerate(ORDER):
        y = (rows - 1 - row) * pitch_y
        for column, letter in enumerate(line):
            top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(column * pitch_x, y)))

    # CHANNELS
    # Active rows count from the bottom.
    start = pitch_x + nm(UNIT) // 4 - TAB // 2
    exit_x = right + nm(EXIT)
    active = rows - 2
    for index in range(active):
        row = rows - 2 - index
        y = (rows - 1 - row) * pitch_y
        edge, sign = (y, -1) if index < active // 2 else (y + nm(UNIT), 1)
        near, far = ("OUTP", "OUTN") if index % 2 == 0 else ("OUTN", "OUTP")
        for column in range(1, columns - 1):
            _tabs(top, column * pitch_x, edge, sign, UNITS[ORDER[row][column]], near)
        _span(top, MET3, start, exit_x + TAB // 2, edge, sign, *FAR)
        _via3(top, exit_x, edge + sign * sum(FAR) // 2)
        for net, depth in ((near, NEAR), (far, FAR)):
            begin = start if net == near else exit_x - TAB // 2
            _span(top, MET4, begin, spine_x[net][0] + SPINE, edge, sign, *depth)
            _via3(top, spine_x[net][0], edge + sign * sum(depth) // 2, upright=True)
            reach[net].append(min(edge + sign * depth[0], edge + sign * depth[1]))

    # DUMMIES
    # The ring is joined on met3 and met4 along its left column and its top and bottom rows, and every dummy of
    # the right column meets the VSS spine. The buses leave between the right column's dummies.
    middle = nm(UNIT) // 2
    for row in range(rows):
        y = (rows - 1 - row) * pitch_y
        for column in range(columns):
            x = column * pitch_x
            if column == 0 and row < rows - 1:
                for layer in (MET3, MET4):
                    box(top, layer, x + middle - 2 * TAB, y - pitch_y + nm(UNIT), x + middle + 2 * TAB, y)
                _via3(top, x + middle, y - nm(ROW_GAP) // 2)
            if row in (0, rows - 1) and column < columns - 1:
                for layer in (MET3, MET4):
                    box(top, layer, x + nm(UNIT), y + middle - 2 * TAB, x + pitch_x, y + middle + 2 * TAB)
                _via3(top, x + nm(UNIT) + nm(COLUMN_GAP) // 2, y + middle, upright=True)
        box(top, MET4, right, y + middle - TAB, right + MIM_CLEAR, y + middle + TAB)
        end = spine_x["VSS"][-1 if row == rows - 1 else 0]
        box(top, MET3, right, y + middle - TAB, end + SPINE // 2, y + middle + TAB)
        _via3(top, right + MIM_CLEAR // 2 + 200, y + middle, upright=True)
        reach["VSS"].append(y + middle - TAB)

    # SPINES
    ceiling = (rows - 1) * pitch_y + nm(UNIT) + 1000
    for net in PORTS:
        for x in spine_x[net]:
            box(top, MET3, x - SPINE // 2, min(reach[net]), x + SPINE // 2, ceiling + SPINE // 2)
        top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(net, db.Trans(spine_x[net][0], ceiling)))
    print(f"{name}: the OUTP and OUTN halves' centroids are {distance:.3f} um apart")
    return top


if __name__ == "__main__":
    sys.exit(command(cd, "Draw the slabdcm filter capacitor."))
