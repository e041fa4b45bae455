"""Centroid check"""

from pathlib import Path

import pytest

from crosstrip.checks import centroid
from crosstrip.layout.extract import Gate
from gds_edit import delete, reorder, shift

CASES = Path(__file__).parent / "cases"

# Finger pitch of the 5 um fingers: Activ of 5 + 2 x 0.34 um and 0.3 um between
PITCH_UM = 5.0 + 2 * 0.34 + 0.3


# Cells with no matched devices, which make centroid leaves out as it takes only netlists with '* match' lines
UNMATCHED = {"short_nmos_min", "short_nmos_max", "short_pmos_min", "short_pmos_max", "comparator_inv1",
             "comparator_switches", "resistor_bias", "resistor_min", "resistor_max", "gate_inverter", "gate_nand2",
             "gate_nand3", "gate_nor2", "gate_nor3", "gate_aoi22", "gate_flip_flop"}


def test_built_cells_pass(built, capsys):
    assert UNMATCHED <= set(built)
    for name, (gds, netlist) in built.items():
        if name in UNMATCHED:
            assert "* match " not in netlist.read_text(), name
            continue
        print(f"checking {name}")
        assert centroid.main([str(gds), str(netlist)]) == 0, name
    assert "centroid: PASS" in capsys.readouterr().out


def test_pair_redrawn_aabb_fails_two_pitches_off(built, tmp_path, capsys):
    gds, netlist = built["pair_nmos"]
    # D A B B A D becomes D A A B B D
    bad = reorder(gds, tmp_path / "pair_nmos.gds", [0, 1, 4, 2, 3, 5])
    assert centroid.main([str(bad), str(netlist)]) == 1
    out = capsys.readouterr().out
    assert "centroid: FAIL" in out
    lines = []
    centroid.check(bad, netlist, report=lines.append)
    distance = float(lines[-1].split("; ")[-1].split(" um apart")[0])
    assert distance == pytest.approx(2 * PITCH_UM, abs=0.001)


def test_pmos_pair_redrawn_aabb_fails(built, tmp_path):
    gds, netlist = built["pair_pmos"]
    bad = reorder(gds, tmp_path / "pair_pmos.gds", [0, 1, 4, 2, 3, 5])
    assert centroid.main([str(bad), str(netlist)]) == 1


def test_quad_reordered_fails(built, tmp_path, capsys):
    gds, netlist = built["quad_nmos"]
    # M1 M2 M3 M4 M4 M3 M2 M1 becomes M1 M3 M3 M4 M4 M2 M2 M1
    bad = reorder(gds, tmp_path / "quad_nmos.gds", [0, 1, 3, 6, 4, 5, 2, 7, 8, 9])
    assert centroid.main([str(bad), str(netlist)]) == 1
    out = capsys.readouterr().out
    failed = [line for line in out.splitlines() if line.startswith("centroid: group") and line.endswith("FAIL")]
    assert len(failed) == 3


def test_quad_with_one_device_deleted_fails(built, tmp_path, capsys):
    gds, netlist = built["quad_nmos"]
    bad = delete(gds, tmp_path / "quad_nmos.gds", [2, 7])
    assert centroid.main([str(bad), str(netlist)]) == 1
    assert "resolves to 1 of 2 devices (no fingers of M2)" in capsys.readouterr().out


def test_one_finger_deleted_moves_the_centre(built, tmp_path):
    gds, netlist = built["pair_nmos"]
    bad = delete(gds, tmp_path / "pair_nmos.gds", [4])
    assert centroid.main([str(bad), str(netlist)]) == 1


def test_just_inside_the_grid_step_passes(built, tmp_path):
    gds, netlist = built["pair_nmos"]
    # One of two equal fingers moved 8 nm moves its device's centre 4 nm
    moved = shift(gds, tmp_path / "pair_nmos.gds", 1, 8)
    assert centroid.main([str(moved), str(netlist)]) == 0


