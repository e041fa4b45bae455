"""Kit-parameter fit"""

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from crosstrip.analysis import kitfit

CASES = Path(__file__).parent / "cases"
CORNERS = kitfit.read_corners()
SETS = {
    "wide": dict(n=1.15, ispec_na=450.0, vt0_v=0.20, temp_c=27.0, w_over_l=10.0),
    "long": dict(n=1.45, ispec_na=90.0, vt0_v=0.45, temp_c=-40.0, w_over_l=1.0),
    "short": dict(n=1.3, ispec_na=300.0, vt0_v=0.42, temp_c=27.0, w_over_l=7.7),
}
SWITCH_NUMBERS = dict(ron_kohm_um=0.7054321, ioff_na_um=0.02638642)
BENCHES = {corner["name"]: dict(ohm=47000.0, short_ohm=2680.0) for corner in CORNERS}
# Write every wrdata file the deck names from one case file, like an ngspice run that went wrong
STUB = """#!{python}
import re, shutil, sys
deck = open(sys.argv[-1]).read()
{action}
"""
STUBS = {
    "garbled": (f"for name in re.findall(r'(?m)^wrdata (\\S+)', deck):\n"
                f"    shutil.copy({str(CASES / 'kitfit_garbled.data')!r}, name)",
                "nmos_vds600mv.data line 4: cannot read"),
    "silent": ("pass", "ngspice wrote no nmos_vds600mv.data"),
    "refused": ("print('Error: unknown subckt: x1 sg13_lv_nmos')\nsys.exit(1)", "ngspice failed (exit 1)"),
}


def synthetic_fits(numbers=None):
    """A value for every kind, corner, table and key, with the switch keys on the switch tables."""
    numbers = numbers or dict(n=1.234567, ispec_na=456.789, vt0_v=0.2345678, cgg_ff_um2=6.54321,
                              cdd_ff_um=0.0123456, cdrain_ff_um=0.8765432, va_v_um=1.23456, rms_log_error=0.0123456,
                              max_rel_error=0.0456789, body_v_v=0.1456789)
    tables = {table: dict(numbers, **(SWITCH_NUMBERS if table in kitfit.GROUPS["switch"] else {}))
              for table in kitfit.SIZES}
    return {kind: {corner["name"]: {table: dict(values) for table, values in tables.items()} for corner in CORNERS}
            for kind in kitfit.KINDS}


def corner_named(name):
    return next(corner for corner in CORNERS if corner["name"] == name)


def held_points(corner, lines, names, analysis="op"):
    """The printed values of a fresh ngspice analysis on lines, an operating point unless told, under the corner's
    models and supply."""
    prints = [f"print {name}" for name in names]
    deck = kitfit.header(corner, "held point") + lines + [".control", analysis] + prints + [".endc", ".end"]
    output, _ = kitfit.simulate("\n".join(deck) + "\n")
    return [kitfit.printed_value(output, name) for name in names]


def held_point(corner, lines, name, analysis="op"):
    return held_points(corner, lines, [name], analysis)[0]


def written(tmp_path, text):
    path = tmp_path / "kit.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [("wide", "long"), ("long", "wide")])
def test_fit_recovers_synthetic_parameters(order):
    for name in order:
        known = SETS[name]
        print(f"fitting the {name} set", flush=True)
        vgs = np.linspace(kitfit.VGS_START_V, kitfit.VGS_STOP_V, 851)
        current = kitfit.ekv_current(known, known["w_over_l"], vgs)
        found = kitfit.fit_ekv(vgs, current, known["w_over_l"], known["temp_c"])
        for key in ("n", "ispec_na", "vt0_v"):
            assert found[key] == pytest.approx(known[key], rel=0.01), (name, key)
        assert found["max_rel_error"] < 0.01


