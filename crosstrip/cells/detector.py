"""Detector: schematic and layout"""

import sys

import klayout.db as db

from ..layout.device import box, label
from ..layout.kit import layer
from ..layout.route import END, VIA, WIRE, strip_labels
from . import bias, comparator, logic, schematic_main

GENERATOR = "crosstrip.cells.detector (make layout)"
PORTS = ["VDD", "VSS", "VFB", "VREF", "VH", "VL", "PD", "CK", "EN1", "EN2", "EN", "ENB", "BLANK"]

# Instances: the cell and its nets in the order of the cell's ports
INSTANCES = {
    "XBIAS": ("bias", ["VDD", "VSS", "PD", "VREF", "IBA", "IBB", "BIAS_OK"]),
    "XA": ("comparator", ["VDD", "VSS", "VH", "VREF", "VREF", "VFB", "IBA", "PD", "C_A"]),
    "XB": ("comparator", ["VDD", "VSS", "VFB", "VREF", "VREF", "VL", "IBB", "PD", "C_B"]),
    "XLOGIC": ("logic", ["VDD", "VSS", "C_A", "C_B", "CK", "PD", "BIAS_OK", "EN1", "EN2", "EN", "ENB", "BLANK"]),
}

# Ports by edge. CK enters at the top beside the logic, away from the inputs and the reference currents.
BOTTOM_PORTS = ["VDD", "VSS", "VREF", "PD", "VH", "VFB", "VL"]
TOP_PORTS = ["CK", "EN1", "EN2", "EN", "ENB", "BLANK"]
# Nets between blocks
INNER_NETS = ["IBA", "IBB", "C_A", "C_B", "BIAS_OK"]

# A turned with its inputs down, B mirrored from A
TURN = {"XA": db.Trans.R90, "XB": db.Trans.M45}
# Track pitch (nm), twice the router's to keep coupling between neighbours low
PITCH = 1200
# Left channel, from the bias generator outward
COLUMNS = ["VREF", "VSS", "VDD", "PD", "BIAS_OK", "CK", "C_B", "C_A"]
# Bottom channel, from the blocks down; IBA and IBB share the first track
BOTTOM_TRACKS = ["IB", "VREF", "VFB", "VSS", "VDD"]
# Top channel, from the blocks up
TOP_TRACKS = ["C_A", "C_B", "PD"]
# Spacing (nm)
GAP = 2000
LOGIC_GAP = 5000
SIDE_GAP = 3000
PIN = 1000
# BIAS_OK leaves its trunk this far left of the pin
BIAS_OK_TAP = 5400
METAL4_PAD = 480


def netlist():
    """The detector's schematic as SPICE text. The bias generator, the comparator and the logic are cells of their
    own, which the sign-off configuration supplies from their own netlists."""
    lines = [f"* detector, written by {GENERATOR}", f".subckt detector {' '.join(PORTS)}"]
    lines += [f"{name} {' '.join(nets)} {cell}" for name, (cell, nets) in INSTANCES.items()]
    lines.append(".ends detector")
    return "\n".join(lines) + "\n"


def whole_netlist():
    """The schematic with the subcircuits of its blocks after it, for the layout checks, and each block's matched
    groups and rings under its instance's name (XA.XQUAD.M1)."""
    texts = {"comparator": comparator.netlist(comparator.load_sizes(comparator.SIZES)),
             "bias": bias.netlist(bias.load_sizes(bias.SIZES)), "logic": logic.netlist()}
    head, bodies = [], []
    for name, (cell, _) in INSTANCES.items():
        for line in texts[cell].splitlines():
            words = line.split()
            if line.startswith("* match "):
                head.append("* match " + " ".join(f"{name}.{word}" for word in words[2:]))
            elif line.startswith("* ring "):
                head.append(f"* ring {words[2]} " + " ".join(f"{name}.{word}" for word in words[3:]))
    for text in texts.values():
        bodies += [line for line in text.splitlines() if not line.startswith("*")]
    return "\n".join([f"* detector with its blocks, written by {GENERATOR}", *head, *netlist().splitlines()[1:],
                      *bodies]) + "\n"