def test_just_past_the_grid_step_fails(built, tmp_path):
    gds, netlist = built["pair_nmos"]
    moved = shift(gds, tmp_path / "pair_nmos.gds", 1, 12)
    assert centroid.main([str(moved), str(netlist)]) == 1


def test_missing_gds_is_an_error(built, tmp_path, capsys):
    _, netlist = built["pair_nmos"]
    assert centroid.main([str(tmp_path / "none.gds"), str(netlist)]) == 2
    assert "no such file" in capsys.readouterr().out


def test_garbled_gds_is_an_error(built, capsys):
    _, netlist = built["pair_nmos"]
    assert centroid.main([str(CASES / "garbled.gds"), str(netlist)]) == 2
    assert "cannot read it as GDS" in capsys.readouterr().out


def test_truncated_gds_is_an_error(built, tmp_path):
    gds, netlist = built["pair_nmos"]
    cut = tmp_path / "pair_nmos.gds"
    cut.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    assert centroid.main([str(cut), str(netlist)]) == 2


def test_missing_or_garbled_netlist_is_an_error(built, tmp_path):
    gds, _ = built["pair_nmos"]
    assert centroid.main([str(gds), str(tmp_path / "none.spice")]) == 2
    assert centroid.main([str(gds), str(CASES / "garbled.spice")]) == 2
    assert centroid.main([str(gds), str(CASES / "no_groups.spice")]) == 2


def gate(x, width=1.0):
    return Gate("nmos", "G", "D", "S", width, 1.0, x, 0.0)


def test_centre_weighs_by_width():
    assert centroid.centre([gate(0.0, 3.0), gate(4.0, 1.0)]) == (1.0, 0.0)


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A"), ("B", "C", "A")])
def test_spread_picks_the_furthest_pair_in_any_order(order):
    places = {"A": (0.0, 0.0), "B": (1.0, 0.0), "C": (3.0, 0.0)}
    distance, pair = centroid.spread({name: places[name] for name in order})
    assert distance == 3.0
    assert set(pair) == {"A", "C"}


# Finger pitch of the 10 um gates: Activ of 10 + 2 x 0.34 um and 0.3 um between
LONG_PITCH_UM = 10.0 + 2 * 0.34 + 0.3


def group_distances(gds, netlist):
    lines = []
    centroid.check(gds, netlist, report=lines.append)
    return {line.split(": ")[1].removeprefix("group "): float(line.split("; ")[-1].split(" um apart")[0])
            for line in lines if line.startswith("centroid: group")}


def test_mirror_diode_and_output_redrawn_aabb_fail(built, tmp_path, capsys):
    gds, netlist = built["mirror_nmos"]
    # d MA1 MB1 MA2 MB2 MB2 MA2 MB1 MA1 d becomes d MA1 MA1 MA2 MA2 MB2 MB2 MB1 MB1 d
    bad = reorder(gds, tmp_path / "mirror_nmos.gds", [0, 1, 8, 3, 6, 4, 5, 2, 7, 9], line=1)
    assert centroid.main([str(bad), str(netlist)]) == 1
    assert "centroid: FAIL" in capsys.readouterr().out
    distances = group_distances(bad, netlist)
    # MA1 sits at 1.5 pitches and MB1 at 7.5, MA2 at 3.5 and MB2 at 5.5; the cascodes stay put
    assert distances["MA1 MB1"] == pytest.approx(6 * LONG_PITCH_UM, abs=0.001)
    assert distances["MA2 MB2"] == pytest.approx(2 * LONG_PITCH_UM, abs=0.001)
    assert distances["MCA MCB"] == pytest.approx(0.0, abs=0.001)


