"""Cap array: two ratioed cap_cmim capacitors, common-centroid, in a ring of dummy units"""

import math
from dataclasses import dataclass

import klayout.db as db

from .device import box as _box
from .kit import kit_string, layer, pcell, um
from .netlist import Cap, Subckt
from .sizes import CAP_ROWS, CAP_SIDE, CAP_UNITS

# Top-metal sizes (nm)
TM1_SPACE = 1640
# Plate to channel: wider than TM1.b, because the channel's side coupling to the other capacitor's
# plates falls from about 82 to 49 aF/um, read from Magic's TopMetal1 sidewall term (162 aF/um over the
# spacing plus 0.34 um)
CHANNEL_SPACE = 3000
CHANNEL = 2000
STUB = 2000
MIM_TO_TM1 = 600
TV1 = 420
TV1_PAD = 1640
TV2 = 900
TM2_WIDTH = 2000
MIM_SPACE = 600
PIN = 1000
TM1_WIDTH = 1640


@dataclass
class Array:
    """A drawn array: its cell, the capacitor letter of each active unit by row, and its pitches (nm)."""

    cell: db.Cell
    pattern: list
    pitch: tuple


def pattern(units, rows):
    """Letters A and B for each active unit, row by row, symmetric under a half turn about the centre.

    The first half of the units in raster order is dealt out along a serpentine path in the ratio of
    the two counts, and the second half repeats it turned by 180 degrees, so both capacitors share the
    array's centre. An odd total puts the odd capacitor's extra unit in the centre.
    """
    count_a, count_b = units
    if count_a < 1 or count_b < 1:
        raise ValueError(f"each capacitor needs at least one unit, not {count_a} and {count_b}")
    total = count_a + count_b
    CAP_UNITS.check(total)
    CAP_ROWS.check(rows)
    if rows % 2 == 0:
        raise ValueError(f"{rows} rows would give A one more channel than B; an odd number of rows gives each "
                         "capacitor the same length of wiring")
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows")
    if total % 2 == 0 and count_a % 2:
        raise ValueError(f"{count_a} and {count_b} units cannot share a centre: an even array needs even counts")
    columns = total // rows
    half = total // 2
    # Units of A among the first half; the centre unit, if any, goes to the odd count
    centre = None
    if total % 2:
        centre = "A" if count_a % 2 else "B"
    first_a = (count_a - (centre == "A")) // 2

    serpentine = []
    for row in range(rows):
        line = [row * columns + column for column in range(columns)]
        serpentine += line if row % 2 == 0 else line[::-1]
    serpentine = [index for index in serpentine if index < half]
    letters = [None] * total
    dealt = 0
    for step, index in enumerate(serpentine, 1):
        take_a = math.floor(step * first_a / half + 0.5) > dealt
        letters[index] = "A" if take_a else "B"
        dealt += take_a
    for index in range(half):
        letters[total - 1 - index] = letters[index]
    if centre:
        letters[half] = centre
    return [letters[row * columns:(row + 1) * columns] for row in range(rows)]


