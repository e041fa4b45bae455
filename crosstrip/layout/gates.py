"""Gate row"""

from dataclasses import dataclass

import klayout.db as db

from .device import BUS_WIDTH, PAD, TAP_HEIGHT, box, pin, tap_strip
from .kit import layer
from .netlist import Mos, Subckt
from .route import buses
from .short import RAILS, ShortMos, short_cell

# Logic devices: every NMOS 0.3/0.13 um and every PMOS 0.6/0.13 um, as netlists/logic.spice has them
NMOS = (0.3, 0.13)
PMOS = (0.6, 0.13)

# Space between two gates' cells (nm): more than Metal2's 0.21 um between the buses that end there
GATE_GAP = 1000
# A gate's rail bus lies this far from its tap's centre (device.rail_tap)
RAIL_TO_TAP = 600


@dataclass
class Gate:
    """One logic gate: its name, its kind and its devices in schematic order as (kind, ShortMos)."""

    name: str
    kind: str
    devices: list

    def row(self, kind):
        return [mos for each, mos in self.devices if each == kind]

    def rows(self):
        return [("pmos", self.row("pmos")), ("nmos", self.row("nmos"))]

    def lines(self):
        """The gate's devices as schematic lines, in its own order."""
        return [Mos(mos.name, kind, mos.drain, mos.gate, mos.source, RAILS[kind], mos.width, mos.length,
                    mos.fingers) for kind, mos in self.devices]


def _n(name, drain, gate, source):
    return ("nmos", ShortMos(name, drain, gate, source, *NMOS))


def _p(name, drain, gate, source):
    return ("pmos", ShortMos(name, drain, gate, source, *PMOS))


def inverter(name, a, y):
    return Gate(name, "inverter", [_p(f"MP{name}", y, a, "VDD"), _n(f"MN{name}", y, a, "VSS")])


def nand(name, inputs, y):
    """NMOS in series from y, PMOS in parallel."""
    devices = [_p(f"MP{name}{index}", y, a, "VDD") for index, a in enumerate(inputs, 1)]
    nets = [y] + [f"{name}_N{index}" for index in range(1, len(inputs))] + ["VSS"]
    devices += [_n(f"MN{name}{index}", nets[index - 1], a, nets[index]) for index, a in enumerate(inputs, 1)]
    return Gate(name, f"nand{len(inputs)}", devices)


def nor(name, inputs, y):
    """PMOS in series from VDD, NMOS in parallel."""
    nets = ["VDD"] + [f"{name}_P{index}" for index in range(1, len(inputs))] + [y]
    devices = [_p(f"MP{name}{index}", nets[index], a, nets[index - 1]) for index, a in enumerate(inputs, 1)]
    devices += [_n(f"MN{name}{index}", y, a, "VSS") for index, a in enumerate(inputs, 1)]
    return Gate(name, f"nor{len(inputs)}", devices)


def aoi22(name, a1, a2, b1, b2, y):
    """y = not (a1 a2 or b1 b2)."""
    return Gate(name, "aoi22", [
        _n(f"MN{name}1", y, a1, f"{name}_NA"), _n(f"MN{name}2", f"{name}_NA", a2, "VSS"),
        _n(f"MN{name}3", y, b1, f"{name}_NB"), _n(f"MN{name}4", f"{name}_NB", b2, "VSS"),
        _p(f"MP{name}1", f"{name}_P", a1, "VDD"), _p(f"MP{name}2", f"{name}_P", a2, "VDD"),
        _p(f"MP{name}3", y, b1, f"{name}_P"), _p(f"MP{name}4", y, b2, f"{name}_P"),
    ])


def flip_flop(name, d, q, qb, clock="CK", clear="CLRB"):
    """Rising-edge flip-flop with clear, of six NAND gates and no clock phases (README, Enable and blanking
    logic)."""
    a, s_, r, b = (f"{name}_{node}" for node in ("A", "S", "R", "B"))
    parts = [nand(f"{name}A", [b, s_], a), nand(f"{name}S", [a, clear, clock], s_),
             nand(f"{name}R", [s_, clock, b], r), nand(f"{name}B", [r, clear, d], b),
             nand(f"{name}Q", [s_, qb], q), nand(f"{name}N", [q, clear, r], qb)]
    return Gate(name, "flip_flop", [device for part in parts for device in part.devices])


