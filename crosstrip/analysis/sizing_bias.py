"""Bias generator sizing by hand analysis"""

import math
from dataclasses import dataclass

from . import kitfit
from ..cells import bias
from ..checks.capacitance import unit_ff
from .handmodel import FAST, SLOW, SWITCH_AIM, SWITCH_WIDTHS, TYPICAL, Device, Model, log, mismatch, number

RATIO = 4
FINGER_WIDTH = 10.0
PAIR_LENGTHS = (1.0, 2.0, 5.0)
CASCODE_LENGTH = 1.0
MIRROR_LENGTHS = (10.0, 5.0, 2.0, 1.0)
MIRROR_WIDTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
TIE = 0.01
# The plan's IREF at ss_1v08_m40c (architecture, Bias generator), before the resistor is chosen
PLAN_SLOW_IREF = 0.71e-6
PLAN_FAST_IREF = 1.31e-6
# The comparators' IB line, the VGS of their diode MREF near 1 uA: 0.45 V to 0.47 V at the corners probed in the
# ngspice runs made while the generator was designed
OUTPUT_NODE_V = 0.45
RESISTOR_WIDTH = 1.0
# Longest rppd segment, the library's longest. Each segment is an r3_cmc instance with nodes of its own, and with R
# and RH in 30 segments of 24.2 um the wakeup bench's transients stopped with the time step too small at one corner
# or another in every run, and with 15 of 48.8 um the standby bench's power-down operating point failed at
# ss_1v32_m40c (ngspice and signoff sim runs while the generator was drawn); R in one segment and RH in four, as
# on the schematic before, ran everywhere
SEGMENT_MAX_UM = 150.0
LEAKER = (0.3, 10.0)
SWITCH = (0.3, 0.13)
INJECTOR = (1.0, 0.13)
DECAP_UNIT = 10.0
# BIAS_OK: the comparison of FR with VREF, and the lowest specified supply, which both release levels must stay under
VREF = 0.6
LOWEST_SUPPLY = 1.08
LOGIC_N = (0.3, 0.13)
LOGIC_P = (0.3, 0.5)
SENSE_WIDTHS = tuple(round(0.1 * step, 1) for step in range(2, 101))
# Devices of BIAS_OK that copy the comparator's cascode bias exactly, by the comparator's name
REPLICA = {"MRL": "MLC", "MRD": "MDC"}


@dataclass(frozen=True)
class Targets:
    """The plan's bias generator targets, in the units their names give."""

    iref_ua: float = 1.0
    ratio: int = RATIO
    pair_ic: float = 0.25
    pair_sigma_pct: float = 2.0
    line_tau_us: float = 0.1
    startup_ua: float = 0.2
    decap_pf: float = 0.5
    power_down_na: float = 20.0
    switch_vds_v: float = 0.010
    settle_us: float = 0.5
    # BIAS_OK's rising level under the lowest supply, and its hysteresis, in the hand model at the fast corner.
    # The hand levels lie from 3 mV over to 29 mV under the ramp bench's DC sweeps, most under at the hot fast
    # corners, so 55 mV in the hand model leaves about 30 mV in simulation inside the narrow window of ff_1v08_85c
    # (0.99 V to 1.08 V), in signoff sim runs at the commit that added BIAS_OK
    release_room_mv: float = 55.0
    sense_hysteresis_mv: float = 25.0
    half_fraction: float = 0.5
    half_copy: float = 0.25
    half_width: float = 0.5

    def check(self):
        """Refuse targets that contradict the plan."""
        problems = []
        if self.ratio != RATIO:
            problems.append(f"ratio {self.ratio} is not the plan's K = {RATIO}")
        if self.pair_ic > 1.0:
            problems.append(f"pair_ic {self.pair_ic:g} is not weak inversion")
        if self.startup_ua > 0.2:
            problems.append(f"startup_ua {self.startup_ua:g} is over the plan's 0.2 uA after release")
        if self.decap_pf < 0.5:
            problems.append(f"decap_pf {self.decap_pf:g} is under the plan's 0.5 pF a reference gate line")
        if self.power_down_na > 20.0:
            problems.append(f"power_down_na {self.power_down_na:g} is over the generator's 20 nA budget")
        if self.settle_us > 0.5:
            problems.append(f"settle_us {self.settle_us:g} is over the generator's 0.5 us wake-up budget")
        if self.line_tau_us > self.settle_us / 3:
            problems.append(f"line_tau_us {self.line_tau_us:g} leaves under three time constants in the "
                            f"{self.settle_us:g} us budget")
        if not 0 < self.half_copy <= 1 or not (1 / self.half_copy).is_integer():
            problems.append(f"half_copy {self.half_copy:g} is not one over a whole number of MP1 in series")
        if not 0 < self.half_fraction < 1:
            problems.append(f"half_fraction {self.half_fraction:g} is not a share of the final current")
        if self.half_width <= self.half_copy:
            problems.append(f"half_width {self.half_width:g} must exceed half_copy {self.half_copy:g}, or MHN never "
                            "sinks the copy")
        for name in ("iref_ua", "pair_ic", "pair_sigma_pct", "line_tau_us", "startup_ua", "switch_vds_v",
                     "release_room_mv", "sense_hysteresis_mv", "half_copy"):
            if not getattr(self, name) > 0:
                problems.append(f"{name} must be positive")
        if problems:
            raise ValueError("; ".join(problems))
        return self


