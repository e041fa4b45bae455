"""Supply ramp margin"""

import os
import re
import sys
from pathlib import Path

LOWEST_SUPPLY_V = 1.08
NAMES = ("vmin_v", "rise_v", "fall_v")


def read(text):
    """vmin_v, rise_v and fall_v as the ramp bench printed them, each once."""
    found = {}
    for name in NAMES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{name} = {values[0]} is not a number") from None
    return found


def margin(vmin, rise, fall, top=LOWEST_SUPPLY_V):
    """The least of each release level over the lowest working VDD and under the lowest supply, in V."""
    return min(rise - vmin, fall - vmin, top - rise, top - fall)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0]) if args else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = read(path.read_text())
    except OSError as error:
        print(f"ramp: cannot read {path} ({error.strerror})", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"ramp: {path}: {error}", file=sys.stderr)
        return 2
    value = margin(figures["vmin_v"], figures["rise_v"], figures["fall_v"])
    print(f"ramp_margin_mv = {value * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
