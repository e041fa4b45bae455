"""Bias generator: its schematic, the detector's, and the sizing script's predictions held against ngspice"""

import ast
import dataclasses
import math
import re
import tempfile
from pathlib import Path

import numpy as np
import pytest

from crosstrip.analysis import kitfit, sizing, sizing_bias
from crosstrip.sim import spice
from crosstrip.cells import bias, detector

KIT = "design/kit.toml"
SIZES = "design/bias.toml"
NETLIST = "netlists/bias.spice"
TYPICAL = "tt_1v20_27c"
SLOW = "ss_1v08_m40c"
FAST = "ff_1v32_85c"


@pytest.fixture(scope="module")
def kit():
    return kitfit.load(KIT)


@pytest.fixture(scope="module")
def sizes():
    return bias.load_sizes(SIZES)


@pytest.fixture(scope="module")
def comparator():
    return sizing.load_design("design/comparator.toml")


def deck(corner_name, control, pd="DC 0"):
    """The bias generator with a diode-connected NMOS of the comparator's reference size on each output."""
    corner = spice.corners()[corner_name]
    folder = Path(tempfile.mkdtemp(prefix=f"bias_{corner_name}_"))
    (folder / "bias.spice").write_text(spice.schematic(NETLIST))
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    cap = "wcs" if corner["res"] == "wcs" else "bcs" if corner["res"] == "bcs" else "typ"
    text = "\n".join([
        f"* bias generator at {corner_name}", spice.header(corner), f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        ".include bias.spice",
        f"Vdd vdd 0 {corner['vdd']:g}", "Vpd pd 0 " + pd.replace("VDD", f"{corner['vdd']:g}"),
        "Vref vref 0 0.6", "XBIAS vdd 0 pd vref iba ibb bias_ok bias", "Vma iba ia 0", "Vmb ibb ib 0",
        "XLA ia ia 0 0 sg13_lv_nmos w=1u l=10u ng=2", "XLB ib ib 0 0 sg13_lv_nmos w=1u l=10u ng=2",
        ".control", control, ".endc", ".end", ""])
    return spice.run(text, folder), folder


def test_iref_at_typical_against_the_plan_formula_written_out(kit, sizes):
    """n UT ln K / R at typical, written out here term by term from the kit file's figures, against the script's
    formula and ngspice."""
    n = kit["nmos"][TYPICAL]["l1"]["n"]                      # the pair's length, 1 um
    ut = 8.617333262e-5 * (27 + 273.15)                       # 25.87 mV
    bench = kit["rppd"][TYPICAL]
    ohm = bench["body_sheet_ohm"] * 146.8 / 1.0 + 2 * bench["head_ohm"]   # one segment of 146.8 squares
    ohm += kit["nmos"][TYPICAL]["l0p13"]["ron_kohm_um"] * 1e3 / 0.3   # MSP, 0.3/0.13 um, under R
    by_hand = n * ut * math.log(4) / ohm
    assert sizes["resistor"]["segments"] == 1 and sizes["resistor"]["length_um"] == 146.8
    assert sizes["pair"]["length_um"] == 1.0
    assert sizes["device"]["MSP"]["width_um"] == 0.3
    assert by_hand == pytest.approx(0.983e-6, rel=0.01)
    assert sizing_bias.formula(sizes, kit, TYPICAL) == pytest.approx(by_hand, rel=1e-6)
    output, _ = deck(TYPICAL, "op\nlet iref = i(Vma) * 1e6\necho \"iref = $&iref\"")
    simulated = spice.values(output)["iref"] * 1e-6
    assert simulated == pytest.approx(by_hand, rel=0.10)


def test_iref_prediction_against_ngspice_at_typical(kit, sizes):
    """The sizing script's IREF into IB, the resistor's segments and heads counted, within 3 % of ngspice."""
    output, _ = deck(TYPICAL, "op\nlet iref = i(Vma) * 1e6\necho \"iref = $&iref\"")
    simulated = spice.values(output)["iref"] * 1e-6
    predicted = sizing_bias.output(sizes, kit, TYPICAL)
    print(f"IREF at {TYPICAL}: {predicted * 1e6:.4f} uA predicted, {simulated * 1e6:.4f} uA in ngspice")
    assert predicted == pytest.approx(simulated, rel=0.03)


def test_iref_prediction_against_ngspice_at_the_slow_corner(kit, sizes):
    output, _ = deck(SLOW, "op\nlet iref = i(Vma) * 1e6\necho \"iref = $&iref\"")
    simulated = spice.values(output)["iref"] * 1e-6
    assert sizing_bias.output(sizes, kit, SLOW) == pytest.approx(simulated, rel=0.10)


