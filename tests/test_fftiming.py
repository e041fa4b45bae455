"""Flip-flop timing of the drawn logic against a second simulation of its schematic (review U3)"""

import math

import pytest

from crosstrip.sim import fftiming

GOOD = {"ff_clk_q_ns": 0.5, "ff_clear_q_ns": 0.4, "ff_ck_high_min_ns": 0.45}


def test_equal_figures_pass():
    assert fftiming.compare(GOOD, dict(GOOD)) == []


@pytest.mark.parametrize("name", fftiming.FIGURES)
@pytest.mark.parametrize("side", ["drawn", "schematic"])
def test_a_doubled_figure_fails_on_either_side(name, side):
    doubled = dict(GOOD, **{name: GOOD[name] * 2})
    drawn, schematic = (doubled, GOOD) if side == "drawn" else (GOOD, doubled)
    failures = fftiming.compare(drawn, schematic)
    assert len(failures) == 1 and failures[0].startswith(name)


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_the_limit_is_one_and_a_half_either_way(ratio, passes):
    drawn = dict(GOOD, ff_clk_q_ns=GOOD["ff_clk_q_ns"] * ratio)
    assert (fftiming.compare(drawn, GOOD) == []) == passes


@pytest.mark.parametrize("value", [None, "0.5", math.nan, math.inf, 0.0, -0.5, True])
def test_a_missing_or_garbled_figure_fails(value):
    drawn = dict(GOOD)
    if value is None:
        del drawn["ff_clear_q_ns"]
    else:
        drawn["ff_clear_q_ns"] = value
    failures = fftiming.compare(drawn, GOOD)
    assert len(failures) == 1 and "ff_clear_q_ns" in failures[0]
    assert fftiming.compare(GOOD, drawn) != []


def test_the_bench_prints_every_kind():
    text = fftiming.DECK.read_text()
    for name in fftiming.FIGURES:
        assert f'echo "{name} = ' in text


EXTRACTED = """* logic, extracted by Magic
.subckt logic VDD VSS A Y
X0 Y__label3xt0 A__label2xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Rw1 A A__label2xt1 12.5
Cw1 A__label2xt1 VSS 2e-15
Cw2 A Y__label3xt0 1e-15
C3 Y VSS 4e-15
.ends logic
"""

SCHEMATIC = """* logic
.subckt logic VDD VSS A Y
MN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends logic
"""


def test_each_net_takes_every_capacitor_on_its_pieces():
    loads = fftiming.net_capacitance(EXTRACTED)
    assert loads["a"] == pytest.approx(3e-15)
    assert loads["y"] == pytest.approx(5e-15)
    assert loads["vss"] == pytest.approx(6e-15)


def test_the_loaded_schematic_puts_each_load_on_its_net():
    text = fftiming.loaded_schematic(SCHEMATIC, EXTRACTED)
    lines = text.splitlines()
    assert lines[-1] == ".ends logic"
    assert "CLOAD_a a VSS 3e-15" in lines and "CLOAD_y y VSS 5e-15" in lines
    assert not any(line.startswith("CLOAD_vss") for line in lines)


@pytest.mark.parametrize("text", ["* nothing\n", "Cw1 A\n", "Cw1 A VSS lots\n"])
def test_a_garbled_or_empty_extraction_fails(text):
    with pytest.raises(fftiming.spice.SpiceError):
        fftiming.net_capacitance(text)


def test_a_schematic_without_its_end_fails():
    with pytest.raises(fftiming.spice.SpiceError, match="no .ends"):
        fftiming.loaded_schematic(SCHEMATIC.replace(".ends logic\n", ""), EXTRACTED)


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(fftiming.spice.SpiceError, match="cannot read"):
        fftiming.drawn_figures(tmp_path / "run.log")
    assert fftiming.main(["--drawn-log", str(tmp_path / "run.log"), "--out", str(tmp_path / "out")]) == 2


def test_a_log_without_a_figure_fails_the_comparison(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ff_clk_q_ns = 3.0\nff_clear_q_ns = 4.5\n")
    drawn = fftiming.drawn_figures(log)
    failures = fftiming.compare(drawn, GOOD)
    assert any(failure.startswith("ff_ck_high_min_ns") for failure in failures)
