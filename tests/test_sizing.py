"""Comparator sizing script, held against ngspice"""

import dataclasses
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from crosstrip.analysis import kitfit, sizing
from crosstrip.sim import bench, spice

KIT = "design/kit.toml"
SIZES = "design/comparator.toml"
NETLIST = "netlists/comparator.spice"


@pytest.fixture(scope="module")
def kit():
    return kitfit.load(KIT)


@pytest.fixture(scope="module")
def design():
    return sizing.load_design(SIZES)


def run(corner_name, control, vfb=0.6, mismatch=False, seed=None):
    """Two comparators as the benches wire them, with a control block of the test's own."""
    corner = spice.corners()[corner_name]
    folder = Path(tempfile.mkdtemp(prefix=f"sizing_{corner_name}_"))
    (folder / "comparator.spice").write_text(spice.schematic(NETLIST))
    options = f".option seed={seed}\n" if seed is not None else ""
    deck = bench.setup(corner, vfb=vfb, mismatch=mismatch) + options + ".control\n" + control + "\n.endc\n.end\n"
    return spice.values(spice.run(deck, folder))


# Targets just past each limit
@pytest.mark.parametrize("change", [
    dict(folding_ratio=1.49), dict(input_area_um2=49.9), dict(total_offset_mv=2.01), dict(trip_error_mv=3.0),
    dict(settle_us=1.01), dict(delay_ns=1000.1), dict(supply_most_ua=20.1), dict(margin_v=0.0),
    dict(tail_ua=-1.0),
])
def test_target_past_a_limit_is_refused(change):
    with pytest.raises(ValueError):
        dataclasses.replace(sizing.Targets(), **change).check()


def test_plan_targets_are_accepted():
    sizing.Targets().check()


