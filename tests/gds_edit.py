"""Edits of built GDS copies for the check tests"""

import klayout.db as db


def fingers(layout, top):
    """The top cell's finger instances from left to right, dummies included."""
    return sorted(top.each_inst(), key=lambda inst: inst.trans.disp.x)


def rewrite(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    edit(layout, top)
    layout.write(str(target))
    return target


def reorder(source, target, order):
    """Put the finger that stood at order[i] into place i (positions count the dummies)."""

    def edit(layout, top):
        row = fingers(layout, top)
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
