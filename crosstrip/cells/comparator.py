"""Comparator schematic"""

import argparse
import sys
import tomllib
from pathlib import Path

from ..layout import cascode_mirror, pair, quad, source_pair
from ..layout.netlist import Mos
from ..layout.short import RAILS, ShortMos, short_cell

GENERATOR = "crosstrip.cells.comparator (make layout) from design/comparator.toml"
SIZES = Path(__file__).resolve().parents[2] / "design" / "comparator.toml"
PORTS = ["VDD", "VSS", "IN1", "IN2", "IN3", "IN4", "IB", "PD", "OUT"]

# Single devices: kind, drain, gate, source, bulk, and the nets between series devices
SINGLES = {
    "MREF": ("nmos", "IB", "IB", "VSW", "VSS"),
    "MLB": ("nmos", "VB", "IB", "VSW", "VSS"),
    "MDB": ("pmos", "VB", "VB", "VDD", "VDD"),
    "MLC": ("nmos", "VCP", "IB", "VSW", "VSS"),
    "MDC": ("pmos", "VCP", "VCP", "VDD", "VDD"),
    "MLN": ("pmos", "VCN", "VB", "VDD", "VDD"),
    "MDN": ("nmos", "VCN", "VCN", "VSW", "VSS"),
    "MSW": ("nmos", "VSW", "PDB", "VSS", "VSS"),
    "MPU": ("pmos", "VB", "PDB", "VDD", "VDD"),
    "MNT": ("nmos", "IB", "PD", "VSS", "VSS"),
    "MPI": ("pmos", "PDB", "PD", "VDD", "VDD"),
    "MNI": ("nmos", "PDB", "PD", "VSS", "VSS"),
    "MO1": ("pmos", "OP", "PD", "VDD", "VDD"),
    "MO2": ("pmos", "OUT", "OB", "OP", "VDD"),
    "MO3": ("nmos", "OUT", "OB", "VSS", "VSS"),
    "MO4": ("nmos", "OUT", "PD", "VSS", "VSS"),
}

# Devices that are not amplifiers while the comparator is enabled
SWITCHES = ["MSW", "MO1", "MPI"]
OFF = ["MPU", "MNT", "MNI", "MO4"]
INVERTER = ["MO2", "MO3"]

# Short-gate cells: INV1 (a NOR of OB and PD) and the power-down switches
INV1 = ["MO1", "MO2", "MO3", "MO4"]
PD_SWITCHES = ["MSW", "MPU", "MNT", "MPI", "MNI"]

SIZE_KEYS = ("width_um", "length_um", "fingers")


def load_sizes(path):
    """The sizes file, with every table and key the schematic needs."""
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    need = {
        "quad": ("length_um", "fingers"),
        "tails": SIZE_KEYS,
        "sources": SIZE_KEYS + ("cascode_width_um", "cascode_length_um", "cascode_fingers"),
        "mirror": SIZE_KEYS + ("series", "cascode_width_um", "cascode_length_um", "cascode_fingers"),
    }
    for table, keys in need.items():
        _require(path, sizes, table, keys)
    widths = sizes["quad"].get("width_um")
    if not isinstance(widths, dict):
        raise ValueError(f"{path}: no table quad.width_um")
    for device in ("M1", "M2", "M3", "M4"):
        _number(path, widths, device, f"quad.width_um.{device}")
    for device in SINGLES:
        _require(path, sizes.get("device", {}), device, SIZE_KEYS + ("series",), f"device.{device}")
    return sizes


def _require(path, tables, name, keys, label=None):
    label = label or name
    if name not in tables or not isinstance(tables[name], dict):
        raise ValueError(f"{path}: no table [{label}]")
    for key in keys:
        _number(path, tables[name], key, f"{label}.{key}")


def _number(path, table, key, label):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ValueError(f"{path}: {label} is missing or not a positive number ({value!r})")


def body(subckt):
    """A primitive's subcircuit without its layout checks' comments."""
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [device.line() for device in subckt.devices]
    lines.append(f".ends {subckt.name}")
    return lines


def instance(name, subckt, nets):
    missing = [port for port in subckt.ports if port not in nets]
    if missing:
        raise ValueError(f"{name}: ports {', '.join(missing)} of {subckt.name} are not wired")
    return f"{name} {' '.join(nets[port] for port in subckt.ports)} {subckt.name}"


def stack(name, kind, drain, gate, source, bulk, size):
    """One device, or several of one size in series between drain and source."""
    series = int(size["series"])
    devices = []
    for index in range(1, series + 1):
        top = drain if index == 1 else f"{name}_{index - 1}"
        bottom = source if index == series else f"{name}_{index}"
        devices.append(Mos(f"{name}{index}" if series > 1 else name, kind, top, gate, bottom, bulk,
                           size["width_um"], size["length_um"], int(size["fingers"])))
    return devices


