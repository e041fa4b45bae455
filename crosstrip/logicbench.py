"""Logic bench deck"""

import argparse
import re
import sys
from pathlib import Path

GENERATOR = "crosstrip.logicbench (make logic-bench)"
OUT = Path(__file__).resolve().parents[1] / "benches" / "logic.sp"
MODEL = OUT.with_name("logic_model.cir")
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


def pwl(name, found, high="{vdd}"):
    """A PWL source for one input, starting from its level at time zero."""
    start = 1 if name == "PD" else 0
    points = [f"0 {high if start else 0}"]
    level = start
    for time, which, value in found:
        if which != name:
            continue
        points.append(f"{time:g}n {high if level else 0}")
        points.append(f"{time + EDGE_NS:g}n {high if value else 0}")
        level = value
    return f"V{name} {name.lower()} 0 PWL({' '.join(points)})"


def checks():
    """The times in ns at which the outputs are compared, SETTLE_NS before each input change and at the end."""
    found, end = events()
    times = sorted({time for time, _, _ in found} | {end})
    return [time - SETTLE_NS for time in times if time > 200.0], end


def sample(nets, target, threshold):
    """Control lines that read each net at every check time into its element of a constant-plot vector."""
    lines = ["let index = 0", "while index < count", "  let at = checks[index]", "  set at = $&at"]
    if threshold == "supply":
        lines.append("  meas tran supply find v(vdd) at=$at")
    for net, name in zip(nets, OUTPUTS):
        lines += [f"  meas tran level find v({net}) at=$at",
                  f"  let {target}_{name.lower()}[index] = level gt {threshold} / 2"]
    return lines + ["  let index = index + 1", "end"]


def falls(net, threshold, target):
    """Control lines that count the falls of a net through half its swing over the whole run into target_falls,
    which stays at -1 when the net cannot be read."""
    high, last = f"{target}_high", f"{target}_last"
    return [f"let {high} = v({net}) gt {threshold} / 2", f"let {last} = length({high}) - 1",
            f"let {target}_falls[0] = floor(0.5 + mean({high}[0,{last} - 1] gt {high}[1,{last}]) * {last})"]


def extra_falls():
    """Control lines that print blank_extra_falls, the transistor logic's falls of BLANK less the model's, only
    when both were counted."""
    return ["if got_falls ge 0", "  if want_falls ge 0", "    let blank_extra_falls = got_falls - want_falls",
            '    echo "blank_extra_falls = $&blank_extra_falls"', "  end", "end"]