TARGETS = Targets()


def devices(sizes):
    """The hand model's devices of a sizes table, by schematic name, from the generator's own device lists."""
    d = {mos.name: Device(mos.kind, mos.width, mos.length, mos.fingers) for mos in bias.core_devices(sizes)}
    for name, (kind, *_nets) in bias.DEVICES.items():
        size = sizes["device"][name]
        d[name] = Device(kind, size["width_um"], size["length_um"], int(size["fingers"]), int(size["series"]))
    return d


def string_ohm(size, kit, corner):
    """An rppd string of equal segments in ohm at the corner's passive corner: each segment's body squares and
    its two heads, from the kit file."""
    bench = kit["rppd"][corner]
    segment = bench["body_sheet_ohm"] * size["length_um"] / size["width_um"] + 2 * bench["head_ohm"]
    return int(size["segments"]) * segment


def resistance(sizes, kit, corner):
    """The rppd resistor in ohm at the corner's passive corner, segments and heads counted, with the
    on-resistance of MSP under it."""
    switch = sizes["device"]["MSP"]
    model = Model(kit, corner)
    device = Device("nmos", switch["width_um"], switch["length_um"])
    return string_ohm(sizes["resistor"], kit, corner) + model.ron(device)


def loop(sizes, kit, corner, current):
    """The node voltages of the reference at a current I of the MN2 branch (MP1's current), and the current that
    MN1 then carries, with the second-order terms that move IREF by a few per cent in ngspice: the PMOS mirror's
    channel-length modulation (MP2's VSD against MP1's) and the weak-inversion drain factor 1 - exp(-VDS/UT) of
    MN1, whose VDS is its own small VGS, and of MN2."""
    model = Model(kit, corner)
    d = devices(sizes)
    early = model.early(d["MP1"])
    vsd1 = model.vgs(d["MP1"], current)
    share = 1.0
    ng = model.vgs(d["MN1"], current)
    for _ in range(6):
        mn1 = current * share
        for _ in range(6):
            ng = model.vgs(d["MN1"], mn1 / _drain_factor(model, ng))
        nc = ng + model.vgs(d["MN3"], mn1, ng)
        share = (1 + (model.vdd - nc) / early) / (1 + vsd1 / early)
    return dict(mn1=current * share, ng=ng, nc=nc, np=model.vdd - vsd1, vsd1=vsd1, early=early)


def _drain_factor(model, vds):
    return -math.expm1(-max(vds, 1e-4) / model.ut)


_SOLVED = {}


def reference(sizes, kit, corner):
    """IREF in A, the MN2 branch current: VGS(MN1) = I R + VGS(MN2, VSB = I R) with MN1 at the current loop()
    gives it and both pair devices' weak-inversion drain factors, solved by bisection in log I. Solutions are kept
    by the sizes, the kit and the corner, since the predictions ask for each several times."""
    key = (repr(sizes), id(kit), corner)
    if key not in _SOLVED:
        # the kit is kept with its solution, so that its id cannot be reused by another kit
        _SOLVED[key] = (kit, _solve(sizes, kit, corner))
    return _SOLVED[key][1]


def _solve(sizes, kit, corner):
    model = Model(kit, corner)
    d = devices(sizes)
    ohm = resistance(sizes, kit, corner)

    def excess(current):
        point = loop(sizes, kit, corner, current)
        source = current * ohm
        drain = point["nc"] - model.vgs(d["MN4"], current, point["nc"])
        factor = _drain_factor(model, drain - source)
        return point["ng"] - source - model.vgs(d["MN2"], current / factor, source)

    # The operating point is the highest crossing from above to below zero on a grid of currents; at a few nA
    # the weak-inversion terms make no sense (NG below VSS at 85 C), so the grid starts where they do
    grid = [10 ** (-8 + step / 5) for step in range(21)]
    signs = [excess(current) > 0 for current in grid]
    crossings = [index for index in range(len(grid) - 1) if signs[index] and not signs[index + 1]]
    if not crossings:
        raise ValueError(f"the reference has no operating point between {grid[0]:g} A and {grid[-1]:g} A at {corner}")
    return log_bisect(excess, grid[crossings[-1]], grid[crossings[-1] + 1])