def test_poor_short_fit_narrows_its_range(tmp_path):
    known = SETS["short"]
    vgs = np.linspace(kitfit.VGS_START_V, kitfit.VGS_STOP_V, 851)
    current = kitfit.ekv_current(known, known["w_over_l"], vgs)

    # Keep the full range on a curve the model follows
    print("fitting a square-law curve", flush=True)
    found = kitfit.fit_ekv_narrowing(vgs, current, known["w_over_l"], known["temp_c"])
    assert "ic_low" not in found and "ic_high" not in found

    # Narrow on a curve that falls 60 % short of the square law above IC 16
    print("fitting a curve that collapses in strong inversion", flush=True)
    root = np.logaddexp(0.0, (vgs - known["vt0_v"]) / (2 * known["n"] * kitfit.thermal_voltage(known["temp_c"])))
    collapsed = current * (1 - 0.6 / (1 + np.exp(-4 * (root - 4))))
    assert kitfit.fit_ekv(vgs, collapsed, known["w_over_l"], known["temp_c"])["max_rel_error"] > 0.25
    found = kitfit.fit_ekv_narrowing(vgs, collapsed, known["w_over_l"], known["temp_c"])
    assert (found["ic_low"], found["ic_high"]) == (0.01, 10.0)
    assert found["max_rel_error"] < 0.25
    for key in ("n", "ispec_na", "vt0_v"):
        assert found[key] == pytest.approx(known[key], rel=0.01), key

    # Write the range into its table and read it back
    print("writing the narrowed range to a kit file", flush=True)
    fits = synthetic_fits()
    fits["nmos"]["ss_1v08_m40c"]["l0p13"].update(ic_low=found["ic_low"], ic_high=found["ic_high"])
    text = kitfit.render(CORNERS, fits, BENCHES)
    table = kitfit.load(written(tmp_path, text))["nmos"]["ss_1v08_m40c"]["l0p13"]
    assert (table["ic_low"], table["ic_high"]) == (0.01, 10.0)
    with pytest.raises(ValueError, match=r"\[nmos.ss_1v08_m40c.l0p13\] has no ic_high"):
        kitfit.load(written(tmp_path, text.replace("ic_high = 10.0\n", "")))


def test_length_key_names_each_fitted_length():
    names = {0.13: "l0p13", 0.5: "l0p5", 1: "l1", 2: "l2", 5: "l5", 10: "l10"}
    assert {length: kitfit.length_key(length) for length in names} == names
    assert kitfit.length_key(10.0) == "l10"
    with pytest.raises(ValueError, match="0.3"):
        kitfit.length_key(0.3)


def test_table_key_takes_narrow_widths_at_long_length():
    picks = {(10, 0.3): "l10w0p3", (10, 0.5): "l10w0p5", (10, 1.0): "l10", (1, 0.3): "l1"}
    assert {size: kitfit.table_key(*size) for size in picks} == picks

    # Hold each bound to the narrower table
    bounds = {(10, 0.4): "l10w0p3", (10, 0.41): "l10w0p5", (10, 0.75): "l10w0p5", (10, 0.76): "l10",
              (10.0, 0.45): "l10w0p5", (5, 0.3): "l5", (0.13, 0.3): "l0p13"}
    assert {size: kitfit.table_key(*size) for size in bounds} == bounds

    # Refuse an unfitted length and a width that is no size
    with pytest.raises(ValueError, match="0.3"):
        kitfit.table_key(0.3, 1)
    with pytest.raises(ValueError, match="W = 0"):
        kitfit.table_key(10, 0)


def test_vgs_inverts_current_and_gm_over_id_is_its_slope():
    params = SETS["wide"]
    vgs = np.linspace(0.05, 0.6, 12)
    current = kitfit.ekv_current(params, 10.0, vgs)
    assert kitfit.ekv_vgs(params, 10.0, current) == pytest.approx(vgs, abs=1e-9)
    step = 1e-5
    slope = (np.log(kitfit.ekv_current(params, 10.0, vgs + step))
             - np.log(kitfit.ekv_current(params, 10.0, vgs - step))) / (2 * step)
    inversion = current / (params["ispec_na"] * 1e-9 * 10.0)
    assert kitfit.gm_over_id(params, inversion) == pytest.approx(slope, rel=1e-6)
    assert float(kitfit.gm_over_id(params, 0.0)) == pytest.approx(1 / (params["n"] * kitfit.thermal_voltage(27.0)))