def deck():
    times, end = checks()
    lines = [
        "* Enable and blanking logic against its Verilog model",
        f"* Written by {GENERATOR}; do not edit. The transistor logic runs first, then",
        f"* benches/{MODEL.name} replaces it with logic/detector_logic.v, compiled by vlnggen into",
        "* build/logic/detector_logic.so (make cosim) and run through d_cosim, on the same sequence of inputs.",
        f"* Every output of both is read {SETTLE_NS:g} ns before each input change, that is after every edge, and",
        "* errors counts the outputs that differ. BLANK's falls through half its swing are also counted over each",
        "* whole run, and blank_extra_falls is the transistor logic's count less the model's, so a glitch between the",
        "* checks (a dip of a hazardous count decode) is counted too.",
        "Vdd vdd 0 {vdd}",
    ]
    lines += [pwl(name, events()[0]) for name in INPUTS]
    lines += [
        "",
        "XLOGIC vdd 0 " + " ".join(name.lower() for name in INPUTS) + " " + " ".join(name.lower() for name in OUTPUTS)
        + " logic",
    ]
    lines += [f"C{name} {name.lower()} 0 50f" for name in OUTPUTS]
    lines += [
        "",
        "* Gear's method with trtol at 1, reltol at 1e-4 and 1 Tohm from every node to ground (rshunt, 1.3 pA at",
        "* 1.32 V). Without rshunt the time step fell too small at a CK edge at ff_1v08_m40c, as it did at a trtol of",
        "* 2 at ff_1v32_m40c and at the default trtol at ff_1v08_m40c. Steps of up to 5 ns, not 2 ns, shorten the",
        "* idle stretches; at 20 ns, and at a reltol of 5e-4, the time step fell too small at two corners of the",
        "* logic or of the logic_ck_dropped fault's logic. These are ngspice runs of the six-NAND flip-flops at nine",
        "* corners made while they were designed, and every run that ended gave the same counter state and BLANK at",
        "* every check",
        ".option method=gear trtol=1 reltol=1e-4 rshunt=1e12",
        "",
        ".control",
        "* check times and the levels read there, kept in the constant plot ahead of every analysis",
        "compose checks values " + " ".join(f"{time:g}n" for time in times),
        "let count = length(checks)",
        "let index = 0",
    ]
    lines += [f"let {side}_{name.lower()} = vector(count)" for side in ("got", "want") for name in OUTPUTS]
    lines += [f"let {side}_falls = vector(1) - 1" for side in ("got", "want")]
    lines += ["", "* the transistor logic", f"tran 0.5n {end:g}n 0 5n"]
    lines += sample([name.lower() for name in OUTPUTS], "got", "supply")
    lines += falls("blank", "v(vdd)", "got")
    lines += [
        "",
        "* the model alone, in a circuit of its own: with d_cosim in the same run as the transistor logic the time",
        "* step fell too small at the logic's switching in several corners of the logic_ck_dropped fault's run",
        "* (signoff run while the bench was written). It is loaded from the project's root, where make cosim writes",
        "* the library",
        "cd $ROOT",
        f"source benches/{MODEL.name}",
        f"tran 0.5n {end:g}n 0 20n",
    ]
    lines += sample([f"r_{name.lower()}" for name in OUTPUTS], "want", "1")
    lines += falls("r_blank", "1", "want")
    lines += ["", "* outputs that differ, each named with its time"]
    lines += ["let errors = 0", "let index = 0", "while index < count", "  let at = checks[index]", "  set at = $&at"]
    for name in OUTPUTS:
        low = name.lower()
        lines += [f"  if got_{low}[index] ne want_{low}[index]", "    let errors = errors + 1",
                  f'    echo "{name} differs at $at s"', "  end"]
    lines += ["  let index = index + 1", "end", 'echo "checks = $&count"', 'echo "errors = $&errors"',
              'echo "blank_falls = $&got_falls"']
    lines += extra_falls() + [".endc", ".end", ""]
    return "\n".join(lines)


def model_deck():
    """The model alone between ADC and DAC bridges, on the same inputs at 1 V."""
    found, _ = events()
    lines = ["* Enable and blanking logic's Verilog model alone, loaded by benches/logic.sp",
             f"* Written by {GENERATOR}; do not edit. Inputs and outputs swing 0 V to 1 V."]
    lines += [pwl(name, found, high="1") for name in INPUTS]
    lines += [
        "aref_in [" + " ".join(name.lower() for name in MODEL_INPUTS) + "] ["
        + " ".join(f"d_{name.lower()}" for name in MODEL_INPUTS) + "] todigital",
        ".model todigital adc_bridge(in_low=0.5 in_high=0.5)",
        "aref [" + " ".join(f"d_{name.lower()}" for name in MODEL_INPUTS) + "] ["
        + " ".join(f"q_{name.lower()}" for name in MODEL_OUTPUTS) + "] null reference",
        '.model reference d_cosim simulation="build/logic/detector_logic.so"',
        "aref_out [" + " ".join(f"q_{name.lower()}" for name in MODEL_OUTPUTS) + "] ["
        + " ".join(f"r_{name.lower()}" for name in MODEL_OUTPUTS) + "] toanalog",
        ".model toanalog dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)",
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
    model = args.out.with_name(MODEL.name)
    model.write_text(model_deck())
    print(f"logicbench: {args.out} and {model}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