def log_bisect(excess, low, high):
    """The current between low and high at which excess falls through zero, bisected in log I."""
    for _ in range(40):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def output(sizes, kit, corner, load_vgs=OUTPUT_NODE_V):
    """The current MPA and MPB give an IB line at load_vgs, in A: IREF scaled by their VSD against MP1's."""
    model = Model(kit, corner)
    current = reference(sizes, kit, corner)
    point = loop(sizes, kit, corner, current)
    return current * (1 + (model.vdd - load_vgs) / point["early"]) / (1 + point["vsd1"] / point["early"])


def formula(sizes, kit, corner=TYPICAL):
    """The plan's weak-inversion IREF = n UT ln K / R in A, with n of the pair's fitted table."""
    model = Model(kit, corner)
    d = devices(sizes)
    n = model.params(d["MN1"])["n"]
    return n * model.ut * math.log(int(sizes["pair"]["ratio"])) / resistance(sizes, kit, corner)


def startup_current(sizes, kit, corner):
    """Current of the start-up's PMOS stack MS1 in A once the reference runs: SX is low, so its gate sees VDD."""
    model = Model(kit, corner)
    stack = devices(sizes)["MS1"]
    return float(kitfit.ekv_current(model.params(stack), stack.ratio, model.vdd))


def sensor_current(sizes, kit, corner):
    """What MS2 can sink with its gate on NG at the operating point, in A: the reference scaled by W/L."""
    d = devices(sizes)
    return reference(sizes, kit, corner) * d["MS2"].ratio / d["MN1"].ratio


def points(sizes, kit, corner):
    """Voltages of the reference lines at the operating point, NG, NC and NP, as the solution found them."""
    current = reference(sizes, kit, corner)
    point = loop(sizes, kit, corner, current)
    return dict(current=current, ng=point["ng"], nc=point["nc"], np=point["np"])


def decap_ff(sizes):
    """One side of the decoupling array in fF, from the kit model's area and perimeter terms."""
    side = sizes["decap"]["unit_um"]
    return sizes["decap"]["units"] * unit_ff(side, side)


def lines(sizes, kit, corner=SLOW):
    """Each reference gate line after PD release: capacitance, swing from its power-down rail, the current the
    start-up drives it with, slewing C dV / I on that current, time constant C / gm at the reference current, and
    the settling to within a tenth of the swing, the slewing plus ln 10 time constants.

    MS3 pulls NP down with its whole current at once, and MP2, with NP pulled low, charges NG with its current at
    |VGS| = VDD. Both lines then land within a few C/gm; the reference loop's own gain (about 0.4 in weak
    inversion with the pair's bulk on VSS) does not slow the landing noticeably in ngspice, so it is left out.
    """
    model = Model(kit, corner)
    d = devices(sizes)
    point = points(sizes, kit, corner)
    current = point["current"]
    decap = decap_ff(sizes) * 1e-15
    ng_gates = model.cgg(d["MN1"]) + model.cgg(d["MN2"]) + model.cgg(d["MS2"])
    np_gates = 4 * model.cgg(d["MP1"])
    injector = float(kitfit.ekv_current(model.params(d["MS3"]), d["MS3"].ratio, model.vdd))
    charger = float(kitfit.ekv_current(model.params(d["MP1"]), d["MP1"].ratio, model.vdd))
    found = {
        "NG": (decap + ng_gates, point["ng"], charger, model.gm(d["MN1"], current)),
        "NP": (decap + np_gates, model.vdd - point["np"], injector, model.gm(d["MP1"], current)),
    }
    result = {}
    for name, (capacitance, swing, drive, gm) in found.items():
        slew = capacitance * swing / drive
        tau = capacitance / gm
        result[name] = dict(capacitance=capacitance, swing=swing, drive=drive, slew=slew, tau=tau,
                            settle=slew + math.log(10) * tau)
    return result


