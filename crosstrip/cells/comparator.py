"""Comparator: schematic and layout, both from design/comparator.toml"""

import sys
from pathlib import Path

import klayout.db as db

from ..layout import cascode_mirror, nwell_ring, pair, quad, source_pair, substrate_ring
from ..layout.device import BUS_WIDTH, Finger, box, draw_row, label, pin
from ..layout.kit import layer, um
from ..layout.netlist import Mos
from ..layout.route import Bus, Router, buses, strip_labels
from ..layout.short import RAILS, short_cell, short_devices
from . import netlist_main, read_sizes

GENERATOR = "crosstrip.cells.comparator (make layout) from design/comparator.toml"
SIZES = Path(__file__).resolve().parents[2] / "design" / "comparator.toml"
PORTS = ["VDD", "VSS", "IN1", "IN2", "IN3", "IN4", "IB", "PD", "OUT"]

# Single devices: kind, drain, gate, source, bulk, and the nets between series devices
SINGLES = {
    "MREF": ("nmos", "IB", "IB", "VSW", "VSS"),
    "MLB": ("nmos", "VB", "IB", "VSW", "VSS"),
    "MDB": ("pmos", "VB", "VB", "VDD", "VDD"),
    "MLC": ("nmos", "VCP", "IB", "VSW", "VSS"),
    "MDC": ("pmos", "VCP", "VCP", "VDD", "VDD"),
    "MLN": ("pmos", "VCN", "VB", "VDD", "VDD"),
    "MDN": ("nmos", "VCN", "VCN", "VSW", "VSS"),
    "MSW": ("nmos", "VSW", "PDB", "VSS", "VSS"),
    "MPU": ("pmos", "VB", "PDB", "VDD", "VDD"),
    "MNT": ("nmos", "IB", "PD", "VSS", "VSS"),
    "MPI": ("pmos", "PDB", "PD", "VDD", "VDD"),
    "MNI": ("nmos", "PDB", "PD", "VSS", "VSS"),
    "MO1": ("pmos", "OP", "PD", "VDD", "VDD"),
    "MO2": ("pmos", "OUT", "OB", "OP", "VDD"),
    "MO3": ("nmos", "OUT", "OB", "VSS", "VSS"),
    "MO4": ("nmos", "OUT", "PD", "VSS", "VSS"),
}

# Devices that are not amplifiers while the comparator is enabled
SWITCHES = ["MSW", "MO1", "MPI"]
OFF = ["MPU", "MNT", "MNI", "MO4"]
INVERTER = ["MO2", "MO3"]

# Short-gate cells: INV1 (a NOR of OB and PD) and the power-down switches
INV1 = ["MO1", "MO2", "MO3", "MO4"]
PD_SWITCHES = ["MSW", "MPU", "MNT", "MPI", "MNI"]

SIZE_KEYS = ("width_um", "length_um", "fingers")

# The library's cells in the comparator, and the comparator net on each of their ports
BLOCKS = {
    "XQUAD": {"DA": "FA", "DB": "FB", "G1": "IN1", "G2": "IN2", "G3": "IN3", "G4": "IN4", "S12": "S12", "S34": "S34",
              "VSS": "VSS"},
    "XTAILS": {"DA": "S12", "DB": "S34", "G": "IB", "S": "VSW", "VSS": "VSS"},
    "XSOURCES": {"FA": "FA", "FB": "FB", "OA": "OA", "OB": "OB", "VB": "VB", "VC": "VCP", "VDD": "VDD"},
    "XMIRROR": {"XA": "XA", "YA1": "YA1", "YA2": "YA2", "XB": "XB", "YB1": "YB1", "YB2": "YB2", "IN": "OA",
                "OUT": "OB", "VC": "VCN", "S": "VSW", "VSS": "VSS"},
}
# Guard rings: the n-well ring holds the PMOS sources, cascodes and bias devices; the substrate ring the tails,
# the NMOS mirror and the NMOS bias devices
UPPER_RING = "comparator_upper_ring"
LOWER_RING = "comparator_lower_ring"


