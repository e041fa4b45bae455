"""Block generators"""

import argparse
import sys
import tomllib
from pathlib import Path


def read_sizes(path):
    """A sizes file as a table, or ValueError naming the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None


def netlist_main(name, description, sizes, load_sizes, netlist, argv=None):
    """The command line of a generator: read a sizes file, write the schematic, and exit 1 on a bad sizes file."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--sizes", default=sizes, type=Path)
    parser.add_argument("--out", default=f"build/netlists/{name}.spice", type=Path)
    args = parser.parse_args(argv)
    try:
        text = netlist(load_sizes(args.sizes))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{name}: {args.out}")
    return 0


def schematic_main(name, description, netlist, argv=None):
    """The command line of a generator that takes no sizes file: write the schematic."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=f"build/netlists/{name}.spice", type=Path)
    args = parser.parse_args(argv)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(netlist())
    print(f"{name}: {args.out}")
    return 0
