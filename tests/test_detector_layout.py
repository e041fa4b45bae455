"""The detector drawn whole"""

from pathlib import Path

import klayout.db as db
import pytest

from crosstrip import build
from crosstrip.cells import bias, comparator, detector, logic
from crosstrip.checks import centroid, ring
from crosstrip.checks.centroid import assign
from crosstrip.layout import new_layout
from crosstrip.layout.extract import dummy_leaks, extract_gates, read_top
from crosstrip.layout.kit import layer
from crosstrip.layout.netlist import read_subckt

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
NETS = {"nmos": ("drain", "gate", "source", "bulk"), "pmos": ("drain", "gate", "source", "bulk"),
        "cap": ("top", "bottom"), "res": ("plus", "minus", "bulk")}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("detector")
    print("building the detector", flush=True)
    gds, netlist = build.build("detector", out)
    whole = read_subckt(out / "whole" / "detector.spice")
    return gds, netlist, out / "whole" / "detector.spice", whole


def test_netlist_is_the_committed_schematic(drawn):
    _, netlist, _, _ = drawn
    assert Path(netlist).read_text() == Path("netlists/detector.spice").read_text() == detector.netlist()


def test_whole_netlist_holds_each_block_under_its_instance(drawn, tmp_path):
    """Every device of each block appears once under its instance's name, with the detector's nets at the block's
    ports and the instance's own inner nets."""
    _, _, _, whole = drawn
    blocks = {"comparator": (comparator.netlist(comparator.load_sizes(comparator.SIZES)), comparator.PORTS),
              "bias": (bias.netlist(bias.load_sizes(bias.SIZES)), bias.PORTS), "logic": (logic.netlist(), logic.PORTS)}
    devices = {device.name: device for device in whole.devices}
    count = 0
    for name, (cell, nets) in detector.INSTANCES.items():
        text, ports = blocks[cell]
        path = tmp_path / f"{cell}.spice"
        path.write_text(text)
        wiring = dict(zip(ports, nets))
        for device in read_subckt(path).devices:
            mine = devices[f"{name}.{device.name}"]
            assert (mine.kind, mine.width, mine.length) == (device.kind, device.width, device.length), mine.name
            for pin in NETS[device.kind]:
                net = getattr(device, pin)
                assert getattr(mine, pin) == wiring.get(net, f"{name}.{net}"), (mine.name, pin)
            count += 1
    print(f"{count} devices in the detector's blocks")
    assert count == len(whole.devices)


def test_every_gate_lies_on_its_device(drawn):
    """The extracted fingers resolve to the devices of the whole netlist with their fingers, widths and lengths, so
    the routing between the blocks joins the nets the schematic names."""
    gds, _, _, whole = drawn
    fingers, others = assign(extract_gates(gds), whole)
    for device in whole.devices:
        if device.kind in ("cap", "res"):
            continue
        assert len(fingers[device.name]) == device.fingers, device.name
        assert sum(finger.width for finger in fingers[device.name]) == pytest.approx(device.width), device.name
    assert all(gate.dummy for gate in others)
    assert dummy_leaks(gds, whole) == []


def test_centroid_check_passes_on_the_detector(drawn, capsys):
    gds, _, path, _ = drawn
    assert centroid.main([str(gds), str(path)]) == 0
    groups = [line for line in Path(path).read_text().splitlines() if line.startswith("* match XB.")]
    assert capsys.readouterr().out.count("centroid: group") == 4 + 2 * len(groups) == 26


def test_ring_check_pairs_each_comparator_ring_with_its_placement(drawn, capsys):
    gds, _, path, _ = drawn
    assert ring.main([str(gds), str(path)]) == 0
    out = capsys.readouterr().out
    for name in ("comparator_upper_ring", "comparator_lower_ring"):
        assert out.count(f"ring: {name} at (") == 2 * 6
    assert out.count("one closed loop: pass") == 6 * 3


