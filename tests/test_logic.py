"""Enable and blanking logic: the Verilog model and its Icarus testbench, the transistor schematic and the logic bench"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from crosstrip import logicbench
from crosstrip.cells import logic

MODEL = Path("logic/detector_logic.v")
TESTBENCH = Path("logic/detector_logic_tb.v")


def run_testbench(model, folder):
    """Compile the testbench with a model and run it; vvp's exit status and output."""
    compiled = folder / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(model), str(TESTBENCH)], check=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")


def test_model_passes_its_testbench(icarus, tmp_path):
    status, output = run_testbench(MODEL, tmp_path)
    assert status == 0, output
    assert re.search(r"(?m)^\d+ passed, 0 failed$", output)


# Models each wrong in one way, which the testbench must stop on
@pytest.mark.parametrize("old, new", [
    ("done <= count[2] & count[1];", "done <= count[2];"),
    ("assign BLANK = clear | ~done;", "assign BLANK = clear;"),
    ("        else if (count != 3'd7)\n            count <= count + 3'd1;", "        else\n            count <= count + 3'd1;"),
    ("assign EN = EN1 | EN2 | CK;", "assign EN = EN1 | EN2;"),
    ("wire clear = PD | ~BIAS_OK;", "wire clear = PD;"),
    ("assign EN1 = C_A & ~PD;", "assign EN1 = C_A;"),
    ("always @(posedge CK or posedge clear) begin", "always @(posedge CK) begin"),
])
def test_testbench_stops_on_a_wrong_model(icarus, tmp_path, old, new):
    text = MODEL.read_text()
    assert old in text
    model = tmp_path / "detector_logic.v"
    model.write_text(text.replace(old, new))
    status, output = run_testbench(model, tmp_path)
    assert status != 0, output
    assert "FATAL" in output


def test_schematic_is_the_committed_netlist():
    assert logic.netlist() == Path("netlists/logic.spice").read_text()


def test_every_device_is_named_once_and_sized_by_its_domain():
    devices = logic.devices()
    assert len({device.name for device in devices}) == len(devices)
    assert {device.kind for device in devices} == {"nmos", "pmos"}
    powered = {mos.name for gate in logic.powered_gates() for _, mos in gate.devices}
    counter = {mos.name for gate in logic.counter_gates() for _, mos in gate.devices}
    for device in devices:
        if device.name == "MHD":
            assert (device.drain, device.gate, device.source, device.bulk) == ("VDDC", "PD", "VDD", "VDD")
            assert device.length >= 1.0
        elif device.kind == "nmos":
            assert (device.width, device.length, device.bulk) == (0.3, 0.13, "VSS"), device.name
        elif device.name in powered:
            assert (device.width, device.length, device.bulk) == (0.6, 0.5, "VDD"), device.name
        else:
            assert device.name in counter
            assert (device.width, device.length, device.bulk) == (0.6, 0.13, "VDDC"), device.name


def test_only_the_gates_that_hold_the_outputs_stay_powered():
    """In power-down the powered gates alone set EN1, EN2, EN, ENB and BLANK; the counter hangs from VDDC."""
    powered = {gate.name for gate in logic.powered_gates()}
    assert powered == {"PDB", "CLR", "CLRB", "CAB", "EN1", "CBB", "EN2", "ENB", "EN", "FFDONE", "BLANK"}
    assert {gate.supply for gate in logic.counter_gates()} == {"VDDC"}
    assert {gate.supply for gate in logic.powered_gates()} == {"VDD"}


def test_en_gate_takes_ck():
    """The gate that makes ENB is a NOR of EN1, EN2 and CK, the path the logic_ck_dropped fault cuts."""
    gates = {device.gate for device in logic.devices() if device.drain == "ENB" and device.kind == "nmos"}
    assert gates == {"EN1", "EN2", "CK"}


def test_bench_decks_are_what_the_generator_writes():
    assert logicbench.deck() == Path("benches/logic.sp").read_text()
    assert logicbench.model_deck() == Path("benches/logic_model.cir").read_text()


def test_both_circuits_take_the_same_inputs():
    """The transistor logic's sources at VDD and the model's at 1 V change at the same times."""
    def times(text):
        return {line.split()[0]: re.findall(r"(\S+)n ", line) for line in text.splitlines() if line.startswith("V")
                and "PWL" in line}
    logic, model = times(logicbench.deck()), times(logicbench.model_deck())
    logic.pop("Vdd", None)
    assert logic == model and len(logic) == 5