def test_vgs_shift_grows_with_either_sign_of_vsb():
    params = dict(SETS["wide"], body_v_v=0.15)
    assert kitfit.vgs_shift(params, 0.3) == pytest.approx(0.045)
    assert kitfit.vgs_shift(params, -0.3) == pytest.approx(0.045)
    assert kitfit.vgs_shift(params, 0.0) == 0.0


def test_written_file_loads_to_four_digits(tmp_path):
    kit = kitfit.load(written(tmp_path, kitfit.render(CORNERS, synthetic_fits(), BENCHES)))
    table = kit["pmos"]["ff_1v32_85c"]["l5"]
    assert table["n"] == 1.235 and table["ispec_na"] == 456.8 and table["vt0_v"] == 0.2346
    assert table["temp_c"] == 85.0
    assert kit["fit"]["width_um"] == kitfit.WIDTH_UM
    assert kit["fit"]["switch_width_um"] == kitfit.SWITCH_WIDTH_UM
    switch = kit["nmos"]["tt_1v20_27c"]["l0p13"]
    assert switch["ron_kohm_um"] == 0.7054 and switch["ioff_na_um"] == 0.02639
    assert kitfit.switch(switch, 2.0) == pytest.approx((352.7, 0.05278e-9))
    assert switch["cdd_ff_um"] == 0.01235 and kit["nmos"]["tt_1v20_27c"]["l10"]["cdd_ff_um"] == 0.01235
    assert switch["cdrain_ff_um"] == 0.8765 and kit["pmos"]["ss_1v08_85c"]["l2"]["cdrain_ff_um"] == 0.8765
    assert kit["fit"]["cdrain_hz"] == kitfit.CDRAIN_HZ
    assert kit["fit"]["body_ic"] == kitfit.BODY_IC and kit["fit"]["body_vsb_v"] == kitfit.BODY_VSB_V
    assert switch["body_v_v"] == 0.1457 and table["body_v_v"] == 0.1457
    assert kitfit.vgs_shift(table, -0.2) == pytest.approx(0.02914)
    assert kit["fit"]["narrow_widths_um"] == [0.3, 0.5]
    assert kit["fit"]["narrow_length_um"] == 10.0 and kit["fit"]["narrow_fingers"] == 1
    narrow = kit["pmos"]["ss_1v08_m40c"]["l10w0p5"]
    assert narrow["vt0_v"] == 0.2346 and narrow["temp_c"] == -40.0 and "ron_kohm_um" not in narrow

    # Check bench_current against its formula, 47 mV over 47 kohm at T0 and in proportion to kelvin elsewhere
    assert kit["rppd"]["ss_1v08_m40c"] == dict(res="wcs", ohm=47000.0, sheet_ohm=261.1, body_sheet_ohm=260.7,
                                               head_ohm=36.47)
    assert kitfit.bench_current(kit, "tt_1v20_27c") == pytest.approx(1.0e-6, rel=1e-9)
    assert kitfit.bench_current(kit, "ff_1v32_85c") == pytest.approx(1.0e-6 * 358.15 / 300.15, rel=1e-9)
    assert kitfit.bench_current(kit, "tt_1v20_27c", ptat_v=0.094, t0_k=150.075) == pytest.approx(4.0e-6)
    with pytest.raises(ValueError, match="no corner 'tt_1v20_300c'"):
        kitfit.bench_current(kit, "tt_1v20_300c")