@pytest.mark.parametrize("change, words", [
    ("drop", "places comparator_upper_ring 2 times and the netlist declares it 1 times"),
    ("repeat", "this placement is paired with another declared ring too"),
])
def test_ring_check_fails_a_placement_declared_wrongly(drawn, tmp_path, capsys, change, words):
    """B's rings left out, or declared again with A's devices, fail."""
    gds, _, path, _ = drawn
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("* ring comparator_") and " XB." in line:
            if change == "drop":
                continue
            line = line.replace(" XB.", " XA.")
        lines.append(line)
    netlist = tmp_path / "detector.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert ring.main([str(gds), str(netlist)]) == 1
    assert words in capsys.readouterr().out


def test_ports_are_pins_on_the_top_cell_at_their_edges(drawn):
    gds = drawn[0]
    layout, top = read_top(gds)
    outline = top.bbox()
    found = {}
    for metal in METALS:
        pins = [shape.box for shape in top.shapes(layer(layout, f"{metal}.pin")).each()]
        drawn_metal = db.Region(top.shapes(layer(layout, metal)))
        for text in top.shapes(layer(layout, f"{metal}.label")).each():
            spot = db.Point(text.text.trans.disp.x, text.text.trans.disp.y)
            where = next((each for each in pins if each.contains(spot)), None)
            if where is not None:
                assert (db.Region(where) - drawn_metal).is_empty(), text.text.string
                found[text.text.string] = where
    assert set(found) == set(detector.PORTS)
    assert set(detector.BOTTOM_PORTS) | set(detector.TOP_PORTS) == set(detector.PORTS)
    for net, where in found.items():
        edge = outline.bottom if net in detector.BOTTOM_PORTS else outline.top
        assert edge in (where.bottom, where.top), net
    # Inputs and outputs on opposite edges
    assert {"VFB", "VREF", "VH", "VL"} <= set(detector.BOTTOM_PORTS)
    assert {"EN1", "EN2", "EN", "ENB", "BLANK"} <= set(detector.TOP_PORTS)
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for metal in METALS:
                assert cell.shapes(layer(layout, f"{metal}.label")).is_empty(), (cell.name, metal)


def test_comparators_are_mirrored_about_the_bias_generator():
    layout = new_layout()
    _, move = detector.draw(layout)
    a, b = move["XA"], move["XB"]
    axis = (a.disp.x + b.disp.x) // 2
    assert db.Trans(2 * axis, 0) * db.Trans.M90 * a == b
    boxes = {name: layout.cell(cell).bbox().transformed(move[name])
             for name, (cell, _) in detector.INSTANCES.items()}
    assert abs(axis - boxes["XBIAS"].center().x) < 10_000
    assert boxes["XA"].right < boxes["XBIAS"].left and boxes["XBIAS"].right < boxes["XB"].left
    assert boxes["XLOGIC"].bottom > boxes["XBIAS"].top


def test_reference_lines_are_a_matched_pair(drawn):
    """IBA and IBB run on Metal5 alone, equally long, side by side where they leave the bias generator, and far
    from CK and the logic's outputs."""
    layout, top = read_top(drawn[0])
    metal5 = db.Region(top.shapes(layer(layout, "Metal5"))).merged()
    lines = {}
    for text in top.shapes(layer(layout, "Metal5.label")).each():
        spot = text.text.trans.disp
        lines[text.text.string] = metal5.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1)))
    iba, ibb = lines["IBA"], lines["IBB"]
    assert iba.count() == ibb.count() == 1
    assert iba.area() == ibb.area()
    # IBA turns left to A and IBB right to B, one pitch apart
    assert ibb.bbox().left - iba.bbox().right == detector.PITCH - 300
    beside = min(iba.bbox().top, ibb.bbox().top) - max(iba.bbox().bottom, ibb.bbox().bottom)
    print(f"IBA and IBB side by side for {beside / 1000:.1f} um")
    assert beside > 20_000
    # Far from CK and the outputs
    metal3 = db.Region(top.shapes(layer(layout, "Metal3"))).merged()
    at_top = db.Region()
    for shape in top.shapes(layer(layout, "Metal3.pin")).each():
        if shape.box.top == top.bbox().top:
            at_top.insert(shape.box)
    assert at_top.count() == len(detector.TOP_PORTS)
    clock_and_outputs = metal3.interacting(at_top)
    far = clock_and_outputs.bbox().bottom - max(iba.bbox().top, ibb.bbox().top)
    print(f"CK and the outputs start {far / 1000:.1f} um above the reference lines")
    assert far > 100_000
