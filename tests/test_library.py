"""Primitive library"""

import importlib.util
from pathlib import Path

import pytest

from crosstrip.layout import new_layout, pair, quad
from crosstrip.layout.device import check_size
from crosstrip.layout.extract import dummy_leaks, extract_gates
from crosstrip.layout.netlist import read_subckt

CASES = Path(__file__).parent / "cases"


def load_case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_built_pair_dummies_sit_on_one_net(built):
    gds, netlist = built["pair_nmos"]
    gates = extract_gates(gds)
    dummies = [gate for gate in gates if gate.gate == "VSS"]
    assert len(dummies) == 2
    assert all(gate.left == gate.right == "VSS" for gate in dummies)
    assert dummy_leaks(gds, read_subckt(netlist)) == []


def test_dummy_joining_two_nets_is_rejected(tmp_path):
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
    check_size(5000, 500)
    check_size(290, 5000)


def test_odd_finger_count_is_refused():
    with pytest.raises(ValueError, match="even number"):
        pair(new_layout(), "p", "nmos", 10.0, 5.0, fingers=3)
