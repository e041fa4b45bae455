"""Supply ramp: the margin of BIAS_OK's release levels, and the levels against a second run and the hand model"""

import dataclasses
import math
import shutil
import tempfile
from pathlib import Path

import numpy as np
import pytest

from crosstrip import ramp
from crosstrip.analysis import kitfit, sizing, sizing_bias
from crosstrip.sim import spice
from crosstrip.cells import bias
from crosstrip.cells.comparator import stack

CASE = Path("tests/cases/ramp_run.txt")
TYPICAL = "tt_1v20_27c"
FAST = "ff_1v32_85c"


# The margin
def test_margin_at_one_point_against_a_hand_calculation():
    # ff_1v08_85c in the ramp bench's signoff sim run at the commit that added BIAS_OK: the falling level, 22.5 mV
    # over the lowest working VDD, is the least
    by_hand = min(1.0475 - 0.99, 1.0125 - 0.99, 1.08 - 1.0475, 1.08 - 1.0125)
    assert by_hand == pytest.approx(0.0225)
    assert ramp.margin(0.99, 1.0475, 1.0125) == pytest.approx(by_hand)


@pytest.mark.parametrize("vmin, rise, fall, sign", [
    (0.90, 1.0801, 1.00, -1), (0.90, 1.0799, 1.00, 1),     # rising level either side of 1.08 V
    (0.90, 1.00, 1.0801, -1), (0.90, 1.00, 1.0799, 1),     # falling level either side of 1.08 V
    (0.9501, 1.00, 0.95, -1), (0.9499, 1.00, 0.95, 1),     # falling level either side of the lowest VDD
    (1.0001, 1.00, 0.98, -1), (0.9799, 1.00, 0.98, 1),     # rising level under the lowest VDD, both ways
])
def test_a_level_just_past_each_bound_turns_the_margin_negative(vmin, rise, fall, sign):
    assert math.copysign(1, ramp.margin(vmin, rise, fall)) == sign


@pytest.mark.parametrize("rise, fall, least", [
    (1.05, 0.93, 0.03),     # the falling level over VDD min is least
    (1.07, 0.95, 0.01),     # the rising level under 1.08 V is least
])
def test_unequal_margins_pick_the_least_in_both_orders(rise, fall, least):
    assert ramp.margin(0.90, rise, fall) == pytest.approx(least)


def test_run_log_is_read_and_the_margin_printed(capsys):
    assert ramp.main([str(CASE)]) == 0
    assert capsys.readouterr().out.strip() == "ramp_margin_mv = 22.5"


def test_missing_run_log_fails(tmp_path, capsys):
    assert ramp.main([str(tmp_path / "run.log")]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("edit", [
    ("vmin_v = 0.99\n", ""),
    ("fall_v = 1.0125", "fall_v = 1.01x25"),
    ("rise_v = 1.0475\n", "rise_v = 1.0475\nrise_v = 1.0480\n"),
])
def test_garbled_run_log_fails(tmp_path, edit, capsys):
    text = CASE.read_text()
    assert edit[0] in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(edit[0], edit[1]))
    assert ramp.main([str(path)]) == 2
    assert "ramp:" in capsys.readouterr().err


