"""Gate driver sizing by hand analysis"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kitfit
from ..cells.gate_driver import FINGER_MOST
from ..sim import spice
from .handmodel import TYPICAL, Device, Model, log, number

GENERATOR = "crosstrip.analysis.sizing_gate_driver (make design)"
OUT = Path("design/gate_driver.toml")
SHORT = 0.13
# Input inverter, the first stage of each chain, and the NOR gates, whose two PMOS in series take twice the width
UNIT = (1.0, 2.0)
NOR = (0.5, 2.0)
# Delay stages: an inverter at the short style's longest gate, loaded by an NMOS whose gate is its output
DELAY = (0.3, 0.6)
DELAY_LENGTH = 0.5
DELAY_CAP = 2.0
# Wiring of each net between gates, and of GN and GP, which run along the last stage and out to the right edge;
# from the extracted netlist of the first drawn driver, whose delay nodes carried 13.5 fF to 13.9 fF and GN and GP
# 130 fF and 179 fF
NET_WIRE = 14e-15
OUTPUT_WIRE = 155e-15
# A stage of a tapered chain switches on an input edge about as slow as its own output, so it takes about this many
# times C VDD / 2 over the device's saturation current at VGS = VDD. This factor, the share of IN's edge and the
# share of short-circuit current below were set so that the first drawn driver (four and five delay stages with
# 4 um loads) gave the dead times, delays and supply current of the deadtime bench on its extracted netlist at
# typical (signoff sim deadtime while the driver was drawn)
STAGE_FACTOR = 2.6
# The first gate crosses VDD/2 this share of IN's edge after IN does
EDGE_SHARE = 0.3
# Short-circuit current, and the wiring of the wide stages' buses that NET_WIRE leaves out, as a share of the
# switched charge
CROWBAR_SHARE = 0.35
STAGES_MOST = 12


@dataclass(frozen=True)
class Targets:
    """The gate driver's targets, in the units their names give."""

    load_pf: float = 1.0
    frequency_mhz: float = 1.5
    edge_ns: float = 1.0
    fanout: float = 4.0
    dead_least_ns: float = 1.25
    dead_most_ns: float = 5.0

    def check(self):
        """Refuse targets outside the plan's bench and dead-time window."""
        problems = []
        if not 0 < self.load_pf <= 10.0:
            problems.append(f"load_pf {self.load_pf:g} is not a load from above 0 to 10 pF")
        if not 0 < self.frequency_mhz <= 3.0:
            problems.append(f"frequency_mhz {self.frequency_mhz:g} is not a PWM rate from above 0 to 3 MHz")
        if not 0 < self.edge_ns <= 10.0:
            problems.append(f"edge_ns {self.edge_ns:g} is not an input edge from above 0 to 10 ns")
        if not 2.0 <= self.fanout <= 8.0:
            problems.append(f"fanout {self.fanout:g} is outside 2 to 8")
        if self.dead_least_ns < 1.0:
            problems.append(f"dead_least_ns {self.dead_least_ns:g} is under the 1 ns of the dead-time rows")
        if self.dead_most_ns > 5.0:
            problems.append(f"dead_most_ns {self.dead_most_ns:g} is over the 5 ns of the dead-time rows")
        if self.dead_least_ns >= self.dead_most_ns:
            problems.append(f"dead_least_ns {self.dead_least_ns:g} is not under dead_most_ns {self.dead_most_ns:g}")
        if problems:
            raise ValueError("; ".join(problems))
        return self


TARGETS = Targets()


# Devices


def split(width):
    """Fingers of at most FINGER_MOST and the total width, each finger on a 10 nm step."""
    fingers = max(1, math.ceil(width / FINGER_MOST - 1e-9))
    finger = max(0.15, round(width / fingers, 2))
    return round(finger * fingers, 2), fingers


def stage_devices(nmos, pmos, length=SHORT):
    """The NMOS and PMOS of one inverter as hand-model devices."""
    (wn, fn), (wp, fp) = split(nmos), split(pmos)
    return Device("nmos", wn, length, fn), Device("pmos", wp, length, fp)


def gate_capacitance(model, stage):
    return sum(model.cgg(device) for device in stage)


def drain_capacitance(model, stage):
    return sum(model.cdrain(device) for device in stage)