def power_down(sizes, kit, corner=FAST):
    """Power-down current in A: the off current of each short switch that holds VDD across it with PD high.

    MSP (under R, counted with VDD across it, although MN4 and MN2 are off above it), MSS (VST pulled up by MS3
    over the start-up), the PD inverter's PMOS MPI, and in BIAS_OK the switch MSR and the inverters' devices that
    are off with VDD across them (MIN1, MIP2, MIN3). The long PMOS of the reference and of MS1 are off with their
    gates at VDD and are not counted: the kit file fits no off current at L = 10 um.
    """
    model = Model(kit, corner)
    d = devices(sizes)
    total = 0.0
    for name in ("MSP", "MSS", "MPI", "MSR", "MIN1", "MIP2", "MIN3"):
        device = d[name]
        total += kitfit.switch(model.params(device), device.width)[1]
    return total


def narrowest(kit, kind, current_at, overdrive_at, targets):
    """The narrowest short switch whose VDS stays under the aim at every corner, its on-resistance scaled from the
    kit file's |VGS| = VDD to the overdrive it has."""
    for width in SWITCH_WIDTHS:
        device = Device(kind, width, SWITCH[1])
        fits = True
        for corner in kit["corner"]:
            model = Model(kit, corner)
            params = model.params(device)
            scale = (model.vdd - params["vt0_v"]) / max(overdrive_at(corner) - params["vt0_v"], 1e-3)
            if model.ron(device) * scale * current_at(corner) > SWITCH_AIM * targets.switch_vds_v:
                fits = False
                break
        if fits:
            return device
    raise ValueError(f"no {kind} switch up to {SWITCH_WIDTHS[-1]:g} um keeps VDS under the limit")


