"""Routing between drawn cells"""

from dataclasses import dataclass

import klayout.db as db

from .device import BUS_WIDTH, box, label
from .kit import layer

PITCH = 600
WIRE = 300
VIA = 190
# Metal3 and Metal4 spacing is 0.21 um; keep a little more from drawn Metal3
CLEAR = 300
# A column reaches this far past the via at each end
END = WIRE // 2
# Shortest column of Metal3 (M3.d, 0.144 um2 at the wire's width), rounded up to the grid
MIN_LENGTH = 480
# Metal2 run left of each gate's buses so that a column lands clear of the gate's own joins, and the pins' reach
# past the block (nm)
REACH = 1500
EDGE = 1000


@dataclass
class Bus:
    """A horizontal Metal2 bus of one net, in the routed cell's frame (nm)."""

    net: str
    left: int
    right: int
    y: int
    cell: str = ""

    def reaches(self, x):
        return self.left + WIRE // 2 <= x <= self.right - WIRE // 2


def buses(cell, trans=db.Trans()):
    """Every labelled Metal2 bus of cell (its own shapes, not its children's), moved by trans."""
    layout = cell.layout()
    pins = [shape.box for shape in cell.shapes(layer(layout, "Metal2.pin")).each() if shape.is_box()]
    found = {}
    for text in cell.shapes(layer(layout, "Metal2.label")).each():
        if not text.is_text():
            continue
        spot = db.Point(text.text.trans.disp.x, text.text.trans.disp.y)
        for pin in pins:
            if pin.contains(spot):
                moved = pin.transformed(trans)
                found.setdefault(text.text.string, []).append(
                    Bus(text.text.string, moved.left, moved.right, moved.center().y, cell.name))
                break
        else:
            raise ValueError(f"cell {cell.name}: label {text.text.string} lies on no Metal2 pin")
    return found


@dataclass
class Wire:
    net: str
    low: int
    high: int


