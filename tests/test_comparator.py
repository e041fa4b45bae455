"""Comparator schematic"""

import pytest

from crosstrip.cells import comparator
from crosstrip.layout import new_layout, quad
from crosstrip.checks.centroid import assign
from crosstrip.layout.extract import extract_gates
from crosstrip.layout.netlist import read_subckt

SIZES = "design/comparator.toml"


def sizes_text():
    return open(SIZES).read()


def test_ports_follow_the_plan():
    text = comparator.netlist(comparator.load_sizes(SIZES))
    assert ".subckt comparator VDD VSS IN1 IN2 IN3 IN4 IB PD OUT" in text
    print(text.splitlines()[0])


def test_every_device_is_in_the_schematic():
    text = comparator.netlist(comparator.load_sizes(SIZES))
    for name in comparator.SINGLES:
        assert any(line.split()[0].startswith(name) for line in text.splitlines() if line[:1] == "M"), name
    for cell in ("comparator_quad", "comparator_tails", "comparator_sources", "comparator_mirror"):
        assert f".subckt {cell} " in text


def test_m4_takes_its_own_width(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(sizes_text().replace("M4 = 40.0", "M4 = 20.0"))
    text = comparator.netlist(comparator.load_sizes(sizes))
    m4 = next(line for line in text.splitlines() if line.startswith("M4 "))
    m3 = next(line for line in text.splitlines() if line.startswith("M3 "))
    assert "w=20u" in m4 and "w=40u" in m3


def test_uneven_quad_draws_each_device_at_its_width(tmp_path):
    layout = new_layout()
    row, cell = quad(layout, "uneven", "nmos", 10.0, 5.0, widths={"M4": 5.0})
    gds = tmp_path / "uneven.gds"
    row.cell.write(str(gds))
    fingers, _ = assign(extract_gates(gds), cell)
    assert sorted(finger.width for finger in fingers["M4"]) == [2.5, 2.5]
    assert sorted(finger.width for finger in fingers["M3"]) == [5.0, 5.0]
    # Same pitch and baseline: M4's fingers stand where the even quad puts them, only shorter
    assert sorted(round(finger.box[1], 3) for finger in fingers["M4"]) == \
        sorted(round(finger.box[1], 3) for finger in fingers["M3"])


def test_own_width_past_the_span_is_refused():
    with pytest.raises(ValueError, match="finger width 0.2 um is outside 0.3 to 10 um"):
        quad(new_layout(), "narrow", "nmos", 10.0, 5.0, widths={"M4": 0.4})


def test_mirror_sources_land_on_the_switched_net():
    text = comparator.netlist(comparator.load_sizes(SIZES))
    mirror = text.split(".subckt comparator_mirror")[1].split(".ends")[0]
    assert " S VSS sg13_lv_nmos" in mirror
    line = next(line for line in text.splitlines() if line.startswith("XMIRROR "))
    assert line.endswith(" OA OB VCN VSW VSS comparator_mirror"), line


def test_power_down_switches_are_minimum_length():
    text = comparator.netlist(comparator.load_sizes(SIZES))
    for name in comparator.SWITCHES + comparator.OFF:
        line = next(line for line in text.splitlines() if line.split()[0] == name)
        assert "l=0.13u" in line, line


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[tails]", "[tail]"), "no table \\[tails\\]"),
    (lambda text: text.replace("M4 = 40.0", "M4 = -1.0"), "quad.width_um.M4"),
    (lambda text: text.replace("[device.MSW]\nwidth_um", "[device.MSW]\nwide_um"), "device.MSW.width_um"),
    (lambda text: text + "\n[[[", "cannot read"),
])
def test_broken_sizes_fail(tmp_path, change, message):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(change(sizes_text()))
    with pytest.raises(ValueError, match=message):
        comparator.load_sizes(sizes)


def test_missing_sizes_fail(tmp_path, capsys):
    assert comparator.main(["--sizes", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "x.spice")]) == 1
    assert "no such sizes file" in capsys.readouterr().err


def test_primitive_cells_read_back():
    text = comparator.netlist(comparator.load_sizes(SIZES))
    quad_text = text[text.index(".subckt comparator_quad"):]
    (tmp := __import__("tempfile").NamedTemporaryFile("w", suffix=".spice", delete=False)).write(quad_text)
    tmp.close()
    cell = read_subckt(tmp.name)
    assert [device.name for device in cell.devices] == ["M1", "M2", "M3", "M4"]
