"""Primitive library"""

import pytest

from crosstrip import build
from crosstrip.checks import centroid, ring
from crosstrip.layout import Finger, Line, cascode_mirror, draw_rows, new_layout, nwell_ring, pair, quad, source_pair
from crosstrip.layout.device import check_size
from crosstrip.layout.extract import dummy_leaks, extract_gates
from crosstrip.layout.kit import layer
from crosstrip.layout.netlist import read_subckt
from crosstrip.layout.ratioed import ratioed_order, ratioed_pair


def test_built_pair_dummies_sit_on_one_net(built):
    gds, netlist = built["pair_nmos"]
    gates = extract_gates(gds)
    dummies = [gate for gate in gates if gate.gate == "VSS"]
    assert len(dummies) == 2
    assert all(gate.left == gate.right == "VSS" for gate in dummies)
    assert dummy_leaks(gds, read_subckt(netlist)) == []


def test_dummy_joining_two_nets_is_rejected(tmp_path, load_case):
    gds = tmp_path / "leaky_pair.gds"
    subckt = load_case("leaky_dummy").draw(gds)
    leaks = dummy_leaks(gds, subckt)
    print("\n".join(leaks))
    assert len(leaks) == 1
    assert "joins" in leaks[0] and "DA" in leaks[0] and "VSS" in leaks[0]


def test_pair_netlist_and_extraction_agree(built):
    gds, netlist = built["quad_nmos"]
    subckt = read_subckt(netlist)
    gates = [gate for gate in extract_gates(gds) if gate.gate != "VSS"]
    assert len(gates) == sum(device.fingers for device in subckt.devices) == 8
    assert {gate.width for gate in gates} == {5.0} and {gate.length for gate in gates} == {5.0}
    # Each input device meets the plan's W.L of 50 um2
    assert all(device.width * device.length >= 50.0 for device in subckt.devices)


def test_quad_order():
    layout = new_layout()
    row, subckt = quad(layout, "q", "nmos")
    names = [inst.cell.name for inst in sorted(row.cell.each_inst(), key=lambda inst: inst.trans.disp.x)]
    assert len(names) == 10
    assert [device.name for device in subckt.devices] == ["M1", "M2", "M3", "M4"]
    assert subckt.groups == [["M1", "M2"], ["M3", "M4"], ["M1", "M2", "M3", "M4"]]


@pytest.mark.parametrize("width, length, words", [
    (5000, 495, "under 0.5 um"),
    (295, 5000, "without contacts"),
    (140, 5000, "under the kit's 0.15 um"),
])
def test_sizes_the_row_cannot_draw_are_refused(width, length, words):
    with pytest.raises(ValueError, match=words):
        check_size(width, length)


def test_sizes_at_the_limits_are_drawn():
    check_size(300, 500)
    check_size(10000, 10000)


@pytest.mark.parametrize("width, length, words", [
    (290, 5000, "finger width 0.29 um is outside 0.3 to 10 um"),
    (10010, 5000, "finger width 10.01 um is outside 0.3 to 10 um"),
    (5000, 10005, "gate length 10.005 um is outside 0.5 to 10 um"),
])
def test_sizes_past_the_spans_are_refused(width, length, words):
    with pytest.raises(ValueError, match=words):
        check_size(width, length)


@pytest.mark.parametrize("draw, words", [
    (lambda: pair(new_layout(), "p", "nmos", 10.0, 5.0, fingers=6), "fingers a device 6 is outside 2 to 4"),
    (lambda: quad(new_layout(), "q", "nmos", 10.0, 5.0, fingers=6), "fingers a device 6 is outside 2 to 4"),
    (lambda: cascode_mirror(new_layout(), "m", fingers=6), "fingers a device 6 is outside 2 to 4"),
    (lambda: source_pair(new_layout(), "s", cascode_fingers=6), "fingers a device 6 is outside 2 to 4"),
    (lambda: cascode_mirror(new_layout(), "m", series=4), "devices in series 4 is outside 1 to 3"),
    (lambda: cascode_mirror(new_layout(), "m", mirror=(2.1, 10.01)), "gate length 10.01 um"),
])
def test_generators_refuse_sizes_past_their_spans(draw, words):
    with pytest.raises(ValueError, match=words):
        draw()


