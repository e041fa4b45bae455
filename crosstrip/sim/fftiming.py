"""Flip-flop timing against a second simulation"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import bench, spice

DECK = spice.ROOT / "benches" / "flipflop.sp"
SCHEMATIC = spice.ROOT / "netlists" / "logic.spice"
# What `signoff extract signoff/detector.toml logic` writes
EXTRACTED = spice.ROOT / "build" / "extracted" / "logic.spice"
# The kinds of figure the flip-flop timing bench prints, each held within FACTOR of a second simulation at one
# corner (review U3): the schematic with each net's extracted capacitance lumped on it
FIGURES = ("ff_clk_q_ns", "ff_clear_q_ns", "ff_ck_high_min_ns")
FACTOR = 1.5
CORNER = "ss_1v08_m40c"


def net_capacitance(extracted):
    """Each net's capacitance in an extracted netlist, in F: every capacitor counts on both its nets, and the
    pieces of a net (NET__...) count as the net, by lower-case name."""
    found = {}
    for number, line in enumerate(extracted.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise spice.SpiceError(f"extracted line {number}: a capacitor needs two nets and a value: {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise spice.SpiceError(f"extracted line {number}: {words[3]!r} is not a capacitance") from None
        for net in words[1:3]:
            name = re.sub(r"__.*", "", net).lower()
            found[name] = found.get(name, 0.0) + value
    if not found:
        raise spice.SpiceError("the extracted netlist holds no capacitor")
    return found


def loaded_schematic(schematic, extracted, ground="VSS"):
    """The schematic subcircuit with each net's extracted capacitance as one capacitor to ground, for a second
    simulation that keeps the wiring's load but not its distribution or resistance."""
    loads = net_capacitance(extracted)
    lines = schematic.splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    except StopIteration:
        raise spice.SpiceError("the schematic has no .ends") from None
    nets = []
    for line in lines[:end]:
        words = line.split()
        if words and words[0][0] in "Mm":
            nets += [net for net in words[1:4] if net.lower() not in nets]
        elif words and words[0].lower() == ".subckt":
            nets += words[2:]
    nets = list(dict.fromkeys(net.lower() for net in nets))
    added = [f"CLOAD_{net} {net} {ground} {loads[net]:.6g}" for net in nets
             if net in loads and net != ground.lower()]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def compare(drawn, schematic, factor=FACTOR):
    """Each kind of figure of the drawn logic against the schematic's at the same corner; the failures, or []."""
    failures = []
    for name in FIGURES:
        pair = []
        for side, found in (("drawn", drawn), ("schematic", schematic)):
            value = found.get(name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                    or value <= 0:
                failures.append(f"{name}: the {side} logic gave {value!r}, not a positive time")
            else:
                pair.append(value)
        if len(pair) == 2:
            ratio = pair[0] / pair[1]
            if not 1 / factor <= ratio <= factor:
                failures.append(f"{name}: drawn {pair[0]:g} ns against schematic {pair[1]:g} ns, a ratio of "
                                f"{ratio:.3g}, outside 1/{factor:g} to {factor:g}")
    return failures


def drawn_figures(log):
    """The figures that the bench printed in a run log of signoff's, on the drawn logic."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise spice.SpiceError(f"cannot read {log} ({error}); run make signoff first") from None
    return spice.values(text)


def simulate_loaded(extracted, folder, corner=CORNER, schematic=SCHEMATIC):
    """The flip-flop timing bench at one corner on the schematic loaded with the extracted nets' capacitance."""
    try:
        loaded = loaded_schematic(Path(schematic).read_text(), Path(extracted).read_text())
    except OSError as error:
        raise spice.SpiceError(f"cannot read a netlist ({error})") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "logic_loaded.spice"
    netlist.write_text(loaded)
    return bench.run(DECK, corner, folder, schematic=netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--drawn-log", type=Path, default=None,
                        help="signoff's run log of the bench on the drawn logic at the corner")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--out", default="build/fftiming", type=Path)
    args = parser.parse_args(argv)
    log = args.drawn_log or Path(f"build/signoff/detector/spec/flipflop/{args.corner}/run.log")
    try:
        drawn = drawn_figures(log)
        loaded = simulate_loaded(args.extracted, args.out, args.corner)
    except spice.SpiceError as error:
        print(f"fftiming: {error}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"fftiming: {name} at {args.corner}: drawn {drawn.get(name)}, loaded schematic {loaded.get(name)}")
    failures = compare(drawn, loaded)
    for failure in failures:
        print(f"fftiming: {failure}")
    print("fftiming: FAIL" if failures else "fftiming: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