def test_source_pair_redrawn_aabb_fails(built, tmp_path):
    gds, netlist = built["mirror_pmos"]
    bad = reorder(gds, tmp_path / "mirror_pmos.gds", [0, 1, 4, 2, 3, 5], line=0)
    assert centroid.main([str(bad), str(netlist)]) == 1
    distances = group_distances(bad, netlist)
    assert distances["MA MB"] == pytest.approx(2 * LONG_PITCH_UM, abs=0.001)
    assert distances["MCA MCB"] == pytest.approx(0.0, abs=0.001)


@pytest.mark.parametrize("name, line", [("mirror_nmos", 0), ("mirror_pmos", 1)])
def test_cascodes_redrawn_aabb_fail(built, tmp_path, name, line):
    gds, netlist = built[name]
    bad = reorder(gds, tmp_path / f"{name}.gds", [0, 1, 4, 2, 3, 5], line=line)
    assert centroid.main([str(bad), str(netlist)]) == 1
    assert group_distances(bad, netlist)["MCA MCB"] > 1.0


# Finger pitch of the bias reference's 1 um gates: Activ of 1 + 2 x 0.34 um and 0.3 um between
REFERENCE_PITCH_UM = 1.0 + 2 * 0.34 + 0.3
NETLISTS = Path(__file__).resolve().parents[1] / "netlists"


def test_unequal_group_is_weighed_by_width():
    # B B A B B about x = 2: one finger of A against four of B, and then A swapped with the first B
    fingers = {"A": [gate(2.0)], "B": [gate(0.0), gate(1.0), gate(3.0), gate(4.0)]}
    passed, line = centroid.judge_group(["A", "B"], fingers)
    print(line)
    assert passed
    fingers = {"A": [gate(0.0)], "B": [gate(2.0), gate(1.0), gate(3.0), gate(4.0)]}
    passed, line = centroid.judge_group(["A", "B"], fingers)
    print(line)
    assert not passed
    assert "2.5000 um apart" in line


def test_built_ratioed_pair_passes_against_its_committed_netlist(built, capsys):
    gds, _ = built["ratioed_nmos"]
    assert centroid.main([str(gds), str(NETLISTS / "ratioed_nmos.spice")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "group MN1 MN2: MN1 at" in out and "from 4 fingers, MN2 at" in out and "from 16 fingers" in out
    assert "centroid: PASS" in out


def test_ratioed_pair_with_a_and_b_swapped_near_one_end_fails(built, tmp_path, capsys):
    gds, netlist = built["ratioed_nmos"]
    # d B B A B B becomes d A B B B B: one finger of MN1 moves two pitches left, one of MN2 two right
    places = list(range(22))
    places[1], places[3] = 3, 1
    bad = reorder(gds, tmp_path / "ratioed_nmos.gds", places, line=1)
    assert centroid.main([str(bad), str(netlist)]) == 1
    assert "centroid: FAIL" in capsys.readouterr().out
    distances = group_distances(bad, netlist)
    print(distances)
    # MN1's centre moves 2 pitches over its 4 fingers, MN2's 2 pitches over its 16 the other way
    expected = 2 * REFERENCE_PITCH_UM / 4 + 2 * REFERENCE_PITCH_UM / 16
    assert expected == pytest.approx(1.2375)
    assert distances["MN1 MN2"] == pytest.approx(expected, abs=0.001)
    assert distances["MN3 MN4"] == pytest.approx(0.0, abs=0.001)


def test_ratioed_cascodes_swapped_fail(built, tmp_path):
    gds, netlist = built["ratioed_nmos"]
    places = list(range(22))
    places[3], places[4] = 4, 3
    bad = reorder(gds, tmp_path / "ratioed_nmos.gds", places, line=0)
    assert centroid.main([str(bad), str(netlist)]) == 1
    distances = group_distances(bad, netlist)
    # One pitch for MN3 over 4 fingers and for MN4 over 16
    assert distances["MN3 MN4"] == pytest.approx(REFERENCE_PITCH_UM * (1 / 4 + 1 / 16), abs=0.001)
    assert distances["MN1 MN2"] == pytest.approx(0.0, abs=0.001)
