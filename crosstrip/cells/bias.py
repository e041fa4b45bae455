"""Bias generator: schematic and layout, both from design/bias.toml"""

import sys
from pathlib import Path

import klayout.db as db

from ..layout import cap_array, new_layout, nwell_ring, substrate_ring
from ..layout.device import BUS_WIDTH, Finger, box, draw_row, label, pin
from ..layout.kit import layer, um
from ..layout.matched import matched_row
from ..layout.mirror import interleave
from ..layout.netlist import Mos
from ..layout.ratioed import ratioed_pair
from ..layout.resistor import resistor
from ..layout.ring import cross_tie
from ..layout.route import Bus, Router, Wire, buses, strip_labels
from ..layout.short import RAILS, short_cell, short_devices, short_row
from ..layout.sizes import LENGTH
from . import netlist_main, read_sizes
from .comparator import _require, centred, landings, merge, stack

GENERATOR = "crosstrip.cells.bias (make layout) from design/bias.toml"
SIZES = Path(__file__).resolve().parents[2] / "design" / "bias.toml"
PORTS = ["VDD", "VSS", "PD", "VREF", "IBA", "IBB", "BIAS_OK"]
DECAP = "bias_decap"

# The reference: kind, drain, gate, source, bulk, and the sizes table it takes
CORE = {
    "MP1": ("pmos", "NP", "NP", "VDD", "VDD", "mirror"),
    "MP2": ("pmos", "NC", "NP", "VDD", "VDD", "mirror"),
    "MPA": ("pmos", "IBA", "NP", "VDD", "VDD", "mirror"),
    "MPB": ("pmos", "IBB", "NP", "VDD", "VDD", "mirror"),
    "MN3": ("nmos", "NC", "NC", "NG", "VSS", "cascode"),
    "MN1": ("nmos", "NG", "NG", "VSS", "VSS", "pair"),
    "MN4": ("nmos", "NP", "NC", "Y", "VSS", "cascode"),
    "MN2": ("nmos", "Y", "NG", "NR", "VSS", "pair"),
}
# Devices in the ratio of the pair: the second of each pair and cascode
RATIOED = ("MN2", "MN4")
# The ratioed lines of the reference: unit device, ratioed device and the sizes table of both
REFERENCE = (("MN1", "MN2", "pair"), ("MN3", "MN4", "cascode"))

# Single devices of the start-up and power-down: kind, drain, gate, source, bulk
SINGLES = {
    "MS1": ("pmos", "SX", "PD", "VDD", "VDD"),
    "MS2": ("nmos", "SX", "NG", "VST", "VSS"),
    "MS3": ("nmos", "NP", "SX", "VST", "VSS"),
    "MSS": ("nmos", "VST", "PDB", "VSS", "VSS"),
    "MS5": ("pmos", "SX", "PDB", "VDD", "VDD"),
    "MSP": ("nmos", "NRB", "PDB", "VSS", "VSS"),
    "MPU": ("pmos", "NP", "PDB", "VDD", "VDD"),
    "MND": ("nmos", "NG", "PD", "VSS", "VSS"),
    "MPI": ("pmos", "PDB", "PD", "VDD", "VDD"),
    "MNI": ("nmos", "PDB", "PD", "VSS", "VSS"),
}

