"""Non-overlapping gate driver"""

import math
import sys
from pathlib import Path

import klayout.db as db

from ..layout.device import BUS_WIDTH, pin
from ..layout.gates import Gate, Style, gate_row, inverter, nor
from ..layout.kit import layer
from ..layout.route import Router, buses, land_gates, route_ports, strip_labels
from ..layout.short import ShortMos
from . import netlist_main, read_sizes

GENERATOR = "crosstrip.cells.gate_driver (make layout)"
SIZES = Path(__file__).resolve().parents[2] / "design" / "gate_driver.toml"
PORTS = ["VDD", "VSS", "IN", "GP", "GN"]
OUTPUTS = ["GP", "GN"]
FINGER_MOST = 10.0
# Space between rows (nm)
ROW_GAP = 3000


def load_sizes(path):
    """The sizes file, with every table and key the generator needs."""
    path = Path(path)
    sizes = read_sizes(path)
    need = {"unit": ("nmos_um", "pmos_um", "length_um"), "nor": ("nmos_um", "pmos_um", "length_um"),
            "delay": ("nmos_um", "pmos_um", "length_um", "cap_um", "GN", "GP")}
    for table, keys in need.items():
        missing = [key for key in keys if key not in sizes.get(table, {})]
        if missing:
            raise ValueError(f"{path}: [{table}] lacks {', '.join(missing)}")
    for output, parity in (("GN", 0), ("GP", 1)):
        chain = sizes.get("chain", {}).get(output)
        if not chain or any(key not in chain for key in ("stages", "nmos_um", "pmos_um")):
            raise ValueError(f"{path}: [chain.{output}] needs stages, nmos_um and pmos_um")
        if chain["stages"] % 2 != parity or len(chain["nmos_um"]) != chain["stages"] \
                or len(chain["pmos_um"]) != chain["stages"]:
            raise ValueError(f"{path}: [chain.{output}] needs an {'odd' if parity else 'even'} number of stages, "
                             "each with one NMOS and one PMOS width")
        if sizes["delay"][output] % 2 != parity or sizes["delay"][output] < 2 - parity:
            raise ValueError(f"{path}: the delay stages from {output} must be {'odd' if parity else 'even'} "
                             "and at least one")
    return sizes


def fingers(width):
    return max(1, math.ceil(width / FINGER_MOST - 1e-9))


def style(nmos, pmos, length):
    """Devices of one stage, each in fingers of at most FINGER_MOST."""
    return Style(nmos=(nmos, length, fingers(nmos)), pmos=(pmos, length, fingers(pmos)))


def chain(sizes, output, source):
    """The tapered inverters from a NOR's output to GN or GP."""
    table = sizes["chain"][output]
    length = sizes["unit"]["length_um"]
    gates = []
    for index, (nmos, pmos) in enumerate(zip(table["nmos_um"], table["pmos_um"]), start=1):
        out = output if index == table["stages"] else f"{output}{index}"
        gates.append(inverter(f"{output}{index}", source, out, style(nmos, pmos, length)))
        source = out
    return gates


def delay_line(sizes, output, target):
    """Inverters from an output back to the other side's NOR, each loaded by an NMOS gate on its output."""
    table = sizes["delay"]
    length = table["length_um"]
    stage = style(table["nmos_um"], table["pmos_um"], length)
    count = int(table[output])
    gates = []
    source = output
    for index in range(1, count + 1):
        name = f"D{output}{index}"
        out = target if index == count else name
        inner = inverter(name, source, out, stage)
        cap = ("nmos", ShortMos(f"MC{name}", "VSS", out, "VSS", table["cap_um"], length, fingers(table["cap_um"])))
        gates.append(Gate(name, "delay", inner.devices + [cap]))
        source = out
    return gates


def high_gates(sizes):
    """The high side's chain from HS, the high-side NOR's output, to GP."""
    return chain(sizes, "GP", "HS")


def pair_gates(sizes):
    """The input inverter, the cross-coupled NOR pair and the delay stages that close it.

    LS = NOR(IN, HD) turns the low side on only once HD, GP's rise delayed, says the high side is off, and
    HS = NOR(INB, LD) turns the high side on only once LD, GN's fall delayed, says the low side is off.
    """
    unit, pair = sizes["unit"], sizes["nor"]
    gates = [inverter("IN", "IN", "INB", style(unit["nmos_um"], unit["pmos_um"], unit["length_um"]))]
    nor_style = style(pair["nmos_um"], pair["pmos_um"], pair["length_um"])
    gates += [nor("NORP", ["INB", "LD"], "HS", nor_style), nor("NORN", ["IN", "HD"], "LS", nor_style)]
    return gates + delay_line(sizes, "GP", "HD") + delay_line(sizes, "GN", "LD")


def low_gates(sizes):
    """The low side's chain from LS, the low-side NOR's output, to GN."""
    return chain(sizes, "GN", "LS")


def rows(sizes):
    return [("high", high_gates(sizes)), ("pair", pair_gates(sizes)), ("low", low_gates(sizes))]


def netlist(sizes):
    lines = [f"* gate_driver, written by {GENERATOR}", f".subckt gate_driver {' '.join(PORTS)}"]
    lines += [device.line() for _, gates in rows(sizes) for gate in gates for device in gate.lines()]
    lines.append(".ends gate_driver")
    return "\n".join(lines) + "\n"


def draw(layout, sizes):
    """The high side's chain in a gate row on top, the NOR pair and delay stages in a row under it, the low side's
    chain in a row under that, all left-aligned; the rows' rails and every net joined on Metal3 columns and
    Metal4 trunks, IN on the left edge and GP and GN on the right; returns the top cell and the router."""
    top = layout.create_cell("gate_driver")

    # Stack the rows, left-aligned
    placed_rows = []
    y = 0
    for name, gates in rows(sizes):
        row, placed, _ = gate_row(layout, f"gate_driver_{name}", gates)
        bbox = row.bbox()
        at = db.Trans(-bbox.left, y - bbox.top)
        top.insert(db.CellInstArray(row.cell_index(), at))
        placed_rows.append((row, placed, at))
        y -= bbox.height() + ROW_GAP

    # Land every gate's buses and each row's rails for the router
    found = {}
    for row, placed, at in placed_rows:
        land_gates(top, placed, at, ("VDD", "VSS"), found)
        for net, each in buses(row, at).items():
            found.setdefault(net, []).append(each[0])
    for net in ("VDD", "VSS"):
        rail = buses(placed_rows[0][0], placed_rows[0][2])[net][0]
        pin(top, "Metal2", net, rail.left, rail.y - BUS_WIDTH // 2, rail.right, rail.y + BUS_WIDTH // 2)

    # Route clear of the cells' own Metal3 joins
    keep_clear = db.Region(top.begin_shapes_rec(layer(layout, "Metal3")))
    router = Router(top, 0, 0, keep_clear)
    route_ports(router, found, top.bbox(), ["IN"], OUTPUTS)
    strip_labels(layout, top)
    return top, router


def main(argv=None):
    return netlist_main("gate_driver", __doc__.splitlines()[0], SIZES, load_sizes, netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