def _via(cell, name, size, x, y):
    _box(cell, name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def _pin(cell, metal, net, area):
    _box(cell, metal, area.left, area.bottom, area.right, area.top)
    _box(cell, f"{metal}.pin", area.left, area.bottom, area.right, area.top)
    cell.shapes(layer(cell.layout(), f"{metal}.label")).insert(
        db.Text(net, db.Trans(area.center().x, area.center().y)))


def _unit(layout, side):
    """The PCell unit and the outlines of its MIM and top plate."""
    width, length = side
    for value in side:
        CAP_SIDE.check(value / 1000)
        if value % 10:
            raise ValueError(f"cap_cmim unit side {value / 1000:g} um is off the 10 nm grid")
    unit = pcell(layout, "cmim", w=kit_string(width), l=kit_string(length))
    mim = db.Region(unit.begin_shapes_rec(layer(layout, "MIM"))).bbox()
    plate = db.Region(unit.begin_shapes_rec(layer(layout, "TopMetal1"))).bbox()
    if mim.width() != width or mim.height() != length or plate.width() < TM1_WIDTH or plate.height() < TM1_WIDTH:
        raise RuntimeError(f"the cmim PCell drew MIM {mim} and top plate {plate} for {width} x {length} nm")
    return unit, mim, plate


def cap_array(layout, name, units=(2, 2), unit=(5.0, 5.0), rows=1, nets=("A", "B", "BOT")):
    """Capacitors A and B of units[0] and units[1] cap_cmim units of unit (w, l) um in rows.

    nets names the top plate of A, the top plate of B and the shared bottom plate. A ring of dummy
    units surrounds the active ones, each dummy's top plate tied down to the bottom plate. The top
    plates run on TopMetal1 channels between the rows, A and B in turn, joined by a TopMetal2 bus at
    the left (A) and at the right (B); the bottom plates are Metal5.
    """
    if len(set(nets)) != 3:
        raise ValueError(f"the array needs three different nets, not {nets}")
    net_a, net_b, net_bottom = nets
    letters = pattern(units, rows)
    columns = len(letters[0])
    cell_unit, mim, plate = _unit(layout, (um(unit[0]), um(unit[1])))
    over_x = max(mim.left - plate.left, plate.right - mim.right, 0)
    over_y = max(mim.bottom - plate.bottom, plate.top - mim.top, 0)
    pitch_x = mim.width() + max(MIM_SPACE, TM1_SPACE + 2 * over_x)
    pitch_y = mim.height() + 2 * (CHANNEL_SPACE + over_y) + CHANNEL
    pitch_x = int(math.ceil(pitch_x / 10)) * 10
    pitch_y = int(math.ceil(pitch_y / 10)) * 10

    top = layout.create_cell(name)
    grid_rows, grid_columns = rows + 2, columns + 2

    def origin(row, column):
        """Lower left of the MIM of grid unit (row, column), row 0 at the top."""
        return column * pitch_x - mim.left, (grid_rows - 1 - row) * pitch_y - mim.bottom

    for row in range(grid_rows):
        for column in range(grid_columns):
            x, y = origin(row, column)
            top.insert(db.CellInstArray(cell_unit.cell_index(), db.Trans(x, y)))

    width, length = mim.width(), mim.height()
    left = 0
    right = (grid_columns - 1) * pitch_x + width
    bottom = 0
    upper = (grid_rows - 1) * pitch_y + length
    gap = pitch_y - length

    # Channel k runs below grid row k, between it and grid row k + 1; A on even k, B on odd
    channel_nets = [net_a if index % 2 == 0 else net_b for index in range(rows + 1)]
    edge = MIM_TO_TM1 + TM2_WIDTH
    channel_y = []
    for index in range(rows + 1):
        centre = (grid_rows - 1 - index) * pitch_y - gap // 2
        channel_y.append(centre)
        _box(top, "TopMetal1", left - edge, centre - CHANNEL // 2, right + edge, centre + CHANNEL // 2)

    # Active units: a stub from the plate to the channel of its net, above or below
    for row, line in enumerate(letters, 1):
        for column, letter in enumerate(line, 1):
            net = net_a if letter == "A" else net_b
            x, y = column * pitch_x, (grid_rows - 1 - row) * pitch_y
            above, below = row - 1, row
            if channel_nets[above] == net:
                _box(top, "TopMetal1", x + width // 2 - STUB // 2, y + length - 10,
                     x + width // 2 + STUB // 2, channel_y[above])
            else:
                _box(top, "TopMetal1", x + width // 2 - STUB // 2, channel_y[below],
                     x + width // 2 + STUB // 2, y + 10)

    # Dummies: a stub outwards to a TopVia1 on the bottom plate's margin
    reach = MIM_TO_TM1 + TV1_PAD
    for row in range(grid_rows):
        for column in range(grid_columns):
            if 0 < row < grid_rows - 1 and 0 < column < grid_columns - 1:
                continue
            x, y = column * pitch_x, (grid_rows - 1 - row) * pitch_y
            cx, cy = x + width // 2, y + length // 2
            if row == 0:
                stub = db.Box(cx - STUB // 2, y + length - 10, cx + STUB // 2, y + length + reach)
                via = (cx, y + length + MIM_TO_TM1 + TV1_PAD // 2)
            elif row == grid_rows - 1:
                stub = db.Box(cx - STUB // 2, y - reach, cx + STUB // 2, y + 10)
                via = (cx, y - MIM_TO_TM1 - TV1_PAD // 2)
            elif column == 0:
                stub = db.Box(x - reach, cy - TV1_PAD // 2, x + 10, cy + TV1_PAD // 2)
                via = (x - MIM_TO_TM1 - TV1_PAD // 2, cy)
            else:
                stub = db.Box(x + width - 10, cy - TV1_PAD // 2, x + width + reach, cy + TV1_PAD // 2)
                via = (x + width + MIM_TO_TM1 + TV1_PAD // 2, cy)
            _box(top, "TopMetal1", stub.left, stub.bottom, stub.right, stub.top)
            _via(top, "TopVia1", TV1, *via)

    # Bottom plate: each grid row's plates merged, the top and bottom margins and both side margins
    margin = MIM_TO_TM1 + TV1_PAD
    plate_overlap = 600
    for row in range(grid_rows):
        y = (grid_rows - 1 - row) * pitch_y
        low = y - (margin if row == grid_rows - 1 else plate_overlap)
        high = y + length + (margin if row == 0 else plate_overlap)
        _box(top, "Metal5", left - margin, low, right + margin, high)
    for side in (left - margin, right):
        _box(top, "Metal5", side, bottom - margin, side + margin, upper + margin)

    # TopMetal2 buses: A on the left, B on the right, one TopVia2 on each channel end
    for net, x in ((net_a, left - edge + TM2_WIDTH // 2), (net_b, right + edge - TM2_WIDTH // 2)):
        ys = [y for y, each in zip(channel_y, channel_nets) if each == net]
        for y in ys:
            _via(top, "TopVia2", TV2, x, y)
        area = db.Box(x - TM2_WIDTH // 2, min(ys) - CHANNEL // 2, x + TM2_WIDTH // 2, max(ys) + CHANNEL // 2)
        _pin(top, "TopMetal2", net, area)
    corner = db.Box(left - margin, bottom - margin, left - margin + PIN, bottom - margin + PIN)
    _pin(top, "Metal5", net_bottom, corner)

    dummies = 2 * (grid_rows + grid_columns) - 4
    w_um, l_um = width / 1000, length / 1000
    devices = [Cap("CA", net_a, net_bottom, w_um, l_um, units[0]),
               Cap("CB", net_b, net_bottom, w_um, l_um, units[1]),
               Cap("CD", net_bottom, net_bottom, w_um, l_um, dummies)]
    subckt = Subckt(name, [net_a, net_b, net_bottom], devices, [["CA", "CB"]])
    return Array(top, letters, (pitch_x, pitch_y)), subckt