def choose(kit, comparator, targets=TARGETS, report=print):
    """Every size of the bias generator, from the targets and the comparator's design, whose cascode bias BIAS_OK
    copies."""
    targets.check()
    tt = Model(kit, TYPICAL)
    iref = targets.iref_ua * 1e-6
    vt_mv_um = mismatch_nmos()

    # Pair: the least gate area at which MN1 is in weak inversion and the pair's VT mismatch moves IREF little
    best = None
    for length in PAIR_LENGTHS:
        for fingers in range(1, 9):
            unit = Device("nmos", FINGER_WIDTH * fingers, length, fingers)
            if tt.inversion(unit, iref) > targets.pair_ic:
                continue
            sigma = vt_mv_um / math.sqrt(unit.gate_area()) * math.sqrt(1 + 1 / targets.ratio)
            swing = tt.params(unit)["n"] * tt.ut * math.log(targets.ratio) * 1e3
            if 100 * sigma / swing > targets.pair_sigma_pct:
                continue
            area = unit.gate_area() * (1 + targets.ratio)
            if best is None or area < best[0]:
                best = (area, length, fingers, sigma / swing * 100)
    if best is None:
        raise ValueError("no pair length and finger count meets the inversion and mismatch targets")
    _, length, fingers, spread = best
    unit = Device("nmos", FINGER_WIDTH * fingers, length, fingers)
    log(report, f"pair: MN1 {fingers} x {FINGER_WIDTH:g}/{length:g} um, MN2 {targets.ratio} times, IC of MN1 "
                f"{tt.inversion(unit, iref):.2f} at {targets.iref_ua:g} uA, VT mismatch {spread:.1f} % of IREF (sigma)")

    # PMOS mirror: NP carries its decoupling and four PMOS gates, and its pole C/gm sets how fast the loop
    # recovers from the start-up's overshoot (the generator's slow mode). The longest L at which some width keeps
    # that time constant under the target at the slow corner, for the most output resistance, at the width of the
    # least time constant (the narrower of any within 1 %)
    slow = Model(kit, SLOW)
    mirror = None
    for mirror_length in MIRROR_LENGTHS:
        found = []
        for width in MIRROR_WIDTHS:
            device = Device("pmos", width, mirror_length, 1)
            found.append((np_tau(slow, device, PLAN_SLOW_IREF, targets), width, device))
        least = min(tau for tau, _, _ in found)
        if least <= targets.line_tau_us * 1e-6:
            mirror = min((each for each in found if each[0] <= least * (1 + TIE)), key=lambda each: each[1])[2]
            break
    if mirror is None:
        raise ValueError(f"no PMOS mirror keeps the NP line's C/gm under {targets.line_tau_us:g} us")
    log(report, f"PMOS mirror (MP1, MP2, MPA, MPB): {mirror.width:g}/{mirror.length:g} um, NP line C/gm "
                f"{np_tau(slow, mirror, PLAN_SLOW_IREF, targets) * 1e9:.0f} ns at {SLOW} and 0.71 uA, gm/ID "
                f"{tt.gm(mirror, iref) / iref:.1f} /V at typical")

    sizes = {
        "pair": dict(finger_width_um=FINGER_WIDTH, length_um=length, fingers=fingers, ratio=targets.ratio),
        "cascode": dict(finger_width_um=FINGER_WIDTH, length_um=CASCODE_LENGTH, fingers=fingers),
        # Two fingers a mirror device, so MPA and MPB can share a centre with MP1 and MP2
        "mirror": dict(width_um=mirror.width, length_um=mirror.length, fingers=2),
        "resistor": dict(width_um=RESISTOR_WIDTH, length_um=SEGMENT_MAX_UM, segments=1),
        "decap": dict(units=0, unit_um=DECAP_UNIT),
        "device": {name: dict(width_um=SWITCH[0], length_um=SWITCH[1], fingers=1, series=1)
                   for name in bias.DEVICES},
    }
    # MS2 senses NG with half MN1's width at MN1's length
    sizes["device"]["MS2"] = dict(width_um=FINGER_WIDTH * fingers / 2, length_um=length,
                                  fingers=max(1, math.ceil(fingers / 2)), series=1)

    # MSP under R: the narrowest that passes the plan's largest IREF, 1.31 uA, with VDS under the aim, its gate at
    # VDD over VSS
    msp = narrowest(kit, "nmos", lambda corner: PLAN_FAST_IREF, lambda corner: Model(kit, corner).vdd, targets)
    sizes["device"]["MSP"] = dict(width_um=msp.width, length_um=SWITCH[1], fingers=1, series=1)
    log(report, f"power-down: MSP {msp.width:g}/{SWITCH[1]:g} um under R, its on-resistance counted with R; MPU, "
                f"MND, MS5 and the PD inverter {SWITCH[0]:g}/{SWITCH[1]:g} um")

    # Resistor: the fewest segments of at most SEGMENT_MAX_UM that give the target into the comparators' IB at
    # typical, each segment's length to 0.1 um, with every segment's two heads counted
    resistor = sizes["resistor"]
    while output(sizes, kit, TYPICAL) > iref:
        resistor["segments"] += 1
    low, high = 1.0, SEGMENT_MAX_UM
    for _ in range(30):
        middle = (low + high) / 2
        resistor["length_um"] = middle
        if output(sizes, kit, TYPICAL) > iref:
            low = middle
        else:
            high = middle
    resistor["length_um"] = round((low + high) / 2, 1)
    squares = resistor["segments"] * resistor["length_um"] / RESISTOR_WIDTH
    count = resistor["segments"]
    log(report, f"rppd: {count} segment{'s' if count > 1 else ''} of {RESISTOR_WIDTH:g} x {resistor['length_um']:g} um, "
                f"{squares:g} squares and {2 * resistor['segments']} heads, "
                f"{resistance(sizes, kit, TYPICAL) / 1e3:.1f} kohm with MSP at {TYPICAL}")

    # Decoupling: whole units of the array until each line has the target
    units = 1
    while units * unit_ff(DECAP_UNIT, DECAP_UNIT) < targets.decap_pf * 1e3:
        units += 1
    units += units % 2
    sizes["decap"]["units"] = units
    log(report, f"decoupling: {units} units of {DECAP_UNIT:g} x {DECAP_UNIT:g} um cap_cmim a line, "
                f"{decap_ff(sizes):.0f} fF on NG and on NP")

    # Start-up: the fewest PMOS in series whose current stays under the aim at every corner
    for series in range(1, 33):
        sizes["device"]["MS1"] = dict(width_um=LEAKER[0], length_um=LEAKER[1], fingers=1, series=series)
        if all(startup_current(sizes, kit, corner) <= SWITCH_AIM * targets.startup_ua * 1e-6
               for corner in kit["corner"]):
            break
    else:
        raise ValueError("no stack of up to 32 PMOS keeps the start-up current under the aim")
    log(report, f"start-up: MS1 {series} x {LEAKER[0]:g}/{LEAKER[1]:g} um PMOS in series, MS2 "
                f"{sizes['device']['MS2']['width_um']:g}/{length:g} um on NG, MS3 and MSS "
                f"{INJECTOR[0]:g}/{INJECTOR[1]:g} um")

    # MS3 and MSS inject at PD release: wide enough to pull NP down within 0.1 us at the 1.08 V corners
    for name in ("MS3", "MSS"):
        sizes["device"][name] = dict(width_um=INJECTOR[0], length_um=INJECTOR[1], fingers=1, series=1)

    choose_sense(sizes, kit, comparator, targets, report)
    return sizes


def size_of(device):
    return dict(width_um=device.width, length_um=device.length, fingers=device.fingers, series=device.series)