class Router:
    """Columns at origin_x + k * PITCH and trunks at origin_y + j * PITCH in cell."""

    def __init__(self, cell, origin_x, origin_y, keep_clear=None):
        self.cell = cell
        self.origin_x = origin_x
        self.origin_y = origin_y
        self.keep_clear = keep_clear if keep_clear is not None else db.Region()
        self.columns = {}
        self.trunks = {}
        self.drawn = {}

    def x(self, k):
        return self.origin_x + k * PITCH

    def y(self, j):
        return self.origin_y + j * PITCH

    def column_k(self, x):
        return round((x - self.origin_x) / PITCH)

    def track_j(self, y):
        return round((y - self.origin_y) / PITCH)

    @staticmethod
    def _clear(wires, low, high, net):
        """No wire of another net on the track comes within a pitch of low to high."""
        return all(wire.net == net or not (wire.low - PITCH < high and low < wire.high + PITCH) for wire in wires)

    @staticmethod
    def _stretch(low, high):
        """A column's span lengthened to M3.d's least area, as column() draws it."""
        short = MIN_LENGTH - (high - low + 2 * END)
        if short > 0:
            low, high = low - (short + 1) // 2, high + (short + 1) // 2
        return low, high

    def column_free(self, k, low, high, net):
        low, high = self._stretch(low, high)
        if not self._clear(self.columns.get(k, []), low, high, net):
            return False
        x = self.x(k)
        shape = db.Region(db.Box(x - WIRE // 2 - CLEAR, low - END - CLEAR, x + WIRE // 2 + CLEAR, high + END + CLEAR))
        return (shape & self.keep_clear).is_empty()

    def trunk_free(self, j, low, high, net):
        return self._clear(self.trunks.get(j, []), low, high, net)

    def column(self, net, k, ys, low=None, high=None):
        """A Metal3 column of net on track k with a Via2 at each bus height in ys, from low to high."""
        low = min(ys + ([low] if low is not None else []))
        high = max(ys + ([high] if high is not None else []))
        # Lengthen a stub between a bus and a trunk at nearly its height to M3.d's least area
        low, high = self._stretch(low, high)
        if not self.column_free(k, low, high, net):
            raise ValueError(f"{net}: column {k} is taken between {low} and {high} nm")
        x = self.x(k)
        box(self.cell, "Metal3", x - WIRE // 2, low - END, x + WIRE // 2, high + END)
        for y in ys:
            box(self.cell, "Via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.columns.setdefault(k, []).append(Wire(net, low, high))
        self.drawn.setdefault(net, []).append(("Metal3", x, (low + high) // 2))
        return x

    def trunk(self, net, j, low, high, xs):
        """A Metal4 trunk of net on track j from x low to x high, with a Via3 on each column in xs."""
        if not self.trunk_free(j, low, high, net):
            raise ValueError(f"{net}: trunk track {j} is taken between {low} and {high} nm")
        y = self.y(j)
        box(self.cell, "Metal4", low - END, y - WIRE // 2, high + END, y + WIRE // 2)
        for x in xs:
            box(self.cell, "Via3", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.trunks.setdefault(j, []).append(Wire(net, low, high))
        self.drawn.setdefault(net, []).append(("Metal4", (low + high) // 2, y))
        return y

    def free_k(self, net, bus, low, high, near, taken=()):
        """The free column over bus nearest to x near, spanning low to high, and not in taken."""
        first, last = self.column_k(bus.left + WIRE), self.column_k(bus.right - WIRE)
        for k in sorted(range(first, last + 1), key=lambda k: (abs(self.x(k) - near), k)):
            if k not in taken and bus.reaches(self.x(k)) and self.column_free(k, low, high, net):
                return k
        raise ValueError(f"{net}: no free column over its bus at y = {bus.y} nm between x = {bus.left} "
                         f"and {bus.right} nm")

    def connect(self, net, landings, near_y=None, edge=None, near_x=None):
        """Join the buses of net, and run it to the x of edge when given; returns the trunk's height or None.

        One column serves when the buses overlap and no edge is asked for; otherwise each bus gets its own
        column, nearest to near_x, up or down to a trunk on the free track nearest to near_y.
        """
        if not landings:
            raise ValueError(f"{net}: nothing to route")
        ys = [bus.y for bus in landings]
        if near_x is None:
            near_x = sum((bus.left + bus.right) // 2 for bus in landings) // len(landings)
        if edge is None and len(landings) > 1:
            left = max(bus.left for bus in landings)
            right = min(bus.right for bus in landings)
            if right - left >= 2 * WIRE:
                common = Bus(net, left, right, 0)
                try:
                    k = self.free_k(net, common, min(ys), max(ys), near_x)
                except ValueError:
                    pass
                else:
                    self.column(net, k, ys)
                    return None
        near_y = sum(ys) // len(ys) if near_y is None else near_y
        start = self.track_j(near_y)
        for step in range(0, 400):
            for j in ((start + step, start - step) if step else (start,)):
                y = self.y(j)
                try:
                    ks = []
                    for bus in landings:
                        ks.append(self.free_k(net, bus, min(bus.y, y), max(bus.y, y), near_x, ks))
                except ValueError:
                    continue
                xs = [self.x(k) for k in ks] + ([edge] if edge is not None else [])
                if not self.trunk_free(j, min(xs), max(xs), net):
                    continue
                for bus, k in zip(landings, ks):
                    self.column(net, k, [bus.y], y, y)
                self.trunk(net, j, min(xs), max(xs), [self.x(k) for k in ks])
                return y
        raise ValueError(f"{net}: no free trunk track within 400 tracks of y = {near_y} nm")

    def name(self, net):
        """Label net on the first wire drawn for it; returns that wire's metal."""
        if net not in self.drawn:
            raise ValueError(f"{net}: nothing drawn to label")
        metal, x, y = self.drawn[net][0]
        label(self.cell, f"{metal}.label", net, x, y)
        return metal

    def pin(self, net, x, y, toward):
        """A Metal4 pin of net over the trunk's end at (x, y), reaching 1 um toward the cell (toward = +1 or -1)."""
        ends = sorted((x - toward * END, x + toward * 1000))
        box(self.cell, "Metal4.pin", ends[0], y - WIRE // 2, ends[1], y + WIRE // 2)
        label(self.cell, "Metal4.label", net, (ends[0] + ends[1]) // 2, y)


def land_gates(top, placed, at, rails, found):
    """Add each bus of each gate of a placed gate row to found, but the rails, with a Metal2 piece run REACH to its
    left in top."""
    for _, cell, trans in placed:
        for net, each in buses(cell, at * trans).items():
            if net in rails:
                continue
            bus = each[0]
            box(top, "Metal2", bus.left - REACH, bus.y - BUS_WIDTH // 2, bus.left, bus.y + BUS_WIDTH // 2)
            found.setdefault(net, []).append(Bus(net, bus.left - REACH, bus.right, bus.y, bus.cell))


def route_ports(router, found, outline, inputs, outputs):
    """Join every net between gates, bring each input to the left edge and each output to the right, and label
    every net in the router's cell."""
    left, right = outline.left - EDGE, outline.right + EDGE
    ends = {}
    for net in inputs + outputs:
        edge = left if net in inputs else right
        ends[net] = (edge, router.connect(net, found[net], edge=edge))
    for net in sorted(set(found) - set(ends)):
        if len(found[net]) > 1:
            router.connect(net, found[net])
    for net, (edge, y) in ends.items():
        router.pin(net, edge, y, 1 if edge == left else -1)
    for net in sorted(set(found) - set(ends) - {"VDD", "VSS"}):
        if net in router.drawn:
            router.name(net)
        else:
            bus = found[net][0]
            label(router.cell, "Metal2.label", net, bus.left + REACH // 2, bus.y)


def strip_labels(layout, keep):
    """Delete every label and pin shape outside the cell keep, so that only keep names nets."""
    names = [name for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
             for name in (f"{name}.label", f"{name}.pin")]
    for cell in layout.each_cell():
        if cell.cell_index() == keep.cell_index():
            continue
        for name in names:
            cell.shapes(layer(layout, name)).clear()


__all__ = ["Bus", "Router", "buses", "land_gates", "route_ports", "strip_labels"]
