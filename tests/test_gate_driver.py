"""Gate driver: its sizing script, its generator, and the script held against the deadtime bench"""

import dataclasses
import re
import subprocess
from pathlib import Path

import pytest
from extraction import check_extraction

from crosstrip import build
from crosstrip.analysis import kitfit
from crosstrip.analysis import sizing_gate_driver as sizing
from crosstrip.cells import gate_driver
from crosstrip.layout.netlist import read_subckt
from crosstrip.sim import bench, spice

ROOT = Path(__file__).resolve().parents[1]
KIT = "design/kit.toml"
SIZES = ROOT / "design" / "gate_driver.toml"
DECK = ROOT / "benches" / "deadtime.sp"
LIMITS = ROOT / "signoff" / "gate_driver.limits.toml"


@pytest.fixture(scope="module")
def kit():
    return kitfit.load(KIT)


@pytest.fixture(scope="module")
def sizes():
    return gate_driver.load_sizes(SIZES)


# Targets just past each limit
@pytest.mark.parametrize("change", [
    dict(load_pf=0.0), dict(load_pf=10.1), dict(frequency_mhz=3.01), dict(edge_ns=10.1), dict(fanout=1.99),
    dict(fanout=8.01), dict(dead_least_ns=0.99), dict(dead_most_ns=5.01), dict(dead_least_ns=4.0, dead_most_ns=4.0),
])
def test_target_past_a_limit_is_refused(change):
    with pytest.raises(ValueError):
        dataclasses.replace(sizing.Targets(), **change).check()


def test_plan_targets_are_accepted():
    sizing.Targets().check()


