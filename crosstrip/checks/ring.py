"""Guard ring closure check"""

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ..layout.extract import extract_gates, read_top
from ..layout.kit import LAYERS
from .centroid import assign
from .verdict import read_declared, verdict

# Contacts closer than twice Cnt.b count as one chain
BRIDGE_UM = 0.36
GUARDS = {"substrate": "nmos", "nwell": "pmos"}
NAMES = {"substrate": "substrate", "nwell": "n-well"}
RING_LAYERS = ("Activ", "Cont", "Metal1", "pSD", "NWell")


@dataclass
class Loop:
    layer: str
    closed: bool
    words: str
    hole: db.Region = None


@dataclass
class RingReport:
    name: str
    kind: str = ""
    loops: list = field(default_factory=list)
    enclosed_um2: float = 0.0
    inner_um: tuple = ()
    guarded: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and bool(self.loops) and all(loop.closed for loop in self.loops)


def ring_shapes(layout, top, name):
    """The ring cell's shapes on each layer in the top cell's frame, one dict a placement of the cell."""
    if layout.cell(name) is None:
        return None
    placed = {}
    for layer_name in RING_LAYERS:
        iterator = top.begin_shapes_rec(layout.layer(*LAYERS[layer_name]))
        while not iterator.at_end():
            shape = iterator.shape()
            if iterator.cell().name == name and not shape.is_text():
                shapes = placed.setdefault(str(iterator.trans()), {each: db.Region() for each in RING_LAYERS})
                shapes[layer_name].insert(shape.polygon.transformed(iterator.trans()))
            iterator.next()
    return list(placed.values())


def enclosing(placed, fingers, dbu):
    """The index of the placement whose Activ outline holds the first of fingers, or None."""
    if not fingers:
        return None
    spot = db.Point(round(fingers[0].x / dbu), round(fingers[0].y / dbu))
    return next((index for index, shapes in enumerate(placed) if shapes["Activ"].bbox().contains(spot)), None)


