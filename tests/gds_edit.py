"""Edits of built GDS copies for the check tests"""

import klayout.db as db

from crosstrip.layout.kit import LAYERS
from crosstrip.layout.ring import PSD_OVERLAP, RING_WIDTH


def fingers(layout, top, line=0):
    """Finger instances of one line of the top cell from left to right, dummies included.

    Lines count from the top; rings and other cells without fingers are left out.
    """
    placed = [inst for inst in top.each_inst() if not inst.cell.name.endswith("_ring")]
    heights = sorted({inst.trans.disp.y for inst in placed}, reverse=True)
    return sorted((inst for inst in placed if inst.trans.disp.y == heights[line]), key=lambda inst: inst.trans.disp.x)


def rewrite(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    edit(layout, top)
    layout.write(str(target))
    return target


def reorder(source, target, order, line=0):
    """Put the finger that stood at order[i] into place i (positions count the dummies)."""

    def edit(layout, top):
        row = fingers(layout, top, line)
        places = [inst.trans.disp for inst in row]
        if sorted(order) != list(range(len(row))):
            raise ValueError(f"order {order} is no permutation of {len(row)} places")
        for place, old in enumerate(order):
            row[old].transform(db.Trans(places[place] - row[old].trans.disp))

    return rewrite(source, target, edit)


def shift(source, target, position, dx):
    """Move one finger sideways by dx nm."""

    def edit(layout, top):
        fingers(layout, top)[position].transform(db.Trans(dx, 0))

    return rewrite(source, target, edit)


def delete(source, target, positions):
    def edit(layout, top):
        row = fingers(layout, top)
        for position in positions:
            row[position].delete()

    return rewrite(source, target, edit)


def ring_side(layout, ring, layer_names, side="top"):
    """Shapes of the ring cell on the named layers that lie in one side's band."""
    activ = db.Region(ring.shapes(layout.layer(*LAYERS["Activ"]))).bbox()
    if side == "top":
        band = db.Box(activ.left - PSD_OVERLAP, activ.top - RING_WIDTH - PSD_OVERLAP,
                      activ.right + PSD_OVERLAP, activ.top + PSD_OVERLAP)
    elif side == "right":
        band = db.Box(activ.right - RING_WIDTH - PSD_OVERLAP, activ.bottom + RING_WIDTH,
                      activ.right + PSD_OVERLAP, activ.top - RING_WIDTH)
    else:
        raise ValueError(f"no ring side {side}")
    found = []
    for name in layer_names:
        for shape in ring.shapes(layout.layer(*LAYERS[name])).each():
            if band.contains(shape.bbox().p1) and band.contains(shape.bbox().p2):
                found.append(shape)
    return found


def cut_ring(source, target, layer_names, side="top"):
    """Delete one side of every ring of the top cell on the named layers."""

    def edit(layout, top):
        rings = [cell for cell in layout.each_cell() if cell.name.endswith("_ring")]
        if not rings:
            raise ValueError(f"{source} has no ring cell")
        for ring in rings:
            shapes = ring_side(layout, ring, layer_names, side)
            if not shapes:
                raise ValueError(f"ring {ring.name} has nothing on {layer_names} on its {side} side")
            for shape in shapes:
                shape.delete()

    return rewrite(source, target, edit)


def drop_ring_contact(source, target):
    """Delete the middle contact of the top side of every ring."""

    def edit(layout, top):
        for ring in (cell for cell in layout.each_cell() if cell.name.endswith("_ring")):
            contacts = sorted(ring_side(layout, ring, ["Cont"]), key=lambda shape: shape.bbox().left)
            contacts[len(contacts) // 2].delete()

    return rewrite(source, target, edit)


def units(layout, top):
    """cap_cmim unit instances of the top cell, row by row from the top, each row from the left."""
    placed = [inst for inst in top.each_inst() if inst.cell.name.startswith("cmim")]
    return sorted(placed, key=lambda inst: (-inst.trans.disp.y, inst.trans.disp.x))


def shift_unit(source, target, position, dx):
    """Move one cap_cmim unit (counted as units() orders them) sideways by dx nm."""

    def edit(layout, top):
        units(layout, top)[position].transform(db.Trans(dx, 0))

    return rewrite(source, target, edit)
