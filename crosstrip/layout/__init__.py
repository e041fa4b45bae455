"""Layout-primitive library over the SG13_dev PCells"""

from .caparray import cap_array
from .device import Finger, Line, draw_row, draw_rows
from .kit import new_layout
from .mirror import cascode_mirror, source_pair
from .pair import pair
from .quad import quad
from .ratioed import ratioed_pair
from .resistor import resistor
from .ring import Ring, nwell_ring, substrate_ring

__all__ = ["Finger", "Line", "Ring", "cap_array", "cascode_mirror", "draw_row", "draw_rows", "new_layout",
           "nwell_ring", "pair", "quad", "ratioed_pair", "resistor", "source_pair", "substrate_ring"]
