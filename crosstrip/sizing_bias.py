"""Bias generator sizing by hand analysis, called by the sizing script (crosstrip.sizing)

Every quantity comes from the fitted kit file (design/kit.toml) through the hand equations of crosstrip.sizing.
The reference current is the solution of VGS(MN1, I) = I R + VGS(MN2, I) with MN2's source I R above its bulk
(VSS), which in weak inversion is the plan's IREF = n UT ln K / R.
"""

import math
from dataclasses import dataclass

from . import kitfit
from .checks.capacitance import unit_ff
from .sizing import FAST, SLOW, TYPICAL, Device, Model, log, mismatch

OUT_NAME = "bias.toml"
RATIO = 4
FINGER_WIDTH = 10.0
PAIR_LENGTHS = (1.0, 2.0, 5.0)
CASCODE_LENGTH = 1.0
MIRROR_LENGTH = 10.0
MIRROR_WIDTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
RESISTOR_WIDTH = 1.0
LEAKER = (0.3, 10.0)
SWITCH = (0.3, 0.13)
INJECTOR = (1.0, 0.13)
SWITCH_WIDTHS = tuple(round(0.3 + 0.1 * step, 1) for step in range(38))
SWITCH_AIM = 0.8
DECAP_UNIT = 10.0
SETTLED_TAUS = 3
KELVIN = 273.15


@dataclass(frozen=True)
class Targets:
    """The plan's bias generator targets, in the units their names give."""

    iref_ua: float = 1.0
    ratio: int = RATIO
    pair_ic: float = 0.25
    pair_sigma_pct: float = 2.0
    load_gm_id: float = 8.0
    startup_ua: float = 0.2
    decap_pf: float = 0.5
    power_down_na: float = 20.0
    switch_vds_v: float = 0.010
    settle_us: float = 0.5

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
        for name in ("iref_ua", "pair_ic", "pair_sigma_pct", "load_gm_id", "startup_ua", "switch_vds_v"):
            if not getattr(self, name) > 0:
                problems.append(f"{name} must be positive")
        if problems:
            raise ValueError("; ".join(problems))
        return self


TARGETS = Targets()


def devices(sizes):
    """The hand model's devices of a sizes table (as crosstrip.cells.bias reads it), by schematic name."""
    pair, cascode, mirror = sizes["pair"], sizes["cascode"], sizes["mirror"]
    ratio = int(pair["ratio"])
    width = pair["finger_width_um"] * pair["fingers"]
    d = {
        "MN1": Device("nmos", width, pair["length_um"], int(pair["fingers"])),
        "MN2": Device("nmos", width * ratio, pair["length_um"], int(pair["fingers"]) * ratio),
        "MN3": Device("nmos", cascode["finger_width_um"] * cascode["fingers"], cascode["length_um"],
                      int(cascode["fingers"])),
        "MP1": Device("pmos", mirror["width_um"], mirror["length_um"], int(mirror["fingers"])),
    }
    d["MN4"] = Device("nmos", d["MN3"].width * ratio, cascode["length_um"], d["MN3"].fingers * ratio)
    for name, (kind, *_nets) in SINGLE_KINDS.items():
        size = sizes["device"][name]
        d[name] = Device(kind, size["width_um"], size["length_um"], int(size["fingers"]), int(size["series"]))
    return d


SINGLE_KINDS = {"MS1": ("pmos",), "MS2": ("nmos",), "MS3": ("nmos",), "MSS": ("nmos",), "MS5": ("pmos",),
                "MSP": ("nmos",), "MPU": ("pmos",), "MND": ("nmos",), "MPI": ("pmos",), "MNI": ("nmos",)}


def resistance(sizes, kit, corner):
    """The rppd resistor in ohm at the corner's passive corner, from the kit file's sheet resistance."""
    size = sizes["resistor"]
    return kit["rppd"][corner]["sheet_ohm"] * size["length_um"] / size["width_um"]


def reference(sizes, kit, corner):
    """IREF in A: VGS(MN1, I) = I R + VGS(MN2, I, VSB = I R), solved by bisection in log I."""
    model = Model(kit, corner)
    d = devices(sizes)
    ohm = resistance(sizes, kit, corner)

    def excess(current):
        return model.vgs(d["MN1"], current) - current * ohm - model.vgs(d["MN2"], current, current * ohm)

    low, high = 1e-10, 1e-4
    if not (excess(low) > 0 > excess(high)):
        raise ValueError(f"the reference has no operating point between {low:g} A and {high:g} A at {corner}")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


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
    """Voltages of the reference lines at the operating point: NG, NC and NP."""
    model = Model(kit, corner)
    d = devices(sizes)
    current = reference(sizes, kit, corner)
    ng = model.vgs(d["MN1"], current)
    nc = ng + model.vgs(d["MN3"], current, ng)
    np_line = model.vdd - model.vgs(d["MP1"], current)
    return dict(current=current, ng=ng, nc=nc, np=np_line)