def test_heads_split_from_the_sheet_by_hand():
    """47 kohm over 180 squares and 2.68 kohm over 10 squares: the body takes 44.32 kohm over 170 squares,
    260.7 ohm a square, which leaves 2.68 kohm - 2607 ohm = 72.9 ohm for two heads."""
    body = (47000.0 - 2680.0) / 170
    assert body == pytest.approx(260.706, abs=1e-3)
    assert (2680.0 - 10 * body) / 2 == pytest.approx(36.47, abs=0.01)


def test_short_bench_with_no_room_for_heads_fails():
    benches = dict(BENCHES, tt_1v20_27c=dict(ohm=47000.0, short_ohm=2500.0))
    with pytest.raises(kitfit.KitError, match="leaves -58.8 ohm for its two heads"):
        kitfit.render(CORNERS, synthetic_fits(), benches)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        kitfit.load(tmp_path / "none.toml")


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="kit_garbled.toml"):
        kitfit.load(CASES / "kit_garbled.toml")


def test_file_without_one_corner_fails(tmp_path):
    print("dropping the corner table of ss_1v08_85c", flush=True)
    corners = [corner for corner in CORNERS if corner["name"] != "ss_1v08_85c"]
    with pytest.raises(ValueError, match=r"\[corner.ss_1v08_85c\]"):
        kitfit.load(written(tmp_path, kitfit.render(corners, synthetic_fits(), BENCHES)))

    print("dropping the pmos tables of ss_1v08_85c", flush=True)
    fits = synthetic_fits()
    del fits["pmos"]["ss_1v08_85c"]
    with pytest.raises(ValueError, match=r"\[pmos.ss_1v08_85c.l1\]"):
        kitfit.load(written(tmp_path, kitfit.render(CORNERS, fits, BENCHES)))


@pytest.mark.parametrize("old, new, message", [
    ("va_v_um = 1.235\n", "", "has no va_v_um"),
    ("cdd_ff_um = 0.01235\n", "", r"\[nmos.tt_1v20_27c.l0p13\] has no cdd_ff_um"),
    ("cdrain_ff_um = 0.8765\n", "", r"\[nmos.tt_1v20_27c.l0p13\] has no cdrain_ff_um"),
    ("cdrain_ff_um = 0.8765\n", 'cdrain_ff_um = "large"\n', r"cdrain_ff_um = 'large' is not a number"),
    ("ohm = 4.7e+04\n", 'ohm = "high"\n', r"\[rppd.tt_1v20_27c\] ohm = 'high' is not a number"),
    ("ohm = 4.7e+04\n", "ohm = 0.0\n", r"\[rppd.tt_1v20_27c\] ohm = 0.0 is not a number above zero"),
    ("sheet_ohm = 261.1\n", "", r"\[rppd.tt_1v20_27c\] has no sheet_ohm"),
    ("head_ohm = 36.47\n", "", r"\[rppd.tt_1v20_27c\] has no head_ohm"),
    ("head_ohm = 36.47\n", "head_ohm = 0.0\n", r"\[rppd.tt_1v20_27c\] head_ohm = 0.0 is not a number above zero"),
    ("ron_kohm_um = 0.7054\n", "", r"\[nmos.tt_1v20_27c.l0p13\] has no ron_kohm_um"),
    ("body_v_v = 0.1457\n", "", r"\[nmos.tt_1v20_27c.l0p13\] has no body_v_v"),
    ("body_v_v = 0.1457\n", 'body_v_v = "strong"\n', r"body_v_v = 'strong' is not a number"),
    ("n = 1.235\n", 'n = "fast"\n', "is not a number"),
])
def test_file_with_a_bad_key_fails(tmp_path, old, new, message):
    text = kitfit.render(CORNERS, synthetic_fits(), BENCHES)
    with pytest.raises(ValueError, match=message):
        kitfit.load(written(tmp_path, text.replace(old, new, 1)))