def test_bench_covers_the_issue_sequence():
    """Every combination of C_A, C_B and CK, 12 CK edges at each rate, and PD high while CK is high."""
    found, _ = logicbench.events()
    rises = [time for time, name, value in found if name == "CK" and value == 1]
    assert len(rises) >= 4 + 2 * 12
    combos = set()
    level = dict(C_A=0, C_B=0, CK=0, PD=1, BIAS_OK=0)
    ck_high_pd = False
    for _, name, value in found:
        level[name] = value
        combos.add((level["C_A"], level["C_B"], level["CK"]))
        ck_high_pd |= name == "PD" and value == 1 and level["CK"] == 1
    assert len(combos) == 8
    assert ck_high_pd


def test_model_ports_in_the_deck_order(tmp_path):
    for name, ports in (("inputs.h", logicbench.MODEL_INPUTS), ("outputs.h", logicbench.MODEL_OUTPUTS)):
        (tmp_path / name).write_text("/* Generated code: do not edit. */\n"
                                     + "".join(f"VL_DATA(8,{port},0,0)\n" for port in ports))
    assert logicbench.main(["--ports", str(tmp_path)]) == 0
    swapped = logicbench.MODEL_INPUTS[1::-1] + logicbench.MODEL_INPUTS[2:]
    (tmp_path / "inputs.h").write_text("".join(f"VL_DATA(8,{port},0,0)\n" for port in swapped))
    assert logicbench.main(["--ports", str(tmp_path)]) == 1


def test_missing_or_garbled_model_ports_fail(tmp_path):
    assert logicbench.main(["--ports", str(tmp_path)]) == 2
    (tmp_path / "inputs.h").write_text("VL_DATA(8,CK\n")
    (tmp_path / "outputs.h").write_text("VL_DATA(8,EN1,0,0)\n")
    assert logicbench.main(["--ports", str(tmp_path)]) == 2



def count_falls(folder, net, points):
    """Run the bench's count of BLANK's falls on a PWL at VDD = 1.2 V against a model BLANK at 1 V that falls once;
    the extra falls printed, or None."""
    deck = ["* BLANK falls", "Vdd vdd 0 1.2", f"Vblank blank 0 PWL({points})", "Rblank blank 0 1k",
            "Vmodel r_blank 0 PWL(0 1 300n 1 301n 0)", "Rmodel r_blank 0 1k", ".control",
            "let got_falls = vector(1) - 1", "let want_falls = vector(1) - 1", "tran 0.1n 400n",
            *logicbench.falls(net, "v(vdd)", "got"), *logicbench.falls("r_blank", "1", "want"),
            *logicbench.extra_falls(), ".endc", ".end", ""]
    path = folder / "falls.sp"
    path.write_text("\n".join(deck))
    print(f"count_falls: ngspice on {points}")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60, cwd=folder)
    found = re.search(r"(?m)^blank_extra_falls = (-?\d+)$", done.stdout)
    return int(found.group(1)) if found else None


# A dip to just under VDD/2 before the legal fall counts as a fall, one just over it does not
@pytest.mark.parametrize("points, extra", [
    ("0 1.2 300n 1.2 301n 0", 0),
    ("0 1.2 100n 1.2 101n 0.59 104n 0.59 105n 1.2 300n 1.2 301n 0", 1),
    ("0 1.2 100n 1.2 101n 0.61 104n 0.61 105n 1.2 300n 1.2 301n 0", 0),
    ("0 1.2 100n 1.2 101n 0 200n 0 201n 1.2 300n 1.2 301n 0", 1),
    ("0 1.2 400n 1.2", -1),
])
def test_bench_counts_every_fall_of_blank(tmp_path, points, extra):
    assert count_falls(tmp_path, "blank", points) == extra


def test_fall_count_of_a_missing_net_prints_no_figure(tmp_path):
    assert count_falls(tmp_path, "nonet", "0 1.2 300n 1.2 301n 0") is None


def test_blank_takes_no_counter_bit():
    """BLANK is a NAND of CLRB and DONE, and DONE comes from one flip-flop on VDD alone, so a counter step that
    moves several bits at once cannot reach BLANK between CK edges."""
    gates = {gate.name: gate for gate in logic.gates()}
    assert {mos.gate for _, mos in gates["BLANK"].devices} == {"CLRB", "DONE"}
    drivers = [gate.name for gate in logic.gates() if any("DONE" in (mos.drain, mos.source) for _, mos in gate.devices)]
    assert drivers == ["FFDONE"]
    done = gates["FFDONE"]
    assert (done.kind, done.supply) == ("flip_flop", "VDD")
    assert {mos.gate for _, mos in done.devices if not mos.gate.startswith("FFDONE")} == {"CK", "CLRB", "SIX", "DONE",
                                                                                           "DONEB"}
    assert {mos.gate for _, mos in gates["SIX"].devices} == {"Q1B", "Q2B"}
