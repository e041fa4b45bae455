"""Latch-up tie reach check"""

import math
from pathlib import Path

import pytest

from crosstrip import build
from crosstrip.checks import latchup

BOXES = "latchup_boxes"
GARBLED = Path(__file__).parent / "cases" / "garbled.gds"


@pytest.fixture
def boxes(load_case):
    return load_case(BOXES)


def figures(gds):
    _, reports = latchup.inspect(gds)
    return {each.rule: each for each in reports}


@pytest.fixture(scope="module")
def bias_gds(tmp_path_factory):
    print("building bias", flush=True)
    gds, _ = build.build("bias", tmp_path_factory.mktemp("latchup"))
    return gds


def test_bias_pair_lies_within_reach_of_the_cross_tie(bias_gds, capsys):
    # Hand figure: the top of the pair's lower line at y = 30.97 um over the cross tie's top edge at 19.94 um
    assert latchup.main([str(bias_gds)]) == 0
    assert "latchup: PASS" in capsys.readouterr().out
    reach = figures(bias_gds)["LU.b"]
    assert reach.farthest_um == pytest.approx(30.97 - 19.94, abs=0.02)


@pytest.mark.parametrize("edge, passed", [(19.9, True), (20.1, False)])
def test_n_plus_just_inside_and_just_past_the_reach(boxes, tmp_path, edge, passed):
    gds = boxes.draw(tmp_path / "n.gds", boxes.substrate_tie(0, 0, 1, 1) + boxes.n_plus(edge, 0, edge + 1, 1))
    reach = figures(gds)["LU.b"]
    assert reach.passed is passed
    assert reach.farthest_um == pytest.approx(edge, abs=0.02)
    assert latchup.main([str(gds)]) == (0 if passed else 1)


@pytest.mark.parametrize("edge, passed", [(19.9, True), (20.1, False)])
def test_p_plus_in_nwell_just_inside_and_just_past_the_reach(boxes, tmp_path, edge, passed):
    shapes = boxes.nwell(-1, -1, edge + 3, 2) + boxes.nwell_tie(0, 0, 1, 1) + boxes.p_plus(edge, 0, edge + 1, 1)
    gds = boxes.draw(tmp_path / "p.gds", shapes)
    found = figures(gds)
    assert set(found) == {"LU.a"}
    assert found["LU.a"].passed is passed
    assert found["LU.a"].farthest_um == pytest.approx(edge, abs=0.02)


def test_long_activ_touching_the_reach_at_one_end_fails(boxes, tmp_path, capsys):
    # The kit's deck passes a piece that only touches the sized tie; every part must lie within reach here
    gds = boxes.draw(tmp_path / "long.gds", boxes.substrate_tie(0, 0, 1, 1) + boxes.n_plus(5, 0, 40, 1))
    assert latchup.main([str(gds)]) == 1
    out = capsys.readouterr().out
    assert "LU.b: 1 pieces of N+ Activ outside NWell, 1 substrate ties; farthest part 39.00 um" in out
    assert "LU.b: 1 places beyond 20 um of a substrate tie: (30.500, 0.500): FAIL" in out


def test_diagonal_distance_against_hand_figure(boxes, tmp_path):
    # Hand figure: corner (1, 1) of the tie to the far corner (12, 12) of the Activ, 11 times root 2
    gds = boxes.draw(tmp_path / "diagonal.gds", boxes.substrate_tie(0, 0, 1, 1) + boxes.n_plus(11, 11, 12, 12))
    reach = figures(gds)["LU.b"]
    assert reach.farthest_um == pytest.approx(11 * math.sqrt(2), abs=0.02)
    assert reach.at == pytest.approx((12.0, 12.0), abs=0.05)


@pytest.mark.parametrize("near_first", [True, False])
def test_nearer_of_two_ties_counts_in_either_order(boxes, tmp_path, near_first):
    # Activ from x = 30 to 31; its left edge is 19 um from the tie at 49 and 29 um from the tie at 0
    near, far = boxes.substrate_tie(49, 0, 50, 1), boxes.substrate_tie(0, 0, 1, 1)
    ties = near + far if near_first else far + near
    gds = boxes.draw(tmp_path / "ties.gds", ties + boxes.n_plus(30, 0, 31, 1))
    reach = figures(gds)["LU.b"]
    assert reach.passed
    assert reach.farthest_um == pytest.approx(19.0, abs=0.02)


