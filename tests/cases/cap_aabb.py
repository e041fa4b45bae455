"""Cap array of two 2-unit capacitors drawn A A B B, so their centres lie two column pitches apart"""

from crosstrip.layout import caparray, new_layout


def draw(path):
    layout = new_layout()
    original = caparray.pattern
    # Deal the units in side-by-side blocks instead of the common-centroid order
    caparray.pattern = lambda units, rows: [["A", "A", "B", "B"]]
    try:
        array, subckt = caparray.cap_array(layout, "cap_aabb", units=(2, 2), unit=(5.0, 5.0), rows=1)
    finally:
        caparray.pattern = original
    array.cell.write(str(path))
    return subckt
