"""Ratioed common-centroid pair"""

from .matched import Sequence, matched_rows
from .sizes import FINGERS, RATIO


def ratioed_order(a, b, ratio, fingers):
    """Fingers of a and of b, ratio times as many, in a mirror-symmetric order with both centres on its axis.

    Each half holds half the fingers of each device, one finger of a in every block of ratio + 1 with b's
    fingers on both sides of it, so a ratio of 4 reads B B A B B repeated.
    """
    RATIO.check(ratio)
    FINGERS.check(fingers)
    for label, value in (("device ratio", ratio), ("fingers a device", fingers)):
        if value != int(value):
            raise ValueError(f"{label} {value:g} is not a whole number")
    ratio, fingers = int(ratio), int(fingers)

    # Refuse odd finger counts
    if fingers % 2 and ratio % 2:
        raise ValueError(f"no order of {fingers} fingers of {a} and {ratio * fingers} of {b} shares a centre: with "
                         f"both counts odd the axis lies between two fingers, and the mean of {fingers} whole "
                         "finger places cannot fall on it")
    if fingers % 2:
        raise ValueError(f"{fingers} fingers of {a} leave one on the axis with no mirrored partner, so {a} would "
                         "not see the same drain and source sides; give it an even number of fingers")

    # Build one half and mirror it
    half = []
    for _ in range(fingers // 2):
        half += [b] * (ratio // 2) + [a] + [b] * (ratio - ratio // 2)
    return half + half[::-1]


def ratioed_pair(layout, name, kind, a, b, ratio, fingers, finger_width, length, cascode=None, rail=None):
    """Devices a and b, each (name, (drain, gate, source)), in ratio 1 to ratio on one line between end dummies.

    b takes ratio times a's fingers. cascode, (a, b, fingers, finger_width, length) in the same form, adds their
    cascodes in the same ratio on a second line above the bus bank; the cell then has no tap strip and needs a
    ring.
    """
    rail = rail or ("VSS" if kind == "nmos" else "VDD")
    lines = [(a, b, fingers, finger_width, length)]
    if cascode is not None:
        lines.append(tuple(cascode))

    # Collect the devices and the order of each line
    devices = {}
    sequences = []
    groups = []
    for first, second, count, width, line_length in lines:
        for device, nets in (first, second):
            if device in devices:
                raise ValueError(f"{name}: device {device} is placed twice")
            devices[device] = tuple(nets)
        sequences.append(Sequence(ratioed_order(first[0], second[0], ratio, count), width, line_length))
        groups.append([first[0], second[0]])

    # Put the cascodes above the bank
    return matched_rows(layout, name, kind, devices, sequences[::-1], rail, groups, tap=cascode is None)