def load_sizes(path):
    """The sizes file, with every table and key the schematic needs."""
    path = Path(path)
    sizes = read_sizes(path)
    need = {
        "quad": ("length_um", "fingers"),
        "tails": SIZE_KEYS,
        "sources": SIZE_KEYS + ("cascode_width_um", "cascode_length_um", "cascode_fingers"),
        "mirror": SIZE_KEYS + ("series", "cascode_width_um", "cascode_length_um", "cascode_fingers"),
    }
    for table, keys in need.items():
        _require(path, sizes, table, keys)
    widths = sizes["quad"].get("width_um")
    if not isinstance(widths, dict):
        raise ValueError(f"{path}: no table quad.width_um")
    for device in ("M1", "M2", "M3", "M4"):
        _number(path, widths, device, f"quad.width_um.{device}")
    for device in SINGLES:
        _require(path, sizes.get("device", {}), device, SIZE_KEYS + ("series",), f"device.{device}")
    return sizes


def _require(path, tables, name, keys, label=None):
    label = label or name
    if name not in tables or not isinstance(tables[name], dict):
        raise ValueError(f"{path}: no table [{label}]")
    for key in keys:
        _number(path, tables[name], key, f"{label}.{key}")


def _number(path, table, key, label):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ValueError(f"{path}: {label} is missing or not a positive number ({value!r})")


def body(subckt):
    """A primitive's subcircuit without its layout checks' comments."""
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [device.line() for device in subckt.devices]
    lines.append(f".ends {subckt.name}")
    return lines


def instance(name, subckt, nets):
    missing = [port for port in subckt.ports if port not in nets]
    if missing:
        raise ValueError(f"{name}: ports {', '.join(missing)} of {subckt.name} are not wired")
    return f"{name} {' '.join(nets[port] for port in subckt.ports)} {subckt.name}"


def stack(name, kind, drain, gate, source, bulk, size):
    """One device, or several of one size in series between drain and source."""
    series = int(size["series"])
    devices = []
    for index in range(1, series + 1):
        top = drain if index == 1 else f"{name}_{index - 1}"
        bottom = source if index == series else f"{name}_{index}"
        devices.append(Mos(f"{name}{index}" if series > 1 else name, kind, top, gate, bottom, bulk,
                           size["width_um"], size["length_um"], int(size["fingers"])))
    return devices


def single_stacks(sizes):
    """Each single device of SINGLES as its devices in series, by name."""
    return {name: stack(name, kind, drain, gate, source, bulk, sizes["device"][name])
            for name, (kind, drain, gate, source, bulk) in SINGLES.items()}


def rings(cells, singles):
    """The devices each guard ring holds, by instance path: the PMOS of the sources and bias in the n-well
    ring, and the NMOS of the tails, mirror and bias in the substrate ring."""
    _, tail_cell, source_cell, mirror_cell = cells
    bias = [device for device in singles if device.name not in INV1 + PD_SWITCHES]
    return {
        UPPER_RING: [f"XSOURCES.{device.name}" for device in source_cell.devices]
        + [device.name for device in bias if device.kind == "pmos"],
        LOWER_RING: [f"XTAILS.{device.name}" for device in tail_cell.devices]
        + [f"XMIRROR.{device.name}" for device in mirror_cell.devices]
        + [device.name for device in bias if device.kind == "nmos"],
    }


def primitives(sizes, layout=None):
    """The library's cells at the comparator's sizes: (row, subcircuit) of the quad, tails, sources and
    mirror; each row is None without a layout."""
    quad_sizes, tails, sources, mirror = (sizes[key] for key in ("quad", "tails", "sources", "mirror"))
    widths = quad_sizes["width_um"]
    return (
        # The folding nodes rest high with the output node when the output is low, so the step must swing
        # them: free tracks under their buses cut their wiring from 108.6 fF and 124.5 fF to 88.6 fF and
        # 84.8 fF and the delay at 10 mV from 494 ns to 455 ns at ss_1v08_m40c (signoff sim, extracted)
        quad(layout, "comparator_quad", "nmos", widths["M1"], quad_sizes["length_um"], int(quad_sizes["fingers"]),
             widths=dict(widths), spaced=True),
        pair(layout, "comparator_tails", "nmos", tails["width_um"], tails["length_um"], int(tails["fingers"]),
             a=("DA", "G", "S"), b=("DB", "G", "S")),
        source_pair(layout, "comparator_sources", (sources["width_um"], sources["length_um"]),
                    (sources["cascode_width_um"], sources["cascode_length_um"]), int(sources["fingers"]),
                    int(sources["cascode_fingers"])),
        cascode_mirror(layout, "comparator_mirror", (mirror["width_um"], mirror["length_um"]),
                       (mirror["cascode_width_um"], mirror["cascode_length_um"]), int(mirror["series"]),
                       int(mirror["fingers"]), int(mirror["cascode_fingers"]), source="S"),
    )


