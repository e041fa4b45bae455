"""Enable and blanking logic"""

import sys

import klayout.db as db

from ..layout.device import BUS_WIDTH, box, label, pin
from ..layout.gates import aoi22, flip_flop, gate_row, inverter, nand, nor
from ..layout.kit import layer
from ..layout.route import Router, buses, strip_labels
from . import schematic_main

GENERATOR = "crosstrip.cells.logic (make layout)"
PORTS = ["VDD", "VSS", "C_A", "C_B", "CK", "PD", "BIAS_OK", "EN1", "EN2", "EN", "ENB", "BLANK"]
# Inputs on the left edge, outputs on the right
INPUTS = ["C_A", "C_B", "CK", "PD", "BIAS_OK"]
OUTPUTS = ["EN1", "EN2", "EN", "ENB", "BLANK"]
RAIL_NETS = ("VDD", "VSS")
# Metal2 run left of each gate's buses so that a column lands clear of the gate's own joins, and the pins' reach
# past the row (nm)
REACH = 1500
EDGE = 1000

def gates():
    """Every gate of the logic, in the order of the schematic and of the drawn row."""
    found = []

    # Power-down and clear
    found += [inverter("PDB", "PD", "PDB"), nand("CLR", ["PDB", "BIAS_OK"], "CLR"), inverter("CLRB", "CLR", "CLRB")]

    # EN1, EN2, EN and ENB
    found += [inverter("CAB", "C_A", "CAB"), nor("EN1", ["CAB", "PD"], "EN1"),
              inverter("CBB", "C_B", "CBB"), nor("EN2", ["CBB", "PD"], "EN2"),
              nor("ENB", ["EN1", "EN2", "CK"], "ENB"), inverter("EN", "ENB", "EN")]

    # Saturating counter of CK rising edges: each bit toggles on its carry until all three are set
    found += [nand("SATB", ["Q0", "Q1", "Q2"], "SATB"), inverter("SAT", "SATB", "SAT"),
              nand("D0", ["Q0", "SATB"], "D0"), aoi22("X1", "Q1", "Q0B", "Q1B", "Q0", "X1"),
              nand("D1", ["X1", "SATB"], "D1"), nand("C01B", ["Q0", "Q1"], "C01B"),
              inverter("C01", "C01B", "C01"), aoi22("X2", "Q2", "C01B", "Q2B", "C01", "X2"),
              nand("D2", ["X2", "SATB"], "D2")]
    found += [flip_flop(f"FF{bit}", f"D{bit}", f"Q{bit}", f"Q{bit}B") for bit in range(3)]

    # BLANK while clear or under seven counted edges
    found.append(nand("BLANK", ["CLRB", "SAT"], "BLANK"))
    return found


def devices():
    """Every device of the logic, gate by gate."""
    return [line for gate in gates() for line in gate.lines()]


def netlist():
    lines = [f"* logic, written by {GENERATOR}", f".subckt logic {' '.join(PORTS)}"]
    lines += [device.line() for device in devices()]
    lines.append(".ends logic")
    return "\n".join(lines) + "\n"


def draw(layout):
    """The logic's layout: one gate row, its nets routed on Metal3 columns and Metal4 trunks above it, inputs on
    the left edge and outputs on the right; returns the top cell and the router that wired it."""
    row, placed, _ = gate_row(layout, "logic_gates", gates())
    top = layout.create_cell("logic")
    top.insert(db.CellInstArray(row.cell_index(), db.Trans()))
    found = {}
    for _, cell, trans in placed:
        for net, each in buses(cell, trans).items():
            if net in RAIL_NETS:
                continue
            bus = each[0]
            box(top, "Metal2", bus.left - REACH, bus.y - BUS_WIDTH // 2, bus.left, bus.y + BUS_WIDTH // 2)
            found.setdefault(net, []).append(type(bus)(net, bus.left - REACH, bus.right, bus.y, bus.cell))
    outline = row.bbox()
    for net, y in zip(RAIL_NETS, (0, buses(row)["VSS"][0].y)):
        pin(top, "Metal2", net, outline.left, y - BUS_WIDTH // 2, outline.right, y + BUS_WIDTH // 2)
    keep_clear = db.Region(top.begin_shapes_rec(layer(layout, "Metal3")))
    router = Router(top, 0, 0, keep_clear)
    route(router, found, top.bbox())
    strip_labels(layout, top)
    return top, router


def route(router, found, outline):
    """Join every net between gates, bring each port to its edge and label every net in the top cell."""
    left, right = outline.left - EDGE, outline.right + EDGE
    ends = {}
    for net in INPUTS + OUTPUTS:
        edge = left if net in INPUTS else right
        ends[net] = (edge, router.connect(net, found[net], edge=edge))
    for net in sorted(set(found) - set(ends)):
        if len(found[net]) > 1:
            router.connect(net, found[net])
    for net, (edge, y) in ends.items():
        router.pin(net, edge, y, 1 if edge == left else -1)
    for net in sorted(set(found) - set(ends)):
        if net in router.drawn:
            router.name(net)
        else:
            bus = found[net][0]
            label(router.cell, "Metal2.label", net, bus.left + REACH // 2, bus.y)


def main(argv=None):
    return schematic_main("logic", __doc__.splitlines()[0], netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
