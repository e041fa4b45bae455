"""Short-gate finger style"""

from dataclasses import dataclass

import klayout.db as db

from .device import (BUS_PITCH, BUS_WIDTH, CONT, M1_WIDTH, PAD, TAP_OVERHANG, TAP_VIA_FROM_END, VIA1,
                     VIA1_SPACE, Row, box, check_contacts, mos_outline, pin, rail_tap, snap, via1, well)
from .kit import GRID, um
from .netlist import Mos, Subckt
from .sizes import SHORT_FINGERS, SHORT_LENGTH, SHORT_WIDTH

RAILS = {"nmos": "VSS", "pmos": "VDD"}

# Gate head above the diffusion's top end (nm from the top of the Activ box). Its Metal1 pad keeps M1.b
# (0.18 um) from the straps, which the kit's PCell runs up to the top of the Activ box
HEAD_POLY = (180, 480)
HEAD_CONT = (250, 410)
HEAD_METAL = (200, 460)
HEAD_POLY_HALF = 150
HEAD_METAL_HALF = 130

# Banks: the first gate bus above the highest head, the first drain and source bus below the fingers
GATE_BUS_ABOVE_HEAD = 540
FIRST_BUS = -800
FINGER_SPACE = 300

# Metal3 joins beyond the fingers
VIA2 = 190
JOIN_WIDTH = 300
JOIN_PITCH = 600
JOIN_FIRST = 600

# Taps of the two rows of a cell, centre to centre; the n-well reaches 0.4 um past the n+ tap
ROW_GAP = 2500


@dataclass
class ShortMos:
    """One short-gate device: nets, total width and length in um, and its fingers."""

    name: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int = 1

    def check(self):
        SHORT_FINGERS.check(self.fingers)
        SHORT_LENGTH.check(self.length)
        finger = self.width / self.fingers
        SHORT_WIDTH.check(finger)
        if round(self.length * 1000) % GRID or abs(self.length * 1000 - round(self.length * 1000)) > 1e-6:
            raise ValueError(f"{self.name}: gate length {self.length:g} um is off the {GRID} nm grid")
        nm = round(finger * 1000)
        if abs(finger * 1000 - nm) > 1e-6 or nm % GRID:
            raise ValueError(f"{self.name}: finger width {finger:g} um is off the {GRID} nm grid")
        check_contacts(nm, self.name)
        return nm


def short_devices(nets, sizes, names):
    """The named devices of a sizes file's [device] tables as short-gate devices, by kind; nets gives each
    name's kind, drain, gate, source and bulk."""
    rows = {"pmos": [], "nmos": []}
    for name in names:
        kind, drain, gate, source, bulk = nets[name]
        size = sizes["device"][name]
        if int(size["series"]) != 1:
            raise ValueError(f"{name}: {int(size['series'])} devices in series are not drawn in the short-gate style")
        if bulk != RAILS[kind]:
            raise ValueError(f"{name}: bulk {bulk} is not the {kind} rail {RAILS[kind]}")
        rows[kind].append(ShortMos(name, drain, gate, source, size["width_um"], size["length_um"],
                                   int(size["fingers"])))
    return rows


def subckt(name, rows, rails=RAILS):
    """The subcircuit of a cell of rows [(kind, [ShortMos, ...]), ...]: rails first, then nets as they come."""
    ports = [rails[kind] for kind, _ in rows]
    lines = []
    for kind, devices in rows:
        for mos in devices:
            lines.append(Mos(mos.name, kind, mos.drain, mos.gate, mos.source, rails[kind], mos.width, mos.length,
                             mos.fingers))
            for net in (mos.drain, mos.gate, mos.source):
                if net not in ports:
                    ports.append(net)
    return Subckt(name, ports, lines)