def netlist(sizes):
    """The comparator's schematic as SPICE text, the comparator first, with the layout checks' comments.

    Matched groups and guarded devices are named by instance path (XQUAD.M1), as the checks read the
    comparator flattened.
    """
    cells = [cell for _, cell in primitives(sizes)]
    quad_cell, tail_cell, source_cell, mirror_cell = cells
    series = int(sizes["mirror"]["series"])
    lower = [f"XMIRROR.M{side}{index}" for side in "AB" for index in range(2, series + 1)]
    stacks = single_stacks(sizes)
    singles = [device for devices in stacks.values() for device in devices]
    lower += [device.name for devices in stacks.values() for device in devices[1:]]

    lines = [f"* comparator, written by {GENERATOR}",
             f"* switch {' '.join(SWITCHES)}",
             f"* off {' '.join(OFF)}",
             f"* inverter {' '.join(INVERTER)}"]
    if lower:
        lines.append(f"* series {' '.join(lower)}")
    for instance_name, cell in zip(BLOCKS, cells):
        lines += [f"* match {' '.join(f'{instance_name}.{name}' for name in group)}" for group in cell.groups]
    for ring, guarded in rings(cells, singles).items():
        lines.append(f"* ring {ring} {' '.join(guarded)}")
    lines.append(f".subckt comparator {' '.join(PORTS)}")
    lines.append(instance("XQUAD", quad_cell, BLOCKS["XQUAD"]))
    lines.append(instance("XTAILS", tail_cell, BLOCKS["XTAILS"]))
    lines.append(instance("XSOURCES", source_cell, BLOCKS["XSOURCES"]))
    lines.append(instance("XMIRROR", mirror_cell, BLOCKS["XMIRROR"]))
    lines += [device.line() for device in singles]
    lines.append(".ends comparator")
    for cell in cells:
        lines += body(cell)
    return "\n".join(lines) + "\n"


def short_rows(sizes, names):
    """The named single devices as a PMOS row and an NMOS row of short-gate devices."""
    rows = short_devices(SINGLES, sizes, names)
    return [(kind, rows[kind]) for kind in ("pmos", "nmos") if rows[kind]]


def inverter(layout, sizes):
    """INV1, the NOR of the output node OB and PD, as a short-gate cell."""
    return short_cell(layout, "comparator_inv1", short_rows(sizes, INV1))


def switches(layout, sizes):
    """The power-down switches as a short-gate cell."""
    return short_cell(layout, "comparator_switches", short_rows(sizes, PD_SWITCHES))


# Layout: spaces between blocks, and the Metal2 added left of the short-gate cells' buses for columns (nm)
GAP = 2000
SHORT_REACH = 4000
EDGE = 1000


def bias_row(layout, sizes, kind):
    """The comparator's bias devices of one kind (not INV1, not the power-down switches) as one row of the
    device layer, each finger at its device's width, with the row's tap on its rail."""
    devices = [device for name, devices in single_stacks(sizes).items() if name not in INV1 + PD_SWITCHES
               for device in devices if device.kind == kind]
    lengths = {device.length for device in devices}
    if len(lengths) != 1:
        raise ValueError(f"the {kind} bias devices have gate lengths {sorted(lengths)} um, not one")
    fingers = []
    for device in devices:
        width = device.width / device.fingers
        fingers += [Finger(device.name, device.drain, device.gate, device.source, um(width))] * device.fingers
    rail = RAILS[kind]
    nets = [net for device in devices for net in (device.gate, device.drain, device.source)]
    bank = [net for net in dict.fromkeys(nets) if net != rail] + [rail]
    return draw_row(layout, f"comparator_bias_{kind}", kind, fingers, fingers[0].width, um(lengths.pop()), bank,
                    rail)