@pytest.mark.parametrize("table", ["l10w0p3", "l10w0p5"])
def test_file_without_one_narrow_table_fails(tmp_path, table):
    text = kitfit.render(CORNERS, synthetic_fits(), BENCHES)
    label = f"[pmos.ss_1v08_m40c.{table}]"
    print(f"dropping {label}", flush=True)
    cut = re.sub(rf"(?m)^{re.escape(label)}\n(?:[^\n\[]+\n)*\n?", "", text)
    assert cut != text and label not in cut
    with pytest.raises(ValueError, match=rf"has no {re.escape(label)} table"):
        kitfit.load(written(tmp_path, cut))


@pytest.mark.parametrize("table", ["l0p13", "l1", "l10", "l10w0p3"])
def test_table_without_body_effect_fails(tmp_path, table):
    text = kitfit.render(CORNERS, synthetic_fits(), BENCHES)
    label = f"[pmos.ss_1v08_m40c.{table}]"
    print(f"dropping body_v_v from {label}", flush=True)
    cut = re.sub(rf"(?m)^({re.escape(label)}\n(?:[^\n\[]+\n)*?)body_v_v = [^\n]*\n", r"\1", text)
    assert cut.count("body_v_v") == text.count("body_v_v") - 1
    with pytest.raises(ValueError, match=rf"{re.escape(label)} has no body_v_v"):
        kitfit.load(written(tmp_path, cut))


def test_kit_file_holds_body_effect_for_every_table():
    kit = kitfit.load()
    for kind in kitfit.KINDS:
        for corner in CORNERS:
            for table in kitfit.SIZES:
                found = kit[kind][corner["name"]][table]["body_v_v"]
                assert 0 < found < 0.5, (kind, corner["name"], table, found)

    # Report the long lengths at the three named corners
    for kind in kitfit.KINDS:
        for name in ("tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_85c"):
            figures = ", ".join(f"{table} {1e3 * kit[kind][name][table]['body_v_v']:.1f} mV/V"
                                for table in ("l1", "l10"))
            print(f"{kind} {name}: body_v_v {figures}", flush=True)


def test_kit_file_holds_every_narrow_table():
    kit = kitfit.load()
    for kind in kitfit.KINDS:
        for corner in CORNERS:
            for table in kitfit.GROUPS["narrow"]:
                found = kit[kind][corner["name"]][table]
                keys = set(kitfit.KEYS) | (set(kitfit.RANGE_KEYS) if "ic_low" in found else set())
                assert set(found) == keys | {"temp_c"}, (kind, corner["name"], table)
                print(f"{kind} {corner['name']} {table}: vt0_v {found['vt0_v']:.4f} V, ispec_na "
                      f"{found['ispec_na']:.4g} nA, max_rel_error {100 * found['max_rel_error']:.1f} %", flush=True)


def test_file_without_a_bench_resistor_fails(tmp_path):
    text = kitfit.render(CORNERS, synthetic_fits(), BENCHES)

    # Drop one corner's resistor
    print("dropping the rppd table of ff_1v08_85c", flush=True)
    cut = re.sub(r"(?m)^\[rppd\.ff_1v08_85c\]\n(?:[^\n\[]+\n)*\n", "", text)
    assert cut != text and "[rppd.ff_1v08_85c]" not in cut
    with pytest.raises(ValueError, match=r"has no \[rppd.ff_1v08_85c\] table"):
        kitfit.load(written(tmp_path, cut))

    # Drop every resistor
    print("dropping every rppd table", flush=True)
    cut = re.sub(r"(?m)^\[rppd\.\w+\]\n(?:[^\n\[]+\n)*\n", "", text)
    assert not re.search(r"(?m)^\[rppd", cut)
    with pytest.raises(ValueError, match=r"has no \[rppd.tt_1v20_27c\] table"):
        kitfit.load(written(tmp_path, cut))


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    out = tmp_path / "kit.toml"
    assert kitfit.main(["--out", str(out)]) == 2
    assert "kitfit: ERROR ngspice is not on PATH" in capsys.readouterr().out
    assert not out.exists()


