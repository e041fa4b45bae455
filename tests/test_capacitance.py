"""Cap array capacitance check"""

from pathlib import Path

import pytest

from crosstrip.checks import capacitance

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "cap_pair.spice"
# Two 10 x 10 um units a capacitor: 1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um = 151.6 fF a unit
UNIT_FF = 151.6


def extracted(tmp_path, *wiring):
    """The extracted case with wiring lines added before .ends."""
    text = (CASES / "cap_pair_extracted.spice").read_text()
    path = tmp_path / "cap_pair_extracted.spice"
    path.write_text(text.replace("\n.ends cap_pair", "\n" + "\n".join(wiring) + "\n.ends cap_pair") if wiring else text)
    return path


def figures(netlist, path):
    return {figure.name: figure for figure in capacitance.measure(netlist, path)}


def test_model_figure_of_a_unit():
    assert capacitance.unit_ff(10.0, 10.0) == pytest.approx(UNIT_FF)
    assert capacitance.unit_ff(2.4, 5.0) == pytest.approx(1.5 * 12.0 + 0.04 * 14.8)


def test_units_alone_simulate_as_the_model_figure(tmp_path):
    found = figures(NETLIST, extracted(tmp_path))
    for name, model in (("CA", 2 * UNIT_FF), ("CB", 2 * UNIT_FF), ("array", 4 * UNIT_FF)):
        assert found[name].model == pytest.approx(model)
        assert found[name].extracted == pytest.approx(model, rel=1e-3)


def test_coupling_between_the_top_plates_counts_for_each_capacitor_not_the_array(tmp_path):
    found = figures(NETLIST, extracted(tmp_path, "Cw0 A B 10f", "Cw1 A BOT 3f"))
    assert found["CA"].extracted == pytest.approx(2 * UNIT_FF + 13.0, rel=1e-3)
    assert found["CB"].extracted == pytest.approx(2 * UNIT_FF + 10.0, rel=1e-3)
    assert found["array"].extracted == pytest.approx(4 * UNIT_FF + 3.0, rel=1e-3)


def test_ratio_is_printed_second_over_first(tmp_path):
    lines = []
    capacitance.check(NETLIST, extracted(tmp_path, "Cw0 B BOT 30.32f"), report=lines.append)
    # CB is 2 x 151.6 + 30.32 = 333.52 fF against CA's 303.2 fF
    assert "capacitance: ratio CB/CA: model 1.0000, extracted 1.1000 (printed, not judged)" in lines


@pytest.mark.parametrize("share, verdict", [(0.049, 0), (0.051, 1)])
def test_array_either_side_of_the_limit(tmp_path, share, verdict, capsys):
    # Wiring to the bottom plate of share times the array's model figure, split over the two top plates
    wiring = share * 4 * UNIT_FF / 2
    path = extracted(tmp_path, f"Cw0 A BOT {wiring:.6g}f", f"Cw1 B BOT {wiring:.6g}f")
    assert capacitance.main([str(NETLIST), str(path)]) == verdict
    out = capsys.readouterr().out
    assert ("capacitance: PASS" in out) == (verdict == 0)
    assert f"{100 * share:+.2f} %, limit 5 %" in out


def test_array_short_of_the_model_figure_fails(tmp_path, capsys):
    # One unit of A drawn 7.9 um wide: 1.5 x 79 + 0.04 x 35.8 = 119.93 fF, 31.67 fF short, -5.22 % of 606.4 fF
    path = extracted(tmp_path)
    path.write_text(path.read_text().replace("X0 A BOT cap_cmim l=10u w=10u", "X0 A BOT cap_cmim l=10u w=7.9u"))
    assert capacitance.main([str(NETLIST), str(path)]) == 1
    assert "-5.22 %, limit 5 %: FAIL" in capsys.readouterr().out


def test_missing_or_garbled_inputs_are_errors(tmp_path, capsys):
    assert capacitance.main([str(NETLIST), str(tmp_path / "none.spice")]) == 2
    assert "no such file" in capsys.readouterr().out
    assert capacitance.main([str(tmp_path / "none.spice"), str(extracted(tmp_path))]) == 2
    assert capacitance.main([str(CASES / "garbled.spice"), str(extracted(tmp_path))]) == 2
    garbled = tmp_path / "garbled_extracted.spice"
    garbled.write_text(extracted(tmp_path).read_text().replace("cap_cmim l=10u w=10u\nX2", "cap_cmim l=10u w=\nX2"))
    assert capacitance.main([str(NETLIST), str(garbled)]) == 2
    assert "ngspice failed" in capsys.readouterr().out


def test_extracted_netlist_of_another_cell_or_ports_is_an_error(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(extracted(tmp_path).read_text().replace("cap_pair", "cap_other"))
    assert capacitance.main([str(NETLIST), str(other)]) == 2
    assert "no subcircuit cap_pair" in capsys.readouterr().out
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(extracted(tmp_path).read_text().replace(".subckt cap_pair A B BOT", ".subckt cap_pair B A BOT"))
    assert capacitance.main([str(NETLIST), str(swapped)]) == 2
    assert "has ports B A BOT" in capsys.readouterr().out


def test_netlist_without_capacitors_is_an_error(built, tmp_path, capsys):
    _, netlist = built["pair_nmos"]
    assert capacitance.main([str(netlist), str(extracted(tmp_path))]) == 2
    assert "holds no cap_cmim" in capsys.readouterr().out


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert capacitance.main([str(NETLIST), str(extracted(tmp_path))]) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().out
