"""Verdict lines shared by the layout checks"""

from ..layout.extract import LayoutError


class CheckError(Exception):
    """An input that a check cannot judge."""


def verdict(prefix, gds, run):
    """Run run(report) and print its verdict; 0 on a pass, 1 on a failure, 2 on an input it cannot read."""
    try:
        passed = run(lambda line: print(line, flush=True))
    except (CheckError, LayoutError) as error:
        print(f"{prefix}: ERROR {error}", flush=True)
        return 2
    print(f"{prefix}: {'PASS' if passed else 'FAIL'} {gds}", flush=True)
    return 0 if passed else 1
