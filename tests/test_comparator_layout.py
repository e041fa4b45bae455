"""The comparator drawn whole: floorplan, checks on the built cell, ports and the folding nodes' routing"""

import klayout.db as db
import pytest

from crosstrip import build
from crosstrip.cells import comparator
from crosstrip.checks import centroid, ring
from crosstrip.layout import new_layout
from crosstrip.layout.extract import dummy_leaks, extract_gates, read_top
from crosstrip.layout.kit import layer
from crosstrip.layout.netlist import read_subckt
from crosstrip.checks.centroid import assign

# Nodes the comparator leaves at high impedance: the folding nodes and the output node
HIGH_IMPEDANCE = {"FA", "FB", "OB"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("comparator")
    gds, netlist = build.build("comparator", out)
    subckt = read_subckt(netlist)
    fingers, others = assign(extract_gates(gds), subckt)
    return gds, netlist, subckt, fingers, others


def test_centroid_and_ring_checks_pass(drawn, capsys):
    gds, netlist, *_ = drawn
    assert centroid.main([str(gds), str(netlist)]) == 0
    assert ring.main([str(gds), str(netlist)]) == 0
    out = capsys.readouterr().out
    assert out.count("centroid: group") == 11
    assert "comparator_upper_ring guards" in out and "comparator_lower_ring guards" in out


def test_every_device_is_drawn_with_its_fingers(drawn):
    _, _, subckt, fingers, others = drawn
    for device in subckt.devices:
        assert len(fingers[device.name]) == device.fingers, device.name
        assert sum(finger.width for finger in fingers[device.name]) == pytest.approx(device.width), device.name
        assert {round(finger.length, 3) for finger in fingers[device.name]} == {device.length}, device.name
    # Every other gate is a dummy with all its terminals on one rail
    assert others and all(gate.dummy and gate.left in ("VSS", "VDD") and gate.gate == gate.left for gate in others)


def test_no_off_device_or_dummy_touches_a_high_impedance_node(drawn):
    """Review R3: every gate on a folding node or the output node belongs to a device that is on."""
    gds, _, subckt, fingers, others = drawn
    assert dummy_leaks(gds, subckt) == []
    for name, found in fingers.items():
        touched = {net for finger in found for net in finger.diffusions} & HIGH_IMPEDANCE
        if touched:
            assert name not in comparator.OFF + comparator.SWITCHES, (name, touched)
    assert not [gate for gate in others if gate.diffusions & HIGH_IMPEDANCE]


def test_floorplan(drawn):
    """Quad centred at x = 0, sources above it, mirror and tails below it, INV1 and switches on the right."""
    _, _, subckt, fingers, _ = drawn

    def middle(prefix):
        found = [finger for name, each in fingers.items() if name.startswith(prefix) for finger in each]
        return (sum(finger.x for finger in found) / len(found), sum(finger.y for finger in found) / len(found))

    quad_x, quad_y = middle("XQUAD.")
    assert quad_x == pytest.approx(0, abs=0.005)
    assert middle("XSOURCES.")[1] > quad_y > middle("XTAILS.")[1] > middle("XMIRROR.")[1]
    assert middle("XSOURCES.")[0] == pytest.approx(0, abs=0.005)
    assert middle("XMIRROR.")[0] == pytest.approx(0, abs=0.005)
    upper_right = max(finger.box[2] for name, each in fingers.items()
                      if name.startswith("XSOURCES.") or name in ("MDB", "MLN") for finger in each)
    for name in comparator.INV1 + comparator.PD_SWITCHES:
        assert min(finger.box[0] for finger in fingers[name]) > upper_right, name


def test_ports_are_pins_on_the_top_cell_at_their_edges(drawn):
    gds = drawn[0]
    layout, top = read_top(gds)
    outline = top.bbox()
    pins = [shape.box for shape in top.shapes(layer(layout, "Metal4.pin")).each()]
    metal = db.Region(top.shapes(layer(layout, "Metal4")))
    texts = {text.text.string: text.text.trans.disp for text in top.shapes(layer(layout, "Metal4.label")).each()}
    assert set(texts) == set(comparator.PORTS)
    for net, spot in texts.items():
        where = next(box for box in pins if box.contains(db.Point(spot.x, spot.y)))
        assert (db.Region(where) - metal).is_empty(), net
        edge = outline.left if net in comparator.LEFT_PORTS else outline.right
        assert edge in (where.left, where.right), net
    # No cell under the top holds a label
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
                assert cell.shapes(layer(layout, f"{name}.label")).is_empty(), (cell.name, name)


def test_folding_nodes_are_a_mirrored_pair():
    layout = new_layout()
    _, router = comparator.draw(layout, comparator.load_sizes(comparator.SIZES))
    wires = {wire.net: (k, wire) for k, each in router.columns.items() for wire in each if wire.net in ("FA", "FB")}
    (k_a, fa), (k_b, fb) = wires["FA"], wires["FB"]
    assert k_a == -k_b != 0
    assert (fa.low, fa.high) == (fb.low, fb.high)
    assert not [wire for each in router.trunks.values() for wire in each if wire.net in ("FA", "FB")]


def test_half_width_m4_is_drawn_narrower(tmp_path):
    """The m4_half_width fault's sizes: M4's four fingers are drawn 5 um wide, and the build still passes."""
    sizes = comparator.load_sizes(comparator.SIZES)
    sizes["quad"]["width_um"]["M4"] = sizes["quad"]["width_um"]["M4"] / 2
    layout = new_layout()
    top, _ = comparator.draw(layout, sizes)
    gds = tmp_path / "comparator.gds"
    top.write(str(gds))
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(comparator.netlist(sizes))
    subckt = read_subckt(netlist)
    fingers, _ = assign(extract_gates(gds), subckt)
    assert sorted(finger.width for finger in fingers["XQUAD.M4"]) == [5.0] * 4
    assert sorted(finger.width for finger in fingers["XQUAD.M3"]) == [10.0] * 4
    assert dummy_leaks(gds, subckt) == []


def test_bias_row_of_mixed_lengths_is_refused():
    sizes = comparator.load_sizes(comparator.SIZES)
    sizes["device"]["MLB"]["length_um"] = 5.0
    with pytest.raises(ValueError, match=r"the nmos bias devices have gate lengths \[5.0, 10.0\] um, not one"):
        comparator.bias_row(new_layout(), sizes, "nmos")


def test_bias_rows_hold_every_bias_device_at_its_width():
    sizes = comparator.load_sizes(comparator.SIZES)
    stacks = comparator.single_stacks(sizes)
    for kind in ("nmos", "pmos"):
        row = comparator.bias_row(new_layout(), sizes, kind)
        expected = [device for name, devices in stacks.items() if name not in comparator.INV1 + comparator.PD_SWITCHES
                    for device in devices if device.kind == kind]
        assert len(row.instances) == sum(device.fingers for device in expected)
        assert set(row.bus_y) == {net for device in expected for net in (device.drain, device.gate, device.source)} \
            | {"VSS" if kind == "nmos" else "VDD"}
