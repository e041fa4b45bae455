"""Threshold window, delay bound and direct sweep"""

import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from crosstrip import threshold
from crosstrip.sim import bench, spice

CASES = Path("tests/cases/threshold")
EXAMPLE = CASES / "paper_example.toml"
CASE_RUN = CASES / "run"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The written run laid out as a signoff run folder, each corner's delay bench output as its run.log."""
    folder = tmp_path_factory.mktemp("run")
    shutil.copy(CASE_RUN / "report.json", folder / "report.json")
    for printed in sorted((CASE_RUN / "spec" / "delay").glob("*/printed.txt")):
        target = folder / "spec" / "delay" / printed.parent.name
        target.mkdir(parents=True)
        shutil.copy(printed, target / "run.log")
    return folder


@pytest.fixture
def converter():
    return threshold.read_converter(EXAMPLE)


@pytest.fixture
def measured(run):
    return threshold.read_report(run / "report.json")


@pytest.fixture
def curves(run):
    delays = threshold.read_delays(run / "spec" / "delay")
    return {name: threshold.slowest(delays[name]) for name in threshold.COMPARATORS}


def plain(curve):
    return {overdrive: delay for overdrive, (delay, _) in curve.items()}


# Converter file

def test_example_converter_reads(converter):
    assert converter["step_up_mv"] == 21.34
    assert converter["k"][0] == 0.3 and converter["k"][-1] == 1.0 and len(converter["k"]) == 71


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("step_up_mv = 21.34\n", ""),
    lambda text: text.replace("cc_pf = 20.0", "cc_pf = \"20 pF\""),
    lambda text: text.replace("vt_mv = 20.0", "vt_mv = 0.0"),
    lambda text: text.replace("t_ea_ns = 200.0", "t_ea_ns = true"),
    lambda text: text.replace("k_to = 1.0", "k_to = 1.2"),
    lambda text: text.replace("k_step = 0.01", "k_step = 0.03"),
    lambda text: text.replace("k_from = 0.3", "k_form = 0.3"),
    lambda text: text.replace("ripple_mv = 1.0", "ripple_mv = [1.0"),
])
def test_missing_or_garbled_converter_fails(tmp_path, edit):
    path = tmp_path / "converter.toml"
    path.write_text(edit(EXAMPLE.read_text()))
    with pytest.raises(threshold.ThresholdError):
        threshold.read_converter(path)


def test_missing_converter_file_fails(tmp_path):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_converter(tmp_path / "none.toml")


# Signoff run

def test_report_gives_each_comparator_its_band_and_sigma(measured):
    assert measured["EN1"] == {"corners": 2, "trip_low": 7.0, "trip_high": 13.0, "sigma": 1.3}
    assert measured["EN2"] == {"corners": 2, "trip_low": 9.5, "trip_high": 10.2, "sigma": 0.9}


