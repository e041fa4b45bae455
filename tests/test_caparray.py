"""Cap array: pattern, sizes, extraction of its units and the centroid check on it"""

import klayout.db as db
import pytest

from crosstrip.checks import centroid
from crosstrip.layout import cap_array, new_layout
from crosstrip.layout.caparray import pattern
from crosstrip.layout.extract import LayoutError, dummy_leaks, extract_plates
from crosstrip.layout.kit import LAYERS
from crosstrip.layout.netlist import read_subckt
from gds_edit import shift_unit


def half_turn(letters):
    return [line[::-1] for line in letters[::-1]]


@pytest.mark.parametrize("units, rows", [
    ((1, 2), 1), ((2, 1), 1), ((2, 2), 1), ((4, 4), 1), ((6, 6), 3), ((10, 20), 3), ((20, 10), 3), ((1, 8), 3),
    ((3, 6), 3), ((2, 4), 3), ((8, 22), 3),
])
def test_pattern_shares_one_centre(units, rows):
    letters = pattern(units, rows)
    flat = [letter for line in letters for letter in line]
    assert len(letters) == rows
    assert (flat.count("A"), flat.count("B")) == units
    # A half turn about the centre maps every unit onto one of its own capacitor
    assert half_turn(letters) == letters


def test_pattern_swaps_with_the_counts():
    assert pattern((1, 2), 1) == [["B", "A", "B"]]
    assert pattern((2, 1), 1) == [["A", "B", "A"]]
    assert pattern((2, 2), 1) == [["A", "B", "B", "A"]]


@pytest.mark.parametrize("units, rows, words", [
    ((1, 1), 1, "outside 3 to 30"),
    ((15, 16), 1, "outside 3 to 30"),
    ((0, 3), 1, "at least one unit"),
    ((3, 0), 1, "at least one unit"),
    ((3, 3), 2, "odd number of rows"),
    ((2, 2), 4, "outside 1 to 3"),
    ((1, 3), 1, "cannot share a centre"),
    ((3, 1), 1, "cannot share a centre"),
    ((2, 5), 3, "do not fill"),
])
def test_patterns_without_a_shared_centre_are_refused(units, rows, words):
    with pytest.raises(ValueError, match=words):
        pattern(units, rows)


@pytest.mark.parametrize("side, words", [
    (2.39, "under 2.4 um the kit's PCell draws a top plate"),
    (10.01, "outside 2.4 to 10"),
    (5.005, "off the 10 nm grid"),
])
def test_unit_sizes_the_pcell_or_the_array_cannot_draw_are_refused(side, words):
    with pytest.raises(ValueError, match=words):
        cap_array(new_layout(), "c", units=(1, 2), unit=(side, 5.0))
    with pytest.raises(ValueError, match=words):
        cap_array(new_layout(), "c", units=(1, 2), unit=(5.0, side))


def test_three_nets_are_needed():
    with pytest.raises(ValueError, match="three different nets"):
        cap_array(new_layout(), "c", units=(1, 2), nets=("A", "A", "BOT"))


def test_netlist_counts_every_unit(built):
    for name, units, side, grid in (("cap_min", (1, 2), 2.4, (3, 5)), ("cap_max", (10, 20), 10.0, (5, 12)),
                                    ("cap_bias", (4, 4), 10.0, (3, 10))):
        gds, netlist = built[name]
        subckt = read_subckt(netlist)
        ca, cb, cd = subckt.devices
        assert (ca.top, ca.bottom, cb.top, cb.bottom, cd.top, cd.bottom) == ("A", "BOT", "B", "BOT", "BOT", "BOT")
        assert (ca.units, cb.units) == units
        # The dummy ring is every unit of the grid's outline
        assert cd.units == 2 * (grid[0] + grid[1]) - 4
        assert {(device.width, device.length) for device in subckt.devices} == {(side, side)}
        plates = extract_plates(gds)
        assert len(plates) == grid[0] * grid[1]
        assert sorted((plate.top, plate.bottom) for plate in plates) == sorted(
            [("A", "BOT")] * units[0] + [("B", "BOT")] * units[1] + [("BOT", "BOT")] * cd.units)
        assert subckt.groups == [["CA", "CB"]]


def test_unit_outside_the_netlist_is_a_leak(built):
    gds, netlist = built["cap_min"]
    subckt = read_subckt(netlist)
    subckt.devices = [device for device in subckt.devices if device.name != "CA"]
    leaks = dummy_leaks(gds, subckt)
    assert len(leaks) == 1 and "joins A and BOT" in leaks[0]


# Column pitch of 5 um units: the PCell's top plate reaches 0.02 um past the MIM on each side, and
# neighbouring plates keep TM1.b's 1.64 um
PITCH_5_UM = 5.0 + 1.64 + 2 * 0.02


def test_cap_array_drawn_aabb_fails_two_pitches_off(tmp_path, load_case, capsys):
    gds = tmp_path / "cap_aabb.gds"
    netlist = tmp_path / "cap_aabb.spice"
    subckt = load_case("cap_aabb").draw(gds)
    netlist.write_text(subckt.text("tests/cases/cap_aabb.py"))
    assert centroid.main([str(gds), str(netlist)]) == 1
    line = [line for line in capsys.readouterr().out.splitlines() if line.startswith("centroid: group")][0]
    assert "from 2 units" in line
    distance = float(line.split("; ")[-1].split(" um apart")[0])
    assert distance == pytest.approx(2 * PITCH_5_UM, abs=0.001)


@pytest.mark.parametrize("dx, verdict", [(4, 0), (6, 1), (-6, 1)])
def test_one_unit_moved_either_side_of_the_grid_step(built, tmp_path, dx, verdict):
    gds, netlist = built["cap_min"]
    # Units 5 to 9 are the active row with its end dummies: d B A B d, so unit 7 is all of CA
    moved = shift_unit(gds, tmp_path / "cap_min.gds", 7, dx)
    assert centroid.main([str(moved), str(netlist)]) == verdict


def test_cap_lines_read_back(built, tmp_path):
    _, netlist = built["cap_max"]
    subckt = read_subckt(netlist)
    again = tmp_path / "again.spice"
    again.write_text(subckt.text("test"))
    assert read_subckt(again) == subckt


@pytest.mark.parametrize("line", ["XCA A BOT cap_cmim w=5 l=5u m=2", "XCA A BOT cap_cmim l=5u m=2",
                                  "XCA A BOT cap_cmim w=5u l=5u m=two"])
def test_garbled_cap_line_is_refused(tmp_path, line):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt g A BOT\n{line}\n.ends g\n")
    with pytest.raises(ValueError, match="cannot read the size"):
        read_subckt(netlist)


def test_default_array_is_drawn():
    array, subckt = cap_array(new_layout(), "c")
    assert array.pattern == [["A", "B", "B", "A"]]
    assert [device.units for device in subckt.devices] == [2, 2, 14]


@pytest.mark.parametrize("shapes, words", [
    ([("MIM", (0, 0, 5000, 5000))], "not wholly over Metal5"),
    ([("MIM", (0, 0, 5000, 5000)), ("MIM", (0, 5000, 2000, 8000)), ("Metal5", (-600, -600, 5600, 8600))],
     "is not a rectangle"),
])
def test_mim_the_extraction_cannot_read_is_an_error(tmp_path, shapes, words):
    layout = db.Layout()
    top = layout.create_cell("bad_mim")
    for name, box in shapes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))
    gds = tmp_path / "bad_mim.gds"
    layout.write(str(gds))
    with pytest.raises(LayoutError, match=words):
        extract_plates(gds)