def centred(bbox, x=0):
    """The move that puts the middle of bbox at x, on the 5 nm grid."""
    return (x - (bbox.left + bbox.right) // 2) // 5 * 5


def landings(found, cell, trans, nets=None, reach=None):
    """Add the labelled buses of cell, placed by trans, to found under their comparator nets.

    reach, a (top cell, length) pair, lengthens every bus of cell to the left with Metal2 drawn in the top cell.
    """
    for net, each in buses(cell, trans).items():
        if reach:
            top, length = reach
            for bus in each:
                box(top, "Metal2", bus.left - length, bus.y - BUS_WIDTH // 2, bus.left, bus.y + BUS_WIDTH // 2)
        bus = each[0]
        bus = Bus(bus.net, bus.left - (reach[1] if reach else 0), bus.right, bus.y, bus.cell)
        found.setdefault((nets or {}).get(net, net), []).append(bus)


def draw(layout, sizes):
    """The comparator's layout from the library's cells; returns the top cell and the router that wired it.

    The quad stands in the middle with its centre on x = 0; the PMOS sources, cascodes and bias devices
    above it in an n-well ring; the tails, NMOS bias devices and mirror below it in a substrate ring; INV1
    and the power-down switches on the output side (right). Nets run on Metal3 columns and Metal4 trunks.
    """
    (quad_row, _), (tail_row, _), (source_row, _), (mirror_row, _) = primitives(sizes, layout)
    nmos_row = bias_row(layout, sizes, "nmos")
    pmos_row = bias_row(layout, sizes, "pmos")
    inv_row, _ = inverter(layout, sizes)
    switch_row, _ = switches(layout, sizes)
    found = {}

    # Upper block: the sources centred, the PMOS bias row to their left with the VDD buses level
    upper = layout.create_cell("comparator_upper")
    source_box, pmos_box = source_row.cell.bbox(), pmos_row.cell.bbox()
    source_at = db.Trans(centred(source_box), 0)
    vdd = buses(source_row.cell, source_at)["VDD"][0]
    pmos_vdd = buses(pmos_row.cell)["VDD"][0]
    pmos_at = db.Trans(source_box.moved(source_at.disp).left - GAP - pmos_box.right, vdd.y - pmos_vdd.y)
    upper.insert(db.CellInstArray(source_row.cell.cell_index(), source_at))
    upper.insert(db.CellInstArray(pmos_row.cell.cell_index(), pmos_at))
    pin(upper, "Metal2", "VDD", pmos_box.moved(pmos_at.disp).left, vdd.y - BUS_WIDTH // 2, vdd.right,
        vdd.y + BUS_WIDTH // 2)
    nwell_ring(layout, upper)

    # Lower block: the mirror centred, the tails and NMOS bias row side by side above it
    lower = layout.create_cell("comparator_lower")
    mirror_box, tail_box, nmos_box = mirror_row.cell.bbox(), tail_row.cell.bbox(), nmos_row.cell.bbox()
    mirror_at = db.Trans(centred(mirror_box), 0)
    above = mirror_box.top + GAP
    span = tail_box.width() + GAP + nmos_box.width()
    tail_at = db.Trans(-span // 2 // 5 * 5 - tail_box.left, above - tail_box.bottom)
    nmos_at = db.Trans(tail_box.moved(tail_at.disp).right + GAP - nmos_box.left, above - nmos_box.bottom)
    for row, trans in ((mirror_row, mirror_at), (tail_row, tail_at), (nmos_row, nmos_at)):
        lower.insert(db.CellInstArray(row.cell.cell_index(), trans))
    vss = buses(mirror_row.cell, mirror_at)["VSS"][0]
    pin(lower, "Metal2", "VSS", vss.left, vss.y - BUS_WIDTH // 2, vss.right, vss.y + BUS_WIDTH // 2)
    substrate_ring(layout, lower)

    # The comparator: quad at the centre, the blocks above and below, the short-gate cells to the right
    top = layout.create_cell("comparator")
    quad_box = quad_row.cell.bbox()
    quad_at = db.Trans(centred(quad_box), 0)
    upper_at = db.Trans(0, quad_box.top + GAP - upper.bbox().bottom)
    lower_at = db.Trans(0, quad_box.bottom - GAP - lower.bbox().top)
    upper_box = upper.bbox().moved(upper_at.disp)
    inv_at = db.Trans(upper_box.right + GAP + SHORT_REACH - inv_row.cell.bbox().left,
                      upper_box.bottom - inv_row.cell.bbox().bottom)
    inv_box = inv_row.cell.bbox().moved(inv_at.disp)
    switch_at = db.Trans(inv_box.right + GAP + SHORT_REACH - switch_row.cell.bbox().left,
                         upper_box.bottom - switch_row.cell.bbox().bottom)
    for cell, trans in ((quad_row.cell, quad_at), (upper, upper_at), (lower, lower_at), (inv_row.cell, inv_at),
                        (switch_row.cell, switch_at)):
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    # Every labelled bus in the comparator's frame, under the comparator's nets
    landings(found, quad_row.cell, quad_at, BLOCKS["XQUAD"])
    landings(found, source_row.cell, upper_at * source_at, BLOCKS["XSOURCES"])
    landings(found, pmos_row.cell, upper_at * pmos_at)
    landings(found, mirror_row.cell, lower_at * mirror_at, BLOCKS["XMIRROR"])
    landings(found, tail_row.cell, lower_at * tail_at, BLOCKS["XTAILS"])
    landings(found, nmos_row.cell, lower_at * nmos_at)
    for row, trans in ((inv_row, inv_at), (switch_row, switch_at)):
        landings(found, row.cell, trans, reach=(top, SHORT_REACH))
    # The blocks' VDD and VSS buses join inside them, so one landing a block serves
    found = {net: merge(each) for net, each in found.items()}

    keep_clear = db.Region(top.begin_shapes_rec(layer(layout, "Metal3")))
    router = Router(top, 0, 0, keep_clear)
    route(router, found, top.bbox())
    strip_labels(layout, top)
    return top, router


def merge(each):
    """Buses at one height that touch count once."""
    merged = []
    for bus in sorted(each, key=lambda bus: (bus.y, bus.left)):
        if merged and merged[-1].y == bus.y and bus.left <= merged[-1].right:
            merged[-1] = Bus(bus.net, merged[-1].left, max(merged[-1].right, bus.right), bus.y, merged[-1].cell)
        else:
            merged.append(bus)
    return merged


def symmetric_pair(router, nets, found):
    """Columns of two nets mirrored about x = 0, each as long as both, on the nearest free pair of tracks."""
    first, second = (found[net] for net in nets)
    low = min(bus.y for bus in first + second)
    high = max(bus.y for bus in first + second)
    for k in range(1, 400):
        if all(bus.reaches(router.x(sign * k)) for sign, each in ((-1, first), (1, second)) for bus in each) and \
                router.column_free(-k, low, high, nets[0]) and router.column_free(k, low, high, nets[1]):
            router.column(nets[0], -k, [bus.y for bus in first], low, high)
            router.column(nets[1], k, [bus.y for bus in second], low, high)
            return k
    raise ValueError(f"no free pair of columns for {' and '.join(nets)}")


# Ports by edge: analog inputs, the reference current and the supplies on the left, PD and OUT on the right
LEFT_PORTS = ["VDD", "VSS", "IN1", "IN2", "IN3", "IN4", "IB"]
RIGHT_PORTS = ["PD", "OUT"]


def route(router, found, outline):
    """Join every net of the comparator, bring each port to its edge and label every net in the top cell.

    found holds each net's buses; the folding nodes and the cascode outputs go first, as mirrored pairs
    of columns, and OB then runs on to INV1.
    """
    left, right = outline.left - EDGE, outline.right + EDGE
    inv_ob = [bus for bus in found["OB"] if bus.cell == "comparator_inv1"]
    pair_ob = [bus for bus in found["OB"] if bus.cell != "comparator_inv1"]
    symmetric_pair(router, ("FA", "FB"), found)
    symmetric_pair(router, ("OA", "OB"), {"OA": found["OA"], "OB": pair_ob})
    # INV1 stands beside the upper block, so OB runs to it from the sources' bus, the highest of the pair's
    router.connect("OB", [max(pair_ob, key=lambda bus: bus.y)] + inv_ob)
    ends = {}
    for net in LEFT_PORTS + RIGHT_PORTS:
        edge = left if net in LEFT_PORTS else right
        ends[net] = (edge, router.connect(net, found[net], edge=edge))
    for net in sorted(set(found) - set(ends) - {"FA", "FB", "OA", "OB"}):
        if len(found[net]) > 1:
            router.connect(net, found[net])
    # A pin at its edge for each port, and a label on a wire of the top cell for every other net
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
    return netlist_main("comparator", __doc__, SIZES, load_sizes, netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
