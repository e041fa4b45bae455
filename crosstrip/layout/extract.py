"""MOS fingers, MIM units, rppd bodies and nets from a GDS"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import LAYERS


class LayoutError(Exception):
    """A layout that cannot be read or extracted."""


@dataclass
class Gate:
    """One extracted gate finger, in um."""

    kind: str
    gate: str
    left: str
    right: str
    width: float
    length: float
    x: float
    y: float
    box: tuple = None

    @property
    def diffusions(self):
        return frozenset((self.left, self.right))

    @property
    def weight(self):
        return self.width

    @property
    def key(self):
        """What tells the finger's device apart: kind, gate net and diffusion nets."""
        return (self.kind, self.gate.upper(), frozenset(net.upper() for net in self.diffusions))

    @property
    def dummy(self):
        return self.left == self.right


@dataclass
class Plate:
    """One extracted cap_cmim unit, in um: its MIM outline's size and centre, and its plates' nets."""

    top: str
    bottom: str
    width: float
    length: float
    x: float
    y: float
    kind: str = "cap"

    @property
    def weight(self):
        return self.width * self.length

    @property
    def key(self):
        """What tells the unit's capacitor apart: its top and bottom plate nets, in that order."""
        return ("cap", self.top.upper(), self.bottom.upper())

    @property
    def dummy(self):
        return self.top == self.bottom


@dataclass
class Body:
    """One extracted rppd body, in um: its size and centre, and the nets of its lower (or left) and other head.

    A head on no labelled net carries the netlister's name for it, which begins with $.
    """

    plus: str
    minus: str
    width: float
    length: float
    x: float
    y: float
    kind: str = "res"

    @property
    def dummy(self):
        return self.plus == self.minus


def device_key(device):
    """The key of a subcircuit's device, as Gate.key and Plate.key give it for the drawn pieces."""
    if device.kind == "cap":
        return ("cap", device.top.upper(), device.bottom.upper())
    if device.kind == "res":
        return ("res", frozenset((device.plus.upper(), device.minus.upper())))
    return (device.kind, device.gate.upper(), frozenset((device.drain.upper(), device.source.upper())))


def read_top(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read it as GDS ({str(error).splitlines()[0]})") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def _netlister(path, cell):
    """The flattened top cell, a netlister over it, and a maker of its polygon layers by name."""
    layout, top = read_top(path, cell)
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)

    return layout, top, l2n, polygons