def decap_ff(sizes):
    """One side of the decoupling array in fF, from the kit model's area and perimeter terms."""
    side = sizes["decap"]["unit_um"]
    return sizes["decap"]["units"] * unit_ff(side, side)


def lines(sizes, kit, corner=SLOW):
    """Each reference gate line after PD release at the corner's reference current: capacitance, swing from its
    power-down rail, slewing C dV / I and time constant C / gm."""
    model = Model(kit, corner)
    d = devices(sizes)
    point = points(sizes, kit, corner)
    current = point["current"]
    decap = decap_ff(sizes) * 1e-15
    ng_gates = model.cgg(d["MN1"]) + model.cgg(d["MN2"]) + model.cgg(d["MS2"])
    np_gates = 4 * model.cgg(d["MP1"])
    found = {
        "NG": (decap + ng_gates, point["ng"], model.gm(d["MN1"], current)),
        "NP": (decap + np_gates, model.vdd - point["np"], model.gm(d["MP1"], current)),
    }
    result = {}
    for name, (capacitance, swing, gm) in found.items():
        slew = capacitance * swing / current
        tau = capacitance / gm
        result[name] = dict(capacitance=capacitance, swing=swing, slew=slew, tau=tau,
                            settle=slew + SETTLED_TAUS * tau)
    return result


def power_down(sizes, kit, corner=FAST):
    """Power-down current in A: the off current of each short switch that holds VDD across it with PD high.

    MSP (NP at VDD over the MN4 branch), MSS (VST pulled up by MS3 over the start-up) and the PD inverter's
    PMOS MPI. The long PMOS of the reference and of MS1 are off with their gates at VDD and are not counted:
    the kit file fits no off current at L = 10 um.
    """
    model = Model(kit, corner)
    d = devices(sizes)
    total = 0.0
    for name in ("MSP", "MSS", "MPI"):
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


def choose(kit, targets=TARGETS, report=print):
    """Every size of the bias generator, from the targets."""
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

    # PMOS mirror: the widest at L = 10 um still in strong inversion, for matched outputs
    mirror = None
    for width in MIRROR_WIDTHS:
        device = Device("pmos", width, MIRROR_LENGTH, 1)
        if tt.gm(device, iref) / iref <= targets.load_gm_id:
            mirror = device
    if mirror is None:
        raise ValueError(f"no PMOS mirror width keeps gm/ID at or under {targets.load_gm_id:g} /V")
    log(report, f"PMOS mirror (MP1, MP2, MPA, MPB): {mirror.width:g}/{MIRROR_LENGTH:g} um, gm/ID "
                f"{tt.gm(mirror, iref) / iref:.1f} /V")

    sizes = {
        "pair": dict(finger_width_um=FINGER_WIDTH, length_um=length, fingers=fingers, ratio=targets.ratio),
        "cascode": dict(finger_width_um=FINGER_WIDTH, length_um=CASCODE_LENGTH, fingers=fingers),
        "mirror": dict(width_um=mirror.width, length_um=MIRROR_LENGTH, fingers=1),
        "resistor": dict(width_um=RESISTOR_WIDTH, length_um=100.0),
        "decap": dict(units=0, unit_um=DECAP_UNIT),
        "device": {name: dict(width_um=SWITCH[0], length_um=SWITCH[1], fingers=1, series=1)
                   for name in SINGLE_KINDS},
    }
    # MS2 senses NG with half MN1's width at MN1's length
    sizes["device"]["MS2"] = dict(width_um=FINGER_WIDTH * fingers / 2, length_um=length,
                                  fingers=max(1, math.ceil(fingers / 2)), series=1)

    # Resistor: the squares that give the target at typical, to the micrometre
    low, high = 1.0, 2000.0
    for _ in range(60):
        middle = (low + high) / 2
        sizes["resistor"]["length_um"] = middle
        if reference(sizes, kit, TYPICAL) > iref:
            low = middle
        else:
            high = middle
    sizes["resistor"]["length_um"] = float(round((low + high) / 2))
    squares = sizes["resistor"]["length_um"] / RESISTOR_WIDTH
    log(report, f"rppd: {RESISTOR_WIDTH:g} x {sizes['resistor']['length_um']:g} um, {squares:g} squares, "
                f"{resistance(sizes, kit, TYPICAL) / 1e3:.1f} kohm at {TYPICAL}")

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

    # MSP: the narrowest that passes the reference with VDS under the limit, its gate at VDD over NP
    msp = narrowest(kit, "nmos", lambda corner: reference(sizes, kit, corner),
                    lambda corner: Model(kit, corner).vdd - points(sizes, kit, corner)["np"], targets)
    sizes["device"]["MSP"] = dict(width_um=msp.width, length_um=SWITCH[1], fingers=1, series=1)
    log(report, f"power-down: MSP {msp.width:g}/{SWITCH[1]:g} um in the MN4 branch; MPU, MND, MS5 and the PD inverter"
                f" {SWITCH[0]:g}/{SWITCH[1]:g} um")
    return sizes


