"""rppd resistor primitive"""

import pytest

from crosstrip.cells import bias
from crosstrip.layout import new_layout, resistor
from crosstrip.layout.extract import dummy_leaks, extract_bodies
from crosstrip.layout.netlist import Subckt, read_subckt
from crosstrip.layout.route import buses

CELLS = {"resistor_bias": (1.0, 146.8, 1), "resistor_min": (0.5, 0.5, 1), "resistor_max": (10.0, 150.0, 32)}


def test_bias_resistor_is_one_segment(built):
    subckt = read_subckt(built["resistor_bias"][1])
    size = bias.load_sizes(bias.SIZES)["resistor"]
    print(f"resistor_bias: {len(subckt.devices)} segments for {size['width_um']:g} x {size['length_um']:g} um")
    assert subckt.ports == ["NR", "NRB", "VSS"]
    assert [device.name for device in subckt.devices] == ["R1"]
    assert [(device.plus, device.minus) for device in subckt.devices] == [("NR", "NRB")]
    assert {device.bulk for device in subckt.devices} == {"VSS"}
    assert {(device.width, device.length) for device in subckt.devices} == {(1.0, 146.8)}
    assert len(subckt.devices) == size["segments"] and size["length_um"] == 146.8
    assert subckt.devices[0].line() == "XR1 NR NRB VSS rppd w=1u l=146.8u"


@pytest.mark.parametrize("name", list(CELLS))
def test_drawn_bodies_agree_with_the_subckt(built, name):
    gds, netlist = built[name]
    subckt = read_subckt(netlist)
    width, length, segments = CELLS[name]
    bodies = sorted(extract_bodies(gds), key=lambda body: body.x)
    print(f"{name}: {len(bodies)} rppd bodies in {gds.name}")
    assert len(bodies) == segments + 2 and len(subckt.devices) == segments
    assert {(body.width, body.length) for body in bodies} == {(width, length)}
    assert {(device.width, device.length) for device in subckt.devices} == {(width, length)}

    # Dummies at both ends with both heads on the rail
    rail = subckt.devices[0].bulk
    assert [body.dummy for body in bodies] == [True] + [False] * segments + [True]
    assert {bodies[0].plus, bodies[0].minus, bodies[-1].plus, bodies[-1].minus} == {rail}

    # Walk the string from a to b: each segment shares one head net with the next
    string = bodies[1:-1]
    a, b = subckt.ports[:2]
    assert a in (string[0].plus, string[0].minus) and b in (string[-1].plus, string[-1].minus)
    for first, second in zip(string, string[1:]):
        assert len({first.plus, first.minus} & {second.plus, second.minus}) == 1
    assert dummy_leaks(gds, subckt) == []


def test_a_body_missing_from_the_subckt_is_a_leak(built):
    gds, netlist = built["resistor_bias"]
    subckt = read_subckt(netlist)
    short = Subckt(subckt.name, subckt.ports, subckt.devices[:-1])
    leaks = dummy_leaks(gds, short)
    print("\n".join(leaks))
    assert len(leaks) == 1 and "rppd body" in leaks[0] and "NRB" in leaks[0]


def test_buses_lie_below_the_line_and_are_found_by_the_router():
    layout = new_layout()
    row, subckt = resistor(layout, "r", 1.0, 5.0, 4, a="P", b="N", rail="VSS")
    found = buses(row.cell)
    print(f"buses: {sorted(found)} at {row.bus_y}")
    assert set(found) == {"P", "N", "VSS"}
    assert {net: bus.y for net, [bus] in found.items()} == row.bus_y
    assert row.bus_y["P"] > row.bus_y["N"] > row.bus_y["VSS"]
    assert max(row.bus_y.values()) < min(instance.bbox().bottom for instance in row.instances)
    assert len(row.finger_x) == 6 and row.pitch == 2000
    assert [device.minus for device in subckt.devices][-1] == "N"


def test_string_may_end_on_the_rail():
    layout = new_layout()
    row, subckt = resistor(layout, "r", 1.0, 5.0, 3, a="NH", b="VSS", rail="VSS")
    assert subckt.ports == ["NH", "VSS"]
    assert set(buses(row.cell)) == {"NH", "VSS"}


def test_sizes_at_the_limits_are_drawn():
    for width, length, segments in ((0.5, 0.5, 1), (10.0, 150.0, 32)):
        print(f"drawing {segments} segments of {width:g} x {length:g} um")
        row, subckt = resistor(new_layout(), "r", width, length, segments)
        assert len(row.instances) == segments + 2 and len(subckt.devices) == segments


@pytest.mark.parametrize("size, nets, words", [
    ((0.495, 5.0, 2), {}, "rppd segment width 0.495 um is outside 0.5 to 10 um"),
    ((10.005, 5.0, 2), {}, "rppd segment width 10.005 um is outside 0.5 to 10 um"),
    ((1.0, 0.495, 2), {}, "rppd segment length 0.495 um is outside 0.5 to 150 um"),
    ((1.0, 150.005, 2), {}, "rppd segment length 150.005 um is outside 0.5 to 150 um"),
    ((1.0, 5.0, 0), {}, "rppd segments 0 is outside 1 to 32"),
    ((1.0, 5.0, 33), {}, "rppd segments 33 is outside 1 to 32"),
    ((1.0, 5.0, 2.5), {}, "rppd segments 2.5 is not a whole number"),
    ((1.002, 5.0, 2), {}, "1.002 um is off the 5 nm grid"),
    ((1.0, 5.0, 2), {"a": "X", "b": "X"}, "both on X"),
    ((1.0, 5.0, 2), {"a": "VSS"}, "end a is on the rail VSS"),
])
def test_sizes_and_nets_it_cannot_draw_are_refused(size, nets, words):
    with pytest.raises(ValueError, match=words):
        resistor(new_layout(), "r", *size, **nets)
