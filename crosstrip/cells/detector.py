"""Detector: the bias generator and the two comparators on one VDD, schematic only until it is drawn

Comparator A (EN1) takes VH, VREF, VREF, VFB on IN1 to IN4 and comparator B (EN2) VFB, VREF, VREF, VL, as the
plan's table wires them, each on its own reference current from the bias generator. EN1 and EN2 are the
comparator outputs until the enable and blanking logic exists.
"""

import argparse
import sys
from pathlib import Path

GENERATOR = "crosstrip.cells.detector (make layout)"
PORTS = ["VDD", "VSS", "VFB", "VREF", "VH", "VL", "PD", "EN1", "EN2"]

# Instances: the cell and its nets in the order of the cell's ports
INSTANCES = {
    "XBIAS": ("bias", ["VDD", "VSS", "PD", "VREF", "IBA", "IBB", "BIAS_OK"]),
    "XA": ("comparator", ["VDD", "VSS", "VH", "VREF", "VREF", "VFB", "IBA", "PD", "EN1"]),
    "XB": ("comparator", ["VDD", "VSS", "VFB", "VREF", "VREF", "VL", "IBB", "PD", "EN2"]),
}


def netlist():
    """The detector's schematic as SPICE text. The bias generator and the comparator are cells of their own,
    which the sign-off configuration supplies from their own netlists."""
    lines = [f"* detector, written by {GENERATOR}", f".subckt detector {' '.join(PORTS)}"]
    lines += [f"{name} {' '.join(nets)} {cell}" for name, (cell, nets) in INSTANCES.items()]
    lines.append(".ends detector")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/netlists/detector.spice", type=Path)
    args = parser.parse_args(argv)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(netlist())
    print(f"detector: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