def saturation_current(model, device, series=1):
    """Drain current at |VGS| = |VDS| = VDD, of one device or of equal devices in series."""
    return float(kitfit.ekv_current(model.params(device), device.ratio, model.vdd)) / series


# Choices


def least(values):
    """The corner with the least value, and that value."""
    if not values:
        raise ValueError("no corner to pick from")
    corner = min(values, key=lambda name: (values[name], name))
    return corner, values[corner]


def chain_stages(ratio, parity, gamma):
    """The number of stages of one parity that gives the least chain delay N (f + gamma), f = ratio^(1/N)."""
    best = None
    for stages in range(1, STAGES_MOST + 1):
        if stages % 2 != parity:
            continue
        taper = ratio ** (1 / stages)
        cost = stages * (taper + gamma)
        if best is None or cost < best[0]:
            best = (cost, stages, taper)
    return best[1], best[2]


def choose(kit, targets=TARGETS, report=print):
    """Every size of the driver: the chains' stages and taper, then the delay stages from the dead-time target."""
    targets.check()
    model = Model(kit, TYPICAL)
    unit = stage_devices(*UNIT)
    unit_in = gate_capacitance(model, unit)
    gamma = drain_capacitance(model, unit) / unit_in
    ratio = targets.load_pf * 1e-12 / unit_in
    log(report, f"input inverter {UNIT[0]:g}/{UNIT[1]:g} um at L = {SHORT:g} um: gate {unit_in * 1e15:.3f} fF, "
                f"drain over gate {gamma:.2f}; load over input {ratio:.0f}, "
                f"{math.log(ratio) / math.log(targets.fanout):.2f} stages of fan-out {targets.fanout:g}")

    # GN follows the low-side NOR's output through an even chain, GP the high-side NOR's through an odd one
    sizes = {"unit": dict(nmos_um=UNIT[0], pmos_um=UNIT[1], length_um=SHORT),
             "nor": dict(nmos_um=NOR[0], pmos_um=NOR[1], length_um=SHORT), "chain": {}}
    for output, parity in (("GN", 0), ("GP", 1)):
        stages, taper = chain_stages(ratio, parity, gamma)
        widths = [stage_devices(UNIT[0] * taper ** k, UNIT[1] * taper ** k) for k in range(stages)]
        sizes["chain"][output] = dict(stages=stages, taper=round(taper, 3),
                                      nmos_um=[device.width for device, _ in widths],
                                      pmos_um=[device.width for _, device in widths])
        log(report, f"{output} chain: {stages} stages of taper {taper:.2f}, last stage "
                    f"{widths[-1][0].width:g}/{widths[-1][1].width:g} um in {widths[-1][0].fingers} and "
                    f"{widths[-1][1].fingers} fingers")

    # The least delay stages of each parity whose dead time holds at every corner
    sizes["delay"] = dict(nmos_um=DELAY[0], pmos_um=DELAY[1], length_um=DELAY_LENGTH, cap_um=DELAY_CAP,
                          GN=0, GP=1)
    for output, edge, first in (("GN", "rising", 2), ("GP", "falling", 1)):
        count = first
        while True:
            sizes["delay"][output] = count
            corner, shortest = least({corner: predict_corner(sizes, kit, corner, targets)[edge]
                                      for corner in kit["corner"]})
            log(report, f"{count} delay stages from {output}: least {edge} dead time {shortest * 1e9:.3f} ns "
                        f"at {corner}")
            if shortest >= targets.dead_least_ns * 1e-9:
                break
            count += 2
            if count > STAGES_MOST:
                raise ValueError(f"{STAGES_MOST} delay stages from {output} do not give "
                                 f"{targets.dead_least_ns:g} ns of {edge} dead time")
    return sizes


# Predictions


