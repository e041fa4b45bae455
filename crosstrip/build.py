"""Build every layout and netlist"""

import argparse
import sys
from pathlib import Path

from .cells import bias, comparator, detector, gate_driver, logic
from .layout import (cap_array, cascode_mirror, new_layout, nwell_ring, pair, quad, resistor, source_pair,
                     substrate_ring)
from .layout.extract import dummy_leaks
from .layout.gates import KINDS as GATE_KINDS
from .layout.gates import gate_cell
from .layout.gates import sample as gate_sample
from .layout.netlist import read_subckt
from .layout.short import ShortMos, short_row
from .layout.sizes import (CAP_ROWS, CAP_SIDE, FINGER_WIDTH, FINGERS, LENGTH, RATIO, SEGMENT_LENGTH, SEGMENT_WIDTH,
                           SEGMENTS, SERIES, SHORT_FINGERS, SHORT_LENGTH, SHORT_WIDTH)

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
    "cap_bias": lambda layout: cap_array(layout, "cap_bias", units=(4, 4), unit=(10.0, 10.0), rows=1),
    "ratioed_nmos": ringed(lambda layout: bias.reference_pair(layout, "ratioed_nmos", bias.load_sizes(bias.SIZES)),
                           substrate_ring),
}

# Each primitive at both ends of its sizes (crosstrip/layout/sizes.py)
SMALL = dict(width=2 * FINGER_WIDTH.low, length=LENGTH.low, fingers=FINGERS.low)
LARGE = dict(width=FINGERS.high * FINGER_WIDTH.high, length=LENGTH.high, fingers=FINGERS.high)


def mirror_size(size):
    """cascode_mirror arguments with every device at one end of the sizes."""
    device = (size["width"], size["length"])
    series = SERIES.low if size is SMALL else SERIES.high
    return dict(mirror=device, cascode=device, series=series, fingers=size["fingers"],
                cascode_fingers=size["fingers"])


def source_size(size):
    device = (size["width"], size["length"])
    return dict(source=device, cascode=device, fingers=size["fingers"], cascode_fingers=size["fingers"])


def reference_size(size):
    """Sizes tables of the bias reference with both lines at one end of the sizes, the ratio at the same end."""
    line = dict(finger_width_um=size["width"] / size["fingers"], length_um=size["length"], fingers=size["fingers"])
    return {"pair": dict(line, ratio=RATIO.low if size is SMALL else RATIO.high), "cascode": line}


for end, size in (("min", SMALL), ("max", LARGE)):
    CELLS.update({
        f"pair_nmos_{end}": lambda layout, name=f"pair_nmos_{end}", size=size: pair(layout, name, "nmos", **size),
        f"pair_pmos_{end}": lambda layout, name=f"pair_pmos_{end}", size=size: pair(layout, name, "pmos", **size),
        f"quad_nmos_{end}": lambda layout, name=f"quad_nmos_{end}", size=size: quad(layout, name, "nmos", **size),
        f"mirror_nmos_{end}": ringed(lambda layout, name=f"mirror_nmos_{end}", size=size:
                                     cascode_mirror(layout, name, **mirror_size(size)), substrate_ring),
        f"mirror_pmos_{end}": ringed(lambda layout, name=f"mirror_pmos_{end}", size=size:
                                     source_pair(layout, name, **source_size(size)), nwell_ring),
        f"ratioed_nmos_{end}": ringed(lambda layout, name=f"ratioed_nmos_{end}", size=size:
                                      bias.reference_pair(layout, name, reference_size(size)), substrate_ring),
    })
CELLS["cap_min"] = lambda layout: cap_array(layout, "cap_min", units=(1, 2), unit=(CAP_SIDE.low,) * 2,
                                            rows=CAP_ROWS.low)
CELLS["cap_max"] = lambda layout: cap_array(layout, "cap_max", units=(10, 20), unit=(CAP_SIDE.high,) * 2,
                                            rows=CAP_ROWS.high)


def bias_resistor(layout):
    """The bias generator's resistor R from design/bias.toml, on its nets there."""
    size = bias.load_sizes(bias.SIZES)["resistor"]
    return resistor(layout, "resistor_bias", size["width_um"], size["length_um"], int(size["segments"]), a="NR",
                    b="NRB", rail="VSS")


CELLS["resistor_bias"] = bias_resistor
CELLS["resistor_min"] = lambda layout: resistor(layout, "resistor_min", SEGMENT_WIDTH.low, SEGMENT_LENGTH.low,
                                                SEGMENTS.low)
