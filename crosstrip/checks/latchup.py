"""Latch-up tie reach check"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ..layout.extract import read_top
from ..layout.kit import LAYERS
from .verdict import CheckError, verdict

# The kit's latch-up rules LU.a and LU.b, read as every part of the Activ, not only some part of each piece
REACH_UM = 20.0
RULES = {
    "LU.a": ("P+ Activ in NWell", "NWell tie"),
    "LU.b": ("N+ Activ outside NWell", "substrate tie"),
}
PWELL_BLOCK = (46, 21)

# Discs are drawn as inscribed polygons, which understate a reach by at most 0.01 um at 20 um
SIDES = 256
STEP_UM = 0.01
SHOWN = 3


@dataclass
class Reach:
    rule: str
    parts: int = 0
    ties: int = 0
    farthest_um: float = 0.0
    at: tuple = ()
    far: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.far


def centre(polygon, dbu):
    """The centre of a polygon's bounding box in um."""
    point = polygon.bbox().center()
    return (point.x * dbu, point.y * dbu)


def disc(radius):
    """A polygon of SIDES corners on a circle of radius (dbu), inscribed in it."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def beyond(parts, ties, radius):
    """The pieces of parts further than radius (dbu) from every tie."""
    if radius <= 0:
        return parts.dup()
    return (parts - ties.minkowski_sum(disc(radius))).merged()


def regions(layout, top):
    """Each rule's Activ and its ties, flattened. A tie is a piece of the tie Activ that holds a contact."""
    def flat(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    activ, psd, nwell, cont = (flat(LAYERS[name]) for name in ("Activ", "pSD", "NWell", "Cont"))
    outside = db.Region(top.bbox()) - nwell - flat(PWELL_BLOCK)
    n_plus, p_plus = activ - psd, activ & psd
    return {
        "LU.a": ((p_plus & nwell).merged(), (n_plus & nwell).merged().interacting(cont)),
        "LU.b": ((n_plus & outside).merged(), (p_plus & outside).merged().interacting(cont)),
    }


def measure(rule, parts, ties, dbu, reach_um=REACH_UM):
    """The rule's figures: every place beyond reach_um of a tie and the farthest part's distance."""
    report = Reach(rule, parts.count(), ties.count())
    reach = round(reach_um / dbu)
    report.far = [centre(piece, dbu) for piece in beyond(parts, ties, reach).each()]
    if ties.is_empty():
        report.farthest_um = math.inf
        return report

    # Bisect on the distance at which no part is left beyond it
    step = round(STEP_UM / dbu)
    low, high = 0, reach
    while not beyond(parts, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if beyond(parts, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    report.farthest_um = high * dbu
    last = list(beyond(parts, ties, low).each())
    if last:
        report.at = centre(max(last, key=lambda piece: piece.area()), dbu)
    return report


def inspect(gds, cell=None, reach_um=REACH_UM):
    """One report a rule that has Activ to judge; raises CheckError or LayoutError on unreadable input."""
    layout, top = read_top(gds, cell)
    found = regions(layout, top)
    reports = [measure(rule, parts, ties, layout.dbu, reach_um) for rule, (parts, ties) in found.items()
               if not parts.is_empty()]
    if not reports:
        raise CheckError(f"{gds}: cell {top.name} holds no N+ Activ outside NWell and no P+ Activ in NWell")
    return top.name, reports


def check(gds, cell=None, report=print, reach_um=REACH_UM):
    """True when every part of every Activ lies within reach_um of a tie of its well."""
    name, reports = inspect(gds, cell, reach_um)
    report(f"latchup: reading {gds}, cell {name}")
    for each in reports:
        activ, tie = RULES[each.rule]
        words = f"{each.parts} pieces of {activ}, {each.ties} {tie}s"
        if math.isinf(each.farthest_um):
            report(f"latchup: {each.rule}: {words}, no {tie} at all: FAIL")
            continue
        where = f" at {each.at[0]:.3f}, {each.at[1]:.3f}" if each.at else ""
        report(f"latchup: {each.rule}: {words}; farthest part {each.farthest_um:.2f} um from a {tie}{where}: "
               f"{'pass' if each.passed else 'FAIL'}")
        if each.far:
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in each.far[:SHOWN])
            more = f" and {len(each.far) - SHOWN} more" if len(each.far) > SHOWN else ""
            report(f"latchup: {each.rule}: {len(each.far)} places beyond {reach_um:g} um of a {tie}: "
                   f"{shown}{more}: FAIL")
    return all(each.passed for each in reports)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every part of the Activ must lie within 20 um of a tie of its "
                                                 "well (the kit's LU.a and LU.b).")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    return max(verdict("latchup", gds, lambda report, gds=gds: check(gds, args.cell, report)) for gds in args.gds)


if __name__ == "__main__":
    sys.exit(main())