class Driver:
    """The driver's stages at one corner, as hand-model devices with their node capacitances."""

    def __init__(self, sizes, kit, corner):
        self.model = Model(kit, corner)
        self.unit = stage_devices(sizes["unit"]["nmos_um"], sizes["unit"]["pmos_um"])
        self.nor = stage_devices(sizes["nor"]["nmos_um"], sizes["nor"]["pmos_um"])
        self.chains = {output: [stage_devices(n, p) for n, p in zip(chain["nmos_um"], chain["pmos_um"])]
                       for output, chain in sizes["chain"].items()}
        delay = sizes["delay"]
        self.delay = stage_devices(delay["nmos_um"], delay["pmos_um"], delay["length_um"])
        self.cap = Device("nmos", delay["cap_um"], delay["length_um"], split(delay["cap_um"])[1])
        self.delays = {output: int(delay[output]) for output in ("GN", "GP")}

    def step(self, load, device, series=1):
        model = self.model
        return STAGE_FACTOR * load * model.vdd / (2 * saturation_current(model, device, series))

    def chain(self, output, first_rises, load_pf):
        """Delay of a chain from its input's edge; first_rises tells whether its first stage's output rises."""
        model, stages = self.model, self.chains[output]
        total, rises = 0.0, first_rises
        for index, stage in enumerate(stages):
            drain = drain_capacitance(model, stage) + NET_WIRE
            if index + 1 < len(stages):
                load = gate_capacitance(model, stages[index + 1]) + drain
            else:
                load = load_pf * 1e-12 + drain + gate_capacitance(model, self.delay) + OUTPUT_WIRE
            total += self.step(load, stage[1] if rises else stage[0])
            rises = not rises
        return total

    def nor_gate(self, output, rises):
        """The NOR that feeds a chain: pull-up through two PMOS in series, pull-down through one NMOS."""
        model = self.model
        load = gate_capacitance(model, self.chains[output][0]) + 2 * drain_capacitance(model, self.nor) + NET_WIRE
        return self.step(load, self.nor[1], 2) if rises else self.step(load, self.nor[0])

    def delay_line(self, count, first_rises):
        model = self.model
        load = (gate_capacitance(model, self.delay) + drain_capacitance(model, self.delay) + model.cgg(self.cap)
                + NET_WIRE)
        total, rises = 0.0, first_rises
        for _ in range(count):
            total += self.step(load, self.delay[1] if rises else self.delay[0])
            rises = not rises
        return total

    def input_inverter(self, rises):
        model = self.model
        load = gate_capacitance(model, self.nor) + drain_capacitance(model, self.unit) + NET_WIRE
        return self.step(load, self.unit[1] if rises else self.unit[0])

    def node_capacitance(self, load_pf):
        """Every node's capacitance, each charged once a period: gates and drains, and both loads."""
        model = self.model
        gates = [self.unit, self.nor, self.nor] + self.chains["GN"] + self.chains["GP"]
        delays = sum(self.delays.values())
        total = sum(gate_capacitance(model, stage) + drain_capacitance(model, stage) for stage in gates)
        total += drain_capacitance(model, self.nor) * 2
        total += delays * (gate_capacitance(model, self.delay) + drain_capacitance(model, self.delay)
                           + model.cgg(self.cap))
        nets = 1 + 2 + len(self.chains["GN"]) + len(self.chains["GP"]) + delays
        return total + nets * NET_WIRE + 2 * (load_pf * 1e-12 + OUTPUT_WIRE)

    def leakage(self):
        """Half of every device's off current, since each inverter has one device off in either state."""
        model = self.model
        devices = [device for stage in [self.unit, self.nor, self.nor] + self.chains["GN"] + self.chains["GP"]
                   for device in stage] + [self.nor[0], self.nor[0]]
        current = sum(kitfit.switch(model.params(device), device.width)[1] for device in devices)
        count = sum(self.delays.values())
        current += count * sum(kitfit.switch(model.params(device), device.width)[1] for device in self.delay)
        return current / 2


def predict_corner(sizes, kit, corner, targets=TARGETS):
    """Dead times, propagation delays (s) and supply current (A) at one corner."""
    driver = Driver(sizes, kit, corner)
    edge = EDGE_SHARE * targets.edge_ns * 1e-9
    load = targets.load_pf

    # IN rises: the low-side NOR falls and GN with it; GN's fall runs through the delay stages to the high-side NOR
    gn_fall = edge + driver.nor_gate("GN", False) + driver.chain("GN", True, load)
    rising = (driver.delay_line(driver.delays["GN"], True) + driver.nor_gate("GP", True)
              + driver.chain("GP", False, load))
    # IN falls: INB rises, the high-side NOR falls and GP rises; GP's rise runs back to the low-side NOR
    gp_rise = edge + driver.input_inverter(True) + driver.nor_gate("GP", False) + driver.chain("GP", True, load)
    falling = (driver.delay_line(driver.delays["GP"], False) + driver.nor_gate("GN", True)
               + driver.chain("GN", False, load))
    charge = driver.node_capacitance(load) * driver.model.vdd * (1 + CROWBAR_SHARE)
    supply = charge * targets.frequency_mhz * 1e6 + driver.leakage()
    return dict(rising=rising, falling=falling, gn_fall=gn_fall, gp_fall=gn_fall + rising, gp_rise=gp_rise,
                gn_rise=gp_rise + falling, supply=supply)


