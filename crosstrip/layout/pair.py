"""Common-centroid pair"""

from .matched import matched_row
from .sizes import FINGERS

PATTERN = "ABBA"


def pair(layout, name, kind, width, length, fingers=2, a=("DA", "GA", "S"), b=("DB", "GB", "S"), rail=None):
    """Two matched devices of total width width (um) as ABBA fingers with an end dummy each side."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a pair needs an even number of fingers a device, not {fingers}")
    FINGERS.check(fingers)
    rail = rail or ("VSS" if kind == "nmos" else "VDD")
    sequence = [f"M{letter}" for letter in PATTERN * (fingers // 2)]
    devices = {"MA": a, "MB": b}
    return matched_row(layout, name, kind, devices, sequence, width / fingers, length, rail, [["MA", "MB"]])
