"""Detector: schematic"""

import sys

from . import schematic_main

GENERATOR = "crosstrip.cells.detector (make layout)"
PORTS = ["VDD", "VSS", "VFB", "VREF", "VH", "VL", "PD", "CK", "EN1", "EN2", "EN", "ENB", "BLANK"]

# Instances: the cell and its nets in the order of the cell's ports
INSTANCES = {
    "XBIAS": ("bias", ["VDD", "VSS", "PD", "VREF", "IBA", "IBB", "BIAS_OK"]),
    "XA": ("comparator", ["VDD", "VSS", "VH", "VREF", "VREF", "VFB", "IBA", "PD", "C_A"]),
    "XB": ("comparator", ["VDD", "VSS", "VFB", "VREF", "VREF", "VL", "IBB", "PD", "C_B"]),
    "XLOGIC": ("logic", ["VDD", "VSS", "C_A", "C_B", "CK", "PD", "BIAS_OK", "EN1", "EN2", "EN", "ENB", "BLANK"]),
}


def netlist():
    """The detector's schematic as SPICE text. The bias generator, the comparator and the logic are cells of their
    own, which the sign-off configuration supplies from their own netlists."""
    lines = [f"* detector, written by {GENERATOR}", f".subckt detector {' '.join(PORTS)}"]
    lines += [f"{name} {' '.join(nets)} {cell}" for name, (cell, nets) in INSTANCES.items()]
    lines.append(".ends detector")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return schematic_main("detector", __doc__.splitlines()[0], netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