# BIAS_OK: kind, drain, gate, source, bulk
SENSE = {
    # replica of the comparator's cascode bias (MLC, MDC1, MDC2) and of one finger of its PMOS cascode MCA
    "MRL": ("nmos", "VCR", "IBA", "VSR", "VSS"),
    "MRD": ("pmos", "VCR", "VCR", "VDD", "VDD"),
    "MRS": ("pmos", "FR", "NP", "VDD", "VDD"),
    "MRC": ("pmos", "VSS", "VCR", "FR", "VDD"),
    "MRH": ("pmos", "FH", "NP", "VDD", "VDD"),
    "MRW": ("pmos", "FR", "SB", "FH", "VDD"),
    # FR against VREF
    "MCP": ("nmos", "DA", "FR", "TL", "VSS"),
    "MCN": ("nmos", "OC", "VREF", "TL", "VSS"),
    "MCT": ("nmos", "TL", "NG", "VSR", "VSS"),
    "MCD": ("pmos", "DA", "DA", "VDD", "VDD"),
    "MCM": ("pmos", "OC", "DA", "VDD", "VDD"),
    "MCO": ("pmos", "SN", "OC", "VDD", "VDD"),
    "MCS": ("nmos", "SN", "NG", "VSS", "VSS"),
    "MCU": ("pmos", "OC", "PDB", "VDD", "VDD"),
    "MCZ": ("nmos", "SN", "PD", "VSS", "VSS"),
    "MIP1": ("pmos", "SG", "SN", "VDD", "VDD"),
    "MIN1": ("nmos", "SG", "SN", "VSS", "VSS"),
    "MIP2": ("pmos", "SB", "SG", "VDD", "VDD"),
    "MIN2": ("nmos", "SB", "SG", "VSS", "VSS"),
    # half of the final reference current: a quarter copy from NP against half of MN1 over four times R, under a
    # cascode as MN4 is over MN2
    "MHP": ("pmos", "HZ", "NP", "VDD", "VDD"),
    "MHC": ("nmos", "HZ", "NC", "HY", "VSS"),
    "MHN": ("nmos", "HY", "NG", "NH", "VSS"),
    "MHZ": ("nmos", "HZ", "PD", "VSS", "VSS"),
    "MIP3": ("pmos", "HB", "HZ", "VDD", "VDD"),
    "MIN3": ("nmos", "HB", "HZ", "VSS", "VSS"),
    # BIAS_OK = NOR(HB, SB, PD, SX)
    "MOP1": ("pmos", "OK1", "HB", "VDD", "VDD"),
    "MOP2": ("pmos", "OK2", "SB", "OK1", "VDD"),
    "MOP3": ("pmos", "OK3", "PD", "OK2", "VDD"),
    "MOP4": ("pmos", "BIAS_OK", "SX", "OK3", "VDD"),
    "MON1": ("nmos", "BIAS_OK", "HB", "VSS", "VSS"),
    "MON2": ("nmos", "BIAS_OK", "SB", "VSS", "VSS"),
    "MON3": ("nmos", "BIAS_OK", "PD", "VSS", "VSS"),
    "MON4": ("nmos", "BIAS_OK", "SX", "VSS", "VSS"),
    "MSR": ("nmos", "VSR", "PDB", "VSS", "VSS"),
}

# Every single device, start-up and power-down first
DEVICES = {**SINGLES, **SENSE}

SIZE_KEYS = ("width_um", "length_um", "fingers")
TABLES = {
    "pair": ("finger_width_um", "length_um", "fingers", "ratio"),
    "cascode": ("finger_width_um", "length_um", "fingers"),
    "mirror": SIZE_KEYS,
    "resistor": ("width_um", "length_um", "segments"),
    "decap": ("units", "unit_um"),
    "half": ("width_um", "length_um", "segments"),
}


def load_sizes(path):
    """The sizes file, with every table and key the schematic needs, each a positive number."""
    path = Path(path)
    sizes = read_sizes(path)
    for table, keys in TABLES.items():
        _require(path, sizes, table, keys, table)
    for name in DEVICES:
        _require(path, sizes.get("device", {}), name, SIZE_KEYS + ("series",), f"device.{name}")
    for label, value in (("pair.ratio", sizes["pair"]["ratio"]), ("decap.units", sizes["decap"]["units"]),
                         ("resistor.segments", sizes["resistor"]["segments"]),
                         ("half.segments", sizes["half"]["segments"])):
        if not float(value).is_integer():
            raise ValueError(f"{path}: {label} is not a whole number ({value!r})")
    return sizes


def core_devices(sizes):
    """The reference's devices, the second of the pair and of the cascodes ratio times the first."""
    ratio = int(sizes["pair"]["ratio"])
    devices = []
    for name, (kind, drain, gate, source, bulk, table) in CORE.items():
        size = sizes[table]
        if table == "mirror":
            width, fingers = size["width_um"], int(size["fingers"])
        else:
            fingers = int(size["fingers"]) * (ratio if name in RATIOED else 1)
            width = size["finger_width_um"] * fingers
        # The mirror's fingers go in as parallel devices: as one PSP device of two fingers the mirror let the
        # time step fall too small at NP where BIAS_OK falls on a slow VDD ramp (tests/test_ramp.py)
        devices.append(Mos(name, kind, drain, gate, source, bulk, width, size["length_um"], fingers,
                           table == "mirror" and fingers > 1))
    return devices