def choose_sense(sizes, kit, comparator, targets, report):
    """The sizes of BIAS_OK: the replica of the comparator's folding node, its comparison with VREF, the
    half-current detector, the gates and the switches."""
    d = devices(sizes)
    mirror, unit = d["MP1"], d["MN1"]

    # Replica: MLC and MDC as the comparator has them, and one finger of its PMOS cascode
    for name, original in REPLICA.items():
        sizes["device"][name] = size_of(comparator[original])
    cascode = comparator["MCA"]
    finger = Device("pmos", cascode.width / cascode.fingers, cascode.length, 1)
    sizes["device"]["MRC"] = size_of(finger)

    # MRS: the narrowest whose rising level at the fast corner keeps the room target under the lowest supply;
    # MRH: the narrowest that then opens the hysteresis target between the two levels there
    def level(name, width, released=False):
        sizes["device"][name] = dict(width_um=width, length_um=mirror.length, fingers=1, series=1)
        return release(sizes, kit, FAST, comparator, released)

    sizes["device"]["MRH"] = dict(width_um=SENSE_WIDTHS[0], length_um=mirror.length, fingers=1, series=1)
    source = next((width for width in SENSE_WIDTHS
                   if level("MRS", width) <= LOWEST_SUPPLY - targets.release_room_mv * 1e-3), None)
    if source is None:
        raise ValueError(f"no MRS up to {SENSE_WIDTHS[-1]:g} um releases {targets.release_room_mv:g} mV under "
                         f"{LOWEST_SUPPLY:g} V at {FAST}")
    level("MRS", source)
    rise = release(sizes, kit, FAST, comparator)
    step = next((width for width in SENSE_WIDTHS
                 if rise - level("MRH", width, True) >= targets.sense_hysteresis_mv * 1e-3), None)
    if step is None:
        raise ValueError(f"no MRH up to {SENSE_WIDTHS[-1]:g} um opens {targets.sense_hysteresis_mv:g} mV of "
                         f"hysteresis at {FAST}")
    fall = level("MRH", step, True)

    # Comparison of FR with VREF: a pair of 10/2 um, a quarter of MN1's current in its tail, an eighth in the
    # second stage
    for name, device in (("MCP", Device("nmos", 10.0, 2.0)), ("MCN", Device("nmos", 10.0, 2.0)),
                         ("MCT", Device("nmos", unit.width / 4, unit.length)),
                         ("MCS", Device("nmos", unit.width / 8, unit.length)),
                         ("MCD", Device("pmos", 1.0, mirror.length)), ("MCM", Device("pmos", 1.0, mirror.length)),
                         ("MCO", Device("pmos", 1.0, mirror.length))):
        sizes["device"][name] = size_of(device)

    # Half-current detector: a copy of the reference against part of MN1 over a resistor of whole segments of
    # R, so that MHN stops sinking the copy when the reference passes the target share of its final value. The
    # copy is MP1's size in series, because a narrower PMOS copies the reference 15 % to 20 % high in ngspice
    # (1/2 um against 4/2 um at typical and the corners), which moved the threshold to 37 % of the final current
    series = round(1 / targets.half_copy)
    copy = Device("pmos", mirror.width, mirror.length, 1, series)
    sink = Device("nmos", unit.width * targets.half_width, unit.length,
                  max(1, round(unit.fingers * targets.half_width)))
    ratio = math.log(targets.half_width / targets.half_copy) / (
        targets.half_copy * targets.half_fraction * math.log(targets.ratio))
    sizes["device"]["MHP"] = size_of(copy)
    sizes["device"]["MHN"] = size_of(sink)
    sizes["device"]["MHC"] = size_of(Device("nmos", sink.width, CASCODE_LENGTH, sink.fingers))
    sizes["half"] = dict(width_um=sizes["resistor"]["width_um"], length_um=sizes["resistor"]["length_um"],
                         segments=max(1, round(ratio)) * sizes["resistor"]["segments"])

    # Gates, switches and the supply switch of the BIAS_OK branches
    for name, (kind, *_nets) in bias.SENSE.items():
        if name in sizes["device"]:
            continue
        width, length = LOGIC_P if kind == "pmos" else LOGIC_N
        sizes["device"][name] = dict(width_um=width, length_um=length, fingers=1, series=1)
    # MSR carries MRL's leg and the comparison's tail, a quarter of the reference
    legs = sizes["device"]["MRL"]["width_um"] / comparator["MREF"].width + 0.25
    switch = narrowest(kit, "nmos", lambda corner: legs * PLAN_FAST_IREF, lambda corner: Model(kit, corner).vdd,
                       targets)
    sizes["device"]["MSR"] = dict(width_um=switch.width, length_um=SWITCH[1], fingers=1, series=1)
    for name in ("MRW", "MCU", "MCZ", "MHZ"):
        sizes["device"][name] = dict(width_um=SWITCH[0], length_um=SWITCH[1], fingers=1, series=1)

    log(report, f"BIAS_OK: replica MRL {comparator['MLC'].width:g}/{comparator['MLC'].length:g} um, MRD "
                f"{comparator['MDC'].series} x {comparator['MDC'].width:g}/{comparator['MDC'].length:g} um, MRC "
                f"{finger.width:g}/{finger.length:g} um; MRS {source:g}/{mirror.length:g} um releases at "
                f"{rise:.3f} V at {FAST}, and MRH {step:g}/{mirror.length:g} um falls back at {fall:.3f} V")
    log(report, f"BIAS_OK: half-current detector MHP {series} x {copy.width:g}/{copy.length:g} um, MHN "
                f"{sink.width:g}/{sink.length:g} um over {sizes['half']['segments']} segments, {round(ratio)} times R ({ratio:.2f} R by "
                f"ln(w/p) / (p h ln K)), MSR {switch.width:g}/{SWITCH[1]:g} um")