def test_missing_kit_file_fails(tmp_path, capsys):
    assert sizing.main(["--kit", str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()
    assert "sizing_gate_driver:" in capsys.readouterr().err


def test_garbled_kit_file_fails(tmp_path, capsys):
    assert sizing.main(["--kit", "tests/cases/kit_garbled.toml", "--out", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()
    assert "sizing_gate_driver:" in capsys.readouterr().err


def test_sizes_file_is_what_the_script_writes(kit):
    assert sizing.render(sizing.choose(kit, report=None)) == SIZES.read_text()


@pytest.mark.parametrize("values, expected", [
    ({"ss_1v08_85c": 2.0e-9, "ff_1v32_m40c": 1.5e-9}, "ff_1v32_m40c"),
    ({"ss_1v08_85c": 1.5e-9, "ff_1v32_m40c": 2.0e-9}, "ss_1v08_85c")])
def test_least_dead_time_in_both_orders(values, expected):
    assert sizing.least(values) == (expected, min(values.values()))


def test_least_of_nothing_is_an_error():
    with pytest.raises(ValueError):
        sizing.least({})


@pytest.mark.parametrize("parity", [0, 1])
def test_chain_has_the_output_parity(parity):
    stages, taper = sizing.chain_stages(1000.0, parity, 2.0)
    assert stages % 2 == parity
    assert taper ** stages == pytest.approx(1000.0)


def test_chain_takes_the_fewer_stages_when_they_cost_less():
    # Without self-loading N e^(ln R / N) is least at N = ln R, here 4.6: five stages against three or seven
    assert sizing.chain_stages(100.0, 1, 0.0)[0] == 5
    # Heavy self-loading favours fewer, larger stages
    assert sizing.chain_stages(100.0, 1, 20.0)[0] == 3


def test_dead_time_target_sets_the_delay_stages(kit):
    short = sizing.choose(kit, dataclasses.replace(sizing.Targets(), dead_least_ns=1.0), report=None)
    long = sizing.choose(kit, dataclasses.replace(sizing.Targets(), dead_least_ns=2.5), report=None)
    for output in ("GN", "GP"):
        assert short["delay"][output] < long["delay"][output]
        assert short["delay"][output] % 2 == (output == "GP")


def test_missed_target_is_flagged(kit, sizes):
    misses = sizing.predict(sizes, kit, dataclasses.replace(sizing.Targets(), dead_most_ns=1.5), report=None)
    assert any("dead time" in miss for miss in misses)


@pytest.mark.parametrize("predicted, measured, expected", [
    (1.4, 1.0, True), (1.0, 1.4, True), (1.6, 1.0, False), (1.0, 1.6, False), (2.0, 1.0, False),
    (1.0, 2.0, False), (-1.0, 1.0, False), (1.0, 0.0, False)])
def test_within_a_factor(predicted, measured, expected):
    assert sizing.within_factor(predicted, measured, 1.5) is expected


@pytest.mark.parametrize("predicted, measured, expected", [
    (1.19, 1.0, True), (0.81, 1.0, True), (1.21, 1.0, False), (0.79, 1.0, False), (2.0, 1.0, False),
    (1.0, 2.0, False), (1.0, 0.0, False)])
def test_within_a_share(predicted, measured, expected):
    assert sizing.within_share(predicted, measured, 0.2) is expected


# Generator


def test_chains_and_delay_stages_keep_their_sense(sizes):
    assert sizes["chain"]["GN"]["stages"] % 2 == 0
    assert sizes["chain"]["GP"]["stages"] % 2 == 1
    assert sizes["delay"]["GN"] % 2 == 0
    assert sizes["delay"]["GP"] % 2 == 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^GN = (\d+)$", lambda m: f"GN = {int(m.group(1)) + 1}", text),
     "delay stages from GN"),
    (lambda text: re.sub(r"(\[chain\.GP\]\nstages = )(\d+)", lambda m: m.group(1) + str(int(m.group(2)) + 1),
                         text), "odd number of stages"),
    (lambda text: text.replace("cap_um = ", "cap = "), "lacks cap_um"),
    (lambda text: text.replace("[unit]", "[unit"), "cannot read"),
])
def test_bad_sizes_file_is_refused(tmp_path, edit, message):
    path = tmp_path / "gate_driver.toml"
    path.write_text(edit(SIZES.read_text()))
    with pytest.raises(ValueError, match=message):
        gate_driver.load_sizes(path)


def test_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no such sizes file"):
        gate_driver.load_sizes(tmp_path / "absent.toml")


def test_schematic_holds_only_kit_lv_mos(sizes, tmp_path):
    text = gate_driver.netlist(sizes)
    path = tmp_path / "gate_driver.spice"
    path.write_text(text)
    subckt = read_subckt(path)
    assert subckt.ports == gate_driver.PORTS
    assert subckt.devices and all(line.kind in ("nmos", "pmos") for line in subckt.devices)
    body = [line for line in text.splitlines()[2:-1]]
    assert all(line.startswith("M") and re.search(r" sg13_lv_[np]mos ", line) for line in body)


def test_drawn_driver_matches_its_schematic(tmp_path):
    gds, spice_path = build.build("gate_driver", tmp_path)
    print(f"built {gds}", flush=True)
    check_extraction(gds, spice_path)
    assert spice_path.read_text() == (ROOT / "netlists" / "gate_driver.spice").read_text()


# The script against the deadtime bench on the extracted driver at ss_1v08_m40c, not at typical, where the script's
# stage factor, edge share and short-circuit share were set
CORNER = "ss_1v08_m40c"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The driver built from the committed sizes, extracted by signoff with parasitics rc."""
    folder = tmp_path_factory.mktemp("gate_driver")
    gds, netlist = build.build("gate_driver", folder)
    config = folder / "gate_driver_test.toml"
    config.write_text(f'include = "signoff/gate_driver.limits.toml"\n\n[[cell]]\nname = "gate_driver"\n'
                      f'layout = "{gds}"\nschematic = "{netlist}"\nparasitics = "rc"\n')
    print("signoff extract of the gate driver", flush=True)
    done = subprocess.run(["signoff", "extract", str(config), "gate_driver"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    path = ROOT / "build" / "extracted" / "gate_driver.spice"
    assert path.is_file(), done.stdout
    return path


@pytest.fixture(scope="module")
def corner_bench(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("deadtime")
    (folder / "cells.spice").write_text(spice.schematic(extracted))
    title, _, rest = DECK.read_text().partition("\n")
    deck = bench.head(title, spice.corners(LIMITS)[CORNER], "cells.spice") + ".option klu\n" + rest
    print(f"deadtime bench at {CORNER} on the extracted driver", flush=True)
    return spice.values(spice.run(deck, folder))


@pytest.mark.parametrize("figure, key", [
    ("rising_ns", "rising"), ("falling_ns", "falling"), ("gn_fall_ns", "gn_fall"), ("gp_fall_ns", "gp_fall"),
    ("gp_rise_ns", "gp_rise"), ("gn_rise_ns", "gn_rise")])
def test_timing_within_one_and_a_half_times(kit, sizes, corner_bench, figure, key):
    predicted = sizing.predict_corner(sizes, kit, CORNER)[key] * 1e9
    measured = corner_bench[figure]
    print(f"{figure} at {CORNER}: predicted {predicted:.3f} ns, deadtime bench {measured:.3f} ns")
    assert sizing.within_factor(predicted, measured, 1.5)
    assert not sizing.within_factor(2 * predicted, measured, 1.5)


def test_supply_within_twenty_percent(kit, sizes, corner_bench):
    predicted = sizing.predict_corner(sizes, kit, CORNER)["supply"] * 1e6
    measured = corner_bench["supply_ua"]
    print(f"supply at {CORNER}: predicted {predicted:.3f} uA, deadtime bench {measured:.3f} uA")
    assert sizing.within_share(predicted, measured, 0.2)
    assert not sizing.within_share(2 * predicted, measured, 0.2)