def pins(cell):
    """{net: (metal, box)} of the pins of a block's top cell, and [(label layer, text, point)] of its other labels."""
    layout = cell.layout()
    found, others = {}, []
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        boxes = [shape.box for shape in cell.shapes(layer(layout, f"{metal}.pin")).each() if shape.is_box()]
        for text in cell.shapes(layer(layout, f"{metal}.label")).each():
            if not text.is_text():
                continue
            spot = db.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            where = next((each for each in boxes if each.contains(spot)), None)
            if where is None:
                others.append((f"{metal}.label", text.text.string, spot))
            else:
                found[text.text.string] = (metal, where)
    return found, others


def wire(cell, metal, x1, y1, x2, y2, width=WIRE):
    """A straight wire from (x1, y1) to (x2, y2), reaching END past each end."""
    half = width // 2
    if y1 == y2:
        box(cell, metal, min(x1, x2) - END, y1 - half, max(x1, x2) + END, y1 + half)
    elif x1 == x2:
        box(cell, metal, x1 - half, min(y1, y2) - END, x1 + half, max(y1, y2) + END)
    else:
        raise ValueError(f"{metal} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def via(cell, name, x, y):
    box(cell, name, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def stack(cell, x, y, low="Metal3", high="Metal5"):
    """Vias from low up to high at (x, y), with a Metal4 pad between them when it is passed through."""
    order = ["Metal2", "Metal3", "Metal4", "Metal5"]
    vias = {"Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
    for metal in order[order.index(low):order.index(high)]:
        via(cell, vias[metal], x, y)
    if order.index(low) < order.index("Metal4") < order.index(high):
        box(cell, "Metal4", x - METAL4_PAD // 2, y - METAL4_PAD // 2, x + METAL4_PAD // 2, y + METAL4_PAD // 2)


def port(cell, metal, net, x, y, toward):
    """A port pin of net on the end of a vertical wire at (x, y) on the edge, reaching PIN into the cell."""
    ends = sorted((y, y + toward * PIN))
    box(cell, metal, x - WIRE // 2, ends[0], x + WIRE // 2, ends[1])
    box(cell, f"{metal}.pin", x - WIRE // 2, ends[0], x + WIRE // 2, ends[1])
    label(cell, f"{metal}.label", net, x, (ends[0] + ends[1]) // 2)


def snap(value):
    return value // 5 * 5


def draw(layout):
    """The detector's layout, with comparators A and B turned inputs down and mirrored about the bias generator
    between them, and the logic above the bias generator's decoupling array. Returns the top cell and each block's
    placement."""
    comparator_cell, _ = comparator.draw(layout, comparator.load_sizes(comparator.SIZES))
    comparator_pins, comparator_labels = pins(comparator_cell)
    bias_cell, bias_router = bias.draw(layout, bias.load_sizes(bias.SIZES))
    bias_pins, bias_labels = pins(bias_cell)
    logic_cell, _ = logic.draw(layout)
    logic_pins, logic_labels = pins(logic_cell)
    top = layout.create_cell("detector")

    # IBA and IBB leave their trunks side by side on Metal5 and part in the bottom channel. The comparators are
    # placed symmetric about the x at which both lines come out equally long.
    trunks = {}
    for j, wires in bias_router.trunks.items():
        for each in wires:
            if each.net in ("IBA", "IBB", "BIAS_OK"):
                trunks[each.net] = (bias_router.y(j), each.low, each.high)
    (ya, a_low, a_high), (yb, b_low, b_high) = trunks["IBA"], trunks["IBB"]
    xb = min(a_high, b_high)
    xa = xb - PITCH
    if not (a_low + PITCH <= xa and b_low + PITCH <= xa):
        raise ValueError("the bias generator's IBA and IBB trunks do not overlap by two pitches")
    axis = snap((xa + xb - (yb - ya)) // 2)

    # Place the blocks
    bias_box = bias_cell.bbox()
    columns = {net: bias_box.left - GAP - k * PITCH for k, net in enumerate(COLUMNS)}
    turned = {name: comparator_cell.bbox().transformed(TURN[name]) for name in TURN}
    ib = {name: comparator_pins["IB"][1].transformed(TURN[name]).center().x for name in TURN}
    # Keep A clear of the columns and B clear of the bias generator
    half = max(turned["XA"].right + ib["XA"] * -1 - (min(columns.values()) - GAP - axis),
               bias_box.right + SIDE_GAP - axis - turned["XB"].left + ib["XB"])
    half = -(-half // 5) * 5
    move = {"XA": db.Trans(axis - half - ib["XA"], -turned["XA"].bottom) * TURN["XA"],
            "XB": db.Trans(axis + half - ib["XB"], -turned["XB"].bottom) * TURN["XB"],
            "XBIAS": db.Trans(),
            "XLOGIC": db.Trans(bias_box.left - logic_cell.bbox().left,
                               bias_box.top + LOGIC_GAP - logic_cell.bbox().bottom)}
    cells = {"XA": comparator_cell, "XB": comparator_cell, "XBIAS": bias_cell, "XLOGIC": logic_cell}
    for name, cell in cells.items():
        top.insert(db.CellInstArray(cell.cell_index(), move[name]))

    # Find every block pin in the detector's frame
    ends = {}
    for name, found in (("XA", comparator_pins), ("XB", comparator_pins), ("XBIAS", bias_pins),
                        ("XLOGIC", logic_pins)):
        cell_name, nets = INSTANCES[name]
        ports = {"comparator": comparator.PORTS, "bias": bias.PORTS, "logic": logic.PORTS}[cell_name]
        for port_name, net in zip(ports, nets):
            metal, where = found[port_name]
            ends.setdefault(net, []).append((name, port_name, metal, where.transformed(move[name])))

    def pin_of(name, port_name):
        return next(each for net in ends.values() for each in net if each[:2] == (name, port_name))

    blocks = [cell.bbox().transformed(move[name]) for name, cell in cells.items()]
    bottom = min(each.bottom for each in blocks)
    top_of_blocks = max(each.top for each in blocks)
    bottom_y = {net: bottom - GAP - k * PITCH for k, net in enumerate(BOTTOM_TRACKS)}
    bottom_edge = bottom_y[BOTTOM_TRACKS[-1]] - GAP
    top_y = {net: top_of_blocks + GAP + k * PITCH for k, net in enumerate(TOP_TRACKS)}
    top_edge = top_y[TOP_TRACKS[-1]] + GAP

    def comparator_stub(name, port_name, end):
        """Run a comparator's pin down (an input) or up (PD, OUT) on Metal4 to y end; returns its x."""
        where = pin_of(name, port_name)[3]
        x = where.center().x
        wire(top, "Metal4", x, where.center().y, x, end)
        return x

    def side_stub(name, port_name, x):
        """Run a bias generator's or the logic's side pin out on its own metal to the column at x; returns its y."""
        _, _, metal, where = pin_of(name, port_name)
        y = where.center().y
        wire(top, metal, where.center().x, y, x, y)
        return y

    # Run the comparator inputs down to the bottom channel
    spans = {net: [] for net in BOTTOM_TRACKS}
    for name in ("XA", "XB"):
        for port_name, net in zip(comparator.PORTS, INSTANCES[name][1]):
            if port_name in ("PD", "OUT"):
                continue
            track = "IB" if port_name == "IB" else net
            if net in ("VH", "VL") or (net == "VFB" and name == "XA"):
                x = comparator_stub(name, port_name, bottom_edge + END)
                port(top, "Metal4", net, x, bottom_edge, 1)
                if net == "VFB":
                    via(top, "Via4", x, bottom_y["VFB"])
                    spans["VFB"].append(x)
                continue
            x = comparator_stub(name, port_name, bottom_y[track])
            via(top, "Via4", x, bottom_y[track])
            spans[track].append(x)
    # Route IBA and IBB
    ib_y = bottom_y["IB"]
    for net, x, y, name in (("IBA", xa, ya, "XA"), ("IBB", xb, yb, "XB")):
        via(top, "Via4", x, y)
        wire(top, "Metal5", x, y, x, ib_y)
        target = pin_of(name, "IB")[3].center().x
        wire(top, "Metal5", x, ib_y, target, ib_y)
        label(top, "Metal5.label", net, x, (y + ib_y) // 2)
    spans.pop("IB")

    # Bring the side pins to the left channel's columns
    reach = {net: [] for net in COLUMNS}
    for net in ("VREF", "VSS", "VDD", "PD"):
        y = side_stub("XBIAS", net, columns[net])
        via(top, "Via3", columns[net], y)
        reach[net].append(y)
    for net in ("CK", "PD", "C_A", "C_B", "BIAS_OK"):
        y = side_stub("XLOGIC", net, columns[net])
        via(top, "Via3", columns[net], y)
        reach[net].append(y)
    # Extend the logic's Metal2 rails to their columns
    for net in ("VDD", "VSS"):
        _, _, metal, where = pin_of("XLOGIC", net)
        y = where.center().y
        wire(top, "Metal2", where.left + WIRE, y, columns[net], y)
        via(top, "Via2", columns[net], y)
        reach[net].append(y)
    # Join the bottom channel
    for net in ("VREF", "VSS", "VDD", "PD"):
        reach[net].append(bottom_edge + END)
        port(top, "Metal3", net, columns[net], bottom_edge, 1)
        if net in spans:
            stack(top, columns[net], bottom_y[net])
            spans[net].append(columns[net])
    for net, xs in spans.items():
        wire(top, "Metal5", min(xs), bottom_y[net], max(xs), bottom_y[net])

    # Route BIAS_OK through the gap under the logic
    y_ok, ok_low, ok_high = trunks["BIAS_OK"]
    x_ok = ok_high - BIAS_OK_TAP
    corridor = snap((bias_box.top + move["XLOGIC"].disp.y + logic_cell.bbox().bottom) // 2)
    via(top, "Via4", x_ok, y_ok)
    wire(top, "Metal5", x_ok, y_ok, x_ok, corridor)
    wire(top, "Metal5", x_ok, corridor, columns["BIAS_OK"], corridor)
    stack(top, columns["BIAS_OK"], corridor)
    reach["BIAS_OK"].append(corridor)

    # Join the top channel
    tops = {net: [] for net in TOP_TRACKS}
    for name in ("XA", "XB"):
        for port_name in ("PD", "OUT"):
            net = "PD" if port_name == "PD" else ("C_A" if name == "XA" else "C_B")
            x = comparator_stub(name, port_name, top_y[net])
            via(top, "Via4", x, top_y[net])
            tops[net].append(x)
    for net in TOP_TRACKS:
        stack(top, columns[net], top_y[net])
        reach[net].append(top_y[net])
        tops[net].append(columns[net])
        wire(top, "Metal5", min(tops[net]), top_y[net], max(tops[net]), top_y[net])
    # Draw the columns
    reach["CK"].append(top_edge - END)
    port(top, "Metal3", "CK", columns["CK"], top_edge, -1)
    for net, ys in reach.items():
        wire(top, "Metal3", columns[net], min(ys), columns[net], max(ys))
        if net in INNER_NETS:
            label(top, "Metal3.label", net, columns[net], (min(ys) + max(ys)) // 2)

    # Run the outputs up to the top edge
    logic_right = logic_cell.bbox().transformed(move["XLOGIC"]).right
    for k, net in enumerate(TOP_PORTS[1:]):
        x = logic_right + GAP + k * PITCH
        y = side_stub("XLOGIC", net, x)
        via(top, "Via3", x, y)
        wire(top, "Metal3", x, y, x, top_edge - END)
        port(top, "Metal3", net, x, top_edge, -1)

    # Name the blocks' inner nets by instance (XA.FA), so that the layout checks can find their devices
    for name, others in (("XA", comparator_labels), ("XB", comparator_labels), ("XBIAS", bias_labels),
                         ("XLOGIC", logic_labels)):
        ports = {"comparator": comparator.PORTS, "bias": bias.PORTS, "logic": logic.PORTS}[INSTANCES[name][0]]
        for layer_name, text, spot in others:
            if text in ports:
                raise ValueError(f"{name}: port {text} is labelled off its pin")
            spot = move[name] * spot
            label(top, layer_name, f"{name}.{text}", spot.x, spot.y)
    strip_labels(layout, top)
    return top, move


def main(argv=None):
    return schematic_main("detector", __doc__.splitlines()[0], netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