def test_both_ends_of_every_span_are_built():
    ends = {name.rsplit("_", 1)[1] for name in build.CELLS if name.endswith(("_min", "_max"))}
    assert ends == {"min", "max"}
    for primitive in ("pair_nmos", "pair_pmos", "quad_nmos", "mirror_nmos", "mirror_pmos", "ratioed_nmos", "cap",
                      "resistor"):
        assert {f"{primitive}_min", f"{primitive}_max"} <= set(build.CELLS), primitive


def test_smallest_and_largest_cells_hold_the_span_ends(built):
    small = read_subckt(built["mirror_nmos_min"][1])
    assert {(device.width / device.fingers, device.length) for device in small.devices} == {(0.3, 0.5)}
    large = read_subckt(built["mirror_nmos_max"][1])
    assert {(device.width / device.fingers, device.length, device.fingers) for device in large.devices} == {
        (10.0, 10.0, 4)}
    # Three mirror devices in series on each side, and the cascodes
    assert len(large.devices) == 3 * 2 + 2


def test_odd_finger_count_is_refused():
    with pytest.raises(ValueError, match="even number"):
        pair(new_layout(), "p", "nmos", 10.0, 5.0, fingers=3)


def test_mirror_netlists_follow_the_plan(built):
    nmos = read_subckt(built["mirror_nmos"][1])
    # Each mirror device is two 2.1/10 um devices in series, so 2.1/20 um
    assert [(device.name, device.drain, device.gate, device.source) for device in nmos.devices] == [
        ("MA1", "XA", "IN", "YA1"), ("MA2", "YA1", "IN", "VSS"), ("MB1", "XB", "IN", "YB1"),
        ("MB2", "YB1", "IN", "VSS"), ("MCA", "IN", "VC", "XA"), ("MCB", "OUT", "VC", "XB")]
    assert {(device.width, device.length) for device in nmos.devices[:4]} == {(2.1, 10.0)}
    assert nmos.groups[:3] == [["MA1", "MB1"], ["MA2", "MB2"], ["MA1", "MA2", "MB1", "MB2"]]
    assert nmos.rings == [("mirror_nmos_ring", ["MA1", "MA2", "MB1", "MB2", "MCA", "MCB"])]

    pmos = read_subckt(built["mirror_pmos"][1])
    assert [(device.name, device.width, device.length) for device in pmos.devices[:2]] == [
        ("MA", 5.6, 10.0), ("MB", 5.6, 10.0)]
    assert pmos.groups == [["MA", "MB"], ["MCA", "MCB"]]


@pytest.mark.parametrize("name", ["mirror_nmos", "mirror_pmos"])
def test_mirror_extraction_agrees_with_its_netlist(built, name):
    gds, netlist = built[name]
    subckt = read_subckt(netlist)
    rail = subckt.ports[-1]
    gates = extract_gates(gds)
    devices = [gate for gate in gates if gate.gate != rail]
    dummies = [gate for gate in gates if gate.gate == rail]
    assert len(devices) == sum(device.fingers for device in subckt.devices)
    assert len(dummies) == 4 and all(gate.left == gate.right == rail for gate in dummies)
    assert dummy_leaks(gds, subckt) == []
    for device in subckt.devices:
        mine = [gate for gate in devices if gate.gate == device.gate and gate.diffusions == {device.drain, device.source}]
        assert len(mine) == device.fingers, device.name
        assert sum(gate.width for gate in mine) == pytest.approx(device.width)
        assert {gate.length for gate in mine} == {device.length}


def test_ring_outlines_agree_with_the_ring_check(tmp_path):
    layout = new_layout()
    row, subckt = source_pair(layout, "ringed", source=(2.0, 2.0), cascode=(2.0, 1.0))
    guard = nwell_ring(layout, row.cell)
    subckt.rings.append((guard.cell.name, [device.name for device in subckt.devices]))
    assert guard.outer.width() == pytest.approx(guard.inner.width() + 0.8)
    assert guard.outer.height() == pytest.approx(guard.inner.height() + 0.8)
    gds = tmp_path / "ringed.gds"
    row.cell.write(str(gds))
    netlist = tmp_path / "ringed.spice"
    netlist.write_text(subckt.text("test"))
    report, = ring.inspect(gds, netlist)
    assert report.passed
    assert report.inner_um == pytest.approx((guard.inner.width(), guard.inner.height()), abs=0.001)
    assert report.enclosed_um2 == pytest.approx(guard.enclosed_um2, rel=1e-6)