def test_missing_kit_file_fails(tmp_path, capsys):
    assert sizing.main(["--kit", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


def test_garbled_kit_file_fails(tmp_path, capsys):
    assert sizing.main(["--kit", "tests/cases/kit_garbled.toml", "--out", str(tmp_path / "out.toml")]) == 1
    assert "sizing:" in capsys.readouterr().err


def test_sizes_file_is_what_the_script_writes(kit):
    written = sizing.render(sizing.choose(kit, report=None))
    assert written == Path(SIZES).read_text()


@pytest.mark.parametrize("values, expected", [
    ({"MA": 0.02, "MM": 0.08}, "MA"), ({"MA": 0.08, "MM": 0.02}, "MM")])
def test_least_margin_in_both_orders(values, expected):
    assert sizing.least(values) == (expected, min(values.values()))


def test_missed_target_is_flagged(kit, design):
    misses = sizing.predict(design, kit, dataclasses.replace(sizing.Targets(), total_offset_mv=0.5), report=None)
    assert any("offset sigma" in miss for miss in misses)


# Predictions held against ngspice
@pytest.mark.parametrize("vfb", [0.61, 0.3, 0.9])
def test_branch_currents_within_ten_percent(kit, design, vfb):
    predicted = sizing.branch_currents(design, kit, sizing.TYPICAL, vfb)
    probes = [f"@n.xa.xsources.{name}.nsg13_lv_pmos[ids]" for name in ("xmca", "xmcb")]
    measured = run(sizing.TYPICAL, "op\n" + "\n".join(f"print {probe}" for probe in probes), vfb=vfb)
    for guess, probe in zip(predicted, probes):
        value = abs(measured[probe])
        print(f"VFB {vfb} V, {probe}: predicted {guess * 1e6:.3f} uA, ngspice {value * 1e6:.3f} uA")
        assert guess == pytest.approx(value, rel=0.10)


def test_input_gm(kit, design):
    point = sizing.operating_point(design, kit, sizing.TYPICAL)
    predicted = sizing.Model(kit, sizing.TYPICAL).gm(design["M1"], point["tail"] / 2)
    probe = "@n.xa.xquad.xm1.nsg13_lv_nmos[gm]"
    measured = run(sizing.TYPICAL, f"op\nprint {probe}", vfb=0.61)[probe]
    print(f"input gm: predicted {predicted * 1e6:.2f} uS, ngspice {measured * 1e6:.2f} uS")
    assert predicted == pytest.approx(measured, rel=0.25)


@pytest.mark.parametrize("corner", [sizing.TYPICAL, sizing.FAST])
def test_supply_current(kit, design, corner):
    predicted = sizing.operating_point(design, kit, corner)["supply"]
    measured = -run(corner, "op\nprint i(Vdda)")["i(vdda)"]
    print(f"supply at {corner}: predicted {predicted * 1e6:.2f} uA, ngspice {measured * 1e6:.2f} uA")
    assert predicted == pytest.approx(measured, rel=0.15)


def test_offset_sigma(kit, design):
    predicted = sizing.offset(design, kit)["total"]
    control = ("dc Vfb 0.59 0.63 0.0001\nmeas dc trip1 when v(en1)=v(half) cross=1\n"
               "let en1 = (trip1 - 0.6) * 1000\necho \"en1 = $&en1\"")
    with ThreadPoolExecutor(2) as pool:
        trips = list(pool.map(lambda seed: run(sizing.TYPICAL, control, mismatch=True, seed=seed)["en1"],
                              range(1, 41)))
    measured = float(np.std(trips, ddof=1))
    print(f"offset sigma: predicted {predicted:.3f} mV, 40 ngspice samples {measured:.3f} mV")
    assert predicted == pytest.approx(measured, rel=0.35)


def test_bias_line_slewing(kit, design):
    line = sizing.bias_lines(design, kit, sizing.SLOW)["folding source gate (VB)"]
    corner = spice.corners()[sizing.SLOW]
    final = run(sizing.SLOW, "op\nprint v(xa.vb)")["v(xa.vb)"]
    target = final + 0.1 * (corner["vdd"] - final)
    settled = final + 0.05 * (corner["vdd"] - final)
    control = ("tran 2n 4u\n"
               f"meas tran slewed when v(xa.vb)={target:.6f} fall=1\n"
               f"meas tran settled when v(xa.vb)={settled:.6f} fall=1\n")
    measured = run_release(sizing.SLOW, control)
    print(f"VB line at {sizing.SLOW} from PD release: predicted slewing {line['slew'] * 1e6:.3f} us and slewing with "
          f"three time constants {(line['slew'] + 3 * line['tau']) * 1e6:.3f} us; ngspice moves 90 % of the swing in "
          f"{(measured['slewed'] - 10e-9) * 1e6:.3f} us and 95 % in {(measured['settled'] - 10e-9) * 1e6:.3f} us")
    # The saturated gate capacitance over the whole swing overstates the charge below threshold
    ratio = line["slew"] / (measured["slewed"] - 10e-9)
    assert 0.55 < ratio < 1.8


def run_release(corner_name, control):
    """PD released at 10 ns from power-down, with VFB at VREF."""
    corner = spice.corners()[corner_name]
    folder = Path(tempfile.mkdtemp(prefix="sizing_release_"))
    (folder / "comparator.spice").write_text(spice.schematic(NETLIST))
    deck = bench.setup(corner, pd=corner["vdd"]).replace(
        f"Vpd pd 0 {corner['vdd']:g}", f"Vpd pd 0 PWL(0 {corner['vdd']:g} 10n {corner['vdd']:g} 11n 0)")
    deck += ".control\n" + control + "\n.endc\n.end\n"
    return spice.values(spice.run(deck, folder))


def test_delay(kit, design, slow_delay):
    predicted = sizing.delay(design, kit, sizing.SLOW)["total"]
    measured = slow_delay["en1_ns"] * 1e-9
    print(f"delay at 10 mV overdrive at {sizing.SLOW}: predicted {predicted * 1e9:.0f} ns, "
          f"delay bench {measured * 1e9:.0f} ns")
    assert predicted == pytest.approx(measured, rel=0.5)