def release(sizes, kit, corner, comparator, released=False):
    """The VDD in V at which FR reaches VREF, with MRH's current added once released.

    FR is VCR plus the VSG of MRC at MRS's copy of the reference. VCR is VDD less the VSG of the MDC copy at
    MRL's current, and MRL, gated by IB's line at the VGS of the comparator's MREF, leaves saturation at the hot
    corners, so its current is taken with its drain at VCR (the EKV forward and reverse terms), which makes VCR
    and FR move by less than VDD there.
    """
    model = Model(kit, corner)
    d = devices(sizes)
    current = reference(sizes, kit, corner)
    gate = model.vgs(comparator["MREF"], output(sizes, kit, corner))
    width = d["MRS"].width + (d["MRH"].width if released else 0.0)
    source = current * width / d["MP1"].width
    leg = triode(model, d["MRL"], gate)

    def folding(supply):
        low, high = 1e-4, supply
        for _ in range(50):
            middle = (low + high) / 2
            if supply - model.vgs(d["MRD"], leg(middle)) > middle:
                low = middle
            else:
                high = middle
        return low + model.vgs(d["MRC"], source, supply - VREF)

    low, high = 0.3, 1.6
    if not folding(low) < VREF < folding(high):
        raise ValueError(f"FR does not cross VREF between {low:g} V and {high:g} V at {corner}")
    for _ in range(40):
        middle = (low + high) / 2
        if folding(middle) < VREF:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def triode(model, device, vgs):
    """The current of an NMOS with its source on VSS and its gate at vgs, as a function of its drain voltage."""
    params = model.params(device)
    slope = 2 * params["n"] * model.ut

    def current(vds):
        forward = math.log1p(math.exp((vgs - params["vt0_v"]) / slope)) ** 2
        reverse = math.log1p(math.exp((vgs - params["vt0_v"] - params["n"] * vds) / slope)) ** 2
        return params["ispec_na"] * 1e-9 * device.ratio * (forward - reverse)

    return current


def half_share(sizes, kit, corner):
    """The share of the final reference current at which MHN stops sinking MHP's copy: the current I at which
    VGS(MN1, I) - p I RH equals VGS(MHN, p I) with its source p I RH above its bulk, by bisection."""
    model = Model(kit, corner)
    d = devices(sizes)
    final = reference(sizes, kit, corner)
    copy = d["MHP"].ratio / d["MP1"].ratio
    size = sizes["half"]
    ohm = string_ohm(size, kit, corner)

    def excess(current):
        drop = copy * current * ohm
        return model.vgs(d["MN1"], current) - drop - model.vgs(d["MHN"], copy * current, drop)

    low, high = 0.02 * final, 2 * final
    if not (excess(low) > 0 > excess(high)):
        raise ValueError(f"the half-current detector has no threshold between 0.02 and 2 times IREF at {corner}")
    return log_bisect(excess, low, high) / final


def np_tau(model, mirror, current, targets):
    """C/gm of the NP line: the decoupling of the target and the gates of the four PMOS, over MP1's gm."""
    units = math.ceil(targets.decap_pf * 1e3 / unit_ff(DECAP_UNIT, DECAP_UNIT))
    units += units % 2
    capacitance = units * unit_ff(DECAP_UNIT, DECAP_UNIT) * 1e-15 + 4 * model.cgg(mirror)
    return capacitance / model.gm(mirror, current)


