"""Centroid coincidence check"""

import argparse
import itertools
import math
import sys

from ..layout.extract import device_key, extract_gates, extract_plates
from .verdict import CheckError, read_declared, verdict

GRID_UM = 0.005


def device_keys(subckt):
    """Each device of the subcircuit by kind and nets: gate and diffusions, or top and bottom plate."""
    keys = {}
    for device in subckt.devices:
        key = device_key(device)
        if key in keys:
            raise CheckError(f"{keys[key]} and {device.name} share kind and nets, "
                             "so their fingers or units cannot be told apart")
        keys[key] = device.name
    return keys


def assign(pieces, subckt):
    """Fingers or units of each device, and the pieces that belong to none."""
    keys = device_keys(subckt)
    fingers = {device.name: [] for device in subckt.devices}
    others = []
    for piece in pieces:
        if piece.key in keys:
            fingers[keys[piece.key]].append(piece)
        else:
            others.append(piece)
    return fingers, others


def centre(fingers):
    """Weighted centre of a device's fingers (by width) or units (by area)."""
    total = sum(finger.weight for finger in fingers)
    return (sum(finger.weight * finger.x for finger in fingers) / total,
            sum(finger.weight * finger.y for finger in fingers) / total)


def spread(centres):
    """The two devices whose centres lie furthest apart, and that distance."""
    worst = (0.0, None)
    for (first, a), (second, b) in itertools.combinations(centres.items(), 2):
        distance = math.hypot(a[0] - b[0], a[1] - b[1])
        if distance > worst[0]:
            worst = (distance, (first, second))
    return worst


def pieces(found):
    """How many fingers or units a device resolved to, in words."""
    word = "unit" if found[0].kind == "cap" else "finger"
    return f"{len(found)} {word}{'s' if len(found) != 1 else ''}"


def judge_group(group, fingers, grid=GRID_UM):
    """(passed, line) for one matched group."""
    found = {name: fingers.get(name, []) for name in group}
    missing = [name for name, each in found.items() if not each]
    if missing:
        return False, (f"group {' '.join(group)} resolves to {len(group) - len(missing)} of {len(group)} devices "
                       f"(no fingers of {' '.join(missing)})")
    centres = {name: centre(each) for name, each in found.items()}
    distance, pair = spread(centres)
    places = ", ".join(f"{name} at ({x:.4f}, {y:.4f}) from {pieces(found[name])}"
                       for name, (x, y) in centres.items())
    # Compare in nm so that float noise cannot decide a case at the limit
    passed = round(distance * 1000, 3) <= round(grid * 1000, 3)
    apart = f"{distance:.4f} um apart" + (f" ({pair[0]} to {pair[1]})" if pair else "")
    return passed, f"group {' '.join(group)}: {places}; {apart}, limit {grid:g} um"


def check(gds, netlist, cell=None, grid=GRID_UM, report=print):
    """True when every declared group coincides; raises CheckError or LayoutError on unreadable input."""
    subckt = read_declared(netlist, lambda subckt: [name for group in subckt.groups for name in group],
                           "matched group")
    cell = cell or subckt.name
    report(f"centroid: reading {gds} (cell {cell}) against {netlist}")
    gates = extract_gates(gds, cell)
    plates = extract_plates(gds, cell)
    fingers, others = assign(gates + plates, subckt)
    dummies = [piece for piece in others if piece.dummy]
    report(f"centroid: {len(gates)} gates and {len(plates)} MIM units, {len(gates) + len(plates) - len(others)} "
           f"in devices, {len(dummies)} dummies, {len(others) - len(dummies)} on no device")
    passed = True
    for group in subckt.groups:
        ok, line = judge_group(group, fingers, grid)
        report(f"centroid: {line}: {'pass' if ok else 'FAIL'}")
        passed &= ok
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Width-weighted centres of each matched group must coincide.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="top cell (default: the subcircuit's name)")
    parser.add_argument("--grid", type=float, default=GRID_UM, help="limit in um (default: the 5 nm grid)")
    args = parser.parse_args(argv)
    return verdict("centroid", args.gds, lambda report: check(args.gds, args.netlist, args.cell, args.grid, report))


if __name__ == "__main__":
    sys.exit(main())