def predict(sizes, kit, targets=TARGETS, report=print):
    """Print the predictions at every corner and return the targets they miss."""
    misses = []
    for output, chain in sizes["chain"].items():
        if not targets.fanout / 2 <= chain["taper"] <= targets.fanout * 2:
            misses.append(f"{output} chain's taper {chain['taper']:g} is not within a factor of 2 of fan-out "
                          f"{targets.fanout:g}")
    log(report, "\nper corner: dead time rising and falling, IN to GN falling, GP falling, GP rising and GN rising "
                f"(ns), supply at {targets.frequency_mhz:g} MHz (uA)")
    for corner in kit["corner"]:
        found = predict_corner(sizes, kit, corner, targets)
        log(report, f"  {corner:13s} {found['rising'] * 1e9:6.3f} {found['falling'] * 1e9:6.3f}  "
                    f"{found['gn_fall'] * 1e9:6.3f} {found['gp_fall'] * 1e9:6.3f} {found['gp_rise'] * 1e9:6.3f} "
                    f"{found['gn_rise'] * 1e9:6.3f}  {found['supply'] * 1e6:7.3f}")
        for edge in ("rising", "falling"):
            if not targets.dead_least_ns <= found[edge] * 1e9 <= targets.dead_most_ns:
                misses.append(f"{edge} dead time {found[edge] * 1e9:.2f} ns at {corner} is outside "
                              f"{targets.dead_least_ns:g} to {targets.dead_most_ns:g} ns")
    log(report, "\nmisses against the targets:" if misses else "\nevery target is met")
    for miss in misses:
        log(report, f"  {miss}")
    return misses


# Predictions against a measurement


def within_factor(predicted, measured, factor):
    """Whether a prediction lies within factor times a measured figure, either way."""
    if predicted <= 0 or measured <= 0:
        return False
    return max(predicted / measured, measured / predicted) <= factor


def within_share(predicted, measured, share):
    """Whether a prediction lies within a share of a measured figure."""
    return measured > 0 and abs(predicted / measured - 1) <= share


# Sizes file


def render(sizes):
    lines = [f"# design/gate_driver.toml, written by {GENERATOR} from design/kit.toml; do not edit",
             "# Widths and lengths in um. Each chain lists its stages from the NOR's output to GN or GP; a device",
             "# wider than 10 um is drawn in fingers of at most 10 um. The delay stages are counted from each output."]
    for table in ("unit", "nor"):
        lines += ["", f"[{table}]"] + [f"{key} = {number(value)}" for key, value in sizes[table].items()]
    for output, chain in sizes["chain"].items():
        lines += ["", f"[chain.{output}]", f"stages = {chain['stages']}", f"taper = {number(chain['taper'])}",
                  "nmos_um = [" + ", ".join(f"{width:.2f}" for width in chain["nmos_um"]) + "]",
                  "pmos_um = [" + ", ".join(f"{width:.2f}" for width in chain["pmos_um"]) + "]"]
    delay = sizes["delay"]
    lines += ["", "[delay]"] + [f"{key} = {number(delay[key])}" for key in ("nmos_um", "pmos_um", "length_um",
                                                                            "cap_um")]
    lines += [f"{output} = {int(delay[output])}" for output in ("GN", "GP")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default=Path("design/kit.toml"), type=Path)
    parser.add_argument("--out", default=OUT, type=Path)
    args = parser.parse_args(argv)
    try:
        kit = kitfit.load(args.kit)
        sizes = choose(kit)
        misses = predict(sizes, kit)
    except (ValueError, KeyError, spice.SpiceError) as error:
        print(f"sizing_gate_driver: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(sizes))
    print(f"sizing_gate_driver: wrote {args.out}" + (f" with {len(misses)} misses" if misses else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
