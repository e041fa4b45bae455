"""Device layer: MOS fingers, taps, buses and labels"""

from dataclasses import dataclass, field

import klayout.db as db

from .kit import GRID, kit_string, layer, pcell
from .sizes import FINGER_WIDTH, LENGTH

# Metal and via sizes (nm)
CONT = 160
CONT_SPACE = 180
M1_WIDTH = 160
M1_SPACE = 180
VIA1 = 190
VIA1_SPACE = 220
PAD = 290
BUS_WIDTH = 300
BUS_PITCH = 600
ACTIV_SPACE = 210

# Gate contact row below each finger
GATE_CONT_TOP = -310
GATE_POLY_BOTTOM = -540
GATE_BAR = (-520, -260)
FIRST_BUS = -1000

# Smallest gate length whose contact fits between the diffusion straps
MIN_LENGTH = 500
# Narrowest finger the kit's PCell contacts on the 10 nm grid
MIN_WIDTH = 300

TAP_HEIGHT = 300
TAP_OVERHANG = 1500
TAP_VIA_FROM_END = 400

# Metal1 jumpers between the two buses of a shared net, beyond the fingers
JUMPER_FIRST = 400
JUMPER_PITCH = PAD + M1_SPACE


@dataclass
class Finger:
    """One gate of a row; device is "" for a dummy. width (nm) is its own, or 0 for the line's."""

    device: str
    left: str
    gate: str
    right: str
    width: int = 0


@dataclass
class Row:
    """Where a drawn row put its fingers and buses."""

    cell: db.Cell
    pitch: int
    finger_x: list
    bus_y: dict
    instances: list = field(default_factory=list)


def snap(value):
    return int(round(value / GRID)) * GRID


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(x, y)))