def test_mirror_series_and_fingers_are_checked():
    with pytest.raises(ValueError, match="devices in series 0 is outside 1 to 3"):
        cascode_mirror(new_layout(), "m", series=0)
    with pytest.raises(ValueError, match="even number"):
        cascode_mirror(new_layout(), "m", fingers=3)
    with pytest.raises(ValueError, match="even number"):
        source_pair(new_layout(), "p", cascode_fingers=1)


def test_single_series_mirror_is_abba():
    row, subckt = cascode_mirror(new_layout(), "m", series=1)
    assert [device.name for device in subckt.devices] == ["MA", "MB", "MCA", "MCB"]
    assert subckt.device("MA").source == "VSS"
    assert subckt.groups == [["MA", "MB"], ["MCA", "MCB"]]


def test_two_lines_refuse_a_tap_strip():
    line = Line([Finger("M", "D", "G", "VSS")], 1000, 1000)
    with pytest.raises(ValueError, match="wrap two lines in a ring"):
        draw_rows(new_layout(), "r", "nmos", [line, line], ["D", "G", "VSS"], "VSS", tap=True)


def test_spaced_quad_leaves_a_free_track_under_each_drain_bus():
    plain, _ = quad(new_layout(), "plain", "nmos", 10.0, 5.0)
    spaced, cell = quad(new_layout(), "spaced", "nmos", 10.0, 5.0, spaced=True)
    assert plain.bus_y["DB"] - plain.bus_y["G1"] == 600
    assert spaced.bus_y["DA"] - spaced.bus_y["DB"] == 1200
    assert spaced.bus_y["DB"] - spaced.bus_y["G1"] == 1200
    # Two tracks more, and the same devices
    assert spaced.bus_y["VSS"] == plain.bus_y["VSS"] - 1200
    assert [device.line() for device in cell.devices] == [device.line() for device in quad(None, "x", "nmos", 10.0,
                                                                                          5.0)[1].devices]


def test_free_tracks_need_a_net_of_a_single_line():
    from crosstrip.layout.matched import Sequence, matched_rows
    devices = {"MA": ("DA", "G", "S"), "MB": ("DB", "G", "S")}
    with pytest.raises(ValueError, match="free tracks go under the buses of one line's nets"):
        matched_rows(new_layout(), "bad", "nmos", devices, [Sequence(["MA", "MB", "MB", "MA"], 1.0, 1.0)], "VSS",
                     [["MA", "MB"]], spaced=("DX",))
    with pytest.raises(ValueError, match="free tracks go under the buses of one line's nets"):
        matched_rows(new_layout(), "bad2", "nmos", devices, [Sequence(["MA", "MB", "MB", "MA"], 1.0, 1.0)] * 2,
                     "VSS", [["MA", "MB"]], tap=False, spaced=("DA",))


# The bias reference of design/bias.toml: MN1 and MN3 four fingers each, MN2 and MN4 four times as many
PAIR_LINE = ["MN2", "MN2", "MN1", "MN2", "MN2"] * 4
CASCODE_LINE = ["MN4", "MN4", "MN3", "MN4", "MN4"] * 4


def drawn_lines(gds, subckt):
    """Device names of the extracted fingers, line by line from the top, each from the left; "-" is a dummy."""
    keys = centroid.device_keys(subckt)
    lines = {}
    for gate in extract_gates(gds):
        name = "-" if gate.dummy else keys.get(gate.key, "?")
        lines.setdefault(round(gate.y, 3), []).append((gate.x, name, gate))
    return [sorted(lines[y], key=lambda each: each[0]) for y in sorted(lines, reverse=True)]


def test_ratioed_order_shares_the_axis():
    assert ratioed_order("A", "B", 4, 4) == list("BBABB" * 4)
    assert ratioed_order("A", "B", 1, 2) == list("ABBA")
    assert ratioed_order("A", "B", 3, 2) == list("BABBBBAB")
    for ratio in range(1, 9):
        for fingers in (2, 4):
            order = ratioed_order("A", "B", ratio, fingers)
            print(f"ratio {ratio}, {fingers} fingers: {' '.join(order)}")
            assert order == order[::-1]
            assert (order.count("A"), order.count("B")) == (fingers, ratio * fingers)