def mismatch_nmos():
    return mismatch()[("nmos", "vt_mv_um")]


def predict(sizes, kit, targets=TARGETS, report=print):
    """Print every prediction of the bias generator and return the targets it misses."""
    misses = []
    log(report, "\nbias generator per corner: IREF (uA), the plan's n UT ln K / R (uA), start-up current after "
                "release (uA), what MS2 can sink on NG (uA), generator supply with both outputs (uA)")
    for corner in kit["corner"]:
        current = reference(sizes, kit, corner)
        start = startup_current(sizes, kit, corner)
        sensor = sensor_current(sizes, kit, corner)
        supply = 4 * current + start
        log(report, f"  {corner:13s} {current * 1e6:6.3f} {formula(sizes, kit, corner) * 1e6:6.3f} "
                    f"{start * 1e6:6.3f} {sensor * 1e6:6.3f} {supply * 1e6:6.2f}")
        if start > targets.startup_ua * 1e-6:
            misses.append(f"start-up current {start * 1e6:.3f} uA at {corner} is over {targets.startup_ua:g} uA")
        if sensor < 2 * start:
            misses.append(f"MS2 sinks {sensor * 1e6:.3f} uA at {corner}, under twice the start-up's "
                          f"{start * 1e6:.3f} uA, so SX may not fall")
    log(report, f"\nreference lines after PD release at {SLOW}: C (pF), swing (V), slewing C dV/I (us), C/gm (us), "
                f"slewing + {SETTLED_TAUS} C/gm (us)")
    for name, line in lines(sizes, kit, SLOW).items():
        log(report, f"  {name:3s} {line['capacitance'] * 1e12:5.3f} {line['swing']:5.3f} {line['slew'] * 1e6:5.3f} "
                    f"{line['tau'] * 1e6:5.3f} {line['settle'] * 1e6:5.3f}")
        if line["settle"] > targets.settle_us * 1e-6:
            misses.append(f"reference line {name} settles in {line['settle'] * 1e6:.2f} us at {SLOW} on the "
                          f"reference current alone, over the {targets.settle_us:g} us budget; the start-up's "
                          "overdrive must make it up")
    if decap_ff(sizes) < targets.decap_pf * 1e3:
        misses.append(f"decoupling {decap_ff(sizes):.0f} fF a line is under {targets.decap_pf:g} pF")
    leak = power_down(sizes, kit, FAST)
    log(report, f"\npower-down current at {FAST}: {leak * 1e9:.2f} nA from MSP, MSS and MPI (budget "
                f"{targets.power_down_na:g} nA)")
    if leak > targets.power_down_na * 1e-9:
        misses.append(f"power-down current {leak * 1e9:.1f} nA at {FAST} is over {targets.power_down_na:g} nA")
    return misses


def number(value):
    return f"{value:.4g}" if not float(value).is_integer() else f"{float(value):.1f}"


def render(sizes, generator):
    """The sizes file as text."""
    lines_out = [f"# design/bias.toml, written by {generator} from design/kit.toml; do not edit",
                 "# Widths and lengths in um. MN2 and MN4 take ratio times the fingers of MN1 and MN3."]
    for table in ("pair", "cascode", "mirror", "resistor", "decap"):
        lines_out += ["", f"[{table}]"]
        for key, value in sizes[table].items():
            integer = key in ("fingers", "ratio", "units", "series")
            lines_out.append(f"{key} = {int(value) if integer else number(value)}")
    for name, size in sizes["device"].items():
        lines_out += ["", f"[device.{name}]"]
        lines_out += [f"{key} = {int(value) if key in ('fingers', 'series') else number(value)}"
                      for key, value in size.items()]
    return "\n".join(lines_out) + "\n"
