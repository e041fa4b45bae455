"""Layout-primitive library over the SG13_dev PCells"""

from .device import Finger, draw_row
from .kit import new_layout
from .pair import pair
from .quad import quad

__all__ = ["Finger", "draw_row", "new_layout", "pair", "quad"]