def test_startup_current_against_ngspice(kit, sizes):
    """The current of the start-up's PMOS stack once the reference runs, at the fast corner where it is largest."""
    output, _ = deck(FAST, "op\nlet start = @n.xbias.xms11.nsg13_lv_pmos[ids] * 1e9\necho \"start = $&start\"")
    simulated = abs(spice.values(output)["start"]) * 1e-9
    predicted = sizing_bias.startup_current(sizes, kit, FAST)
    assert 0.5 < predicted / simulated < 2.0
    assert simulated < 0.2e-6


def test_power_down_current_against_ngspice(kit, sizes):
    output, _ = deck(FAST, "op\nlet ipd = -i(Vdd) * 1e9\necho \"ipd = $&ipd\"", pd="DC VDD")
    simulated = spice.values(output)["ipd"] * 1e-9
    predicted = sizing_bias.power_down(sizes, kit, FAST)
    assert 0.5 < predicted / simulated < 2.0
    assert simulated < 20e-9


def settle_times(folder):
    """Time after PD release until each reference line stays within 10 % of its swing from its power-down rail."""
    data = np.loadtxt(folder / "lines.txt")
    time, found = data[:, 0], {}
    for name, column in (("NG", 1), ("NP", 3)):
        wave = data[:, column]
        start, final = wave[0], wave[-1]
        outside = np.abs(wave - final) > 0.1 * abs(final - start)
        found[name] = time[outside].max() - 100e-9
    return found


def test_line_settling_against_ngspice(kit, sizes):
    _, folder = deck(SLOW, "tran 1n 4u 0 1n\nwrdata lines.txt v(xbias.ng) v(xbias.np)",
                     pd="DC 0 PWL(0 VDD 100n VDD 101n 0)")
    simulated = settle_times(folder)
    predicted = sizing_bias.lines(sizes, kit, SLOW)
    for name in ("NG", "NP"):
        assert 0.5 < predicted[name]["settle"] / simulated[name] < 2.0, (name, predicted[name]["settle"],
                                                                          simulated[name])


# Targets just past each limit
@pytest.mark.parametrize("change", [
    dict(ratio=5), dict(pair_ic=1.01), dict(startup_ua=0.201), dict(decap_pf=0.499), dict(power_down_na=20.1),
    dict(settle_us=0.501), dict(iref_ua=0.0), dict(switch_vds_v=-0.01), dict(line_tau_us=0.1668),
])
def test_target_past_a_limit_is_refused(change):
    with pytest.raises(ValueError):
        dataclasses.replace(sizing_bias.Targets(), **change).check()


def test_plan_targets_are_accepted():
    sizing_bias.Targets().check()


def test_predictions_flag_a_start_up_over_its_target(kit, sizes, comparator):
    tight = dataclasses.replace(sizing_bias.Targets(), startup_ua=0.05)
    misses = sizing_bias.predict(sizes, kit, comparator, tight, report=None)
    assert any("start-up current" in miss and FAST in miss for miss in misses)


def test_predictions_flag_a_power_down_budget_just_under_the_prediction(kit, sizes, comparator):
    leak = sizing_bias.power_down(sizes, kit, FAST) * 1e9
    under = dataclasses.replace(sizing_bias.Targets(), power_down_na=leak * 0.99)
    over = dataclasses.replace(sizing_bias.Targets(), power_down_na=leak * 1.01)
    assert any("power-down" in miss for miss in sizing_bias.predict(sizes, kit, comparator, under, report=None))
    assert not any("power-down" in miss for miss in sizing_bias.predict(sizes, kit, comparator, over, report=None))


def test_predictions_flag_a_line_settling_just_over_its_budget(kit, sizes, comparator):
    slowest = max(line["settle"] for line in sizing_bias.lines(sizes, kit, SLOW).values()) * 1e6
    under = dataclasses.replace(sizing_bias.Targets(), settle_us=slowest * 0.99)
    over = dataclasses.replace(sizing_bias.Targets(), settle_us=slowest * 1.01)
    assert any("settles" in miss for miss in sizing_bias.predict(sizes, kit, comparator, under, report=None))
    assert not any("settles" in miss for miss in sizing_bias.predict(sizes, kit, comparator, over, report=None))


def test_sizes_file_is_what_the_script_writes(kit, comparator):
    text = sizing_bias.render(sizing_bias.choose(kit, comparator, report=None), sizing.GENERATOR)
    assert text == Path(SIZES).read_text()