@pytest.mark.parametrize("order", [(10, 25), (25, 10)])
def test_farther_of_two_parts_is_reported_in_either_order(boxes, tmp_path, order):
    parts = [shape for edge in order for shape in boxes.n_plus(edge - 1, 0, edge, 1)]
    gds = boxes.draw(tmp_path / "parts.gds", boxes.substrate_tie(-1, 0, 0, 1) + parts)
    reach = figures(gds)["LU.b"]
    assert reach.farthest_um == pytest.approx(25.0, abs=0.02)
    assert reach.far == [pytest.approx((24.5, 0.5), abs=0.01)]


@pytest.mark.parametrize("order", [(10, 15), (15, 10)])
def test_farthest_of_two_passing_parts(boxes, tmp_path, order):
    parts = [shape for edge in order for shape in boxes.n_plus(edge - 1, 0, edge, 1)]
    gds = boxes.draw(tmp_path / "parts.gds", boxes.substrate_tie(-1, 0, 0, 1) + parts)
    reach = figures(gds)["LU.b"]
    assert reach.passed
    assert reach.farthest_um == pytest.approx(15.0, abs=0.02)


def test_tie_without_a_contact_does_not_count(boxes, tmp_path, capsys):
    gds = boxes.draw(tmp_path / "open.gds", boxes.p_plus(0, 0, 1, 1) + boxes.n_plus(3, 0, 4, 1))
    assert latchup.main([str(gds)]) == 1
    assert "no substrate tie at all: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("files, code", [(("pass", "fail"), 1), (("fail", "pass"), 1), (("pass", "missing"), 2),
                                         (("missing", "fail"), 2), (("pass", "pass"), 0)])
def test_worst_file_sets_the_exit_code_in_either_order(boxes, tmp_path, files, code):
    drawn = {"pass": boxes.draw(tmp_path / "pass.gds", boxes.substrate_tie(0, 0, 1, 1) + boxes.n_plus(3, 0, 4, 1)),
             "fail": boxes.draw(tmp_path / "fail.gds", boxes.substrate_tie(0, 0, 1, 1) + boxes.n_plus(30, 0, 31, 1)),
             "missing": tmp_path / "missing.gds"}
    assert latchup.main([str(drawn[name]) for name in files]) == code


def test_unreadable_inputs_fail(boxes, tmp_path, capsys):
    empty = boxes.draw(tmp_path / "empty.gds", boxes.nwell(0, 0, 5, 5))
    some = boxes.draw(tmp_path / "some.gds", boxes.substrate_tie(0, 0, 1, 1) + boxes.n_plus(3, 0, 4, 1))
    assert latchup.main([str(tmp_path / "nothing.gds")]) == 2
    assert latchup.main([str(GARBLED)]) == 2
    assert latchup.main([str(empty)]) == 2
    assert latchup.main([str(some), "--cell", "nocell"]) == 2
    out = capsys.readouterr().out
    assert out.count("latchup: ERROR") == 4
    assert "holds no N+ Activ outside NWell and no P+ Activ in NWell" in out


@pytest.mark.parametrize("hole, passed", [(39.8, True), (40.2, False)])
def test_ring_tie_reaches_inward_from_its_inner_edge(boxes, tmp_path, hole, passed):
    # Hand figure: the centre of a square hole lies half its side from every inner edge
    ring = (boxes.substrate_tie(-1, -1, hole + 1, 0) + boxes.p_plus(-1, hole, hole + 1, hole + 1)
            + boxes.p_plus(-1, 0, 0, hole) + boxes.p_plus(hole, 0, hole + 1, hole))
    middle = hole / 2
    gds = boxes.draw(tmp_path / "ring.gds", ring + boxes.n_plus(middle - 0.5, middle - 0.5, middle + 0.5, middle + 0.5))
    reach = figures(gds)["LU.b"]
    assert reach.ties == 1
    assert reach.passed is passed
    assert reach.farthest_um == pytest.approx(middle, abs=0.02)