def loop(region, layer_name, bridge=0):
    """Whether region forms one closed loop, bridging gaps up to bridge (dbu) between its pieces."""
    merged = (region.sized(bridge // 2) if bridge else region).merged()
    pieces = list(merged.each())
    if not pieces:
        return Loop(layer_name, False, "nothing drawn")
    if len(pieces) != 1:
        return Loop(layer_name, False, f"{len(pieces)} pieces, not one closed loop")
    piece = pieces[0]
    if piece.holes() == 0:
        return Loop(layer_name, False, "one open piece, not a closed loop")
    if piece.holes() > 1:
        return Loop(layer_name, False, f"one piece with {piece.holes()} holes, not one closed loop")
    hole = db.Region(db.Polygon(list(piece.each_point_hole(0))))
    if bridge:
        hole = hole.sized(bridge // 2)
    return Loop(layer_name, True, "one closed loop", hole)


def chain(contacts, bridge):
    """Contacts as one loop, where neighbours up to bridge (dbu) apart count as joined."""
    found = loop(contacts, "Cont", bridge)
    found.words = f"{contacts.count()} contacts, gaps up to {bridge / 1000:g} um joined, {found.words}"
    return found


def ring_kind(shapes):
    """substrate for p+ Activ out of NWell, nwell for n+ Activ in NWell."""
    activ = shapes["Activ"]
    p_plus = not (activ & shapes["pSD"]).is_empty()
    in_well = not (activ & shapes["NWell"]).is_empty()
    if p_plus and not in_well:
        return "substrate"
    if in_well and not p_plus:
        return "nwell"
    return ""


def outside(fingers, inside, dbu):
    """Fingers whose gate is not wholly within the region inside; an edge on the boundary is inside."""
    return [finger for finger in fingers
            if not (db.Region(db.Box(*(round(value / dbu) for value in finger.box))) - inside).is_empty()]


def inspect(gds, netlist, cell=None):
    """One report a ring that the netlist declares; raises CheckError or LayoutError on unreadable input."""
    subckt = read_declared(netlist, lambda subckt: [name for _, guarded in subckt.rings for name in guarded], "ring")
    devices = {device.name: device for device in subckt.devices}

    cell = cell or subckt.name
    layout, top = read_top(gds, cell)
    dbu = layout.dbu
    fingers, _ = assign(extract_gates(gds, cell), subckt)

    # Pair each declared ring with the placement of its cell that holds its devices
    declared = {}
    for name, _ in subckt.rings:
        declared[name] = declared.get(name, 0) + 1
    taken = {}
    reports = []
    for name, guarded in subckt.rings:
        report = RingReport(name)
        reports.append(report)
        placed = ring_shapes(layout, top, name)
        if not placed or all(shapes["Activ"].is_empty() for shapes in placed):
            report.problems.append(f"no ring cell {name} with Activ under {cell}")
            continue
        if len(placed) != declared[name]:
            report.problems.append(f"{cell} places {name} {len(placed)} times and the netlist declares it "
                                   f"{declared[name]} times")
            continue
        index = 0
        if len(placed) > 1:
            found = next((fingers[device] for device in guarded if fingers.get(device)), [])
            index = enclosing(placed, found, dbu)
            if index is None:
                report.problems.append(f"no placement of {name} holds {' '.join(guarded[:1])}")
                continue
            outline = placed[index]["Activ"].bbox()
            report.name = f"{name} at ({outline.center().x * dbu:.3f}, {outline.center().y * dbu:.3f})"
            if index in taken.setdefault(name, set()):
                report.problems.append("this placement is paired with another declared ring too")
                continue
            taken[name].add(index)
        shapes = placed[index]
        report.kind = ring_kind(shapes)
        if not report.kind:
            report.problems.append("its Activ is neither p+ out of NWell nor n+ in NWell")
            continue

        # Each of the three layers must close on its own
        bridge = round(BRIDGE_UM / dbu)
        report.loops = [loop(shapes["Activ"], "Activ"), chain(shapes["Cont"], bridge),
                        loop(shapes["Metal1"], "Metal1")]
        if not all(each.closed for each in report.loops):
            continue
        inside = report.loops[0].hole
        for each in report.loops[1:]:
            inside &= each.hole
        report.enclosed_um2 = report.loops[0].hole.area() * dbu * dbu
        outline = report.loops[0].hole.bbox()
        report.inner_um = (outline.width() * dbu, outline.height() * dbu)

        # Every finger of every guarded device inside all three loops
        for device_name in guarded:
            device = devices[device_name]
            found = fingers.get(device_name, [])
            out = outside(found, inside, dbu)
            words = f"{device_name} ({len(found) - len(out)} of {device.fingers} fingers inside)"
            if device.kind != GUARDS[report.kind]:
                report.problems.append(f"{device_name} is {device.kind}, which a {report.kind} ring does not guard")
            elif len(found) != device.fingers:
                report.problems.append(f"{device_name} resolves to {len(found)} of {device.fingers} fingers")
            elif out:
                places = ", ".join(f"({finger.x:.3f}, {finger.y:.3f})" for finger in out)
                report.problems.append(f"{device_name} has {len(out)} fingers outside the ring at {places}")
            report.guarded.append(words)
    return reports


def check(gds, netlist, cell=None, report=print):
    """True when every declared ring is closed on each layer and encloses its devices."""
    report(f"ring: reading {gds} against {netlist}")
    passed = True
    for ring in inspect(gds, netlist, cell):
        if ring.kind:
            report(f"ring: {ring.name} is a{'n' if ring.kind == 'nwell' else ''} {NAMES[ring.kind]} ring "
                   f"guarding {GUARDS[ring.kind]}")
        for each in ring.loops:
            report(f"ring: {ring.name} {each.layer}: {each.words}: {'pass' if each.closed else 'FAIL'}")
        if ring.inner_um:
            report(f"ring: {ring.name} inner outline {ring.inner_um[0]:.3f} x {ring.inner_um[1]:.3f} um, "
                   f"encloses {ring.enclosed_um2:.2f} um2")
        if ring.guarded:
            report(f"ring: {ring.name} guards {', '.join(ring.guarded)}")
        for problem in ring.problems:
            report(f"ring: {ring.name}: {problem}: FAIL")
        passed &= ring.passed
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each guard ring must close on Activ, Cont and Metal1 "
                                                 "around every device it guards.")
    parser.add_argument("gds")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="top cell (default: the subcircuit's name)")
    args = parser.parse_args(argv)
    return verdict("ring", args.gds, lambda report: check(args.gds, args.netlist, args.cell, report))


if __name__ == "__main__":
    sys.exit(main())