def mismatch_nmos():
    return mismatch()[("nmos", "vt_mv_um")]


def predict(sizes, kit, comparator, targets=TARGETS, report=print):
    """Print every prediction of the bias generator and return the targets it misses."""
    misses = []
    log(report, "\nBIAS_OK per corner: rising and falling release levels (V), their hysteresis (mV), and the share of "
                "the final reference current at which the half-current detector releases")
    for corner in kit["corner"]:
        rise = release(sizes, kit, corner, comparator)
        fall = release(sizes, kit, corner, comparator, released=True)
        share = half_share(sizes, kit, corner)
        log(report, f"  {corner:13s} {rise:6.3f} {fall:6.3f} {(rise - fall) * 1e3:5.1f} {share:5.2f}")
        if rise >= LOWEST_SUPPLY:
            misses.append(f"BIAS_OK releases at {rise:.3f} V at {corner}, not under {LOWEST_SUPPLY:g} V")
    log(report, "\nbias generator per corner: IREF into each IB (uA), the MN2 branch (uA), the plan's n UT ln K / R "
                "(uA), start-up current after release (uA), what MS2 can sink on NG (uA), generator supply with both "
                "outputs (uA)")
    for corner in kit["corner"]:
        current = reference(sizes, kit, corner)
        into = output(sizes, kit, corner)
        start = startup_current(sizes, kit, corner)
        sensor = sensor_current(sizes, kit, corner)
        supply = 2 * current + 2 * into + start
        log(report, f"  {corner:13s} {into * 1e6:6.3f} {current * 1e6:6.3f} {formula(sizes, kit, corner) * 1e6:6.3f} "
                    f"{start * 1e6:6.3f} {sensor * 1e6:6.3f} {supply * 1e6:6.2f}")
        if start > targets.startup_ua * 1e-6:
            misses.append(f"start-up current {start * 1e6:.3f} uA at {corner} is over {targets.startup_ua:g} uA")
        if sensor < 2 * start:
            misses.append(f"MS2 sinks {sensor * 1e6:.3f} uA at {corner}, under twice the start-up's "
                          f"{start * 1e6:.3f} uA, so SX may not fall")
    log(report, f"\nreference lines after PD release at {SLOW}: C (pF), swing (V), start-up drive (uA), slewing "
                "C dV/I (us), C/gm (us), settling to a tenth of the swing, slewing + ln 10 C/gm (us)")
    for name, line in lines(sizes, kit, SLOW).items():
        log(report, f"  {name:3s} {line['capacitance'] * 1e12:5.3f} {line['swing']:5.3f} {line['drive'] * 1e6:6.2f} "
                    f"{line['slew'] * 1e6:5.3f} {line['tau'] * 1e6:5.3f} {line['settle'] * 1e6:5.3f}")
        if line["settle"] > targets.settle_us * 1e-6:
            misses.append(f"reference line {name} settles in {line['settle'] * 1e6:.2f} us at {SLOW}, over the "
                          f"{targets.settle_us:g} us budget")
    if decap_ff(sizes) < targets.decap_pf * 1e3:
        misses.append(f"decoupling {decap_ff(sizes):.0f} fF a line is under {targets.decap_pf:g} pF")
    leak = power_down(sizes, kit, FAST)
    log(report, f"\npower-down current at {FAST}: {leak * 1e9:.2f} nA from MSP, MSS, MPI, MSR, MIN1, MIP2 and MIN3 "
                f"(budget {targets.power_down_na:g} nA)")
    if leak > targets.power_down_na * 1e-9:
        misses.append(f"power-down current {leak * 1e9:.1f} nA at {FAST} is over {targets.power_down_na:g} nA")
    return misses


def render(sizes, generator):
    """The sizes file as text."""
    lines_out = [f"# design/bias.toml, written by {generator} from design/kit.toml; do not edit",
                 "# Widths and lengths in um. MN2 and MN4 take ratio times the fingers of MN1 and MN3."]
    for table in ("pair", "cascode", "mirror", "resistor", "decap", "half"):
        lines_out += ["", f"[{table}]"]
        for key, value in sizes[table].items():
            integer = key in ("fingers", "ratio", "units", "series", "segments")
            lines_out.append(f"{key} = {int(value) if integer else number(value)}")
    for name in bias.DEVICES:
        size = sizes["device"][name]
        lines_out += ["", f"[device.{name}]"]
        lines_out += [f"{key} = {int(value) if key in ('fingers', 'series') else number(value)}"
                      for key, value in size.items()]
    return "\n".join(lines_out) + "\n"
