"""Enable and blanking logic"""

import sys

import klayout.db as db

from ..layout.device import BUS_WIDTH, Finger, draw_row, pin
from ..layout.gates import Style, aoi22, flip_flop, gate_row, inverter, nand, nor
from ..layout.kit import layer, um
from ..layout.netlist import Mos
from ..layout.route import Router, buses, land_gates, route_ports, strip_labels
from . import schematic_main

GENERATOR = "crosstrip.cells.logic (make layout)"
PORTS = ["VDD", "VSS", "C_A", "C_B", "CK", "PD", "BIAS_OK", "EN1", "EN2", "EN", "ENB", "BLANK"]
# Inputs on the left edge, outputs on the right
INPUTS = ["C_A", "C_B", "CK", "PD", "BIAS_OK"]
OUTPUTS = ["EN1", "EN2", "EN", "ENB", "BLANK"]
RAIL_NETS = ("VDD", "VSS", "VDDC")
# Space between the two gate rows, and from the counter's row to the header's n-well, which is on another net (nm)
ROW_GAP = 3000
WELL_GAP = 3000

# Power-down (review U1): the counter and its next-state gates hang from VDDC, which the header MHD opens from VDD
# while PD is low. The gates that stay powered hold EN1 and EN2 low and BLANK high in power-down; their PMOS are
# 0.5 um long, which leak 0.33 nA/um at ff_1v32_85c against 4.3 nA/um at 0.13 um, and 0.6 um wide like the
# counter's, not the least width: with 0.15 um devices, and with PMOS 0.3 um long, the logic bench's time step fell
# too small at PDB at two corners of the schematic (ngspice runs while the header was designed)
COUNTER_SUPPLY = "VDDC"
POWERED = Style("VDD", nmos=(0.3, 0.13), pmos=(0.6, 0.5))
COUNTER = Style(COUNTER_SUPPLY, nmos=(0.3, 0.13), pmos=(0.6, 0.13))
HEADER = Mos("MHD", "pmos", COUNTER_SUPPLY, "PD", "VDD", "VDD", 4.0, 1.0, 1)


def powered_gates():
    """The gates on VDD, in the order of the schematic and of the upper row."""
    on = POWERED
    # Power-down and clear, EN1, EN2, EN and ENB, and BLANK while clear or until the seventh counted edge.
    # BLANK takes a registered flag, DONE, set at the edge that finds the count at 6 or 7, because a decode of
    # count 7 from the bits dips at the steps from 3 to 4 and from 5 to 6. DONE's flip-flop stays on VDD so that
    # its clear completes while PD is high: in the logic bench's 20 ns power-down VDDC sagged to 0.44 V and the
    # counter's bits stayed near 0.7 V until PD fell
    return [inverter("PDB", "PD", "PDB", on), nand("CLR", ["PDB", "BIAS_OK"], "CLR", on),
            inverter("CLRB", "CLR", "CLRB", on),
            inverter("CAB", "C_A", "CAB", on), nor("EN1", ["CAB", "PD"], "EN1", on),
            inverter("CBB", "C_B", "CBB", on), nor("EN2", ["CBB", "PD"], "EN2", on),
            nor("ENB", ["EN1", "EN2", "CK"], "ENB", on), inverter("EN", "ENB", "EN", on),
            flip_flop("FFDONE", "SIX", "DONE", "DONEB", style=on), nand("BLANK", ["CLRB", "DONE"], "BLANK", on)]


def counter_gates():
    """The saturating counter of CK rising edges on VDDC: each bit toggles on its carry until all three are set."""
    c = COUNTER
    return [nand("SATB", ["Q0", "Q1", "Q2"], "SATB", c),
            nand("D0", ["Q0", "SATB"], "D0", c), aoi22("X1", "Q1", "Q0B", "Q1B", "Q0", "X1", c),
            nand("D1", ["X1", "SATB"], "D1", c), nand("C01B", ["Q0", "Q1"], "C01B", c),
            inverter("C01", "C01B", "C01", c), aoi22("X2", "Q2", "C01B", "Q2B", "C01", "X2", c),
            nand("D2", ["X2", "SATB"], "D2", c), nor("SIX", ["Q1B", "Q2B"], "SIX", c)] + \
        [flip_flop(f"FF{bit}", f"D{bit}", f"Q{bit}", f"Q{bit}B", style=c) for bit in range(3)]


def gates():
    """Every gate of the logic: the powered ones, then the counter's."""
    return powered_gates() + counter_gates()


def devices():
    """Every device of the logic, gate by gate, then the header."""
    return [line for gate in gates() for line in gate.lines()] + [HEADER]


def netlist():
    lines = [f"* logic, written by {GENERATOR}", f".subckt logic {' '.join(PORTS)}"]
    lines += [device.line() for device in devices()]
    lines.append(".ends logic")
    return "\n".join(lines) + "\n"


def header_cell(layout):
    """The header MHD as a one-finger long-gate row, its drain bus VDDC and its tap on VDD."""
    finger = Finger(HEADER.name, HEADER.drain, HEADER.gate, HEADER.source)
    return draw_row(layout, "logic_header", "pmos", [finger], um(HEADER.width), um(HEADER.length),
                    [HEADER.drain, HEADER.gate, HEADER.source], HEADER.source).cell


def draw(layout):
    """The logic's layout: the powered gates in one gate row on VDD, the counter in a second on VDDC below it, the
    header MHD left of the counter, and their nets routed on Metal3 columns and Metal4 trunks above them, inputs
    on the left edge and outputs on the right; returns the top cell and the router that wired it."""
    upper, upper_placed, _ = gate_row(layout, "logic_powered", powered_gates())
    lower, lower_placed, _ = gate_row(layout, "logic_counter", counter_gates())
    header = header_cell(layout)
    top = layout.create_cell("logic")
    upper_box, lower_box, header_box = upper.bbox(), lower.bbox(), header.bbox()
    upper_at = db.Trans(0, 0)
    lower_at = db.Trans(upper_box.left - lower_box.left, upper_box.bottom - ROW_GAP - lower_box.top)
    # The counter's row starts where the powered row does, and the header stands WELL_GAP left of it
    header_at = db.Trans(upper_box.left - WELL_GAP - header_box.right, upper_box.bottom - ROW_GAP - header_box.top)
    for cell, trans in ((upper, upper_at), (lower, lower_at), (header, header_at)):
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    found = {}
    for placed, at in ((upper_placed, upper_at), (lower_placed, lower_at)):
        land_gates(top, placed, at, RAIL_NETS, found)
    # Each row's rails and the header's buses join on the router's wires too
    for row, at in ((upper, upper_at), (lower, lower_at), (header, header_at)):
        for net, each in buses(row, at).items():
            found.setdefault(net, []).append(each[0])
    for net in ("VDD", "VSS"):
        rail = buses(upper, upper_at)[net][0]
        pin(top, "Metal2", net, rail.left, rail.y - BUS_WIDTH // 2, rail.right, rail.y + BUS_WIDTH // 2)
    keep_clear = db.Region(top.begin_shapes_rec(layer(layout, "Metal3")))
    router = Router(top, 0, 0, keep_clear)
    route(router, found, top.bbox())
    strip_labels(layout, top)
    return top, router


def route(router, found, outline):
    """Join every net between gates, bring each port to its edge and label every net in the top cell."""
    route_ports(router, found, outline, INPUTS, OUTPUTS)


def main(argv=None):
    return schematic_main("logic", __doc__.splitlines()[0], netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
