"""Pair whose left dummy joins DA to VSS"""

from crosstrip.layout import Finger, draw_row, new_layout
from crosstrip.layout.netlist import Mos, Subckt


def draw(path):
    # Draw D A B B A D with the left dummy's inner diffusion on DA
    layout = new_layout()
    fingers = [
        Finger("", "VSS", "VSS", "DA"),
        Finger("MA", "DA", "GA", "S"),
        Finger("MB", "DB", "GB", "S"),
        Finger("MB", "S", "GB", "DB"),
        Finger("MA", "S", "GA", "DA"),
        Finger("", "VSS", "VSS", "VSS"),
    ]
    row = draw_row(layout, "leaky_pair", "nmos", fingers, 5000, 5000, ["DA", "DB", "GA", "GB", "S", "VSS"], "VSS")
    row.cell.write(str(path))
    devices = [Mos("MA", "nmos", "DA", "GA", "S", "VSS", 10.0, 5.0, 2),
               Mos("MB", "nmos", "DB", "GB", "S", "VSS", 10.0, 5.0, 2)]
    return Subckt("leaky_pair", ["DA", "DB", "GA", "GB", "S", "VSS"], devices, [["MA", "MB"]])
