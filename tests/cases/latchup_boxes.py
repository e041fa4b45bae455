"""Boxes of Activ, pSD, NWell and Cont for the latch-up check"""

import klayout.db as db

from crosstrip.layout.kit import LAYERS

# Contact of a tie, inset from its Activ (um)
CONT = 0.16
INSET = 0.07


def n_plus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top))]


def p_plus(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.03, bottom - 0.03, right + 0.03, top + 0.03))]


def contact(left, bottom):
    return [("Cont", (left + INSET, bottom + INSET, left + INSET + CONT, bottom + INSET + CONT))]


def substrate_tie(left, bottom, right, top):
    return p_plus(left, bottom, right, top) + contact(left, bottom)


def nwell_tie(left, bottom, right, top):
    return n_plus(left, bottom, right, top) + contact(left, bottom)


def nwell(left, bottom, right, top):
    return [("NWell", (left, bottom, right, top))]


def draw(path, shapes, name="case"):
    """Write shapes, (layer name, (left, bottom, right, top) in um) in the order given, as one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer_name, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*LAYERS[layer_name])).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path
