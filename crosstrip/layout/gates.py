"""Gate row"""

from dataclasses import dataclass

import klayout.db as db

from .device import BUS_WIDTH, PAD, TAP_HEIGHT, box, pin, tap_strip
from .kit import layer
from .netlist import Mos, Subckt
from .route import buses
from .short import RAILS, ShortMos, short_cell

# Default sizes of a gate's devices, (width, length) in um; a Style gives a gate other sizes and another supply
NMOS = (0.3, 0.13)
PMOS = (0.6, 0.13)

# Space between two gates' cells (nm): more than Metal2's 0.21 um between the buses that end there
GATE_GAP = 1000
# A gate's rail bus lies this far from its tap's centre (device.rail_tap)
RAIL_TO_TAP = 600


@dataclass
class Gate:
    """One logic gate: its name, its kind, its devices in schematic order as (kind, ShortMos), and the supply its
    PMOS hang from, which is also their n-well."""

    name: str
    kind: str
    devices: list
    supply: str = "VDD"

    def row(self, kind):
        return [mos for each, mos in self.devices if each == kind]

    def rows(self):
        return [("pmos", self.row("pmos")), ("nmos", self.row("nmos"))]

    def rails(self):
        return {"nmos": RAILS["nmos"], "pmos": self.supply}

    def lines(self):
        """The gate's devices as schematic lines, in its own order."""
        rails = self.rails()
        return [Mos(mos.name, kind, mos.drain, mos.gate, mos.source, rails[kind], mos.width, mos.length,
                    mos.fingers) for kind, mos in self.devices]


class Style:
    """Sizes and supply of the gates one call makes: (width, length) in um of every NMOS and every PMOS."""

    def __init__(self, supply="VDD", nmos=NMOS, pmos=PMOS):
        self.supply, self.nmos, self.pmos = supply, nmos, pmos

    def n(self, name, drain, gate, source):
        return ("nmos", ShortMos(name, drain, gate, source, *self.nmos))

    def p(self, name, drain, gate, source):
        source = self.supply if source == "VDD" else source
        drain = self.supply if drain == "VDD" else drain
        return ("pmos", ShortMos(name, drain, gate, source, *self.pmos))


PLAIN = Style()


def inverter(name, a, y, style=PLAIN):
    return Gate(name, "inverter", [style.p(f"MP{name}", y, a, "VDD"), style.n(f"MN{name}", y, a, "VSS")],
                style.supply)


def nand(name, inputs, y, style=PLAIN):
    """NMOS in series from y, PMOS in parallel."""
    devices = [style.p(f"MP{name}{index}", y, a, "VDD") for index, a in enumerate(inputs, 1)]
    nets = [y] + [f"{name}_N{index}" for index in range(1, len(inputs))] + ["VSS"]
    devices += [style.n(f"MN{name}{index}", nets[index - 1], a, nets[index]) for index, a in enumerate(inputs, 1)]
    return Gate(name, f"nand{len(inputs)}", devices, style.supply)


def nor(name, inputs, y, style=PLAIN):
    """PMOS in series from the supply, NMOS in parallel."""
    nets = ["VDD"] + [f"{name}_P{index}" for index in range(1, len(inputs))] + [y]
    devices = [style.p(f"MP{name}{index}", nets[index], a, nets[index - 1]) for index, a in enumerate(inputs, 1)]
    devices += [style.n(f"MN{name}{index}", y, a, "VSS") for index, a in enumerate(inputs, 1)]
    return Gate(name, f"nor{len(inputs)}", devices, style.supply)


def aoi22(name, a1, a2, b1, b2, y, style=PLAIN):
    """y = not (a1 a2 or b1 b2)."""
    return Gate(name, "aoi22", [
        style.n(f"MN{name}1", y, a1, f"{name}_NA"), style.n(f"MN{name}2", f"{name}_NA", a2, "VSS"),
        style.n(f"MN{name}3", y, b1, f"{name}_NB"), style.n(f"MN{name}4", f"{name}_NB", b2, "VSS"),
        style.p(f"MP{name}1", f"{name}_P", a1, "VDD"), style.p(f"MP{name}2", f"{name}_P", a2, "VDD"),
        style.p(f"MP{name}3", y, b1, f"{name}_P"), style.p(f"MP{name}4", y, b2, f"{name}_P"),
    ], style.supply)


def flip_flop(name, d, q, qb, clock="CK", clear="CLRB", style=PLAIN):
    """Rising-edge flip-flop with clear, of six NAND gates and no clock phases (README, Enable and blanking
    logic)."""
    a, s_, r, b = (f"{name}_{node}" for node in ("A", "S", "R", "B"))
    parts = [nand(f"{name}A", [b, s_], a, style), nand(f"{name}S", [a, clear, clock], s_, style),
             nand(f"{name}R", [s_, clock, b], r, style), nand(f"{name}B", [r, clear, d], b, style),
             nand(f"{name}Q", [s_, qb], q, style), nand(f"{name}N", [q, clear, r], qb, style)]
    return Gate(name, "flip_flop", [device for part in parts for device in part.devices], style.supply)


def gate_cell(layout, cell_name, gate):
    """One gate as a short-gate cell, its PMOS row above its NMOS row; returns the Row and the subcircuit."""
    return short_cell(layout, cell_name, gate.rows(), gate.rails())


def gate_row(layout, name, gates):
    """Gates of one supply left to right, GATE_GAP apart, with their supply buses at y = 0 and the rails, taps and
    n-well run through the gaps; returns the row cell, each gate's cell and move, and the row's subcircuit.

    The nets between gates are not joined here: the block that places the row routes them above it.
    """
    if not gates:
        raise ValueError(f"{name}: a gate row holds at least one gate")
    names = [gate.name for gate in gates]
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: gate names repeat in {names}")
    supplies = sorted({gate.supply for gate in gates})
    if len(supplies) != 1:
        raise ValueError(f"{name}: the gates of one row hang from one supply, not {supplies}")
    supply = supplies[0]
    top = layout.create_cell(name)
    placed = []
    x = 0
    for gate in gates:
        cell = gate_cell(layout, f"{name}_{gate.name}", gate)[0].cell
        rail = buses(cell)[supply][0]
        bbox = cell.bbox()
        trans = db.Trans(x - bbox.left, -rail.y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append((gate, cell, trans))
        x += bbox.width() + GATE_GAP
    offsets = {buses(cell)["VSS"][0].y - buses(cell)[supply][0].y for _, cell, _ in placed}
    if len(offsets) != 1:
        raise RuntimeError(f"{name}: the gates' VSS buses lie at {sorted(offsets)} nm below {supply}, not one height")
    vss_y = offsets.pop()

    # Rails, taps and the n-well through the gaps, so that each runs the row's length unbroken
    spans = [(buses(cell, trans)[supply][0].left, buses(cell, trans)[supply][0].right) for _, cell, trans in placed]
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
    pin(top, "Metal2", supply, left, -BUS_WIDTH // 2, right, BUS_WIDTH // 2)
    pin(top, "Metal2", "VSS", left, vss_y - BUS_WIDTH // 2, right, vss_y + BUS_WIDTH // 2)

    lines = [line for gate in gates for line in gate.lines()]
    ports = [supply, "VSS"]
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


__all__ = ["GATE_GAP", "Gate", "KINDS", "PLAIN", "Style", "aoi22", "flip_flop", "gate_cell", "gate_row", "inverter", "nand", "nor",
           "sample"]