def check_rows(name, rows):
    if not 1 <= len(rows) <= 2:
        raise ValueError(f"{name}: a short-gate cell holds one or two rows, not {len(rows)}")
    kinds = [kind for kind, _ in rows]
    if any(kind not in RAILS for kind in kinds):
        raise ValueError(f"{name}: no MOS kind in {kinds}")
    if len(rows) == 2 and kinds != ["pmos", "nmos"]:
        raise ValueError(f"{name}: two rows are a PMOS row above an NMOS row, not {kinds}")
    names = [mos.name for _, devices in rows for mos in devices]
    if not all(devices for _, devices in rows):
        raise ValueError(f"{name}: a row holds no device")
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: device names repeat in {names}")
    for _, devices in rows:
        for mos in devices:
            mos.check()


def short_row(layout, name, kind, devices):
    """One row of short-gate devices; with layout None, only its subcircuit."""
    return short_cell(layout, name, [(kind, devices)])


def short_cell(layout, name, rows, rails=RAILS):
    """A cell of one row, or a PMOS row above an NMOS row; returns the drawn Row (None without a layout) and
    the subcircuit. rails names each kind's rail, which is also its bulk: a PMOS row may hang from a supply
    other than VDD, such as the logic counter's switched one."""
    check_rows(name, rows)
    if set(rails) != set(RAILS) or rails["nmos"] == rails["pmos"]:
        raise ValueError(f"{name}: rails {rails} do not name one rail for each of {sorted(RAILS)}")
    cell = subckt(name, rows, rails)
    if layout is None:
        return None, cell
    top = layout.create_cell(name)

    # Fingers of each row, and the span both rows' buses share
    placed = [_fingers(layout, name, kind, devices) for kind, devices in rows]
    span = max(finger[-1]["right"] for finger in placed)
    joins = _joined_nets(rows)
    overhang = max(TAP_OVERHANG, JOIN_FIRST + len(joins) * JOIN_PITCH + TAP_VIA_FROM_END + VIA1 + VIA1_SPACE)
    left, right = -TAP_OVERHANG, span + overhang

    buses = {}
    flip_dy = None
    for index, ((kind, devices), fingers) in enumerate(zip(rows, placed)):
        row = layout.create_cell(f"{name}_{kind}")
        row_buses, tap_y = _draw_row(layout, row, kind, devices, fingers, left, right, rails[kind])
        if index == 0:
            trans = db.Trans()
            upper_tap = tap_y
        else:
            # Turn the NMOS row over so its tap faces the PMOS row's tap
            flip_dy = upper_tap - ROW_GAP + tap_y
            trans = db.Trans(db.Trans.M0, 0, flip_dy)
        instance = top.insert(db.CellInstArray(row.cell_index(), trans))
        instance.flatten(1)
        row.delete()
        for net, ys in row_buses.items():
            buses.setdefault(net, []).extend(y if index == 0 else flip_dy - y for y in ys)

    # Metal3 joins of every net with more than one bus
    for number, net in enumerate(joins):
        x = span + JOIN_FIRST + number * JOIN_PITCH
        ys = sorted(buses[net])
        half = JOIN_WIDTH // 2
        box(top, "Metal3", x - half, ys[0] - BUS_WIDTH // 2, x + half, ys[-1] + BUS_WIDTH // 2)
        for y in ys:
            box(top, "Via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

    # Fingers stand at their own widths, so the row has no one pitch
    return Row(top, 0, [finger["x"] for finger in placed[0]], {net: ys[0] for net, ys in buses.items()}), cell


def _joined_nets(rows):
    """Nets that have more than one bus: a gate net and a drain or source net of a row, or a net of both rows."""
    count = {}
    for _, devices in rows:
        gate_nets = {mos.gate for mos in devices}
        diffusion_nets = {net for mos in devices for net in (mos.drain, mos.source)}
        for net in gate_nets | diffusion_nets:
            count[net] = count.get(net, 0) + (net in gate_nets) + (net in diffusion_nets)
    order = []
    for _, devices in rows:
        for mos in devices:
            for net in (mos.drain, mos.gate, mos.source):
                if count[net] > 1 and net not in order:
                    order.append(net)
    return order


def _fingers(layout, name, kind, devices):
    """Each finger's PCell, Activ box and straps, placed left to right at their own widths."""
    fingers = []
    x = 0
    for mos in devices:
        finger_nm = mos.check()
        for number in range(mos.fingers):
            device, activ, poly, straps = mos_outline(layout, kind, finger_nm, um(mos.length))
            if activ.left != 0 or activ.bottom != 0:
                raise RuntimeError(f"{name}: the {kind} PCell's Activ box starts at {activ.p1}, not at the origin")
            fingers.append(dict(mos=mos, device=device, activ=activ, poly=poly, straps=straps, x=x,
                                right=x + activ.right, number=number))
            x = snap(x + activ.width() + FINGER_SPACE)
    return fingers


def _draw_row(layout, row, kind, devices, fingers, left, right, rail):
    """Draw one upright row into row; returns each net's bus heights and the tap's centre."""
    gate_nets = list(dict.fromkeys(mos.gate for mos in devices))
    diffusion_nets = list(dict.fromkeys(net for mos in devices for net in (mos.drain, mos.source)))
    bank = [net for net in diffusion_nets if net != rail] + [rail]
    head_top = max(finger["activ"].top for finger in fingers) + HEAD_POLY[1]
    gate_y = {net: snap(head_top + GATE_BUS_ABOVE_HEAD + index * BUS_PITCH) for index, net in enumerate(gate_nets)}
    bank_y = {net: FIRST_BUS - index * BUS_PITCH for index, net in enumerate(bank)}

    cells = {}
    for finger in fingers:
        mos = finger["mos"]
        key = (mos.name, finger["device"].cell_index())
        if key not in cells:
            cells[key] = _finger_cell(layout, f"{row.name}_{mos.name}", finger, gate_y[mos.gate],
                                      bank_y[mos.drain], bank_y[mos.source])
        row.insert(db.CellInstArray(cells[key].cell_index(), db.Trans(finger["x"], 0)))

    for net, y in list(gate_y.items()) + list(bank_y.items()):
        pin(row, "Metal2", net, left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)

    tap_y = rail_tap(row, kind, left, right, bank_y[rail])
    if kind == "pmos":
        well(row)

    buses = {}
    for net, y in list(gate_y.items()) + list(bank_y.items()):
        buses.setdefault(net, []).append(y)
    return buses, tap_y


def _finger_cell(layout, name, finger, gate_y, drain_y, source_y):
    """One finger: the PCell, its gate head and riser, and its straps down to the drain and source buses."""
    cell = layout.create_cell(f"{name}_{finger['number']}" if finger["number"] else name)
    activ, poly, straps = finger["activ"], finger["poly"], finger["straps"]
    cell.insert(db.CellInstArray(finger["device"].cell_index(), db.Trans()))

    # Gate head beyond the diffusion's top end
    centre = snap(poly.center().x)
    top = activ.top
    if poly.top < top + HEAD_POLY[0]:
        # Under 0.3 um the PCell's gate ends nearer the widened diffusion's top
        box(cell, "GatPoly", poly.left, poly.top, poly.right, top + HEAD_POLY[0])
    box(cell, "GatPoly", centre - HEAD_POLY_HALF, top + HEAD_POLY[0], centre + HEAD_POLY_HALF, top + HEAD_POLY[1])
    box(cell, "Cont", centre - CONT // 2, top + HEAD_CONT[0], centre + CONT // 2, top + HEAD_CONT[1])
    box(cell, "Metal1", centre - HEAD_METAL_HALF, top + HEAD_METAL[0], centre + HEAD_METAL_HALF, top + HEAD_METAL[1])
    box(cell, "Metal1", centre - M1_WIDTH // 2, top + HEAD_METAL[1] - M1_WIDTH, centre + M1_WIDTH // 2,
        gate_y + PAD // 2)
    via1(cell, centre, gate_y)

    # Drain on the left strap, source on the right
    for strap, y in ((straps[0], drain_y), (straps[1], source_y)):
        x = snap(strap.center().x)
        box(cell, "Metal1", x - M1_WIDTH // 2, y - PAD // 2, x + M1_WIDTH // 2, strap.center().y)
        via1(cell, x, y)
    return cell