def test_run_log_is_taken_from_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(CASE, tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main([]) == 0
    assert "ramp_margin_mv = 22.5" in capsys.readouterr().out


# The release levels in ngspice
def detector_deck(corner_name, source, control, options=""):
    """The detector's schematic at a corner, with VDD from the given source line."""
    corner = spice.corners()[corner_name]
    folder = Path(tempfile.mkdtemp(prefix=f"ramp_{corner_name}_"))
    for name in ("bias", "comparator", "logic", "detector"):
        (folder / f"{name}.spice").write_text(spice.schematic(f"netlists/{name}.spice"))
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    cap = corner["res"] if corner["res"] != "typ" else "typ"
    text = "\n".join([
        f"* detector at {corner_name}", spice.header(corner), f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        ".include bias.spice", ".include comparator.spice", ".include logic.spice", ".include detector.spice", source,
        "Vpd pd 0 0", "Vck ck 0 0", "Vref vref 0 0.6", "Vh vh 0 0.61", "Vl vl 0 0.59", "Vfb vfb 0 0.6",
        "XDET vdd 0 vfb vref vh vl pd ck en1 en2 en enb blank detector",
        *[f"C{net} {net} 0 50f" for net in ("en1", "en2", "en", "enb", "blank")],
        ".nodeset v(xdet.xbias.sb)=0", options,
        ".control", control, ".endc", ".end", ""])
    return spice.values(spice.run(text, folder)), folder


@pytest.fixture(scope="module")
def swept():
    """Both release levels at typical from DC sweeps of VDD up and down, as the ramp bench takes them."""
    print(f"sweeping VDD at {TYPICAL}", flush=True)
    control = "\n".join([
        "dc Vdd 0.6 1.32 0.001", "let okv = v(xdet.bias_ok) - v(vdd) / 2", "meas dc up when okv=0 rise=last",
        "set rise = $&up", "dc Vdd 1.32 0.6 -0.001", "let okv = v(xdet.bias_ok) - v(vdd) / 2",
        "meas dc down when okv=0 fall=1", 'echo "rise_v = $rise"', 'echo "fall_v = $&down"'])
    values, _ = detector_deck(TYPICAL, "Vdd vdd 0 1.2", control)
    return values["rise_v"], values["fall_v"]


def test_release_levels_against_a_slow_ramp_transient(swept):
    """VDD from 0.85 V to 1.05 V and back, 0.2 V a millisecond, against the DC sweeps, within 10 mV."""
    print(f"ramping VDD at {TYPICAL}", flush=True)
    control = "\n".join([
        "tran 0.5u 2m 0 0.5u", "let okv = v(xdet.bias_ok) - v(vdd) / 2",
        "meas tran up find v(vdd) when okv=0 rise=1", "meas tran down find v(vdd) when okv=0 fall=1",
        'echo "ramp_rise_v = $&up"', 'echo "ramp_fall_v = $&down"'])
    # 1 Tohm from every node to ground: without it the time step fell too small where BIAS_OK falls at 0.916 V,
    # with the trapezoidal rule and with Gear's method, once the logic had its six-NAND flip-flops. With the counter
    # behind its header it fell too small where BIAS_OK rises, 0.477 ms into the ramp, with rshunt and either rule
    # alone, with the trapezoidal rule and any one of trtol 1, reltol 1e-5, chgtol 1e-16, abstol 1e-13 or vntol 1e-7,
    # and with Gear's method, trtol 1 and reltol 1e-4; Gear's method with trtol 1 and chgtol 1e-16 ran through and
    # gave both release levels within 0.5 mV of the DC sweeps (ngspice runs of this deck at typical). With BLANK's
    # flag in the logic that stopped at NP where BIAS_OK falls, 1.64 ms in, also with rshunt at 1e11, and ran through
    # with gmin at 1e-13, as the wakeup bench takes it
    values, _ = detector_deck(TYPICAL, "Vdd vdd 0 PWL(0 0.85 1m 1.05 2m 0.85)", control,
                              ".option rshunt=1e12 method=gear trtol=1 chgtol=1e-16 gmin=1e-13")
    rise, fall = swept
    assert rise > fall
    assert values["ramp_rise_v"] == pytest.approx(rise, abs=0.010)
    assert values["ramp_fall_v"] == pytest.approx(fall, abs=0.010)


# The sizing script's predictions
@pytest.fixture(scope="module")
def kit():
    return kitfit.load("design/kit.toml")


@pytest.fixture(scope="module")
def sizes():
    return bias.load_sizes("design/bias.toml")


@pytest.fixture(scope="module")
def comparator():
    return sizing.load_design("design/comparator.toml")


def test_predicted_release_levels_against_ngspice_at_typical(swept, kit, sizes, comparator):
    """The hand levels lie 9.5 mV and 8.5 mV under the DC sweeps at typical; 15 mV catches a swapped level (24 mV
    apart), and the hysteresis within 1.5 times catches it off by a factor of two either way."""
    rise, fall = swept
    predicted_rise = sizing_bias.release(sizes, kit, TYPICAL, comparator)
    predicted_fall = sizing_bias.release(sizes, kit, TYPICAL, comparator, released=True)
    assert predicted_rise > predicted_fall
    assert predicted_rise == pytest.approx(rise, abs=0.015)
    assert predicted_fall == pytest.approx(fall, abs=0.015)
    assert 1 / 1.5 < (predicted_rise - predicted_fall) / (rise - fall) < 1.5


def test_half_current_threshold_against_a_second_simulation(kit, sizes):
    """MHP, MHC and MHN on the reference's PMOS diode and its NMOS diode and cascode, carrying a swept current, against
    the hand threshold at typical."""
    corner = spice.corners()[TYPICAL]
    folder = Path(tempfile.mkdtemp(prefix="half_"))
    size, unit, cascode, mirror = sizes["half"], sizes["pair"], sizes["cascode"], sizes["mirror"]
    devices = sizes["device"]
    segments = int(size["segments"])
    string = ["nh"] + [f"nh{index}" for index in range(1, segments)] + ["0"]

    def mos(name, drain, gate, source, bulk, kind, width, length, fingers):
        return f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width}u l={length}u ng={fingers}"

    # the detector's own devices as the generator writes them, its MOS lines made kit subcircuit instances
    nets = {"MHP": ("hz", "np", "vdd", "vdd"), "MHC": ("hz", "nc", "hy", "0"), "MHN": ("hy", "ng", "nh", "0")}
    sense = [device for name, (drain, gate, source, bulk) in nets.items()
             for device in stack(name, bias.SENSE[name][0], drain, gate, source, bulk, devices[name])]
    text = "\n".join([
        "* half-current detector", spice.header(corner), "Vdd vdd 0 1.2", "Iref np nc 1u",
        mos("P1", "np", "np", "vdd", "vdd", "pmos", mirror["width_um"], mirror["length_um"], 1),
        mos("N3", "nc", "nc", "ng", "0", "nmos", cascode["finger_width_um"] * cascode["fingers"],
            cascode["length_um"], cascode["fingers"]),
        mos("N1", "ng", "ng", "0", "0", "nmos", unit["finger_width_um"] * unit["fingers"], unit["length_um"],
            unit["fingers"]),
        *["X" + device.line() for device in sense],
        *[f"XRH{index} {string[index]} {string[index + 1]} 0 rppd w={size['width_um']}u l={size['length_um']}u"
          for index in range(segments)],
        ".control", "dc Iref 0.1u 3u 0.005u", "meas dc threshold when v(hz)=0.6 rise=1",
        'echo "threshold = $&threshold"', ".endc", ".end", ""])
    simulated = spice.values(spice.run(text, folder))["threshold"]
    predicted = sizing_bias.half_share(sizes, kit, TYPICAL) * sizing_bias.reference(sizes, kit, TYPICAL)
    assert predicted == pytest.approx(simulated, rel=0.15)


