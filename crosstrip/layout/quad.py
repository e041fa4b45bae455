"""Two-pair quad of the four-input stage"""

from .matched import matched_row
from .sizes import FINGERS

NETS = {
    "M1": ("DA", "G1", "S12"),
    "M2": ("DB", "G2", "S12"),
    "M3": ("DA", "G3", "S34"),
    "M4": ("DB", "G4", "S34"),
}


def quad(layout, name, kind="nmos", width=10.0, length=5.0, fingers=2, rail=None, widths=None, spaced=False):
    """M1 M2 M3 M4 M4 M3 M2 M1, so both pairs share one centre.

    widths gives a device its own total width (um), drawn as narrower or wider fingers at the same pitch.
    spaced leaves a free track under each drain bus, which lowers the drains' wiring capacitance.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a quad needs an even number of fingers a device, not {fingers}")
    FINGERS.check(fingers)
    rail = rail or ("VSS" if kind == "nmos" else "VDD")
    half = ["M1", "M2", "M3", "M4"]
    sequence = (half + half[::-1]) * (fingers // 2)
    groups = [["M1", "M2"], ["M3", "M4"], ["M1", "M2", "M3", "M4"]]
    own = {device: total / fingers for device, total in (widths or {}).items()}
    unknown = set(own) - set(NETS)
    if unknown:
        raise ValueError(f"a quad has no device {', '.join(sorted(unknown))}")
    return matched_row(layout, name, kind, NETS, sequence, width / fingers, length, rail, groups, own,
                       ("DA", "DB") if spaced else ())