@pytest.mark.parametrize("stub", list(STUBS))
def test_unreadable_ngspice_run_fails(tmp_path, monkeypatch, capsys, stub):
    action, message = STUBS[stub]
    folder = tmp_path / "bin"
    folder.mkdir()
    ngspice = folder / "ngspice"
    ngspice.write_text(STUB.format(python=sys.executable, action=action))
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    out = tmp_path / "kit.toml"
    assert kitfit.main(["--out", str(out)]) == 2
    printed = capsys.readouterr().out
    assert "kitfit: ERROR" in printed and message in printed, printed
    assert not out.exists()


def test_fit_holds_against_a_fresh_run():
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = next(corner for corner in CORNERS if corner["name"] == "tt_1v20_27c")
    print("fitting tt_1v20_27c", flush=True)
    params = dict(kitfit.fit_corner(corner)["nmos"]["l10"], temp_c=corner["temp"])
    w_over_l = kitfit.WIDTH_UM / 10

    # Hold the model at 0.5 uA against an operating point at the same VGS
    vgs = float(kitfit.ekv_vgs(params, w_over_l, 0.5e-6))
    print(f"operating point at VGS = {vgs:.4f} V", flush=True)
    point = kitfit.operating_point(corner, "nmos", "l10", vgs)
    assert float(kitfit.ekv_current(params, w_over_l, vgs)) == pytest.approx(point["ids"], rel=0.10)
    inversion = 0.5e-6 / (params["ispec_na"] * 1e-9 * w_over_l)
    assert float(kitfit.gm_over_id(params, inversion)) == pytest.approx(point["gm"] / point["ids"], rel=0.15)


@pytest.mark.parametrize("kind, width, current, expected", [
    ("pmos", 0.45, 0.3e-6, "l10w0p5"),
    ("nmos", 0.3, 0.2e-6, "l10w0p3"),
])
def test_narrow_diode_holds_against_a_fresh_run(kind, width, current, expected):
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = corner_named("ss_1v08_m40c")
    kit = kitfit.load()
    table = kitfit.table_key(10, width)
    assert table == expected
    predicted = float(kitfit.ekv_vgs(kit[kind]["ss_1v08_m40c"][table], width / 10, current))
    wide = float(kitfit.ekv_vgs(kit[kind]["ss_1v08_m40c"]["l10"], width / 10, current))
    print(f"{kind} {width:g}/10 um at {1e6 * current:g} uA: VGS {predicted:.4f} V from {table}, "
          f"{wide:.4f} V from l10", flush=True)

    # Force the current into a diode-connected device, the way the bias diodes run
    if kind == "nmos":
        lines = [f"xheld d d 0 0 sg13_lv_nmos w={width:g}u l=10u ng=1", f"Iheld vdd d {current:g}"]
    else:
        lines = [f"xheld d d vdd vdd sg13_lv_pmos w={width:g}u l=10u ng=1", f"Iheld d 0 {current:g}"]
    drain = held_point(corner, lines, "v(d)")
    vgs = drain if kind == "nmos" else corner["vdd"] - drain
    print(f"VGS {vgs:.4f} V from ngspice, {1e3 * (predicted - vgs):+.1f} mV off by {table} and "
          f"{1e3 * (wide - vgs):+.1f} mV by l10", flush=True)
    assert predicted == pytest.approx(vgs, abs=0.015)


def test_switch_resistance_holds_against_a_fresh_run():
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = corner_named("tt_1v20_27c")
    table = kitfit.load()["nmos"]["tt_1v20_27c"]["l0p13"]
    on_resistance, _ = kitfit.switch(table, 2.0)

    # Drive 5 uA into a 2 um wide switch with its gate on the rail
    print(f"switch of 2 um at {on_resistance:.1f} ohm from the kit file", flush=True)
    lines = ["xheld d vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1", "Iheld 0 d 5u"]
    vds = held_point(corner, lines, "v(d)")
    print(f"VDS {1e3 * vds:.3f} mV from ngspice, {1e3 * on_resistance * 5e-6:.3f} mV predicted", flush=True)
    assert on_resistance * 5e-6 == pytest.approx(vds, rel=0.15)