def _metal_stack(layout, l2n, polygons, cont):
    """Contacts up through Metal1 to Metal5 and their vias, each metal named by the top cell's labels."""
    metals = [polygons(name) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
    vias = [polygons(name) for name in ("Via1", "Via2", "Via3", "Via4")]
    for conductor in (cont, *metals, *vias):
        l2n.connect(conductor)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for index, metal in enumerate(metals, 1):
        l2n.connect(metal, l2n.make_text_layer(layout.layer(*LAYERS[f"Metal{index}.label"]), f"Metal{index}.label"))


def extract_gates(path, cell=None):
    """Every gate finger of the top cell with its nets, named by the top cell's labels."""
    layout, top, l2n, polygons = _netlister(path, cell)

    activ, poly, cont = polygons("Activ"), polygons("GatPoly"), polygons("Cont")

    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    # Connect diffusion and poly up through Metal5, with the labels of the top cell
    for conductor in (diffusion, poly):
        l2n.connect(conductor)
        l2n.connect(conductor, cont)
    _metal_stack(layout, l2n, polygons, cont)
    l2n.extract_netlist()

    dbu = layout.dbu
    p_area = _region(layout, top, "pSD") & _region(layout, top, "NWell")
    pieces = diffusion.merged()
    found = []
    for polygon in (activ & poly).merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise LayoutError(f"{path}: gate at {_place(box, dbu)} is not a rectangle")
        sides = sorted((side.bbox() for side in pieces.interacting(db.Region(box.enlarged(1, 1))).each()),
                       key=lambda side: (side.center().x, side.center().y))
        if len(sides) != 2:
            raise LayoutError(f"{path}: gate at {_place(box, dbu)} touches {len(sides)} diffusions, not 2")
        across_x = sides[0].right <= box.left and sides[1].left >= box.right
        width, length = (box.height(), box.width()) if across_x else (box.width(), box.height())
        kind = "pmos" if not (p_area & db.Region(box)).is_empty() else "nmos"
        gate_net = _probe(l2n, poly, box, dbu, path)
        left, right = (_probe(l2n, diffusion, _beside(side, box), dbu, path) for side in sides)
        found.append(Gate(kind, gate_net, left, right, width * dbu, length * dbu,
                          box.center().x * dbu, box.center().y * dbu,
                          (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))
    return found


def extract_plates(path, cell=None):
    """Every MIM unit of the top cell with its top and bottom plate nets, named by the top cell's labels."""
    layout, top, l2n, polygons = _netlister(path, cell)

    mim, vmim, metal5, via1, metal1, via2, metal2 = (
        polygons(name) for name in ("MIM", "Vmim", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"))
    lower = [polygons(name) for name in ("Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4")]
    for conductor in (mim, vmim, metal5, via1, metal1, via2, metal2, *lower):
        l2n.connect(conductor)
    # The MIM is the top plate: it reaches TopMetal1 through Vmim, and only the dielectric lies on Metal5
    l2n.connect(mim, vmim)
    l2n.connect(vmim, metal1)
    l2n.connect(metal5, via1)
    l2n.connect(via1, metal1)
    l2n.connect(metal1, via2)
    l2n.connect(via2, metal2)
    # Down to Metal2, where a block's router names the plates' nets
    for upper, lower_layer in zip(lower[1:] + [metal5], lower):
        l2n.connect(lower_layer, upper)
    named = ((metal5, "Metal5"), (metal1, "TopMetal1"), (metal2, "TopMetal2"), (lower[0], "Metal2"), (lower[2], "Metal3"),
             (lower[4], "Metal4"))
    for metal, name in named:
        l2n.connect(metal, l2n.make_text_layer(layout.layer(*LAYERS[f"{name}.label"]), f"{name}.label"))
    l2n.extract_netlist()

    dbu = layout.dbu
    found = []
    for polygon in mim.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise LayoutError(f"{path}: MIM at {_place(box, dbu)} is not a rectangle")
        centre = db.Box(box.center().x - 1, box.center().y - 1, box.center().x + 1, box.center().y + 1)
        if (metal5 & db.Region(box)).area() != box.area():
            raise LayoutError(f"{path}: MIM at {_place(box, dbu)} is not wholly over Metal5")
        found.append(Plate(_probe(l2n, mim, centre, dbu, path), _probe(l2n, metal5, centre, dbu, path),
                           box.width() * dbu, box.height() * dbu, box.center().x * dbu, box.center().y * dbu))
    return found


def extract_bodies(path, cell=None):
    """Every rppd body of the top cell with the nets of its two heads, named by the top cell's labels."""
    layout, top, l2n, polygons = _netlister(path, cell)

    body, poly, cont = polygons("PolyRes"), polygons("GatPoly"), polygons("Cont")
    heads = poly - body
    l2n.register(heads, "heads")

    # Connect the heads up through Metal5, leaving each body out so that its two heads stay apart
    l2n.connect(heads)
    l2n.connect(heads, cont)
    _metal_stack(layout, l2n, polygons, cont)
    l2n.extract_netlist()

    dbu = layout.dbu
    pieces = heads.merged()
    found = []
    for polygon in body.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise LayoutError(f"{path}: rppd body at {_place(box, dbu)} is not a rectangle")
        ends = sorted((end.bbox() for end in pieces.interacting(db.Region(box.enlarged(1, 1))).each()),
                      key=lambda end: (end.center().y, end.center().x))
        if len(ends) != 2:
            raise LayoutError(f"{path}: rppd body at {_place(box, dbu)} touches {len(ends)} heads, not 2")
        along_y = ends[0].top <= box.bottom and ends[1].bottom >= box.top
        width, length = (box.width(), box.height()) if along_y else (box.height(), box.width())
        plus, minus = (_probe(l2n, heads, _beside(end, box), dbu, path) for end in ends)
        found.append(Body(plus, minus, round(width * dbu, 4), round(length * dbu, 4), box.center().x * dbu,
                          box.center().y * dbu))
    return found


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def _beside(side, gate):
    """A small box of diffusion next to the gate, inside the diffusion piece however it is shaped."""
    if side.right <= gate.left:
        return db.Box(gate.left - 2, gate.center().y - 1, gate.left - 1, gate.center().y + 1)
    if side.left >= gate.right:
        return db.Box(gate.right + 1, gate.center().y - 1, gate.right + 2, gate.center().y + 1)
    if side.top <= gate.bottom:
        return db.Box(gate.center().x - 1, gate.bottom - 2, gate.center().x + 1, gate.bottom - 1)
    return db.Box(gate.center().x - 1, gate.top + 1, gate.center().x + 1, gate.top + 2)


def _probe(l2n, region, box, dbu, path):
    net = l2n.probe_net(region, db.DPoint(box.center().x * dbu, box.center().y * dbu))
    if net is None:
        raise LayoutError(f"{path}: no net at {_place(box, dbu)}")
    return net.name or net.expanded_name()


def _place(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def dummy_leaks(path, subckt, cell=None):
    """Fingers, MIM units and rppd bodies that belong to no device of subckt and join two nets."""
    named = {device_key(device) for device in subckt.devices if device.kind != "res"}
    leaks = [f"{gate.kind} gate {gate.gate} at ({gate.x:.3f}, {gate.y:.3f}) joins {gate.left} and {gate.right}"
             for gate in extract_gates(path, cell) if gate.key not in named and not gate.dummy]
    leaks += [f"MIM unit at ({plate.x:.3f}, {plate.y:.3f}) joins {plate.top} and {plate.bottom}"
              for plate in extract_plates(path, cell) if plate.key not in named and not plate.dummy]
    leaks += [f"rppd body at ({body.x:.3f}, {body.y:.3f}) joins {body.plus} and {body.minus}"
              for body in spare_bodies(extract_bodies(path, cell), subckt)]
    return leaks


def spare_bodies(bodies, subckt):
    """The bodies that join two nets but stand for no resistor of subckt.

    The nets inside a resistor string carry no label, so a net of the subcircuit that is no port matches
    its own label or any unlabelled head; each resistor takes one body.
    """
    ports = {port.upper() for port in subckt.ports}
    wanted = [device for device in subckt.devices if device.kind == "res"]

    def fits(ends, device):
        return all(end.upper() == net.upper() or (net.upper() not in ports and end.startswith("$"))
                   for end, net in zip(ends, (device.plus, device.minus)))

    def named(ends, device):
        return sum(end.upper() == net.upper() for end, net in zip(ends, (device.plus, device.minus)))

    # Match bodies with labelled heads first, each to the resistor whose nets it names most, so that a body
    # with unlabelled heads cannot take a resistor that a labelled one needs
    spare = []
    live = [body for body in bodies if not body.dummy]
    for body in sorted(live, key=lambda body: -sum(not end.startswith("$") for end in (body.plus, body.minus))):
        scores = [(max(named(ends, device) for ends in ((body.plus, body.minus), (body.minus, body.plus))
                       if fits(ends, device)), index)
                  for index, device in enumerate(wanted)
                  if fits((body.plus, body.minus), device) or fits((body.minus, body.plus), device)]
        if not scores:
            spare.append(body)
        else:
            wanted.pop(max(scores, key=lambda score: (score[0], -score[1]))[1])
    return spare