def test_ratioed_subckt_follows_the_bias_sizes(built):
    subckt = read_subckt(built["ratioed_nmos"][1])
    assert [(device.name, device.drain, device.gate, device.source, device.width, device.length, device.fingers)
            for device in subckt.devices] == [
        ("MN1", "NG", "NG", "VSS", 40.0, 1.0, 4), ("MN2", "Y", "NG", "NR", 160.0, 1.0, 16),
        ("MN3", "NC", "NC", "NG", 40.0, 1.0, 4), ("MN4", "NP", "NC", "Y", 160.0, 1.0, 16)]
    assert subckt.groups == [["MN1", "MN2"], ["MN3", "MN4"]]
    assert subckt.rings == [("ratioed_nmos_ring", ["MN1", "MN2", "MN3", "MN4"])]


def test_ratioed_lines_are_drawn_in_order(built):
    gds, netlist = built["ratioed_nmos"]
    lines = drawn_lines(gds, read_subckt(netlist))
    assert len(lines) == 2
    cascodes, pair_line = ([name for _, name, _ in line] for line in lines)
    print("cascode line:", " ".join(cascodes))
    print("pair line:", " ".join(pair_line))
    assert cascodes == ["-"] + CASCODE_LINE + ["-"]
    assert pair_line == ["-"] + PAIR_LINE + ["-"]


def test_ratioed_devices_see_both_sides_equally(built):
    gds, netlist = built["ratioed_nmos"]
    subckt = read_subckt(netlist)
    for line in drawn_lines(gds, subckt):
        for device in subckt.devices:
            mine = [gate for _, name, gate in line if name == device.name]
            if mine:
                left = sum(gate.left == device.drain for gate in mine)
                assert left * 2 == len(mine), device.name


def test_ratioed_ends_hold_the_span_ends(built):
    small = read_subckt(built["ratioed_nmos_min"][1])
    assert {(device.width / device.fingers, device.length, device.fingers) for device in small.devices} == {
        (0.3, 0.5, 2)}
    large = read_subckt(built["ratioed_nmos_max"][1])
    assert [(device.name, device.width / device.fingers, device.length, device.fingers)
            for device in large.devices] == [("MN1", 10.0, 10.0, 4), ("MN2", 10.0, 10.0, 32), ("MN3", 10.0, 10.0, 4),
                                             ("MN4", 10.0, 10.0, 32)]


def test_ratioed_pair_without_cascodes_is_one_line_on_a_tap():
    layout = new_layout()
    row, subckt = ratioed_pair(layout, "single", "nmos", ("MA", ("DA", "G", "VSS")), ("MB", ("DB", "G", "S")),
                               2, 2, 1.0, 1.0)
    assert subckt.groups == [["MA", "MB"]]
    assert [(device.name, device.fingers) for device in subckt.devices] == [("MA", 2), ("MB", 4)]
    assert {"VSS", "DA", "DB", "G", "S"} == set(row.bus_y)
    assert len(row.finger_x) == 2 + 6
    # The tap strip is the only pSD of the top cell itself
    assert not row.cell.shapes(layer(layout, "pSD")).is_empty()


UNIT = ("MA", ("DA", "G", "VSS"))
RATIOED = ("MB", ("DB", "G", "S"))


@pytest.mark.parametrize("ratio, fingers, cascode, words", [
    (0.5, 2, None, "device ratio 0.5 is outside 1 to 8"),
    (0, 2, None, "device ratio 0 is outside 1 to 8"),
    (9, 2, None, "device ratio 9 is outside 1 to 8"),
    (2.5, 2, None, "device ratio 2.5 is not a whole number"),
    (4, 1, None, "fingers a device 1 is outside 2 to 4"),
    (4, 6, None, "fingers a device 6 is outside 2 to 4"),
    (3, 3, None, "no order of 3 fingers of MA and 9 of MB shares a centre"),
    (4, 3, None, "3 fingers of MA leave one on the axis with no mirrored partner"),
    (4, 2, (("MC", ("X", "C", "DA")), ("MD", ("Y", "C", "DB")), 5, 1.0, 1.0), "fingers a device 5 is outside"),
    (4, 2, (("MA", ("X", "C", "DA")), ("MD", ("Y", "C", "DB")), 2, 1.0, 1.0), "device MA is placed twice"),
    (4, 2, (("MC", ("X", "C", "DA")), ("MD", ("Y", "C", "DB")), 2, 1.0, 10.5), "gate length 10.5 um"),
])
def test_ratioed_pair_refuses_what_it_cannot_draw(ratio, fingers, cascode, words):
    with pytest.raises(ValueError, match=words):
        ratioed_pair(new_layout(), "r", "nmos", UNIT, RATIOED, ratio, fingers, 1.0, 1.0, cascode=cascode)