def gate_cell(layout, cell_name, gate):
    """One gate as a short-gate cell, its PMOS row above its NMOS row; returns the Row and the subcircuit."""
    return short_cell(layout, cell_name, gate.rows())


def gate_row(layout, name, gates):
    """Gates left to right, GATE_GAP apart, with their VDD buses at y = 0 and the rails, taps and n-well run
    through the gaps; returns the row cell, each gate's cell and move, and the row's subcircuit.

    The nets between gates are not joined here: the block that places the row routes them above it.
    """
    if not gates:
        raise ValueError(f"{name}: a gate row holds at least one gate")
    names = [gate.name for gate in gates]
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: gate names repeat in {names}")
    top = layout.create_cell(name)
    placed = []
    x = 0
    for gate in gates:
        cell = gate_cell(layout, f"{name}_{gate.name}", gate)[0].cell
        vdd = buses(cell)["VDD"][0]
        bbox = cell.bbox()
        trans = db.Trans(x - bbox.left, -vdd.y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append((gate, cell, trans))
        x += bbox.width() + GATE_GAP
    offsets = {buses(cell)["VSS"][0].y - buses(cell)["VDD"][0].y for _, cell, _ in placed}
    if len(offsets) != 1:
        raise RuntimeError(f"{name}: the gates' VSS buses lie at {sorted(offsets)} nm below VDD, not one height")
    vss_y = offsets.pop()

    # Rails, taps and the n-well through the gaps, so that each runs the row's length unbroken
    spans = [(buses(cell, trans)["VDD"][0].left, buses(cell, trans)["VDD"][0].right) for _, cell, trans in placed]
    left, right = spans[0][0], spans[-1][1]
    for (_, end), (start, _) in zip(spans, spans[1:]):
        for kind, rail_y, sign in (("pmos", 0, -1), ("nmos", vss_y, 1)):
            tap_y = rail_y + sign * RAIL_TO_TAP
            tap_strip(top, kind, end, start, tap_y)
            low, high = sorted((tap_y + sign * TAP_HEIGHT // 2, rail_y - sign * PAD // 2))
            box(top, "Metal1", end, low, start, high)
            box(top, "Metal2", end, rail_y - BUS_WIDTH // 2, start, rail_y + BUS_WIDTH // 2)
    # The gates' wells differ in height with their buses: one box over all of them
    wells = db.Region(top.begin_shapes_rec(layer(layout, "NWell"))).bbox()
    box(top, "NWell", wells.left, wells.bottom, wells.right, wells.top)
    pin(top, "Metal2", "VDD", left, -BUS_WIDTH // 2, right, BUS_WIDTH // 2)
    pin(top, "Metal2", "VSS", left, vss_y - BUS_WIDTH // 2, right, vss_y + BUS_WIDTH // 2)

    lines = [line for gate in gates for line in gate.lines()]
    ports = ["VDD", "VSS"]
    for line in lines:
        for net in (line.drain, line.gate, line.source):
            if net not in ports:
                ports.append(net)
    return top, placed, Subckt(name, ports, lines)


KINDS = ("inverter", "nand2", "nand3", "nor2", "nor3", "aoi22", "flip_flop")


def sample(kind):
    """One gate of each kind the logic uses, on nets named for their pins, for the library's own cells."""
    return {
        "inverter": lambda: inverter("I", "A", "Y"),
        "nand2": lambda: nand("N", ["A", "B"], "Y"),
        "nand3": lambda: nand("N", ["A", "B", "C"], "Y"),
        "nor2": lambda: nor("R", ["A", "B"], "Y"),
        "nor3": lambda: nor("R", ["A", "B", "C"], "Y"),
        "aoi22": lambda: aoi22("O", "A1", "A2", "B1", "B2", "Y"),
        "flip_flop": lambda: flip_flop("F", "D", "Q", "QB", clock="CK", clear="CLRB"),
    }[kind]()


__all__ = ["GATE_GAP", "Gate", "KINDS", "aoi22", "flip_flop", "gate_cell", "gate_row", "inverter", "nand", "nor",
           "sample"]