def test_switch_leakage_holds_against_a_fresh_run():
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = corner_named("ff_1v32_85c")
    table = kitfit.load()["nmos"]["ff_1v32_85c"]["l0p13"]
    _, leakage = kitfit.switch(table, 1.0)

    # Hang an off switch from the rail through an ammeter
    print(f"off current {1e9 * leakage:.4g} nA from the kit file", flush=True)
    lines = ["xheld d 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", "Vheld vdd d 0"]
    current = held_point(corner, lines, "i(vheld)")
    print(f"off current {1e9 * current:.4g} nA from ngspice", flush=True)
    assert leakage == pytest.approx(current, rel=0.15)


def test_bench_resistor_holds_against_a_fresh_run():
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = corner_named("ss_1v08_m40c")
    assert corner["res"] == "wcs"
    ohm = kitfit.load()["rppd"]["ss_1v08_m40c"]["ohm"]

    # Put 47 mV across the resistor at the worst-case passive corner
    print(f"rppd {ohm:.0f} ohm from the kit file", flush=True)
    library = kitfit.kit_folder() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    lines = [f'.lib "{library}" res_wcs', "Vheld a 0 0.047", "xheld a b 0 rppd w=1u l=180u", "Vsense b 0 0"]
    current = held_point(corner, lines, "i(vsense)")
    print(f"rppd {0.047 / current:.0f} ohm from ngspice", flush=True)
    assert ohm == pytest.approx(0.047 / current, rel=0.01)


def test_bench_current_meets_the_plan():
    kit = kitfit.load()

    # Hold tt against 47 mV over 180 squares at 260 ohm
    planned_tt = 0.047 / (180 * 260.0)
    print(f"{1e6 * planned_tt:.3f} uA from the plan's 47 mV over 180 squares at 260 ohm", flush=True)
    assert planned_tt == pytest.approx(1.0e-6, rel=0.01)
    planned = {"tt_1v20_27c": 1.0e-6, "ss_1v08_m40c": 0.71e-6, "ff_1v32_85c": 1.31e-6}
    found = {}
    for name, current in planned.items():
        found[name] = kitfit.bench_current(kit, name)
        print(f"{name}: {1e6 * found[name]:.3f} uA, {1e6 * current:.2f} uA planned", flush=True)
        assert found[name] == pytest.approx(current, rel=0.05), name
    assert found["ss_1v08_m40c"] < found["tt_1v20_27c"] < found["ff_1v32_85c"]


def test_drain_capacitance_holds_against_a_fresh_run():
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = corner_named("tt_1v20_27c")
    table = kitfit.load()["nmos"]["tt_1v20_27c"]["l1"]
    w_over_l = kitfit.WIDTH_UM / 1

    # Bias the 10 um by 1 um device at the IC where the file takes cgg and cdd
    current = kitfit.CGG_IC * table["ispec_na"] * 1e-9 * w_over_l
    vgs = float(kitfit.ekv_vgs(table, w_over_l, current))
    print(f"cdd {table['cdd_ff_um'] * kitfit.WIDTH_UM:.4g} fF from the kit file, operating point at "
          f"VGS = {vgs:.4f} V", flush=True)
    point = kitfit.operating_point(corner, "nmos", "l1", vgs)
    print(f"cdd {1e15 * point['cdd']:.4g} fF from ngspice", flush=True)
    assert table["cdd_ff_um"] * kitfit.WIDTH_UM == pytest.approx(1e15 * point["cdd"], rel=0.15)