def reference_pair(layout, name, sizes):
    """MN1 and MN2 on one line and their cascodes MN3 and MN4 on another, each line in the pair's ratio."""
    lines = []
    for unit, ratioed, table in REFERENCE:
        size = sizes[table]
        lines.append(((unit, CORE[unit][1:4]), (ratioed, CORE[ratioed][1:4]), int(size["fingers"]),
                      size["finger_width_um"], size["length_um"]))
    (a, b, fingers, width, length), cascode = lines
    return ratioed_pair(layout, name, "nmos", a, b, int(sizes["pair"]["ratio"]), fingers, width, length,
                        cascode=cascode)


def single_devices(sizes):
    return [device for name, (kind, drain, gate, source, bulk) in DEVICES.items()
            for device in stack(name, kind, drain, gate, source, bulk, sizes["device"][name])]


def decap(sizes):
    """The decoupling array, drawn by the library's cap array: NG on A, NP on B, both over VSS."""
    units = int(sizes["decap"]["units"])
    side = float(sizes["decap"]["unit_um"])
    _, subckt = cap_array(new_layout(), DECAP, units=(units, units), unit=(side, side), rows=1)
    return subckt


def string_lines(name, size, plus, minus):
    """Equal rppd segments in series from plus to minus, one line a segment."""
    count = int(size["segments"])
    nets = [plus] + [f"{plus}_{index}" for index in range(1, count)] + [minus]
    return [f"X{name}{index + 1} {nets[index]} {nets[index + 1]} VSS rppd w={size['width_um']:g}u "
            f"l={size['length_um']:g}u" for index in range(count)]


def resistor_lines(sizes):
    """R, from NR to MSP's drain NRB."""
    return string_lines("R", sizes["resistor"], "NR", "NRB")


def half_lines(sizes):
    """The resistor under MHN, from NH to VSS."""
    return string_lines("RH", sizes["half"], "NH", "VSS")


def rings(sizes):
    """The devices each guard ring holds: the NMOS of the reference, its rows and switches in the substrate ring,
    the PMOS in the n-well ring; the BIAS_OK gates stand outside both."""
    inside = [device for device in core_devices(sizes) + single_devices(sizes) if device.name not in GATES]
    return {LOWER_RING: [device.name for device in inside if device.kind == "nmos"],
            UPPER_RING: [device.name for device in inside if device.kind == "pmos"]}


def netlist(sizes):
    """The bias generator's schematic as SPICE text, the generator first, then its decoupling array."""
    array = decap(sizes)
    lines = [f"* bias, written by {GENERATOR}"]
    lines += [f"* match {' '.join(group)}" for group in (["MN1", "MN2"], ["MN3", "MN4"], ["MPA", "MPB"], MIRROR_ORDER)]
    for ring, guarded in rings(sizes).items():
        lines.append(f"* ring {ring} {' '.join(guarded)}")
    lines.append(f".subckt bias {' '.join(PORTS)}")
    lines += [device.line() for device in core_devices(sizes)]
    lines += resistor_lines(sizes)
    lines += [device.line() for device in single_devices(sizes)]
    lines += half_lines(sizes)
    lines.append(f"XDECAP NG NP VSS {DECAP}")
    lines.append(".ends bias")
    lines.append(f".subckt {array.name} {' '.join(array.ports)}")
    lines += [device.line() for device in array.devices]
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


# Layout: the mirror's order, the BIAS_OK gates drawn as a cell of their own, guard rings, spaces (nm) and edges
MIRROR_ORDER = ["MP1", "MPA", "MPB", "MP2"]
GATES = ["MRW", "MIP1", "MIP2", "MIP3", "MOP1", "MOP2", "MOP3", "MOP4",
         "MIN1", "MIN2", "MIN3", "MON1", "MON2", "MON3", "MON4"]
LOWER_RING = "bias_lower_ring"
UPPER_RING = "bias_upper_ring"
GAP = 2000
REACH = 4000
EDGE = 1000
DECAP_GAP = 12000
LEFT_PORTS = ["VDD", "VSS", "VREF", "PD", "IBA"]
RIGHT_PORTS = ["IBB", "BIAS_OK"]
QUIET = ["NG", "NP"]

# Via stack from the decoupling array's top metals down to a Metal2 landing (nm)
STACK = (("TopVia2", 900, "TopMetal1", 2000), ("TopVia1", 420, "Metal5", 800), ("Via4", 190, "Metal4", 600),
         ("Via3", 190, "Metal3", 600), ("Via2", 190, "Metal2", 600))
