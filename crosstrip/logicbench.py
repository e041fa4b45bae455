"""Logic bench deck"""

import argparse
import re
import sys
from pathlib import Path

GENERATOR = "crosstrip.logicbench (make logic-bench)"
OUT = Path(__file__).resolve().parents[1] / "benches" / "logic.sp"
INPUTS = ("C_A", "C_B", "CK", "PD", "BIAS_OK")
OUTPUTS = ("EN1", "EN2", "EN", "ENB", "BLANK")
# The compiled model's ports in the order d_cosim takes them, as vlnggen lists them in inputs.h and outputs.h
MODEL_INPUTS = ("CK", "PD", "BIAS_OK", "C_A", "C_B")
MODEL_OUTPUTS = OUTPUTS
HIGH_NS = 100.0
RATES_MHZ = (1.5, 3.0)
EDGE_NS = 1.0
SETTLE_NS = 10.0


def events():
    """(time in ns, input, level) of the whole sequence."""
    found = []
    level = dict(C_A=0, C_B=0, CK=0, PD=1, BIAS_OK=0)
    now = 200.0

    def put(name, value):
        if level[name] != value:
            found.append((now, name, value))
            level[name] = value

    # Every combination of C_A, C_B and CK, with PD low and the counter held clear by BIAS_OK
    put("PD", 0)
    now += 200.0
    for combo in range(8):
        put("C_A", combo >> 2 & 1)
        put("C_B", combo >> 1 & 1)
        put("CK", combo & 1)
        now += 200.0

    # The same with PD high
    put("PD", 1)
    for combo in (7, 6, 5, 3):
        put("C_A", combo >> 2 & 1)
        put("C_B", combo >> 1 & 1)
        put("CK", combo & 1)
        now += 200.0
    put("CK", 0)
    put("C_A", 0)
    put("C_B", 0)
    now += 200.0

    # Each rate: release PD and BIAS_OK, then 12 CK edges, saturating at 7, with a comparator output toggled
    # between edges; at the second rate PD pulses high during the ninth CK pulse
    for rate in RATES_MHZ:
        period = 1000.0 / rate
        put("PD", 0)
        now += 50.0
        put("BIAS_OK", 1)
        now += 50.0
        for edge in range(1, 13):
            put("CK", 1)
            now += HIGH_NS / 2
            if rate == RATES_MHZ[-1] and edge == 9:
                put("PD", 1)
                now += 20.0
                put("PD", 0)
                now += HIGH_NS / 2 - 20.0
            else:
                now += HIGH_NS / 2
            put("CK", 0)
            now += (period - HIGH_NS) / 2
            put("C_A" if edge % 2 else "C_B", 1)
            now += (period - HIGH_NS) / 4
            put("C_A" if edge % 2 else "C_B", 0)
            now += (period - HIGH_NS) / 4
        put("BIAS_OK", 0)
        now += 200.0
        put("PD", 1)
        now += 200.0
    return found, now


def pwl(name, found, vdd="{vdd}"):
    """A PWL source for one input, starting from its level at time zero."""
    start = 1 if name == "PD" else 0
    points = [f"0 {vdd if start else 0}"]
    level = start
    for time, which, value in found:
        if which != name:
            continue
        points.append(f"{time:g}n {vdd if level else 0}")
        points.append(f"{time + EDGE_NS:g}n {vdd if value else 0}")
        level = value
    return f"V{name} {name.lower()} 0 PWL({' '.join(points)})"


def deck():
    found, end = events()
    times = sorted({time for time, _, _ in found} | {end})
    checks = [time - SETTLE_NS for time in times if time > 200.0]
    lines = [
        "* Enable and blanking logic against its Verilog model",
        f"* Written by {GENERATOR}; do not edit. The transistor logic and logic/detector_logic.v,",
        "* compiled by vlnggen into build/logic/detector_logic.so (make cosim) and run through d_cosim, take the",
        f"* same inputs. Every output of both is compared {SETTLE_NS:g} ns before each input change, that is after",
        "* every edge, and errors counts the outputs that differ.",
        "Vdd vdd 0 {vdd}",
    ]
    lines += [pwl(name, found) for name in INPUTS]
    lines += [
        "",
        "XLOGIC vdd 0 " + " ".join(name.lower() for name in INPUTS) + " " + " ".join(name.lower() for name in OUTPUTS)
        + " logic",
    ]
    lines += [f"C{name} {name.lower()} 0 50f" for name in OUTPUTS]
    lines += [
        "",
        "* Verilog model",
        "aref_in [" + " ".join(name.lower() for name in MODEL_INPUTS) + "] ["
        + " ".join(f"d_{name.lower()}" for name in MODEL_INPUTS) + "] todigital",
        ".model todigital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})",
        "aref [" + " ".join(f"d_{name.lower()}" for name in MODEL_INPUTS) + "] ["
        + " ".join(f"q_{name.lower()}" for name in MODEL_OUTPUTS) + "] null reference",
        '.model reference d_cosim simulation="$ROOT/build/logic/detector_logic.so"',
        "aref_out [" + " ".join(f"q_{name.lower()}" for name in MODEL_OUTPUTS) + "] ["
        + " ".join(f"r_{name.lower()}" for name in MODEL_OUTPUTS) + "] toanalog",
        ".model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)",
        "",
        "* Gear's method: with the trapezoidal rule the run at typical stopped with its time step too small at PDB",
        "* while PD pulsed with CK high, in a signoff sim run made while the bench was written",
        ".option method=gear",
        "",
        ".control",
        f"tran 0.5n {end:g}n 0 2n",
        "compose checks values " + " ".join(f"{time:g}n" for time in checks),
        "let errors = 0",
        "let index = 0",
        "while index < length(checks)",
        "  let at = checks[index]",
        "  set at = $&at",
    ]
    for name in OUTPUTS:
        low = name.lower()
        lines += [f"  meas tran got find v({low}) at=$at", f"  meas tran want find v(r_{low}) at=$at",
                  "  meas tran supply find v(vdd) at=$at",
                  "  if (got gt supply / 2) ne (want gt supply / 2)",
                  "    let errors = errors + 1",
                  f'    echo "{name} differs at $at s"',
                  "  end"]
    lines += [
        "  let index = index + 1",
        "end",
        "let count = length(checks)",
        'echo "checks = $&count"',
        'echo "errors = $&errors"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_ports(folder):
    """The compiled model's inputs and outputs in d_cosim's order, from vlnggen's inputs.h and outputs.h."""
    found = []
    for name in ("inputs.h", "outputs.h"):
        path = Path(folder) / name
        try:
            text = path.read_text()
        except OSError as error:
            raise ValueError(f"cannot read {path} ({error.strerror})") from None
        ports = re.findall(r"(?m)^VL_DATA\(\d+,(\w+),", text)
        if not ports:
            raise ValueError(f"{path} lists no port")
        found.append(tuple(ports))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=OUT, type=Path)
    parser.add_argument("--ports", type=Path, help="check a compiled model's port order in this folder instead")
    args = parser.parse_args(argv)
    if args.ports:
        try:
            inputs, outputs = model_ports(args.ports)
        except ValueError as error:
            print(f"logicbench: {error}", file=sys.stderr)
            return 2
        if (inputs, outputs) != (MODEL_INPUTS, MODEL_OUTPUTS):
            print(f"logicbench: the model's ports are {inputs} and {outputs}, the deck's {MODEL_INPUTS} and "
                  f"{MODEL_OUTPUTS}", file=sys.stderr)
            return 1
        print(f"logicbench: the model's ports are in the deck's order")
        return 0
    args.out.write_text(deck())
    print(f"logicbench: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