CELLS["resistor_max"] = lambda layout: resistor(layout, "resistor_max", SEGMENT_WIDTH.high, SEGMENT_LENGTH.high,
                                                SEGMENTS.high)


# The short-gate style at both ends of its sizes: one finger at the kit's least size, four at the largest
SHORT_ENDS = {
    "min": ShortMos("M", "D", "G", "S", SHORT_WIDTH.low * SHORT_FINGERS.low, SHORT_LENGTH.low, SHORT_FINGERS.low),
    "max": ShortMos("M", "D", "G", "S", SHORT_WIDTH.high * SHORT_FINGERS.high, SHORT_LENGTH.high,
                    SHORT_FINGERS.high),
}
for end, device in SHORT_ENDS.items():
    for kind in ("nmos", "pmos"):
        CELLS[f"short_{kind}_{end}"] = (lambda layout, name=f"short_{kind}_{end}", kind=kind, device=device:
                                        short_row(layout, name, kind, [device]))

# The comparator's short-gate cells, drawn from design/comparator.toml
CELLS["comparator_inv1"] = lambda layout: comparator.inverter(layout, comparator.load_sizes(comparator.SIZES))
CELLS["comparator_switches"] = lambda layout: comparator.switches(layout, comparator.load_sizes(comparator.SIZES))


# One cell of each gate kind of the logic's gate row, on nets named for their pins
for kind in GATE_KINDS:
    CELLS[f"gate_{kind}"] = (lambda layout, name=f"gate_{kind}", kind=kind:
                             gate_cell(layout, name, gate_sample(kind)))


def comparator_cell(layout):
    """The comparator drawn whole, with its schematic as text."""
    sizes = comparator.load_sizes(comparator.SIZES)
    top, _ = comparator.draw(layout, sizes)
    return top, comparator.netlist(sizes)


def bias_cell(layout):
    """The bias generator drawn whole, with its schematic as text."""
    sizes = bias.load_sizes(bias.SIZES)
    top, _ = bias.draw(layout, sizes)
    return top, bias.netlist(sizes)


def gate_driver_cell(layout):
    """The gate driver drawn whole from design/gate_driver.toml, with its schematic as text."""
    sizes = gate_driver.load_sizes(gate_driver.SIZES)
    top, _ = gate_driver.draw(layout, sizes)
    return top, gate_driver.netlist(sizes)


def logic_cell(layout):
    """The enable and blanking logic drawn whole, with its schematic as text."""
    top, _ = logic.draw(layout)
    return top, logic.netlist()


def detector_cell(layout):
    """The detector drawn whole from the comparator, the bias generator and the logic, with its schematic as text."""
    top, _ = detector.draw(layout)
    return top, detector.netlist()


# Blocks drawn from the library's cells, each with a schematic of its own
BLOCKS = {
    "comparator": comparator_cell,
    "bias": bias_cell,
    "logic": logic_cell,
    "detector": detector_cell,
    "gate_driver": gate_driver_cell,
}

# Blocks whose schematic places other blocks: the layout checks read it with their subcircuits after it, written
# under build/whole
WHOLE = {
    "detector": detector.whole_netlist,
}

# Cells brought up on their schematics, with no layout yet
SCHEMATICS = {}


def build(name, out):
    if name in SCHEMATICS:
        spice = out / "netlists" / f"{name}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(SCHEMATICS[name]())
        return None, spice
    layout = new_layout()
    gds = out / "gds" / f"{name}.gds"
    spice = out / "netlists" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    if name in BLOCKS:
        cell, text = BLOCKS[name](layout)
    else:
        row, subckt = CELLS[name](layout)
        cell, text = row.cell, subckt.text(GENERATOR)
    cell.write(str(gds))
    spice.write_text(text)
    checked = spice
    if name in WHOLE:
        checked = out / "whole" / f"{name}.spice"
        checked.parent.mkdir(parents=True, exist_ok=True)
        checked.write_text(WHOLE[name]())
    leaks = dummy_leaks(gds, read_subckt(checked))
    if leaks:
        raise SystemExit(f"build: {name} has dummies that join two nets: {'; '.join(leaks)}")
    return gds, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    unknown = set(args.cells) - set(CELLS) - set(BLOCKS) - set(SCHEMATICS)
    if unknown:
        parser.error(f"no cell {', '.join(sorted(unknown))}")
    for name in args.cells or list(CELLS) + list(BLOCKS) + list(SCHEMATICS):
        try:
            gds, spice = build(name, args.out)
        except ValueError as error:
            raise SystemExit(f"build: {name}: {error}") from None
        print(f"build: {name}: {gds or 'no layout yet'} {spice}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
