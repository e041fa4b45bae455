"""The detector's wake-up with the Verilog model through d_cosim in place of the transistor logic"""

import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from crosstrip import logicbench
from crosstrip.sim import spice

TYPICAL = "tt_1v20_27c"
LIBRARY = Path("build/logic/detector_logic.so").resolve()
RELEASE_NS = 100.0
PORTS = ["VDD", "VSS", "C_A", "C_B", "CK", "PD", "BIAS_OK", "EN1", "EN2", "EN", "ENB", "BLANK"]


def cosim_detector():
    """The detector's subcircuit with the logic's instance replaced by the compiled model and its bridges."""
    text = Path("netlists/detector.spice").read_text()
    found = re.search(r"(?m)^XLOGIC (.*) logic$", text)
    assert found, "the detector has no XLOGIC instance"
    nets = dict(zip(PORTS, found.group(1).split()))
    inputs = [nets[name] for name in logicbench.MODEL_INPUTS]
    outputs = [nets[name] for name in logicbench.MODEL_OUTPUTS]
    bridges = "\n".join([
        f"aref_in [{' '.join(inputs)}] [{' '.join(f'd_{net}' for net in inputs)}] todigital",
        f"aref [{' '.join(f'd_{net}' for net in inputs)}] [{' '.join(f'q_{net}' for net in outputs)}] null reference",
        f"aref_out [{' '.join(f'q_{net}' for net in outputs)}] [{' '.join(outputs)}] toanalog",
        ".model todigital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})",
        f'.model reference d_cosim simulation="{LIBRARY}"',
        ".model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)"])
    text = text.replace(".subckt detector ", ".subckt detector_cosim ").replace(".ends detector", ".ends detector_cosim")
    return text.replace(found.group(0), bridges)


def release(cell, vfb, folder, period_ns=None, first_ns=None, stop_ns=5100.0):
    """One PD release at typical, in a session of its own because the compiled model keeps its time from one
    transient to the next: the last change of EN1 and of EN2 and the first fall of BLANK, in ns after release."""
    corner = spice.corners()[TYPICAL]
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("bias", "comparator", "logic", "detector"):
        (folder / f"{name}.spice").write_text(spice.schematic(f"netlists/{name}.spice"))
    (folder / "detector_cosim.spice").write_text(cosim_detector())
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    vdd = corner["vdd"]
    clock = (f"Vck ck 0 PULSE(0 {vdd:g} {first_ns:g}n 1n 1n 99n {period_ns:g}n)" if period_ns
             else "Vck ck 0 0")
    lines = [f"* wake-up of {cell}", spice.header(corner), f".lib {models / 'cornerCAP.lib'} cap_typ",
             f".param vdd={vdd:g}"]
    lines += [f".include {name}.spice" for name in ("bias", "comparator", "logic", "detector", "detector_cosim")]
    lines += [f"Vdd vdd 0 {vdd:g}", f"Vpd pd 0 DC 0 PWL(0 {vdd:g} {RELEASE_NS:g}n {vdd:g} {RELEASE_NS + 1:g}n 0)",
              clock, "Vref vref 0 0.6", "Vh vh 0 0.61", "Vl vl 0 0.59", f"Vfb vfb 0 {vfb:.6f}",
              f"XDET vdd 0 vfb vref vh vl pd ck en1 en2 en enb blank {cell}"]
    lines += [f"C{net} {net} 0 50f" for net in ("en1", "en2", "en", "enb", "blank")]
    lines += [".nodeset v(xdet.xbias.sb)=0", ".option method=gear trtol=1 reltol=5e-4", ".control",
              f"tran 2n {stop_ns:g}n"]
    for name in ("en1", "en2"):
        lines += [f"let final = v({name})[length(v({name})) - 1] gt v(vdd)[0] / 2",
                  f"let wrong = time * abs((v({name}) gt v(vdd) / 2) - final)",
                  f"let {name}_ns = (vecmax(wrong) - {RELEASE_NS:g}e-9) * 1e9",
                  f'echo "{name}_ns = $&{name}_ns"']
    lines += ["let blankv = v(blank) - v(vdd) / 2", "meas tran blank_at when blankv=0 fall=1",
              f"let blank_ns = (blank_at - {RELEASE_NS:g}e-9) * 1e9", 'echo "blank_ns = $&blank_ns"'] if period_ns \
        else []
    lines += ["let okv = v(xdet.bias_ok) - v(vdd) / 2", "meas tran ok_at when okv=0 rise=1",
              'let ok_ns = ok_at * 1e9', 'echo "ok_ns = $&ok_ns"', ".endc", ".end", ""]
    return spice.values(spice.run("\n".join(lines), folder, timeout=900))


@pytest.fixture(scope="module")
def runs():
    """Both logic views through the same releases: VFB at VREF and 10 mV past each trip point of the wakeup
    bench at typical, CK low, then CK at 1.5 MHz and 3 MHz from 2 ns after BIAS_OK rises."""
    if not LIBRARY.is_file():
        pytest.fail(f"no {LIBRARY}: make cosim builds it")
    root = Path(tempfile.mkdtemp(prefix="cosim_"))
    print(f"releasing PD at {TYPICAL} with the transistor logic and with the model", flush=True)
    # trip points of the comparators at typical in the wakeup bench's signoff sim run at the commit that added the
    # logic: 9.99 mV and 10.00 mV
    cases = {"vref": 0.6, "above": 0.60999 + 0.010, "below": 0.59000 - 0.010}
    first = release("detector", 0.6, root / "first")
    start = first["ok_ns"] + 2.0
    with ThreadPoolExecutor(2) as pool:
        jobs = {}
        for cell in ("detector", "detector_cosim"):
            for name, vfb in cases.items():
                jobs[(cell, name)] = pool.submit(release, cell, vfb, root / f"{cell}_{name}")
            for period in (2000.0 / 3, 1000.0 / 3):
                jobs[(cell, period)] = pool.submit(release, cell, 0.6, root / f"{cell}_{period:.0f}", period, start,
                                                   start + 6.5 * period)
        return {key: job.result() for key, job in jobs.items()}


def test_cosim_deck_replaces_only_the_logic():
    text = cosim_detector()
    assert not re.search(r"(?m)^X\S+ .* logic$", text)
    for name in ("XBIAS", "XA", "XB"):
        assert re.search(rf"(?m)^{name} ", text)


@pytest.mark.parametrize("case", ["vref", "above", "below"])
def test_en1_and_en2_against_the_transistor_logic(runs, case):
    for name in ("en1_ns", "en2_ns"):
        transistor, model = runs[("detector", case)][name], runs[("detector_cosim", case)][name]
        print(f"{case} {name}: transistor logic {transistor:.1f} ns, model {model:.1f} ns")
        assert model == pytest.approx(transistor, abs=50.0)


@pytest.mark.parametrize("period", [2000.0 / 3, 1000.0 / 3])
def test_blank_against_the_transistor_logic(runs, period):
    transistor, model = runs[("detector", period)]["blank_ns"], runs[("detector_cosim", period)]["blank_ns"]
    print(f"BLANK at {1000 / period:.1f} MHz: transistor logic {transistor:.1f} ns, model {model:.1f} ns")
    assert model == pytest.approx(transistor, abs=50.0)