LANDING = 3000
STACK_DROP = 3000


def is_short(size):
    return size["length_um"] < LENGTH.low


def long_rows(layout, sizes):
    """The long-gate single devices as rows of the device layer, one a kind and gate length, each with its tap."""
    groups = {}
    for name, (kind, drain, gate, source, bulk) in DEVICES.items():
        size = sizes["device"][name]
        if is_short(size):
            continue
        if bulk != RAILS[kind]:
            raise ValueError(f"{name}: bulk {bulk} is not the {kind} rail {RAILS[kind]}")
        groups.setdefault((kind, size["length_um"]), []).extend(stack(name, kind, drain, gate, source, bulk, size))
    rows = {}
    for (kind, length), devices in groups.items():
        fingers = []
        for device in devices:
            width = um(device.width / device.fingers)
            fingers += [Finger(device.name, device.drain, device.gate, device.source, width)] * device.fingers
        rail = RAILS[kind]
        nets = [net for device in devices for net in (device.gate, device.drain, device.source)]
        bank = [net for net in dict.fromkeys(nets) if net != rail] + [rail]
        name = f"bias_{kind}_l{length:g}".replace(".", "p")
        rows[(kind, length)] = draw_row(layout, name, kind, fingers, fingers[0].width, um(length), bank, rail).cell
    return rows


def mirror_row(layout, sizes):
    """MP1, MP2, MPA and MPB in one line, all four about one centre."""
    size = sizes["mirror"]
    fingers = int(size["fingers"])
    devices = {name: CORE[name][1:4] for name in MIRROR_ORDER}
    return matched_row(layout, "bias_mirror", "pmos", devices, interleave(MIRROR_ORDER, fingers),
                       size["width_um"] / fingers, size["length_um"], "VDD", [["MPA", "MPB"], list(MIRROR_ORDER)])


