"""Verdict lines shared by the layout checks"""

from ..layout.extract import LayoutError
from ..layout.netlist import read_subckt


class CheckError(Exception):
    """An input that a check cannot judge."""


def read_declared(netlist, names, what):
    """The netlist's subcircuit, which must declare what, and every device that names lists."""
    try:
        subckt = read_subckt(netlist)
    except (OSError, ValueError) as error:
        raise CheckError(str(error)) from None
    declared = names(subckt)
    if not declared:
        raise CheckError(f"{netlist} declares no {what}")
    unknown = set(declared) - {device.name for device in subckt.devices}
    if unknown:
        raise CheckError(f"{netlist}: a {what} names {' '.join(sorted(unknown))}, which is no device")
    return subckt


def verdict(prefix, gds, run):
    """Run run(report) and print its verdict; 0 on a pass, 1 on a failure, 2 on an input it cannot read."""
    try:
        passed = run(lambda line: print(line, flush=True))
    except (CheckError, LayoutError) as error:
        print(f"{prefix}: ERROR {error}", flush=True)
        return 2
    print(f"{prefix}: {'PASS' if passed else 'FAIL'} {gds}", flush=True)
    return 0 if passed else 1