def edited_report(tmp_path, edit):
    report = json.loads((CASE_RUN / "report.json").read_text())
    edit(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def item(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == name)


@pytest.mark.parametrize("edit", [
    lambda report: report["checks"]["spec"]["items"].pop(0),
    lambda report: item(report, "trip_en2").update(text="10.2 mV (at least 7, at most 13) at tt_1v20_27c"),
    lambda report: item(report, "trip_en1").update(text="13 mV at ss; 2 values from 13 to 7"),
    lambda report: item(report, "offset_en1").update(text="1.3 mV (at most 2) at tt_1v20_27c"),
    lambda report: report["figures"].pop("spec.offset_en2"),
    lambda report: report["figures"].update({"spec.offset_en1": "1.3"}),
    lambda report: report.pop("checks"),
])
def test_missing_or_garbled_report_fails(tmp_path, edit):
    with pytest.raises(threshold.ThresholdError):
        threshold.read_report(edited_report(tmp_path, edit))


def test_unreadable_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{\"checks\": ")
    with pytest.raises(threshold.ThresholdError):
        threshold.read_report(path)
    with pytest.raises(threshold.ThresholdError):
        threshold.read_report(tmp_path / "none.json")


def test_delay_logs_missing_a_figure_fail(run, tmp_path):
    shutil.copytree(run / "spec" / "delay", tmp_path / "delay")
    log = tmp_path / "delay" / "tt_1v20_27c" / "run.log"
    log.write_text(log.read_text().replace("en2_od4_ns = 716.876", "en2_od4_ns = nan ns"))
    with pytest.raises(threshold.ThresholdError, match="en2_od4_ns"):
        threshold.read_delays(tmp_path / "delay")
    with pytest.raises(threshold.ThresholdError):
        threshold.read_delays(tmp_path / "empty")


@pytest.mark.parametrize("order", [0, 1])
def test_band_picks_the_lowest_and_highest_in_either_order(order):
    trips = [("a", 9.94), ("b", 10.40), ("c", 10.01)]
    if order:
        trips.reverse()
    assert threshold.band(dict(trips)) == ((9.94, "a"), (10.40, "b"))


def test_band_of_nothing_fails():
    with pytest.raises(threshold.ThresholdError):
        threshold.band({})


def test_delay_logs_span_the_report_range(run, measured):
    trips = threshold.read_trips(run / "spec" / "delay")
    assert trips["EN1"] == {"ss_1v32_m40c": 13.0, "tt_1v20_27c": 7.0}
    threshold.check_band(measured, trips)


@pytest.mark.parametrize("shift, holds", [(0.0019, True), (-0.0019, True), (0.0021, False), (-0.0021, False)])
def test_delay_logs_off_the_report_range_fail(run, measured, shift, holds):
    trips = threshold.read_trips(run / "spec" / "delay")
    trips["EN2"]["ss_1v32_m40c"] += shift
    if holds:
        threshold.check_band(measured, trips)
    else:
        with pytest.raises(threshold.ThresholdError, match="EN2"):
            threshold.check_band(measured, trips)


def test_delay_logs_missing_a_trip_point_fail(run, tmp_path):
    shutil.copytree(run / "spec" / "delay", tmp_path / "delay")
    log = tmp_path / "delay" / "ss_1v32_m40c" / "run.log"
    log.write_text(log.read_text().replace("en1_trip_mv = 13.0\n", ""))
    with pytest.raises(threshold.ThresholdError, match="en1_trip_mv"):
        threshold.read_trips(tmp_path / "delay")


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_takes_the_greater_delay_in_either_order(order):
    corners = [("a", {1.0: 900.0, 2.0: 500.0}), ("b", {1.0: 800.0, 2.0: 600.0})]
    if order:
        corners.reverse()
    worst = threshold.slowest(dict(corners))
    assert worst == {1.0: (900.0, "a"), 2.0: (600.0, "b")}


def test_slowest_of_the_written_run(curves):
    assert curves["EN1"][2.0] == (1436.26, "ss_1v32_m40c")
    assert curves["EN2"][20.0] == (350.0, "tt_1v20_27c")


# Delay curve

def test_delay_at_a_measured_overdrive_is_the_measurement(curves):
    curve = plain(curves["EN1"])
    assert threshold.delay_at(curve, 0.5) == pytest.approx(3841.11)
    assert threshold.delay_at(curve, 4.0) == pytest.approx(897.094)


@pytest.mark.parametrize("overdrive", [0.4999, 0.0, -1.0])
def test_overdrive_under_the_lowest_measured_is_unbounded(curves, overdrive):
    assert threshold.delay_at(plain(curves["EN1"]), overdrive) is None


def test_overdrive_over_the_highest_measured_takes_its_delay(curves):
    assert threshold.delay_at(plain(curves["EN1"]), 50.0) == pytest.approx(329.28)


def test_interpolation_against_a_hand_calculation(curves):
    # power law through 1 mV (2340.94 ns) and 2 mV (1436.26 ns), at 1.5 mV
    slope = math.log(1436.26 / 2340.94) / math.log(2.0)
    assert threshold.delay_at(plain(curves["EN1"]), 1.5) == pytest.approx(2340.94 * 1.5 ** slope)
    assert 1436.26 < 2340.94 * 1.5 ** slope < 2340.94


def test_a_curve_that_rises_with_overdrive_fails():
    with pytest.raises(threshold.ThresholdError):
        threshold.delay_at({1.0: 500.0, 2.0: 700.0}, 1.5)


def test_interpolation_against_delay_runs_between_the_bench_overdrives():
    """Delays the delay bench gave at 1.5, 3 and 7 mV against the script's curve through its own overdrives, from
    runs on the same extracted comparator at the slowest corner (tests/cases/threshold/delay_between.txt)."""
    printed = spice.values((CASES / "delay_between.txt").read_text())
    checked = 0
    for name, overdrive in (("od1p5", 1.5), ("od3", 3.0), ("od7", 7.0)):
        for prefix in ("en1", "en2"):
            curve = {value: printed[f"{prefix}{suffix}"] for suffix, value in threshold.OVERDRIVES.items()}
            simulated = printed[f"{prefix}_{name}_ns"]
            assert threshold.delay_at(curve, overdrive) == pytest.approx(simulated, rel=0.05)
            checked += 1
    assert checked == 6


# Window and delay bound

def test_window_at_k_0p6_against_a_hand_calculation(converter, measured, curves):
    rows = threshold.evaluate(0.6, converter, measured, curves)
    en1 = rows["EN1"]
    # k = 0.6: V_FB_SET = 0.6 * 1 mV, dV_FB_LOAD = 0.6 * 21.34 mV = 12.804 mV
    assert en1["v_fb_set"] == pytest.approx(0.6)
    assert en1["dv_fb_load"] == pytest.approx(12.804)
    # top edge 12.804 - 13 = -0.196 mV, bottom edge 7 - 0.6 = 6.4 mV, both over sigma 1.3 mV
    assert en1["top"] == pytest.approx(-0.196) and en1["top_sigmas"] == pytest.approx(-0.196 / 1.3)
    assert en1["bottom"] == pytest.approx(6.4) and en1["bottom_sigmas"] == pytest.approx(6.4 / 1.3)
    assert not en1["top_ok"] and en1["bottom_ok"] and en1["tap_inside"]
    # V_OD = 12.804 - (13 + 3 * 1.3) is below zero
    assert en1["overdrive"] == pytest.approx(-4.096) and en1["delay"] is None and not en1["safe"]
    # EN2: top edge 12.804 - 10.2 = 2.604 mV against 3 * 0.9 = 2.7 mV
    assert rows["EN2"]["top"] == pytest.approx(2.604) and not rows["EN2"]["top_ok"]


def test_a_swapped_divider_gives_another_window(converter, measured, curves):
    swapped = threshold.evaluate(0.4, converter, measured, curves)["EN1"]
    assert swapped["dv_fb_load"] == pytest.approx(8.536)
    assert swapped["bottom"] == pytest.approx(6.6)
    assert not swapped["tap_inside"]


def top_edge_k(measured, converter, name, offset):
    """The ratio that leaves the top edge offset mV past three sigma."""
    trip = measured[name]
    return (trip["trip_high"] + 3 * trip["sigma"] + offset) / converter["step_up_mv"]


@pytest.mark.parametrize("offset, holds", [(0.001, True), (-0.001, False)])
def test_top_edge_just_past_three_sigma(converter, measured, curves, offset, holds):
    k = top_edge_k(measured, converter, "EN1", offset)
    assert threshold.evaluate(k, converter, measured, curves)["EN1"]["top_ok"] == holds


@pytest.mark.parametrize("ripple, holds", [(1.0, True), (6.198, True), (6.202, False)])
def test_bottom_edge_just_past_three_sigma(converter, measured, curves, ripple, holds):
    # at k = 0.5 the bottom edge is 7 - 0.5 * ripple against 3 * 1.3 = 3.9 mV: ripple 6.2 mV leaves 3.9 mV
    converter = dict(converter, ripple_mv=ripple)
    row = threshold.evaluate(0.5, converter, measured, curves)["EN1"]
    assert row["bottom_ok"] == holds
    assert row["bottom"] == pytest.approx(7.0 - 0.5 * ripple)


@pytest.mark.parametrize("step, holds", [(1.0 + 2 * 3.9 + 0.002, True), (1.0 + 2 * 3.9 - 0.002, False)])
def test_window_width_just_past_three_sigma(converter, measured, curves, step, holds):
    # at k = 0.5 the window is 0.5 * (step - 1 mV) against 3 * 1.3 = 3.9 mV
    converter = dict(converter, step_up_mv=step)
    assert threshold.evaluate(0.5, converter, measured, curves)["EN1"]["width_ok"] == holds


def test_paper_step_at_k_0p5_fails_at_the_top_edge(converter, measured, curves):
    # 10.67 mV of step at VFB under a highest trip point of 13 mV (review R2)
    row = threshold.evaluate(0.5, converter, measured, curves)["EN1"]
    assert row["dv_fb_load"] == pytest.approx(10.67)
    assert row["width_ok"] and row["bottom_ok"] and not row["top_ok"]


def test_k_0p79_fails_the_delay_bound(converter, measured, curves):
    # V_OD = 0.79 * 21.34 - 16.9 = -0.0414 mV, no overdrive (review T3)
    row = threshold.evaluate(0.79, converter, measured, curves)["EN1"]
    assert row["overdrive"] == pytest.approx(0.79 * 21.34 - 16.9)
    assert row["delay"] is None and not row["delay_ok"]


@pytest.mark.parametrize("k, overdrive, delay", [
    (0.80, 0.80 * 21.34 - 16.9, None),
    (0.85, 0.85 * 21.34 - 16.9, 2340.94 * ((0.85 * 21.34 - 16.9) / 1.0) ** (math.log(1436.26 / 2340.94)
                                                                          / math.log(2.0))),
])
def test_delay_at_k_0p80_and_0p85_against_a_hand_calculation(converter, measured, curves, k, overdrive, delay):
    # 0.80: 0.172 mV, under the lowest measured 0.5 mV; 0.85: 1.239 mV, between 1 and 2 mV at ss_1v32_m40c
    row = threshold.evaluate(k, converter, measured, curves)["EN1"]
    assert row["overdrive"] == pytest.approx(overdrive)
    if delay is None:
        assert row["delay"] is None
    else:
        assert row["delay"] == pytest.approx(delay)
        assert not row["delay_ok"]


def test_allowed_time_against_a_hand_calculation(converter):
    # 20 pF * 20 mV / 1 uA = 400 ns, plus 200 ns and 100 ns
    assert threshold.allowed_ns(converter) == pytest.approx(700.0)


@pytest.mark.parametrize("margin, holds", [(0.5, True), (-0.5, False)])
def test_delay_bound_holds_only_when_the_detector_is_faster(converter, measured, curves, margin, holds):
    # k = 0.95 leaves V_OD = 3.373 mV; set the bound just over or just under the delay there
    delay = threshold.evaluate(0.95, converter, measured, curves)["EN1"]["delay"]
    converter = dict(converter, t_ea_ns=delay + margin - 400.0 - converter["t_rhbd_ns"])
    row = threshold.evaluate(0.95, converter, measured, curves)["EN1"]
    assert row["delay_ok"] == holds


def test_least_safe_k_and_its_neighbours(converter, measured, curves):
    converter = dict(converter, t_ea_ns=800.0)
    results = {k: threshold.evaluate(k, converter, measured, curves) for k in converter["k"]}
    least = threshold.least_safe(results)
    assert least is not None and 0.79 < least < 1.0
    below = round(least - 0.01, 9)
    assert not all(row["safe"] for row in results[below].values())
    assert all(row["safe"] for row in results[least].values())


def test_least_safe_picks_the_least_in_either_order():
    safe = {"EN1": {"safe": True}, "EN2": {"safe": True}}
    unsafe = {"EN1": {"safe": True}, "EN2": {"safe": False}}
    assert threshold.least_safe({0.9: safe, 0.8: safe, 0.7: unsafe}) == 0.8
    assert threshold.least_safe({0.7: unsafe, 0.8: safe, 0.9: safe}) == 0.8
    assert threshold.least_safe({0.7: unsafe}) is None


def test_a_tap_the_run_did_not_measure_fails(converter, measured):
    threshold.check_tap(converter, measured)
    with pytest.raises(threshold.ThresholdError):
        threshold.check_tap(dict(converter, tap_mv=20.0), measured)


def test_whole_script_on_the_written_run(run, capsys):
    assert threshold.main([str(EXAMPLE), "--run", str(run)]) == 0
    printed = capsys.readouterr().out
    assert "| 0.500 | EN1 |" in printed and "no k of the range is safe" in printed


def test_whole_script_refuses_a_garbled_converter(run, tmp_path):
    path = tmp_path / "converter.toml"
    path.write_text("ripple_mv = ")
    assert threshold.main([str(path), "--run", str(run)]) == 2


# Direct sweep

@pytest.mark.parametrize("error, holds", [(0.999, True), (-0.999, True), (1.001, False), (-1.001, False)])
def test_sweep_comparison_just_past_one_millivolt(error, holds):
    trips = {"EN1": 10.0, "EN2": 9.9}
    swept = {"EN1": 10.0 / 0.6 + error / 0.6, "EN2": 9.9 / 0.6}
    assert (threshold.compare_sweep(0.6, trips, swept) == []) == holds


@pytest.mark.parametrize("value", [None, "16.7", math.nan, True])
def test_sweep_comparison_refuses_a_missing_figure(value):
    failures = threshold.compare_sweep(0.6, {"EN1": 10.0, "EN2": 10.0}, {"EN1": 10.0 / 0.6, "EN2": value})
    assert len(failures) == 1 and failures[0].startswith("EN2")


def schematic_trips(folder):
    printed = bench.run(bench.TRIP_DECK, threshold.SWEEP_CORNER, folder)
    return {"EN1": printed["en1_mv"], "EN2": printed["en2_mv"]}


def test_sweep_on_the_schematic_agrees_and_a_swapped_divider_fails(tmp_path):
    trips = schematic_trips(tmp_path / "trip")
    swept = threshold.sweep(bench.SCHEMATIC, tmp_path / "sweep")
    print(f"test: trip points {trips} mV, VOUT changes {swept} mV")
    assert threshold.compare_sweep(0.6, trips, swept) == []

    # Apply the swapped divider of tests/faults to a copy of the deck
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(threshold.SWEEP_DECK, copy / "benches" / "divider.sp")
    subprocess.run(["patch", "-s", "-p1", "-i", str(Path("tests/faults/swapped_divider.patch").resolve())],
                   cwd=copy, check=True)
    swapped = threshold.sweep(bench.SCHEMATIC, tmp_path / "swapped", deck=copy / "benches" / "divider.sp")
    print(f"test: VOUT changes with the divider drawn the other way round {swapped} mV")
    failures = threshold.compare_sweep(0.6, trips, swapped)
    assert len(failures) == 2