def test_drain_load_holds_against_a_fresh_ac_run():
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = corner_named("tt_1v20_27c")
    table = kitfit.load()["nmos"]["tt_1v20_27c"]["l1"]
    w_over_l = kitfit.WIDTH_UM / 1
    held = table["cdrain_ff_um"] * kitfit.WIDTH_UM
    assert held > 10 * table["cdd_ff_um"] * kitfit.WIDTH_UM

    # Bias the 10 um by 1 um device at the IC of the kit file's capacitances
    current = kitfit.CGG_IC * table["ispec_na"] * 1e-9 * w_over_l
    vgs = float(kitfit.ekv_vgs(table, w_over_l, current))
    print(f"drain load {held:.4g} fF from the kit file, AC run at VGS = {vgs:.4f} V", flush=True)

    # Drive the drain with 1 V at 1 MHz and hold the gate, source and bulk still
    lines = [f"xheld d g 0 0 sg13_lv_nmos w=10u l=1u ng={kitfit.FINGERS}", f"Vgate g 0 {vgs:.6f}",
             f"Vheld d 0 {kitfit.VDS_V:g} ac 1"]
    admittance = held_point(corner, lines, "imag(i(vheld))", "ac lin 1 1meg 1meg")
    fresh = admittance / (2 * np.pi * 1e6) * 1e15
    print(f"drain load {fresh:.4g} fF from ngspice", flush=True)
    assert held == pytest.approx(fresh, rel=0.10)


@pytest.mark.parametrize("kind, width, fingers, length, current, vsb", [
    ("pmos", 4.0, 2, 1, 0.72e-6, 0.29),
    ("nmos", 40.0, 4, 10, 0.36e-6, 0.36),
])
def test_body_effect_holds_against_a_fresh_run(kind, width, fingers, length, current, vsb):
    # Runs ngspice, so a machine without it fails here
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = corner_named("ss_1v08_m40c")
    table = kitfit.load()[kind]["ss_1v08_m40c"][kitfit.table_key(length, width / fingers)]
    flat = float(kitfit.ekv_vgs(table, width / length, current))
    shift = kitfit.vgs_shift(table, vsb)
    print(f"{kind} {width:g}/{length:g} um at {1e6 * current:g} uA: |VGS| {flat:.4f} V at VSB = 0 and "
          f"{flat + shift:.4f} V at {vsb:g} V from the kit file, {1e3 * (table['n'] - 1) * vsb:.1f} mV by n - 1 "
          f"against {1e3 * shift:.1f} mV by body_v_v", flush=True)

    # Lift the source of one diode off its bulk and keep a twin on its bulk
    size = f"w={width:g}u l={length:g}u ng={fingers}"
    if kind == "nmos":
        lines = [f"Vlift s 0 {vsb:g}", f"xheld d d s 0 sg13_lv_nmos {size}", f"Iheld vdd d {current:g}",
                 f"xtwin t t 0 0 sg13_lv_nmos {size}", f"Itwin vdd t {current:g}"]
        drain, source, twin = held_points(corner, lines, ["v(d)", "v(s)", "v(t)"])
        lifted, grounded = drain - source, twin
    else:
        lines = [f"Vlift vdd s {vsb:g}", f"xheld d d s vdd sg13_lv_pmos {size}", f"Iheld d 0 {current:g}",
                 f"xtwin t t vdd vdd sg13_lv_pmos {size}", f"Itwin t 0 {current:g}"]
        drain, source, twin = held_points(corner, lines, ["v(d)", "v(s)", "v(t)"])
        lifted, grounded = source - drain, corner["vdd"] - twin
    print(f"|VGS| {grounded:.4f} V at VSB = 0 and {lifted:.4f} V at {vsb:g} V from ngspice, "
          f"{1e3 * (flat + shift - lifted):+.1f} mV off in all and {1e3 * (shift - (lifted - grounded)):+.1f} mV "
          f"off in the shift", flush=True)
    assert flat + shift == pytest.approx(lifted, abs=0.012)
    assert shift == pytest.approx(lifted - grounded, abs=0.003)