# Targets and flags
@pytest.mark.parametrize("change", [
    dict(half_fraction=1.0), dict(half_fraction=0.0), dict(half_width=0.25), dict(release_room_mv=0.0),
    dict(sense_hysteresis_mv=-1.0), dict(half_copy=0.0),
])
def test_bias_ok_target_past_a_limit_is_refused(change):
    with pytest.raises(ValueError):
        dataclasses.replace(sizing_bias.Targets(), **change).check()


def test_predictions_flag_a_release_at_or_over_the_lowest_supply(kit, sizes, comparator):
    """MRS narrow enough that the hand rising level at the fast corner passes 1.08 V, and one step wider."""
    edited = {**sizes, "device": {**sizes["device"]}}
    widths = [round(0.1 * step, 1) for step in range(3, 30)]
    levels = []
    for width in widths:
        edited["device"]["MRS"] = {**sizes["device"]["MRS"], "width_um": width}
        levels.append(sizing_bias.release(edited, kit, FAST, comparator))
    over = max(index for index, level in enumerate(levels) if level >= sizing_bias.LOWEST_SUPPLY)
    for index, flagged in ((over, True), (over + 1, False)):
        edited["device"]["MRS"] = {**sizes["device"]["MRS"], "width_um": widths[index]}
        misses = sizing_bias.predict(edited, kit, comparator, report=None)
        assert any("BIAS_OK releases" in miss for miss in misses) == flagged, widths[index]


def test_release_that_never_reaches_vref_is_refused(kit, sizes, comparator):
    """An MDC copy of forty 0.45/10 um devices in series and a 0.01 um MRS leave FR under VREF up to 1.6 V, so no
    level exists (with the MDC copy alone it reaches VREF at 1.50 V)."""
    device = sizes["device"]
    edited = {**sizes, "device": {**device, "MRD": {**device["MRD"], "series": 40},
                                  "MRS": {**device["MRS"], "width_um": 0.01}}}
    with pytest.raises(ValueError, match="does not cross VREF"):
        sizing_bias.release(edited, kit, TYPICAL, comparator)


def test_release_levels_fall_as_the_source_widens(kit, sizes, comparator):
    """A wider MRS lifts FR, so both levels fall; the prediction must follow that sense."""
    edited = {**sizes, "device": {**sizes["device"]}}
    levels = []
    for width in (2.0, 4.0):
        edited["device"]["MRS"] = {**sizes["device"]["MRS"], "width_um": width}
        levels.append(sizing_bias.release(edited, kit, TYPICAL, comparator))
    assert levels[1] < levels[0]
    assert np.isfinite(levels).all()
