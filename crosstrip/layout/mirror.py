"""Cascode mirrors: NMOS low-voltage cascode mirror and PMOS cascode source pair"""

from .matched import Sequence, matched_rows
from .sizes import FINGERS, SERIES


def interleave(names, fingers):
    """Common-centroid order: names forward then backward, repeated for every two fingers a device."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a matched device needs an even number of fingers, not {fingers}")
    FINGERS.check(fingers)
    return (list(names) + list(names)[::-1]) * (fingers // 2)


def cascode_mirror(layout, name, mirror=(2.1, 10.0), cascode=(2.0, 1.0), series=2, fingers=2, cascode_fingers=2,
                   source="VSS"):
    """NMOS low-voltage cascode mirror: IN is the diode side's top and the mirror gate, OUT the output.

    mirror and cascode are (width, length) in um. Each mirror device is series devices of that size in
    line, which keeps every gate within the models' 10 um; the cascodes sit above the bank, the mirror
    below it, next to VSS. source names the net of the bottom sources, which may be a power-down switch's
    drain rather than the rail.
    """
    SERIES.check(series)
    devices = {}
    for side, top in (("A", "XA"), ("B", "XB")):
        for index in range(1, series + 1):
            drain = top if index == 1 else f"Y{side}{index - 1}"
            source_net = source if index == series else f"Y{side}{index}"
            devices[f"M{side}{index}" if series > 1 else f"M{side}"] = (drain, "IN", source_net)
    devices["MCA"] = ("IN", "VC", "XA")
    devices["MCB"] = ("OUT", "VC", "XB")

    mirrors = [device for device in devices if device not in ("MCA", "MCB")]
    pairs = [[mirrors[index], mirrors[index + series]] for index in range(series)]
    order = interleave([device for pair in pairs for device in pair], fingers)
    groups = pairs + ([mirrors] if series > 1 else []) + [["MCA", "MCB"]]
    sequences = [Sequence(interleave(["MCA", "MCB"], cascode_fingers), cascode[0] / cascode_fingers, cascode[1]),
                 Sequence(order, mirror[0] / fingers, mirror[1])]
    return matched_rows(layout, name, "nmos", devices, sequences, "VSS", groups, tap=False)


def source_pair(layout, name, source=(5.6, 10.0), cascode=(4.0, 1.0), fingers=2, cascode_fingers=2):
    """PMOS folding sources MA and MB on VB with their cascodes MCA and MCB on VC.

    The sources drive the folding nodes FA and FB, and the cascodes carry them on to OA and OB. The
    sources sit above the bank, next to VDD, and the cascodes below it.
    """
    devices = {
        "MA": ("FA", "VB", "VDD"),
        "MB": ("FB", "VB", "VDD"),
        "MCA": ("OA", "VC", "FA"),
        "MCB": ("OB", "VC", "FB"),
    }
    groups = [["MA", "MB"], ["MCA", "MCB"]]
    sequences = [Sequence(interleave(["MA", "MB"], fingers), source[0] / fingers, source[1]),
                 Sequence(interleave(["MCA", "MCB"], cascode_fingers), cascode[0] / cascode_fingers, cascode[1])]
    return matched_rows(layout, name, "pmos", devices, sequences, "VDD", groups, tap=False)
