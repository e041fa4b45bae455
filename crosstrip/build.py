"""Build every layout and netlist"""

import argparse
import sys
from pathlib import Path

from .layout import cascode_mirror, new_layout, nwell_ring, pair, quad, source_pair, substrate_ring
from .layout.extract import dummy_leaks

GENERATOR = "crosstrip.build (make layout)"


def ringed(draw, ring):
    """Wrap a drawn cell in a ring that guards every device of the cell."""

    def drawn(layout):
        row, subckt = draw(layout)
        guard = ring(layout, row.cell)
        subckt.rings.append((guard.cell.name, [device.name for device in subckt.devices]))
        return row, subckt

    return drawn


# Cells of the detector configuration
CELLS = {
    "pair_nmos": lambda layout: pair(layout, "pair_nmos", "nmos", width=10.0, length=5.0),
    "pair_pmos": lambda layout: pair(layout, "pair_pmos", "pmos", width=10.0, length=5.0),
    "quad_nmos": lambda layout: quad(layout, "quad_nmos", "nmos", width=10.0, length=5.0),
    "mirror_nmos": ringed(lambda layout: cascode_mirror(layout, "mirror_nmos"), substrate_ring),
    "mirror_pmos": ringed(lambda layout: source_pair(layout, "mirror_pmos"), nwell_ring),
}


def build(name, out):
    layout = new_layout()
    row, subckt = CELLS[name](layout)
    gds = out / "gds" / f"{name}.gds"
    spice = out / "netlists" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    row.cell.write(str(gds))
    spice.write_text(subckt.text(GENERATOR))
    leaks = dummy_leaks(gds, subckt)
    if leaks:
        raise SystemExit(f"build: {name} has dummies that join two nets: {'; '.join(leaks)}")
    return gds, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    unknown = set(args.cells) - set(CELLS)
    if unknown:
        parser.error(f"no cell {', '.join(sorted(unknown))}")
    for name in args.cells or CELLS:
        gds, spice = build(name, args.out)
        print(f"build: {name}: {gds} {spice}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