def pin(cell, metal, net, left, bottom, right, top):
    """A horizontal port: pin shape over drawn metal in this cell, labelled near its left end."""
    box(cell, metal, left, bottom, right, top)
    box(cell, f"{metal}.pin", left, bottom, right, top)
    label(cell, f"{metal}.label", net, left + BUS_WIDTH, (bottom + top) // 2)


def via1(cell, x, y):
    """Via1 with Metal1 and Metal2 landing pads centred on (x, y)."""
    half = VIA1 // 2
    box(cell, "Via1", x - half, y - half, x + half, y + half)
    box(cell, "Metal1", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)


def contacts_along(start, stop):
    """Centres of as many contacts as fit between start and stop."""
    count = max(1, (stop - start + CONT_SPACE) // (CONT + CONT_SPACE))
    span = count * CONT + (count - 1) * CONT_SPACE
    first = start + (stop - start - span) // 2 + CONT // 2
    return [snap(first + index * (CONT + CONT_SPACE)) for index in range(count)]


def check_contacts(width, device=""):
    """Refuse a finger width (nm) that the kit's PCell draws without contacts."""
    if width < MIN_WIDTH and width % 10:
        prefix = f"{device}: " if device else ""
        raise ValueError(f"{prefix}finger width {width / 1000:g} um is under 0.3 um and off the 10 nm grid, "
                         "where the kit's PCell draws the finger without contacts")


def check_size(width, length):
    if length < MIN_LENGTH:
        raise ValueError(f"gate length {length / 1000:g} um is under {MIN_LENGTH / 1000:g} um, "
                         "where the gate contact no longer fits between the diffusion straps; "
                         "draw it in the short-gate style (crosstrip.layout.short)")
    check_contacts(width)
    if width < 150:
        raise ValueError(f"finger width {width / 1000:g} um is under the kit's 0.15 um")
    FINGER_WIDTH.check(width / 1000)
    LENGTH.check(length / 1000)


def mos_outline(layout, kind, width, length):
    """The PCell's Activ box, gate box and its two Metal1 strap boxes."""
    device = pcell(layout, kind, w=kit_string(width), l=kit_string(length), ng=1)
    activ = db.Region(device.begin_shapes_rec(layer(layout, "Activ"))).bbox()
    gate = db.Region(device.begin_shapes_rec(layer(layout, "GatPoly"))).bbox()
    straps = sorted((polygon.bbox() for polygon in
                     db.Region(device.begin_shapes_rec(layer(layout, "Metal1"))).merged().each()),
                    key=lambda strap: strap.left)
    if len(straps) != 2:
        raise RuntimeError(f"the {kind} PCell drew {len(straps)} Metal1 straps, not 2")
    return device, activ, gate, straps


def finger_cell(layout, name, kind, width, length, bus_y, finger):
    """A finger with its gate contact and straps down to its three buses."""
    cell = layout.create_cell(name)
    device, activ, gate, straps = mos_outline(layout, kind, width, length)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # Extend the gate to a contact row below the channel
    box(cell, "GatPoly", gate.left, GATE_POLY_BOTTOM, gate.right, gate.bottom)
    bar_left = straps[0].right + M1_SPACE
    bar_right = straps[1].left - M1_SPACE
    for x in contacts_along(bar_left + 50, bar_right - 50):
        box(cell, "Cont", x - CONT // 2, GATE_CONT_TOP - CONT, x + CONT // 2, GATE_CONT_TOP)
    box(cell, "Metal1", bar_left, GATE_BAR[0], bar_right, GATE_BAR[1])
    gate_x = snap((bar_left + bar_right) / 2)

    # Run each terminal down to its bus
    landings = {}
    for net, x, top in ((finger.left, snap(straps[0].center().x), activ.top // 2),
                        (finger.gate, gate_x, GATE_BAR[0] + M1_WIDTH),
                        (finger.right, snap(straps[1].center().x), activ.top // 2)):
        y = bus_y[net]
        box(cell, "Metal1", x - M1_WIDTH // 2, y - PAD // 2, x + M1_WIDTH // 2, top)
        via1(cell, x, y)
        landings.setdefault(y, []).append(x)
    # Join the pads of terminals that land on one bus (a dummy's), which short fingers set closer than M1.b
    for y, xs in landings.items():
        if len(xs) > 1:
            box(cell, "Metal1", min(xs) - PAD // 2, y - PAD // 2, max(xs) + PAD // 2, y + PAD // 2)
    return cell, activ


def tap_strip(cell, kind, left, right, centre):
    """A substrate (nmos) or n-well (pmos) tap strip with its contacts."""
    bottom, top = centre - TAP_HEIGHT // 2, centre + TAP_HEIGHT // 2
    box(cell, "Activ", left, bottom, right, top)
    if kind == "nmos":
        box(cell, "pSD", left - 30, bottom - 30, right + 30, top + 30)
    for x in contacts_along(left + 70, right - 70):
        box(cell, "Cont", x - CONT // 2, bottom + 70, x + CONT // 2, top - 70)


@dataclass
class Line:
    """Fingers of one size that share a row."""

    fingers: list
    width: int
    length: int


def draw_row(layout, name, kind, fingers, width, length, buses, rail, tap=True):
    """Fingers at one pitch over a bank of Metal2 buses, one a net, with the tap on the rail bus.

    buses lists the nets from the top bus down; the rail must come last, and None leaves a track free.
    """
    return draw_rows(layout, name, kind, [Line(fingers, width, length)], buses, rail, tap)


def bank_order(lines, buses, rail):
    """Bus nets from the top down, and the nets that the two lines share apart from the rail.

    The upper line's nets come first and the lower line's last, with the rail between them, so that
    no strap of one line crosses a strap of the other. A shared net gets a bus in each half.
    """
    used = [{net for finger in line.fingers for net in (finger.left, finger.gate, finger.right)} for line in lines]
    if len(lines) == 1:
        return [(net, 0) for net in buses], []
    shared = [net for net in buses if net in used[0] and net in used[1] and net != rail]
    upper = [(net, 0) for net in buses if net in used[0] and net not in shared and net != rail]
    lower = [(net, 1) for net in buses if net in used[1] and net not in shared and net != rail]
    order = upper + [(net, 0) for net in shared] + [(rail, 0)] + [(net, 1) for net in shared] + lower
    return order, shared


def draw_rows(layout, name, kind, lines, buses, rail, tap=True):
    """One or two lines of fingers sharing a bank of Metal2 buses.

    The first line stands above the bank and the second, mirrored, below it. A tap strip under the
    rail bus is drawn only for a single line; two lines need a ring.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"no MOS kind {kind}")
    if not 1 <= len(lines) <= 2:
        raise ValueError(f"a bank takes one or two lines of fingers, not {len(lines)}")
    if tap and len(lines) > 1:
        raise ValueError("a tap strip fits under a single line only; wrap two lines in a ring")
    for line in lines:
        check_size(line.width, line.length)
        for width in {finger.width for finger in line.fingers if finger.width}:
            check_size(width, line.length)
    if buses[-1] != rail:
        raise ValueError("the rail must be the lowest bus")
    wanted = {net for line in lines for finger in line.fingers for net in (finger.left, finger.gate, finger.right)}
    if wanted - set(buses):
        raise ValueError(f"no bus for {sorted(wanted - set(buses))}")

    top = layout.create_cell(name)
    order, shared = bank_order(lines, buses, rail)
    place = {entry: FIRST_BUS - index * BUS_PITCH for index, entry in enumerate(order)}
    upper_y = {net: y for (net, half), y in place.items() if half == 0}
    lower_y = dict(upper_y, **{net: y for (net, half), y in place.items() if half == 1})
    # The lower line is drawn upright against mirrored buses, then flipped below the bank
    flip_y = min(place.values()) + FIRST_BUS
    flipped_bus_y = {net: flip_y - y for net, y in lower_y.items()}

    # Size each line and centre the narrower one on the wider. A finger of its own width stands on the
    # same baseline as the line's, so only its top end moves; the pitch follows the gate length alone
    drawn = []
    for index, line in enumerate(lines):
        cells = {}
        for finger in line.fingers:
            key = (finger.left, finger.gate, finger.right, finger.width or line.width)
            if key not in cells:
                cells[key] = finger_cell(layout, f"{name}_f{index}_{len(cells)}" if len(lines) > 1
                                         else f"{name}_f{len(cells)}", kind, finger.width or line.width,
                                         line.length, flipped_bus_y if index else upper_y, finger)
        across = max(activ.width() for _, activ in cells.values())
        pitch = snap(across + max(ACTIV_SPACE, 300))
        span = (len(line.fingers) - 1) * pitch + across
        drawn.append((line, cells, pitch, span))
    widest = max(span for *_, span in drawn)

    # Place fingers at one pitch a line
    xs = []
    instances = []
    spans = []
    for index, (line, cells, pitch, span) in enumerate(drawn):
        offset = snap((widest - span) / 2)
        spans.append((offset, offset + span))
        for number, finger in enumerate(line.fingers):
            cell, _ = cells[(finger.left, finger.gate, finger.right, finger.width or line.width)]
            x = offset + number * pitch
            trans = db.Trans(db.Trans.M0, x, flip_y) if index else db.Trans(x, 0)
            if index == 0:
                xs.append(x)
            instances.append(top.insert(db.CellInstArray(cell.cell_index(), trans)))

    # Draw the buses, labelling the upper bus of a shared net. The rail and the shared nets run the whole
    # bank for the tap and the jumpers; a net of one line of two reaches only across that line, which keeps
    # the wiring of the narrow line's nets short
    overhang = max(TAP_OVERHANG, JUMPER_FIRST + len(shared) * JUMPER_PITCH)
    left = -overhang
    right = widest + overhang
    used = [{net for finger in line.fingers for net in (finger.left, finger.gate, finger.right)} for line in lines]
    for (net, half), y in place.items():
        if net is None:
            continue  # a free track
        start, stop = left, right
        owners = [index for index, nets in enumerate(used) if net in nets]
        if len(lines) > 1 and net != rail and net not in shared and len(owners) == 1:
            first, last = spans[owners[0]]
            start, stop = max(left, first - TAP_OVERHANG), min(right, last + TAP_OVERHANG)
        if half == 0 or net not in shared:
            pin(top, "Metal2", net, start, y - BUS_WIDTH // 2, stop, y + BUS_WIDTH // 2)
        else:
            box(top, "Metal2", start, y - BUS_WIDTH // 2, stop, y + BUS_WIDTH // 2)

    # Join the two buses of each shared net at both ends of the bank
    for index, net in enumerate(shared):
        for x in (-JUMPER_FIRST - index * JUMPER_PITCH, widest + JUMPER_FIRST + index * JUMPER_PITCH):
            box(top, "Metal1", x - M1_WIDTH // 2, lower_y[net] - PAD // 2, x + M1_WIDTH // 2, upper_y[net] + PAD // 2)
            via1(top, x, upper_y[net])
            via1(top, x, lower_y[net])

    if tap:
        rail_tap(top, kind, left, right, upper_y[rail])
    if kind == "pmos":
        well(top)
    return Row(top, drawn[0][2], xs, upper_y, instances)


def rail_tap(cell, kind, left, right, rail_y):
    """A tap strip under the rail bus, tied to it by Metal1 and two Via1 at each end; returns its centre."""
    tap_y = rail_y - BUS_PITCH
    tap_strip(cell, kind, left, right, tap_y)
    box(cell, "Metal1", left, tap_y - TAP_HEIGHT // 2, right, rail_y + PAD // 2)
    for end in (left + TAP_VIA_FROM_END, right - TAP_VIA_FROM_END):
        for step in (-1, 1):
            x = end + step * (VIA1 + VIA1_SPACE) // 2
            box(cell, "Via1", x - VIA1 // 2, rail_y - VIA1 // 2, x + VIA1 // 2, rail_y + VIA1 // 2)
    return tap_y


def well(cell):
    """An NWell box 0.4 um beyond every Activ of the cell."""
    outline = db.Region(cell.begin_shapes_rec(layer(cell.layout(), "Activ"))).bbox().enlarged(400, 400)
    box(cell, "NWell", outline.left, outline.bottom, outline.right, outline.top)