def primitives(sizes):
    """The library's subcircuits at the comparator's sizes."""
    quad_sizes, tails, sources, mirror = (sizes[key] for key in ("quad", "tails", "sources", "mirror"))
    widths = quad_sizes["width_um"]
    _, quad_cell = quad(None, "comparator_quad", "nmos", widths["M1"], quad_sizes["length_um"],
                        int(quad_sizes["fingers"]), widths=dict(widths))
    _, tail_cell = pair(None, "comparator_tails", "nmos", tails["width_um"], tails["length_um"],
                        int(tails["fingers"]), a=("DA", "G", "S"), b=("DB", "G", "S"))
    _, source_cell = source_pair(None, "comparator_sources", (sources["width_um"], sources["length_um"]),
                                 (sources["cascode_width_um"], sources["cascode_length_um"]),
                                 int(sources["fingers"]), int(sources["cascode_fingers"]))
    _, mirror_cell = cascode_mirror(None, "comparator_mirror", (mirror["width_um"], mirror["length_um"]),
                                    (mirror["cascode_width_um"], mirror["cascode_length_um"]),
                                    int(mirror["series"]), int(mirror["fingers"]), int(mirror["cascode_fingers"]),
                                    source="S")
    return quad_cell, tail_cell, source_cell, mirror_cell


def netlist(sizes):
    """The comparator's schematic as SPICE text."""
    quad_cell, tail_cell, source_cell, mirror_cell = primitives(sizes)
    series = int(sizes["mirror"]["series"])
    lower = [f"XMIRROR.M{side}{index}" for side in "AB" for index in range(2, series + 1)]
    singles = []
    for name, (kind, drain, gate, source, bulk) in SINGLES.items():
        devices = stack(name, kind, drain, gate, source, bulk, sizes["device"][name])
        lower += [device.name for device in devices[1:]]
        singles += devices

    lines = [f"* comparator, written by {GENERATOR}",
             f"* switch {' '.join(SWITCHES)}",
             f"* off {' '.join(OFF)}",
             f"* inverter {' '.join(INVERTER)}"]
    if lower:
        lines.append(f"* series {' '.join(lower)}")
    for cell in (quad_cell, tail_cell, source_cell, mirror_cell):
        lines += body(cell)
    lines.append(f".subckt comparator {' '.join(PORTS)}")
    lines.append(instance("XQUAD", quad_cell, {"DA": "FA", "DB": "FB", "G1": "IN1", "G2": "IN2", "G3": "IN3",
                                               "G4": "IN4", "S12": "S12", "S34": "S34", "VSS": "VSS"}))
    lines.append(instance("XTAILS", tail_cell, {"DA": "S12", "DB": "S34", "G": "IB", "S": "VSW", "VSS": "VSS"}))
    lines.append(instance("XSOURCES", source_cell, {"FA": "FA", "FB": "FB", "OA": "OA", "OB": "OB", "VB": "VB",
                                                    "VC": "VCP", "VDD": "VDD"}))
    mirror_nets = {port: port for port in mirror_cell.ports}
    mirror_nets.update({"IN": "OA", "OUT": "OB", "VC": "VCN", "S": "VSW", "VSS": "VSS"})
    lines.append(instance("XMIRROR", mirror_cell, mirror_nets))
    lines += [device.line() for device in singles]
    lines.append(".ends comparator")
    return "\n".join(lines) + "\n"


def short_rows(sizes, names):
    """The named single devices as a PMOS row and an NMOS row of short-gate devices."""
    rows = {"pmos": [], "nmos": []}
    for name in names:
        kind, drain, gate, source, bulk = SINGLES[name]
        size = sizes["device"][name]
        if int(size["series"]) != 1:
            raise ValueError(f"{name}: {int(size['series'])} devices in series are not drawn in the short-gate style")
        if bulk != RAILS[kind]:
            raise ValueError(f"{name}: bulk {bulk} is not the {kind} rail {RAILS[kind]}")
        rows[kind].append(ShortMos(name, drain, gate, source, size["width_um"], size["length_um"],
                                   int(size["fingers"])))
    return [(kind, rows[kind]) for kind in ("pmos", "nmos") if rows[kind]]


def inverter(layout, sizes):
    """INV1, the NOR of the output node OB and PD, as a short-gate cell."""
    return short_cell(layout, "comparator_inv1", short_rows(sizes, INV1))


def switches(layout, sizes):
    """The power-down switches as a short-gate cell."""
    return short_cell(layout, "comparator_switches", short_rows(sizes, PD_SWITCHES))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=SIZES, type=Path)
    parser.add_argument("--out", default="build/netlists/comparator.spice", type=Path)
    args = parser.parse_args(argv)
    try:
        text = netlist(load_sizes(args.sizes))
    except ValueError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"comparator: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
