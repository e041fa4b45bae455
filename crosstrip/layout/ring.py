"""Guard rings: substrate ring and n-well ring"""

from dataclasses import dataclass

import klayout.db as db

from .device import CONT, TAP_HEIGHT, VIA1, VIA1_SPACE, box, snap, tap_strip
from .kit import DBU, layer

# Ring sizes (nm)
RING_WIDTH = 400
# Ring Activ to the guarded cell's outline: pSD.j (0.30 to an NFET gate) plus the pSD overlap
RING_SPACE = 400
CONT_PITCH = 345
PSD_OVERLAP = 30
NWELL_OVERLAP = 240
VIA_PAD = 350
# A cross tie's Activ stops this far short of the ring's Activ (Act.b is 0.21 um)
CROSS_TIE_SPACE = 300


@dataclass
class Ring:
    """A drawn ring: its own cell, the net it ties and its Activ outlines in um."""

    cell: db.Cell
    kind: str
    net: str
    inner: db.DBox
    outer: db.DBox

    @property
    def enclosed_um2(self):
        return self.inner.area()


def spread(start, stop):
    """Contact centres from start to stop, both ends included, no closer than the contact pitch."""
    count = max(1, (stop - start) // CONT_PITCH)
    return [start + snap((stop - start) * index / count) for index in range(count + 1)]


def segments(outer, width):
    """Top, bottom, left and right pieces of a ring of the given width."""
    inner = outer.enlarged(-width, -width)
    return {
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def draw_loop(ring, outer):
    """Activ, Cont and Metal1 of the loop, each side a shape of its own."""
    for piece in segments(outer, RING_WIDTH).values():
        box(ring, "Activ", piece.left, piece.bottom, piece.right, piece.top)
        box(ring, "Metal1", piece.left, piece.bottom, piece.right, piece.top)

    # Place contacts on the centre line, corners on the top and bottom sides
    half = RING_WIDTH // 2
    left, right = outer.left + half, outer.right - half
    bottom, top = outer.bottom + half, outer.top - half
    across = spread(left, right)
    up = spread(bottom, top)[1:-1]
    centres = [(x, y) for y in (bottom, top) for x in across] + [(x, y) for x in (left, right) for y in up]
    for x, y in centres:
        box(ring, "Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)


def bus_of(cell, net):
    """The Metal2 pin shape of the cell that carries the label net."""
    layout = cell.layout()
    for text in cell.shapes(layer(layout, "Metal2.label")).each():
        if text.is_text() and text.text.string == net:
            spot = text.text.trans.disp
            for shape in cell.shapes(layer(layout, "Metal2.pin")).each():
                if shape.box.contains(db.Point(spot.x, spot.y)):
                    return shape.box
    raise ValueError(f"cell {cell.name} has no Metal2 bus labelled {net}")


def tie(cell, bus, outer):
    """Run the bus out over the left and right sides of the ring, two vias a side."""
    y = bus.center().y
    pieces = segments(outer, RING_WIDTH)
    box(cell, "Metal2", outer.left, bus.bottom, bus.left, bus.top)
    box(cell, "Metal2", bus.right, bus.bottom, outer.right, bus.top)
    for side in (pieces["left"], pieces["right"]):
        x = side.center().x
        box(cell, "Metal2", side.left, y - VIA_PAD, side.right, y + VIA_PAD)
        for step in (-1, 1):
            centre = y + step * (VIA1 + VIA1_SPACE) // 2
            box(cell, "Via1", x - VIA1 // 2, centre - VIA1 // 2, x + VIA1 // 2, centre + VIA1 // 2)


def wrap(layout, cell, kind, net):
    if kind not in ("substrate", "nwell"):
        raise ValueError(f"no ring kind {kind}")
    guarded = cell.bbox()
    if guarded.empty():
        raise ValueError(f"cell {cell.name} is empty, so there is nothing to guard")
    inner = guarded.enlarged(RING_SPACE, RING_SPACE)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    bus = bus_of(cell, net)

    ring = layout.create_cell(f"{cell.name}_ring")
    draw_loop(ring, outer)
    if kind == "substrate":
        for piece in segments(outer.enlarged(PSD_OVERLAP, PSD_OVERLAP), RING_WIDTH + 2 * PSD_OVERLAP).values():
            box(ring, "pSD", piece.left, piece.bottom, piece.right, piece.top)
    else:
        well = outer.enlarged(NWELL_OVERLAP, NWELL_OVERLAP)
        box(ring, "NWell", well.left, well.bottom, well.right, well.top)
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    tie(cell, bus, outer)
    return Ring(ring, kind, net, inner.to_dtype(DBU), outer.to_dtype(DBU))


def substrate_ring(layout, cell, net="VSS"):
    """A closed p+ ring tied to net around everything the cell holds."""
    return wrap(layout, cell, "substrate", net)


def nwell_ring(layout, cell, net="VDD"):
    """A closed n+ ring in n-well tied to net around everything the cell holds."""
    return wrap(layout, cell, "nwell", net)


def cross_tie(cell, ring, y):
    """A substrate tap strip across the inside of a substrate ring, centred on y (nm in cell's frame).

    Its Activ and contacts stop short of the ring's Activ, its pSD joins the ring's, and its Metal1 runs over both
    sides of the ring, which ties it to the ring's net. It is drawn in cell, not in the ring's own cell, so the ring
    stays one closed loop on each layer. The kit's latch-up rule LU.b asks that every part of N+ Activ outside
    NWell lie within 20 um of a substrate tie, which a ring alone no longer gives once its inside is over 40 um
    across both ways.
    """
    if ring.kind != "substrate":
        raise ValueError(f"a cross tie goes across a substrate ring, not an {ring.kind} ring")
    inner = ring.inner.to_itype(DBU)
    outer = ring.outer.to_itype(DBU)
    bottom, top = y - TAP_HEIGHT // 2, y + TAP_HEIGHT // 2
    if not (inner.bottom + TAP_HEIGHT < bottom and top + TAP_HEIGHT < inner.top):
        raise ValueError(f"a cross tie at y = {y} nm does not lie inside the ring")
    tap_strip(cell, "nmos", inner.left + CROSS_TIE_SPACE, inner.right - CROSS_TIE_SPACE, y)
    box(cell, "pSD", inner.left, bottom - PSD_OVERLAP, inner.right, top + PSD_OVERLAP)
    box(cell, "Metal1", outer.left, bottom, outer.right, top)