# The sizes file and the schematics
def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such sizes file"):
        bias.load_sizes(tmp_path / "absent.toml")
    assert bias.main(["--sizes", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out.spice")]) == 1


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "bias.toml"
    path.write_text("[pair\nlength_um = 1\n")
    with pytest.raises(ValueError, match="cannot read"):
        bias.load_sizes(path)


@pytest.mark.parametrize("edit", [
    ("[decap]\nunits = 4", "[decap]\nunits = 0"),
    ("ratio = 4", "ratio = 4.5"),
    ("[device.MSP]\nwidth_um = 0.3", "[device.MSP]\nwidth_um = -0.3"),
    ("[resistor]\n", "[resistance]\n"),
])
def test_sizes_file_with_a_bad_entry_fails(tmp_path, edit):
    text = Path(SIZES).read_text()
    assert edit[0] in text
    path = tmp_path / "bias.toml"
    path.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(ValueError):
        bias.load_sizes(path)


def test_schematic_is_the_committed_netlist(sizes):
    assert bias.netlist(sizes) == Path(NETLIST).read_text()


def test_pair_and_cascodes_in_the_plan_ratio(sizes):
    devices = {device.name: device for device in bias.core_devices(sizes)}
    assert devices["MN2"].fingers == 4 * devices["MN1"].fingers
    assert devices["MN4"].fingers == 4 * devices["MN3"].fingers
    assert devices["MN2"].width == pytest.approx(4 * devices["MN1"].width)
    assert devices["MN1"].width / devices["MN1"].fingers <= 10.0


def test_drawn_reference_is_the_schematics(sizes):
    schematic = {device.name: device for device in bias.core_devices(sizes)}
    _, drawn = bias.reference_pair(None, "ratioed_nmos", sizes)
    for device in drawn.devices:
        print(f"{device.name}: drawn {device.line()}")
        assert device == schematic[device.name]
    assert [device.name for device in drawn.devices] == ["MN1", "MN2", "MN3", "MN4"]


def test_power_down_switches_are_minimum_length(sizes):
    for name in ("MSP", "MSS", "MPU", "MND", "MS5", "MPI", "MNI", "MS3"):
        assert sizes["device"][name]["length_um"] == 0.13


def test_each_reference_gate_line_has_half_a_picofarad(sizes):
    text = Path(NETLIST).read_text()
    assert "XDECAP NG NP VSS bias_decap" in text
    assert sizing_bias.decap_ff(sizes) >= 500.0


def test_detector_wires_the_plan_table():
    text = detector.netlist()
    assert ".subckt detector VDD VSS VFB VREF VH VL PD CK EN1 EN2 EN ENB BLANK" in text
    assert ".subckt bias VDD VSS PD VREF IBA IBB BIAS_OK" in Path(NETLIST).read_text()
    assert re.search(r"(?m)^XA VDD VSS VH VREF VREF VFB IBA PD C_A comparator$", text)
    assert re.search(r"(?m)^XB VDD VSS VFB VREF VREF VL IBB PD C_B comparator$", text)
    assert re.search(r"(?m)^XLOGIC VDD VSS C_A C_B CK PD BIAS_OK EN1 EN2 EN ENB BLANK logic$", text)
    assert re.search(r"(?m)^XBIAS VDD VSS PD VREF IBA IBB BIAS_OK bias$", text)
    assert text == Path("netlists/detector.spice").read_text()


def imported(path):
    """The modules a source file imports, as dotted names under crosstrip, relative imports resolved."""
    package = Path(path).with_suffix("").parts[:-1]
    found = set()
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.ImportFrom):
            base = list(package[:len(package) - node.level + 1]) if node.level else []
            base += node.module.split(".") if node.module else []
            found.add(".".join(base))
            found.update(".".join(base + [alias.name]) for alias in node.names)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return found


def test_import_reader_resolves_relative_imports(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    source = Path("crosstrip/analysis/x.py")
    source.parent.mkdir(parents=True)
    source.write_text("from . import kitfit\nfrom ..sim import spice\nimport math\n")
    found = imported(source)
    assert {"crosstrip.analysis.kitfit", "crosstrip.sim.spice", "math"} <= found
    assert "crosstrip.analysis.sizing" not in found


def test_import_reader_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    source = Path("crosstrip/analysis/x.py")
    source.parent.mkdir(parents=True)
    source.write_text("from . import (kitfit\n")
    with pytest.raises(SyntaxError):
        imported(source)


def test_corner_reader_has_one_home():
    """spice reads the corners; kitfit only turns its errors into its own."""
    assert "crosstrip.analysis.kitfit" not in imported("crosstrip/sim/spice.py")
    assert kitfit.read_corners() == spice.read_corners()


def test_sizing_modules_import_in_one_direction():
    """The comparator's sizing script calls the bias generator's, both take the hand model from one module, and the
    simulation helpers take nothing from the hand analysis."""
    assert "crosstrip.analysis.sizing" not in imported("crosstrip/analysis/sizing_bias.py")
    assert "crosstrip.analysis.sizing" not in imported("crosstrip/analysis/handmodel.py")
    assert "crosstrip.analysis.sizing_bias" in imported("crosstrip/analysis/sizing.py")
    for path in Path("crosstrip/sim").glob("*.py"):
        assert not any(name.startswith("crosstrip.analysis") for name in imported(path)), path


def test_garbled_limits_fail_in_both_readers(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 27\n")
    with pytest.raises(spice.SpiceError):
        spice.read_corners(path)
    with pytest.raises(kitfit.KitError):
        kitfit.read_corners(path)
