"""Resistor: rppd segments in series"""

import klayout.db as db

from .device import BUS_PITCH, BUS_WIDTH, FIRST_BUS, TAP_OVERHANG, Row, box, pin, rail_tap, snap, via1
from .kit import kit_string, layer, pcell, um
from .netlist import Res, Subckt
from .sizes import SEGMENT_LENGTH, SEGMENT_WIDTH, SEGMENTS

# Poly to poly between neighbouring segments (nm). The PCell's SalBlock reaches 0.2 um past the poly on
# each side, so Sal.b (0.42 um) needs 0.82 um; 1 um also leaves a wire down the gap 0.37 um of Metal1 space
# each side
GAP = 1000
# Metal1 wires from the heads to the buses; at 0.3 um they stay clear of M1.e's wide-line spacing
WIRE = BUS_WIDTH


def segment_outline(layout, width, length):
    """The rppd PCell of one segment, its body box and its bottom and top Metal1 heads."""
    segment = pcell(layout, "rppd", w=kit_string(width), l=kit_string(length), b=0)
    body = db.Region(segment.begin_shapes_rec(layer(layout, "PolyRes"))).bbox()
    heads = sorted((polygon.bbox() for polygon in
                    db.Region(segment.begin_shapes_rec(layer(layout, "Metal1"))).merged().each()),
                   key=lambda head: head.bottom)
    if body.width() != width or body.height() != length:
        raise RuntimeError(f"the rppd PCell drew a body of {body.width()} x {body.height()} nm, "
                           f"not {width} x {length} nm")
    if len(heads) != 2 or not heads[0].top < body.bottom < body.top < heads[1].bottom:
        raise RuntimeError(f"the rppd PCell drew Metal1 heads {heads}, not one below and one above its body")
    return segment, body, heads


def check_nets(a, b, rail):
    if a == b:
        raise ValueError(f"the two ends of the resistor are both on {a}")
    if a == rail:
        raise ValueError(f"end a is on the rail {rail}; give the rail end as b")


def string_nets(a, b, segments):
    """Nets from a to b through the joins between segments."""
    return [a] + [f"R_{index}" for index in range(1, segments)] + [b]


def resistor(layout, name, width, length, segments, a="A", b="B", rail="VSS"):
    """segments rppd segments of width x length um in series from a to b, with a dummy at each end on rail.

    With layout None nothing is drawn, and the row returned is None.
    """
    SEGMENT_WIDTH.check(width)
    SEGMENT_LENGTH.check(length)
    if segments != int(segments):
        raise ValueError(f"rppd segments {segments} is not a whole number")
    segments = int(segments)
    SEGMENTS.check(segments)
    check_nets(a, b, rail)
    width_nm, length_nm = um(width), um(length)

    nets = string_nets(a, b, segments)
    devices = [Res(f"R{index}", nets[index - 1], nets[index], rail, width, length)
               for index in range(1, segments + 1)]
    ports = [a, b] + ([rail] if rail != b else [])
    subckt = Subckt(name, ports, devices)
    if layout is None:
        return None, subckt
    return draw(layout, name, width_nm, length_nm, segments, a, b, rail), subckt


def draw(layout, name, width, length, segments, a, b, rail):
    top = layout.create_cell(name)
    segment, body, heads = segment_outline(layout, width, length)
    pitch = width + GAP
    columns = segments + 2
    xs = [column * pitch for column in range(columns)]
    instances = [top.insert(db.CellInstArray(segment.cell_index(), db.Trans(x, 0))) for x in xs]

    # Place the buses below the line, the rail lowest
    order = [a, b] + ([rail] if rail != b else [])
    bus_y = {net: FIRST_BUS - index * BUS_PITCH for index, net in enumerate(order)}
    left = -GAP // 2 - TAP_OVERHANG
    right = xs[-1] + width + GAP // 2 + TAP_OVERHANG
    for net, y in bus_y.items():
        pin(top, "Metal2", net, left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
    rail_tap(top, "nmos", left, right, bus_y[rail])

    def head(column, end):
        return heads[end].moved(db.Vector(xs[column], 0))

    def drop(x, start, net):
        """A wire from start down to the bus of net, with its via."""
        y = bus_y[net]
        box(top, "Metal1", x - WIRE // 2, y, x + WIRE // 2, start)
        via1(top, x, y)

    # Join heads into a serpentine: tops after odd segments, bottoms after even ones
    for column in range(1, segments):
        end = 1 if column % 2 else 0
        first, second = head(column, end), head(column + 1, end)
        box(top, "Metal1", first.left, first.bottom, second.right, second.top)

    # Run a down from the first segment's bottom head
    start = head(1, 0)
    drop(snap(start.center().x), start.top, a)

    # Run b down from the last segment's bottom head, or from its top head through the gap beyond it
    last = head(segments, 0 if segments % 2 == 0 else 1)
    if segments % 2 == 0:
        drop(snap(last.center().x), last.top, b)
    else:
        x = xs[segments] + width + GAP // 2
        box(top, "Metal1", last.left, last.bottom, x + WIRE // 2, last.top)
        drop(x, last.top, b)

    # Tie both heads of each dummy to a wire outside the line, down to the rail
    for column, x in ((0, -GAP // 2), (columns - 1, xs[-1] + width + GAP // 2)):
        for end in (0, 1):
            piece = head(column, end)
            box(top, "Metal1", min(piece.left, x - WIRE // 2), piece.bottom, max(piece.right, x + WIRE // 2),
                piece.top)
        drop(x, head(column, 1).top, rail)

    return Row(top, pitch, xs, bus_y, instances)