def tier(layout, name, cells, rail):
    """Cells left to right, GAP apart, each moved so that its rail bus lies at y = 0, joined by a rail pin across
    them; returns the tier and each cell's move."""
    top = layout.create_cell(name)
    placed = []
    x = 0
    for cell in cells:
        bus = buses(cell)[rail][0]
        bbox = cell.bbox()
        trans = db.Trans(x - bbox.left, -bus.y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        placed.append((cell, trans))
        x += bbox.width() + GAP
    rails = [bus for cell, trans in placed for bus in buses(cell, trans)[rail]]
    pin(top, "Metal2", rail, min(bus.left for bus in rails), -BUS_WIDTH // 2, max(bus.right for bus in rails),
        BUS_WIDTH // 2)
    return top, placed


def block(layout, name, tiers, rail, ring):
    """Tiers from the bottom up, GAP apart and centred on x = 0, inside a guard ring tied to the first tier's rail;
    returns the block, the tiers' moves and each row cell's move.

    A substrate ring also takes a tap strip across its inside in the middle of each gap between tiers, so that
    every part of the NMOS Activ lies within the kit's 20 um of a substrate tie (LU.b).
    """
    top = layout.create_cell(name)
    y = 0
    moves = []
    placed = []
    gaps = []
    for cell, inner in tiers:
        bbox = cell.bbox()
        trans = db.Trans(centred(bbox), y - bbox.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        moves.append((cell, trans))
        placed += [(each, trans * move) for each, move in inner]
        y += bbox.height() + GAP
        gaps.append(y - GAP // 2)
    first = buses(*moves[0])[rail][0]
    pin(top, "Metal2", rail, first.left, first.y - BUS_WIDTH // 2, first.right, first.y + BUS_WIDTH // 2)
    drawn = ring(layout, top)
    if drawn.kind == "substrate":
        for middle in gaps[:-1]:
            cross_tie(top, drawn, middle)
    return top, moves, placed


def via_stack(cell, x, y, top_layer):
    """Vias and pads from top_layer down to a Metal2 landing centred on (x, y), LANDING wide."""
    names = [metal for _, _, metal, _ in STACK]
    start = 0 if top_layer == "TopMetal2" else names.index(top_layer) + 1
    for via, size, metal, pad in STACK[start:]:
        box(cell, via, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        half = LANDING // 2 if metal == "Metal2" else pad // 2
        box(cell, metal, x - half, y - pad // 2, x + half, y + pad // 2)


def decap_landings(top, array, trans, nets):
    """Metal2 landings of the decoupling array's A, B and bottom plate, each under a via stack; returns them."""
    layout = top.layout()
    outline = array.bbox().transformed(trans)
    found = {}
    for metal in ("TopMetal2", "Metal5"):
        pins = [shape.box.transformed(trans) for shape in array.shapes(layer(layout, f"{metal}.pin")).each()]
        for text in array.shapes(layer(layout, f"{metal}.label")).each():
            spot = text.text.trans.disp
            spot = trans * db.Point(spot.x, spot.y)
            area = next(each for each in pins if each.contains(spot))
            net = nets[text.text.string]
            if metal == "TopMetal2":
                # Run the bus down past the array's bottom plate, then drop to Metal2
                x, y = area.center().x, outline.bottom - STACK_DROP
                box(top, "TopMetal2", area.left, y - 1000, area.right, area.bottom)
                via_stack(top, x, y, "TopMetal2")
            else:
                x, y = area.center().x, area.center().y
                via_stack(top, x, y, "Metal5")
            found[net] = Bus(net, x - LANDING // 2, x + LANDING // 2, y, array.name)
    return found


def keep_away(router, net):
    """Block the tracks either side of every column and trunk of net, so that no other net runs beside it."""
    for tracks in (router.columns, router.trunks):
        for k, wires in list(tracks.items()):
            for wire in wires:
                if wire.net == net:
                    for side in (k - 1, k + 1):
                        tracks.setdefault(side, []).append(Wire(f"{net} keep-away", wire.low, wire.high))


def block_metal4(router, cell):
    """Mark the Metal4 pads drawn so far in cell as taken on the trunk tracks they reach."""
    for shape in db.Region(cell.shapes(layer(cell.layout(), "Metal4"))).each():
        bbox = shape.bbox()
        for j in range(router.track_j(bbox.bottom) - 1, router.track_j(bbox.top) + 2):
            router.trunks.setdefault(j, []).append(Wire("stack", bbox.left, bbox.right))


def draw(layout, sizes):
    """The bias generator's layout from the library's cells; returns the top cell and the router that wired it.

    The pair and cascodes, the NMOS rows and the NMOS switches stand in a substrate ring; the PMOS mirror, the PMOS
    rows and the PMOS switches above them in an n-well ring; the decoupling array above both; the resistors to the
    left and the BIAS_OK gates to the right.
    """
    pair_cell = reference_pair(layout, "bias_pair", sizes)[0].cell
    mirror_cell = mirror_row(layout, sizes)[0].cell
    rows = long_rows(layout, sizes)
    singles = [name for name in DEVICES if is_short(sizes["device"][name]) and name not in GATES]
    switches = short_devices(DEVICES, sizes, singles)
    switch_n = short_row(layout, "bias_switches_n", "nmos", switches["nmos"])[0].cell
    switch_p = short_row(layout, "bias_switches_p", "pmos", switches["pmos"])[0].cell
    gate_devices = short_devices(DEVICES, sizes, GATES)
    gates = short_cell(layout, "bias_gates", [("pmos", gate_devices["pmos"]), ("nmos", gate_devices["nmos"])])[0]
    size, half = sizes["resistor"], sizes["half"]
    r_cell = resistor(layout, "bias_r", size["width_um"], size["length_um"], int(size["segments"]), a="NR",
                      b="NRB", rail="VSS")[0].cell
    rh_cell = resistor(layout, "bias_rh", half["width_um"], half["length_um"], int(half["segments"]), a="NH",
                       b="VSS", rail="VSS")[0].cell
    units, side = int(sizes["decap"]["units"]), float(sizes["decap"]["unit_um"])
    array = cap_array(layout, DECAP, units=(units, units), unit=(side, side), rows=1)[0].cell

    # Rows by kind and length, the widest rows on their own tier
    nmos = [rows[key] for key in sorted(key for key in rows if key[0] == "nmos")]
    pmos = [rows[key] for key in sorted(key for key in rows if key[0] == "pmos")]
    long_pmos = [cell for cell in pmos if cell.bbox().width() == max(each.bbox().width() for each in pmos)]
    lower_tiers = [tier(layout, "bias_lower_rows", nmos + [switch_n], "VSS"),
                   tier(layout, "bias_lower_pair", [pair_cell], "VSS")]
    upper_tiers = [tier(layout, "bias_upper_mirror", [mirror_cell] + [cell for cell in pmos if cell not in long_pmos]
                        + [switch_p], "VDD"),
                   tier(layout, "bias_upper_rows", long_pmos, "VDD")]
    lower, lower_tier_moves, lower_placed = block(layout, "bias_lower", lower_tiers, "VSS", substrate_ring)
    upper, upper_tier_moves, upper_placed = block(layout, "bias_upper", upper_tiers, "VDD", nwell_ring)

    # The blocks stacked, the array above them, the resistors left and the gates right
    top = layout.create_cell("bias")
    lower_box = lower.bbox()
    lower_at = db.Trans(centred(lower_box), -lower_box.bottom)
    lower_box = lower_box.moved(lower_at.disp)
    upper_box = upper.bbox()
    upper_at = db.Trans(centred(upper_box), lower_box.top + GAP - upper_box.bottom)
    upper_box = upper_box.moved(upper_at.disp)
    array_box = array.bbox()
    array_at = db.Trans(centred(array_box), upper_box.top + DECAP_GAP - array_box.bottom)
    r_box, rh_box = r_cell.bbox(), rh_cell.bbox()
    rh_at = db.Trans(min(lower_box.left, upper_box.left) - GAP - REACH - rh_box.right, lower_box.bottom - rh_box.bottom)
    r_at = db.Trans(rh_box.moved(rh_at.disp).left - GAP - REACH - r_box.right, lower_box.bottom - r_box.bottom)
    gates_box = gates.cell.bbox()
    gates_at = db.Trans(max(lower_box.right, upper_box.right) + GAP + REACH - gates_box.left,
                        upper_box.bottom - gates_box.bottom)
    for cell, trans in ((lower, lower_at), (upper, upper_at), (array, array_at), (r_cell, r_at), (rh_cell, rh_at),
                        (gates.cell, gates_at)):
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    # Every labelled bus in the generator's frame; a tier's rail pin stands for the rail buses of its cells
    found = {}
    for placed, at, rail in ((lower_placed, lower_at, "VSS"), (upper_placed, upper_at, "VDD")):
        for cell, trans in placed:
            for net, each in buses(cell, at * trans).items():
                if net != rail:
                    found.setdefault(net, []).extend(each)
    for moves, at, rail in ((lower_tier_moves, lower_at, "VSS"), (upper_tier_moves, upper_at, "VDD")):
        for cell, trans in moves:
            found.setdefault(rail, []).extend(buses(cell, at * trans)[rail])
    for cell, trans in ((r_cell, r_at), (rh_cell, rh_at), (gates.cell, gates_at)):
        landings(found, cell, trans, reach=(top, REACH) if cell is gates.cell else None)
    stacks = decap_landings(top, array, array_at, {"A": "NG", "B": "NP", "BOT": "VSS"})
    for net, bus in stacks.items():
        found.setdefault(net, []).append(bus)
    found = {net: merge(each) for net, each in found.items()}

    keep_clear = db.Region(top.begin_shapes_rec(layer(layout, "Metal3")))
    router = Router(top, 0, 0, keep_clear)
    block_metal4(router, top)
    route(router, found, top.bbox())
    strip_labels(layout, top)
    return top, router


def route(router, found, outline):
    """Join every net, NG and NP first with the tracks beside them kept free, bring each port to its edge and label
    every net in the top cell."""
    left, right = outline.left - EDGE, outline.right + EDGE
    for net in QUIET:
        router.connect(net, found[net])
        keep_away(router, net)
    ends = {}
    for net in LEFT_PORTS + RIGHT_PORTS:
        edge = left if net in LEFT_PORTS else right
        ends[net] = (edge, router.connect(net, found[net], edge=edge))
    for net in sorted(set(found) - set(ends) - set(QUIET)):
        if len(found[net]) > 1:
            router.connect(net, found[net])
    for net, (edge, y) in ends.items():
        router.pin(net, edge, y, 1 if edge == left else -1)
    for net in sorted(set(found) - set(ends)):
        if net in router.drawn:
            router.name(net)
        else:
            bus = found[net][0]
            box(router.cell, "Metal2", bus.left + 500, bus.y - BUS_WIDTH // 2, bus.left + 1500,
                bus.y + BUS_WIDTH // 2)
            label(router.cell, "Metal2.label", net, bus.left + 1000, bus.y)


def main(argv=None):
    return netlist_main("bias", __doc__.splitlines()[0], SIZES, load_sizes, netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
