"""The bias generator drawn whole: checks on the built cell, floorplan, ports and the quiet lines' routing"""

import klayout.db as db
import pytest

from crosstrip import build
from crosstrip.cells import bias
from crosstrip.checks import centroid, ring
from crosstrip.checks.centroid import assign
from crosstrip.layout import new_layout
from crosstrip.layout.extract import dummy_leaks, extract_bodies, extract_gates, extract_plates, read_top
from crosstrip.layout.kit import layer
from crosstrip.layout.netlist import read_subckt


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias")
    gds, netlist = build.build("bias", out)
    subckt = read_subckt(netlist)
    fingers, others = assign(extract_gates(gds), subckt)
    return gds, netlist, subckt, fingers, others


@pytest.fixture(scope="module")
def routed():
    layout = new_layout()
    return bias.draw(layout, bias.load_sizes(bias.SIZES))


def test_centroid_and_ring_checks_pass(drawn, capsys):
    gds, netlist, *_ = drawn
    assert centroid.main([str(gds), str(netlist)]) == 0
    assert ring.main([str(gds), str(netlist)]) == 0
    out = capsys.readouterr().out
    assert out.count("centroid: group") == 4
    assert "bias_lower_ring guards" in out and "bias_upper_ring guards" in out


def test_every_device_is_drawn_with_its_fingers(drawn):
    gds, _, subckt, fingers, others = drawn
    for device in subckt.devices:
        if device.kind in ("cap", "res"):
            continue
        assert len(fingers[device.name]) == device.fingers, device.name
        assert sum(finger.width for finger in fingers[device.name]) == pytest.approx(device.width), device.name
        assert {round(finger.length, 3) for finger in fingers[device.name]} == {device.length}, device.name
    assert others and all(gate.dummy and gate.left in ("VSS", "VDD") and gate.gate == gate.left for gate in others)
    assert dummy_leaks(gds, subckt) == []


def test_resistors_and_decoupling_are_drawn(drawn):
    gds, _, subckt, *_ = drawn
    sizes = bias.load_sizes(bias.SIZES)
    bodies = extract_bodies(gds)
    strings = int(sizes["resistor"]["segments"]) + int(sizes["half"]["segments"])
    print(f"{len(bodies)} rppd bodies, {sum(body.dummy for body in bodies)} of them dummies")
    assert len([body for body in bodies if not body.dummy]) == strings == 5
    assert {(body.width, body.length) for body in bodies} == {(1.0, 146.8)}
    plates = [plate for plate in extract_plates(gds) if not plate.dummy]
    assert sorted(plate.top for plate in plates) == ["NG"] * 4 + ["NP"] * 4
    assert {plate.bottom for plate in plates} == {"VSS"}


def test_floorplan(drawn):
    """The pair below the mirror, the PMOS rows over the mirror, the array above all, the resistors left and the
    BIAS_OK gates right."""
    gds, _, _, fingers, _ = drawn

    def middle(names):
        found = [finger for name in names for finger in fingers[name]]
        return (sum(finger.x for finger in found) / len(found), sum(finger.y for finger in found) / len(found))

    pair = middle(["MN1", "MN2"])
    cascodes = middle(["MN3", "MN4"])
    mirror = middle(bias.MIRROR_ORDER)
    assert pair[1] < cascodes[1] < mirror[1] < middle(["MS11"])[1]
    plates = extract_plates(gds)
    assert min(plate.y for plate in plates) > max(finger.y for each in fingers.values() for finger in each)
    bodies = extract_bodies(gds)
    blocks = [finger.box for name, each in fingers.items() if name not in bias.GATES for finger in each]
    assert max(body.x for body in bodies) < min(box[0] for box in blocks)
    assert min(finger.box[0] for name in bias.GATES for finger in fingers[name]) > max(box[2] for box in blocks)


def test_ports_are_pins_on_the_top_cell_at_their_edges(drawn):
    gds = drawn[0]
    layout, top = read_top(gds)
    outline = top.bbox()
    pins = [shape.box for shape in top.shapes(layer(layout, "Metal4.pin")).each()]
    metal = db.Region(top.shapes(layer(layout, "Metal4")))
    texts = {text.text.string: text.text.trans.disp for text in top.shapes(layer(layout, "Metal4.label")).each()}
    assert set(texts) == set(bias.PORTS)
    for net, spot in texts.items():
        where = next(box for box in pins if box.contains(db.Point(spot.x, spot.y)))
        assert (db.Region(where) - metal).is_empty(), net
        edge = outline.left if net in bias.LEFT_PORTS else outline.right
        assert edge in (where.left, where.right), net
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
                assert cell.shapes(layer(layout, f"{name}.label")).is_empty(), (cell.name, name)


@pytest.mark.parametrize("net", bias.QUIET)
def test_quiet_lines_run_with_no_other_net_beside_them(routed, net):
    """Every column and trunk of NG and NP has the tracks either side free of other nets along its length."""
    _, router = routed
    for tracks in (router.columns, router.trunks):
        own = [(k, wire) for k, wires in tracks.items() for wire in wires if wire.net == net]
        assert own
        for k, wire in own:
            for side in (k - 1, k + 1):
                for other in tracks.get(side, []):
                    if other.net in (net, f"{net} keep-away") or other.net.endswith(" keep-away"):
                        continue
                    assert other.high + 300 <= wire.low or wire.high + 300 <= other.low, (net, side, other)


def test_keep_away_blocks_a_neighbouring_track():
    """A wire of another net beside a kept-away column is refused, and one two tracks off is not."""
    layout = new_layout()
    cell = layout.create_cell("probe")
    from crosstrip.layout.route import Router
    router = Router(cell, 0, 0)
    router.column("NG", 10, [0, 6000])
    bias.keep_away(router, "NG")
    assert not router.column_free(11, 0, 6000, "IBA")
    assert not router.column_free(9, 3000, 4000, "IBA")
    assert router.column_free(12, 0, 6000, "IBA")
    assert router.column_free(11, 9000, 12000, "IBA")
