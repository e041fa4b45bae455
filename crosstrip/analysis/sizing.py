"""Comparator sizing by hand analysis"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kitfit, sizing_bias
from ..cells import comparator
from ..sim import spice
from .handmodel import FAST, SLOW, SWITCH_AIM, SWITCH_WIDTHS, TYPICAL, Device, Model, log, mismatch, number

# The header keeps the module's name from before it moved into crosstrip.analysis, so that design/*.toml stay byte for byte
GENERATOR = "crosstrip.sizing (make design)"
OUT = Path("design/comparator.toml")
BIAS_OUT = Path("design/bias.toml")
VREF = 0.6
TAP = 0.010
SETTLED_TAUS = 3
MODEL_ALLOWANCE_V = 0.040
FAST_START_US = 0.2


@dataclass(frozen=True)
class Targets:
    """The plan's sizing targets, in the units their names give."""

    tail_ua: float = 1.0
    folding_ratio: float = 2.0
    supply_typical_ua: float = 6.0
    supply_most_ua: float = 8.0
    input_area_um2: float = 50.0
    load_offset_mv: float = 0.6
    total_offset_mv: float = 1.3
    trip_error_mv: float = 1.0
    margin_v: float = 0.050
    settle_us: float = 1.0
    load_ff: float = 50.0
    delay_ns: float = 300.0
    overdrive_mv: float = 10.0
    switch_vds_v: float = 0.010
    load_gm_id: float = 8.0
    detector_ua: float = 20.0
    generator_ua: float = 2.2

    def check(self):
        """Refuse targets that no design can meet or that contradict the plan."""
        problems = []
        if self.folding_ratio < 1.5:
            problems.append(f"folding_ratio {self.folding_ratio:g} leaves a cascode branch under I_T/2 "
                            "with one pair fully steered")
        if self.input_area_um2 < 50.0:
            problems.append(f"input_area_um2 {self.input_area_um2:g} is under the plan's 50 um2")
        if self.total_offset_mv > 2.0:
            problems.append(f"total_offset_mv {self.total_offset_mv:g} is not inside the 2 mV offset limit")
        if self.trip_error_mv >= 3.0:
            problems.append(f"trip_error_mv {self.trip_error_mv:g} leaves nothing of the 3 mV trip band")
        if self.settle_us > 1.0:
            problems.append(f"settle_us {self.settle_us:g} is over the comparators' 1.0 us wake-up budget")
        if self.delay_ns > 1000.0:
            problems.append(f"delay_ns {self.delay_ns:g} is over the 1000 ns delay limit")
        if self.supply_most_ua > 20.0:
            problems.append(f"supply_most_ua {self.supply_most_ua:g} is over the 20 uA supply limit")
        if self.margin_v <= 0:
            problems.append("margin_v must be positive")
        for name in ("tail_ua", "supply_typical_ua", "supply_most_ua", "load_offset_mv", "total_offset_mv",
                     "load_ff", "overdrive_mv", "switch_vds_v", "load_gm_id"):
            if not getattr(self, name) > 0:
                problems.append(f"{name} must be positive")
        if problems:
            raise ValueError("; ".join(problems))
        return self


@dataclass
class Design:
    devices: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.devices[name]


def least(values):
    """The name and value of the smallest entry."""
    name = min(values, key=values.get)
    return name, values[name]


# Operating point at the trip point, one comparator
def operating_point(design, kit, corner):
    model = Model(kit, corner)
    d = design.devices
    ib = kitfit.bench_current(kit, corner)
    ref_vgs = model.vgs(d["MREF"], ib)
    va_n = model.early(d["MREF"])

    # Tails and the inputs at the trip point, each input at half its tail
    tail = ib * d["MT"].width / d["MREF"].width
    source = VREF / 2
    for _ in range(20):
        source = VREF + TAP / 2 - model.vgs(d["M1"], tail / 2, source)
        tail = ib * d["MT"].width / d["MREF"].width * (1 + (source - ref_vgs) / va_n)

    # VB leg and the folding sources
    leg_b = ib * d["MLB"].width / d["MREF"].width
    vb = model.vdd - model.vgs(d["MDB"], leg_b)
    leg_b *= 1 + (vb - ref_vgs) / va_n
    vsg_b = model.vgs(d["MDB"], leg_b)
    folding = leg_b * d["MA"].width / d["MDB"].width

    # VCP leg, VCN leg and the branch current at balance
    leg_c = ib * d["MLC"].width / d["MREF"].width
    vcp = model.vdd - model.vgs(d["MDC"], leg_c)
    leg_n = leg_b * d["MLN"].width / d["MDB"].width
    vcn = model.vgs(d["MDN"], leg_n)
    branch = folding - tail
    fold, xa = vcp, vcn
    for _ in range(20):
        fold = vcp + model.vgs(d["MCA"], branch, model.vdd - fold)
        xa = vcn - model.vgs(d["MNA"], branch, xa)
    oa = model.vgs(d["MM"], branch)

    # The output node sits at INV1's threshold at the trip point, the diode side at the mirror's VGS
    threshold = inverter_threshold(design, kit, corner)
    margins = {
        "M1": fold - source - model.vdsat(d["M1"], tail / 2),
        "MCB": fold - threshold - model.vdsat(d["MCA"], branch),
        "MNB": threshold - xa - model.vdsat(d["MNA"], branch),
        "MT": source - model.vdsat(d["MT"], tail),
        "MA": model.vdd - fold - model.vdsat(d["MA"], folding),
        "MCA": fold - oa - model.vdsat(d["MCA"], branch),
        "MM": xa - model.vdsat(d["MM"], branch),
        "MNA": oa - xa - model.vdsat(d["MNA"], branch),
        "MLB": vb - model.vdsat(d["MLB"], leg_b),
        "MLC": vcp - model.vdsat(d["MLC"], leg_c),
        "MLN": model.vdd - vcn - model.vdsat(d["MLN"], leg_n),
    }
    supply = ib + 2 * folding + leg_b + leg_c + leg_n
    return dict(ib=ib, tail=tail, folding=folding, branch=branch, leg_b=leg_b, leg_c=leg_c, leg_n=leg_n,
                source=source, vb=vb, vsg_b=vsg_b, vcp=vcp, vcn=vcn, fold=fold, oa=oa, xa=xa, ref_vgs=ref_vgs,
                margins=margins, supply=supply)


# Pair steering with the EKV model: the source voltage that makes both drains add up to the tail
def pair_currents(model, design, point, gate_one, gate_two):
    device, tail_device = design["M1"], design["MT"]
    low, high = -0.5, max(gate_one, gate_two)
    va = model.early(tail_device)
    params = model.params(device)
    for _ in range(80):
        source = (low + high) / 2
        tail = (point["ib"] * tail_device.width / design["MREF"].width
                * (1 + (source - point["ref_vgs"]) / va))
        shift = kitfit.vgs_shift(params, source)
        one = float(kitfit.ekv_current(params, device.ratio, gate_one - source - shift))
        two = float(kitfit.ekv_current(params, device.ratio, gate_two - source - shift))
        if one + two > tail:
            low = source
        else:
            high = source
    return one, two


def branch_currents(design, kit, corner, vfb):
    """Currents of the two PMOS cascodes of comparator A at VFB, from both drains of each folding node.

    The output branch that would carry more is held to the other by the mirror, so MCB carries the
    smaller of the two.
    """
    model = Model(kit, corner)
    point = operating_point(design, kit, corner)
    one, two = pair_currents(model, design, point, VREF + TAP, VREF)
    three, four = pair_currents(model, design, point, VREF, vfb)
    side_a = point["folding"] - one - three
    side_b = point["folding"] - two - four
    return side_a, min(side_a, side_b)


def offset(design, kit, corner=TYPICAL, coefficients=None):
    """Offset sigma in mV: inputs, folding sources, mirror and the tails' gain error at the tap."""
    coefficients = coefficients or mismatch()
    model = Model(kit, corner)
    point = operating_point(design, kit, corner)
    d = design.devices
    gm_in = model.gm(d["M1"], point["tail"] / 2)

    def current_sigma(device, current):
        """sigma(dI/I) of one device from its VT and current-factor terms."""
        vt = coefficients[(device.kind, "vt_mv_um")] * 1e-3 / math.sqrt(device.gate_area())
        beta = coefficients[(device.kind, "beta_pct_um")] * 1e-2 / math.sqrt(device.gate_area())
        return math.hypot(model.gm(device, current) / current * vt, beta)

    inputs = 2 * coefficients[("nmos", "vt_mv_um")] / math.sqrt(d["M1"].gate_area())
    sources = math.sqrt(2) * point["folding"] * current_sigma(d["MA"], point["folding"]) / gm_in * 1e3
    mirror = math.sqrt(2) * point["branch"] * current_sigma(d["MM"], point["branch"]) / gm_in * 1e3
    tails = TAP * 1e3 * math.sqrt(2) * current_sigma(d["MT"], point["tail"])
    loads = math.hypot(sources, mirror)
    total = math.sqrt(inputs**2 + loads**2 + tails**2)
    return dict(inputs=inputs, sources=sources, mirror=mirror, tails=tails, loads=loads, total=total, gm_in=gm_in)


def inverter_threshold(design, kit, corner):
    """Input voltage at which INV1's two devices carry the same current."""
    model = Model(kit, corner)
    d = design.devices
    low, high = 0.0, model.vdd
    for _ in range(60):
        middle = (low + high) / 2
        pull_down = float(kitfit.ekv_current(model.params(d["MO3"]), d["MO3"].ratio, middle))
        pull_up = float(kitfit.ekv_current(model.params(d["MO2"]), d["MO2"].ratio, model.vdd - middle))
        if pull_down > pull_up:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def trip_error(design, kit, corner):
    """Systematic trip error in mV from the output node resting at INV1's threshold rather than at OA.

    The cascodes pass the difference on to the mirror drains and the folding nodes, divided by their
    intrinsic gain, where the output conductances turn it into a current that the inputs must cancel.
    """
    model = Model(kit, corner)
    point = operating_point(design, kit, corner)
    d = design.devices
    step = inverter_threshold(design, kit, corner) - point["oa"]
    branch = point["branch"]
    mirror_side = step * branch / model.early(d["MNA"]) / model.gm(d["MNA"], branch) * branch / model.early(d["MM"])
    folding_side = step * branch / model.early(d["MCA"]) / model.gm(d["MCA"], branch)
    folding_side *= point["folding"] / model.early(d["MA"]) + point["tail"] / model.early(d["M1"])
    gm_in = model.gm(d["M1"], point["tail"] / 2)
    return (mirror_side + folding_side) / gm_in * 1e3


def bias_lines(design, kit, corner=SLOW):
    """Slewing time C dV / I and time constant C / gm of every bias line, at the corner's reference current."""
    model = Model(kit, corner)
    point = operating_point(design, kit, corner)
    d = design.devices
    lines = {
        "tail gate (IB)": ([d["MREF"], d["MT"], d["MT"], d["MLB"], d["MLC"]], point["ref_vgs"], point["ib"],
                           model.gm(d["MREF"], point["ib"])),
        "folding source gate (VB)": ([d["MA"], d["MA"], d["MDB"], d["MLN"]], point["vsg_b"], point["leg_b"],
                                     model.gm(d["MDB"], point["leg_b"])),
        "PMOS cascode gate (VCP)": ([d["MCA"], d["MCA"], d["MDC"]], model.vdd - point["vcp"], point["leg_c"],
                                    model.gm(d["MDC"], point["leg_c"])),
        "NMOS cascode gate (VCN)": ([d["MNA"], d["MNA"], d["MDN"]], point["vcn"], point["leg_n"],
                                    model.gm(d["MDN"], point["leg_n"])),
        "mirror gate (OA)": ([d["MM"], d["MM"]], point["oa"], point["branch"], model.gm(d["MM"], point["branch"])),
    }
    found = {}
    for name, (gates, swing, current, gm) in lines.items():
        capacitance = sum(model.cgg(gate) for gate in gates)
        found[name] = dict(capacitance=capacitance, swing=swing, current=current, slew=capacitance * swing / current,
                           tau=capacitance / gm)
    return found


def delay(design, kit, corner=SLOW, overdrive=TAP):
    """Time from a step of the overdrive past the trip point to OUT at VDD/2, with its parts.

    At rest the comparator sits 10 mV on the other side, where the output branch would carry more than
    the mirror takes. The folding node then rises until its PMOS source leaves saturation far enough to
    give up that current, and the output node follows it through the cascode. After the step both nodes
    fall back together. The folding source recovers its deficit as they fall, so they discharge on about
    half the imbalance current on average, and the output node alone then falls to INV1's threshold.

    It is held against the delay bench at 10 mV only. At small overdrives it scales as 1/overdrive, which
    the bench does not: called with 0.5 mV at ss_1v08_m40c it gives 2.79 us against the delay bench's 0.80 us
    in the signoff run of make check at the commit that added the bench (the README's comparator results),
    so read small overdrives from the bench.
    """
    model = Model(kit, corner)
    point = operating_point(design, kit, corner)
    d = design.devices
    gm_in = model.gm(d["M1"], point["tail"] / 2)
    current = min(gm_in * overdrive, point["tail"])
    folding_node = 2 * model.cdrain(d["M1"]) + model.cdrain(d["MA"]) + model.cdrain(d["MCA"])
    output_node = model.cdrain(d["MCA"]) + model.cdrain(d["MNA"]) + model.cgg(d["MO2"]) + model.cgg(d["MO3"])
    rest = model.vdd - model.vdsat(d["MA"], point["folding"]) * (1 - math.sqrt(current / point["folding"]))
    raised = max(rest - point["fold"], 0.0)
    threshold = inverter_threshold(design, kit, corner)
    recover = (folding_node + output_node) * raised / (current / 2)
    fall = output_node * max(point["fold"] - threshold, 0.0) / current
    drive = float(kitfit.ekv_current(model.params(d["MO2"]), d["MO2"].ratio, model.vdd - threshold))
    output = TARGETS.load_ff * 1e-15 * model.vdd / 2 / drive
    return dict(total=recover + fall + output, recover=recover, fall=fall, output=output, raised=raised,
                folding_node=folding_node, output_node=output_node, current=current)


TARGETS = Targets()


# Candidate sizes the library draws, in um
TWO_FINGER_WIDTHS = (0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
NARROW_WIDTHS = (0.3, 0.45, 0.5, 0.6, 0.9)
LONG = 10.0
CASCODE_LENGTH = 1.0
SWITCH_LENGTH = 0.13
INVERTER_LENGTH = 0.5
LOW_VDD_CORNERS = ("ss_1v08_m40c", "ss_1v08_85c", "ff_1v08_m40c", "ff_1v08_85c")


def choose(kit, targets=TARGETS, report=print):
    """Every width, length and finger count of the comparator, from the targets."""
    targets.check()
    tt = Model(kit, TYPICAL)
    tail = targets.tail_ua * 1e-6
    folding = targets.folding_ratio * tail
    d = {}

    # Inputs: the largest quad the library draws, since the inputs' gates hang on the references
    d["M1"] = Device("nmos", 40.0, LONG, 4)
    area = d["M1"].gate_area()
    if area < targets.input_area_um2:
        raise ValueError(f"input area {area:g} um2 is under the target {targets.input_area_um2:g} um2")
    log(report, f"inputs: 40/10 um in 4 fingers, W*L = {area:g} um2 (target >= {targets.input_area_um2:g})")

    # Reference, tails and VB leg: the widest two-finger device still in strong inversion
    def widest(kind, current, length=LONG):
        best = None
        for width in TWO_FINGER_WIDTHS:
            device = Device(kind, width, length, 2)
            if tt.gm(device, current) / current <= targets.load_gm_id:
                best = device
        if best is None:
            raise ValueError(f"no {kind} width keeps gm/ID at or under {targets.load_gm_id:g} /V")
        return best

    d["MREF"] = widest("nmos", tail)
    d["MT"] = Device("nmos", d["MREF"].width, LONG, 2)
    d["MLB"] = Device("nmos", d["MREF"].width, LONG, 2)
    log(report, f"reference, tails and VB leg: {d['MREF'].width:g}/10 um, gm/ID "
                f"{tt.gm(d['MREF'], tail) / tail:.1f} /V at {targets.tail_ua:g} uA")

    # Cascodes: the PMOS near moderate inversion, the NMOS in weak inversion inside the low-voltage stack
    branch = folding - tail
    for name, kind, limit in (("MCA", "pmos", 2.5), ("MNA", "nmos", 0.3)):
        for width in TWO_FINGER_WIDTHS:
            device = Device(kind, width, CASCODE_LENGTH, 2)
            if tt.inversion(device, branch) <= limit:
                d[name] = device
                break
        else:
            raise ValueError(f"no {kind} cascode reaches IC {limit:g}")
        log(report, f"{kind} cascode: {d[name].width:g}/1 um, IC {tt.inversion(d[name], branch):.2f}")

    # Placeholders the searches below replace
    d.update(MA=Device("pmos", 4.0, LONG, 2), MDB=Device("pmos", 2.0, LONG, 1), MM=Device("nmos", 1.5, LONG, 2, 2),
             MLC=Device("nmos", 0.3, LONG, 1), MDC=Device("pmos", 0.45, LONG, 1, 2),
             MLN=Device("pmos", 0.5, LONG, 1), MDN=Device("nmos", 0.3, LONG, 1, 3),
             MO2=Device("pmos", 0.6, INVERTER_LENGTH), MO3=Device("nmos", 0.3, INVERTER_LENGTH))
    design = Design(d)

    # Folding sources: the widest whose VB line slews within the budget at the slow reference current
    chosen = None
    for width in TWO_FINGER_WIDTHS:
        d["MA"] = Device("pmos", width, LONG, 2)
        d["MDB"] = Device("pmos", width / targets.folding_ratio, LONG, 1)
        lines = bias_lines(design, kit, SLOW)
        slew = lines["folding source gate (VB)"]["slew"]
        gm_id = tt.gm(d["MA"], folding) / folding
        if slew <= targets.settle_us * 1e-6 and gm_id <= targets.load_gm_id:
            chosen = width
    if chosen is None:
        raise ValueError("no folding source width lets the VB line slew within the budget")
    d["MA"] = Device("pmos", chosen, LONG, 2)
    d["MDB"] = Device("pmos", chosen / targets.folding_ratio, LONG, 1)
    log(report, f"folding sources: {chosen:g}/10 um, gm/ID {tt.gm(d['MA'], folding) / folding:.1f} /V, "
                f"VB line slews in {bias_lines(design, kit, SLOW)['folding source gate (VB)']['slew'] * 1e6:.2f} us "
                f"at {SLOW}")

    # Mirror: among those within 10 % of the least referred offset, the most room in the low-voltage cascode
    # (mirror VGS less both VDSAT) at the slow and typical corners and in the output stack (VDD less the mirror
    # VGS and the VDSAT of the folding source and cascode) at the 1.08 V corners
    def rooms(corner):
        model = Model(kit, corner)
        point = operating_point(design, kit, corner)
        branch_current = point["branch"]
        cascode = point["oa"] - model.vdsat(d["MM"], branch_current) - model.vdsat(d["MNA"], branch_current)
        stack = (model.vdd - point["oa"] - model.vdsat(d["MA"], point["folding"])
                 - model.vdsat(d["MCA"], branch_current))
        return cascode, stack

    candidates = []
    for series in (1, 2, 3):
        for width in (1.0, 1.5, 2.0, 2.5, 3.0):
            d["MM"] = Device("nmos", width, LONG, 2, series)
            if bias_lines(design, kit, SLOW)["mirror gate (OA)"]["slew"] > targets.settle_us * 1e-6:
                continue
            cascode = min(rooms(corner)[0] for corner in (SLOW, TYPICAL))
            stack = min(rooms(corner)[1] for corner in (SLOW,) + LOW_VDD_CORNERS)
            candidates.append((offset(design, kit)["mirror"], min(cascode, stack), series, width, cascode, stack))
    if not candidates:
        raise ValueError("no mirror gate line slews within the budget")
    least_sigma = min(candidate[0] for candidate in candidates)
    sigma, room, series, width, cascode, stack = max(
        (candidate for candidate in candidates if candidate[0] <= 1.1 * least_sigma), key=lambda each: each[1])
    d["MM"] = Device("nmos", width, LONG, 2, series)
    log(report, f"mirror: {series} x {width:g}/10 um in series, referred sigma {sigma:.2f} mV, least room "
                f"{cascode * 1e3:.0f} mV in the low-voltage cascode at {SLOW} and {TYPICAL} and {stack * 1e3:.0f} mV in "
                f"the output stack at the 1.08 V corners, each for two {targets.margin_v * 1e3:.0f} mV margins")

    # INV1: half-micron gates, the PMOS width that puts the threshold nearest VDD/2 at typical. The PMOS is
    # kept to twice the NMOS, because the output node rests only a few hundred millivolts under VDD.
    d["MO3"] = Device("nmos", 0.3, INVERTER_LENGTH)
    best = None
    for width in [width for width in NARROW_WIDTHS if width <= 2 * d["MO3"].width]:
        d["MO2"] = Device("pmos", width, INVERTER_LENGTH)
        error = abs(inverter_threshold(design, kit, TYPICAL) - tt.vdd / 2)
        if best is None or error < best[0]:
            best = (error, width)
    d["MO2"] = Device("pmos", best[1], INVERTER_LENGTH)
    log(report, f"INV1: {best[1]:g}/0.5 and 0.3/0.5 um, threshold {inverter_threshold(design, kit, TYPICAL):.3f} V "
                f"at {TYPICAL}")

    # Cascode bias stacks: the target margin with the hand model's allowance at the target corners first,
    # then the best worst margin over the other 1.08 V corners
    aim = targets.margin_v + MODEL_ALLOWANCE_V

    def score(names, musts, others):
        """Sort key: the aim met at the target corners, then the other corners' worst, else the targets' worst."""
        must = min(operating_point(design, kit, corner)["margins"][name] for corner in musts for name in names)
        other = min(operating_point(design, kit, corner)["margins"][name] for corner in others for name in names)
        return (must >= aim, other if must >= aim else must), must, other

    best = None
    for series in (1, 2, 3):
        for width in NARROW_WIDTHS:
            d["MDC"] = Device("pmos", width, LONG, 1, series)
            key, must, other = score(("MA", "MCA", "MCB", "MLC"), (SLOW, FAST), LOW_VDD_CORNERS)
            if best is None or key > best[0]:
                best = (key, series, width, must, other)
    d["MDC"] = Device("pmos", best[2], LONG, 1, best[1])
    log(report, f"VCP diode: {best[1]} x {best[2]:g}/10 um on a {d['MLC'].width:g}/10 um leg, least margin of the "
                f"folding sources, PMOS cascodes and VCP leg {best[3] * 1e3:.0f} mV at {SLOW} and {FAST} (aim "
                f"{aim * 1e3:.0f} mV) and {best[4] * 1e3:.0f} mV over the 1.08 V corners")

    # The low-voltage cascode has no room for both margins at ff_1v32_85c, so only ss_1v08_m40c must hold
    fast = Model(kit, FAST)
    branch_fast = operating_point(design, kit, FAST)["branch"]
    room = (fast.vgs(d["MM"], branch_fast) - fast.vdsat(d["MM"], branch_fast) - fast.vdsat(d["MNA"], branch_fast)
            - 2 * targets.margin_v)
    log(report, f"low-voltage cascode room at {FAST}: VGS - VDSAT of the mirror less the cascode's VDSAT and two "
                f"margins is {room * 1e3:.0f} mV")
    best = None
    for series in (1, 2, 3):
        for width in NARROW_WIDTHS:
            d["MLN"] = Device("pmos", width, LONG, 1)
            d["MDN"] = Device("nmos", 0.3, LONG, 1, series)
            key, must, other = score(("MM", "MNA", "MNB"), (SLOW,), (TYPICAL, FAST))
            if best is None or key > best[0]:
                best = (key, series, width, must, other)
    d["MLN"] = Device("pmos", best[2], LONG, 1)
    d["MDN"] = Device("nmos", 0.3, LONG, 1, best[1])
    log(report, f"VCN diode: {best[1]} x 0.3/10 um on a {best[2]:g}/10 um leg, least margin of the mirror and NMOS "
                f"cascodes {best[3] * 1e3:.0f} mV at {SLOW} (aim {aim * 1e3:.0f} mV) and "
                f"{best[4] * 1e3:.0f} mV at {TYPICAL} and {FAST}")

    # Power-down switches: the narrowest that keeps VDS under the limit at every corner
    def narrowest(kind, current_at):
        for width in SWITCH_WIDTHS:
            device = Device(kind, width, SWITCH_LENGTH)
            if all(Model(kit, corner).ron(device) * current_at(corner) <= SWITCH_AIM * targets.switch_vds_v
                   for corner in kit["corner"]):
                return device
        raise ValueError(f"no {kind} switch up to {SWITCH_WIDTHS[-1]:g} um keeps VDS under the limit")

    d["MSW"] = narrowest("nmos", lambda corner: operating_point(design, kit, corner)["supply"])
    d["MO1"] = narrowest("pmos", lambda corner: inverter_current(design, kit, corner))
    for name, kind in (("MPU", "pmos"), ("MNT", "nmos"), ("MPI", "pmos"), ("MNI", "nmos"), ("MO4", "nmos")):
        d[name] = Device(kind, 0.3, SWITCH_LENGTH)
    log(report, f"power-down switch: {d['MSW'].width:g}/0.13 um, INV1's power-down switch {d['MO1'].width:g}/0.13 um, "
                "pull-ups, pull-downs and the PD inverter 0.3/0.13 um")
    return design


def inverter_current(design, kit, corner):
    """INV1's current with its input at its own threshold."""
    model = Model(kit, corner)
    threshold = inverter_threshold(design, kit, corner)
    return float(kitfit.ekv_current(model.params(design["MO3"]), design["MO3"].ratio, threshold))


# Sizes file


def render(design):
    d = design.devices
    lines = [f"# design/comparator.toml, written by {GENERATOR} from design/kit.toml; do not edit",
             "# Widths and lengths in um. The quad gives each input its own width.", "",
             "[quad]", f"length_um = {number(d['M1'].length)}", f"fingers = {d['M1'].fingers}",
             "width_um = {" + ", ".join(f"{name} = {number(d['M1'].width)}" for name in ("M1", "M2", "M3", "M4")) + "}",
             "", "[tails]", f"width_um = {number(d['MT'].width)}", f"length_um = {number(d['MT'].length)}",
             f"fingers = {d['MT'].fingers}",
             "", "[sources]", f"width_um = {number(d['MA'].width)}", f"length_um = {number(d['MA'].length)}",
             f"fingers = {d['MA'].fingers}", f"cascode_width_um = {number(d['MCA'].width)}",
             f"cascode_length_um = {number(d['MCA'].length)}", f"cascode_fingers = {d['MCA'].fingers}",
             "", "[mirror]", f"width_um = {number(d['MM'].width)}", f"length_um = {number(d['MM'].length)}",
             f"series = {d['MM'].series}", f"fingers = {d['MM'].fingers}",
             f"cascode_width_um = {number(d['MNA'].width)}", f"cascode_length_um = {number(d['MNA'].length)}",
             f"cascode_fingers = {d['MNA'].fingers}"]
    for name in comparator.SINGLES:
        device = d[name]
        lines += ["", f"[device.{name}]", f"width_um = {number(device.width)}", f"length_um = {number(device.length)}",
                  f"fingers = {device.fingers}", f"series = {device.series}"]
    return "\n".join(lines) + "\n"


def load_design(sizes):
    """A Design from a sizes file as the comparator schematic reads it."""
    table = comparator.load_sizes(sizes)
    quad = table["quad"]
    d = {"M1": Device("nmos", quad["width_um"]["M1"], quad["length_um"], int(quad["fingers"]))}
    for group, name in (("tails", "MT"), ("sources", "MA"), ("mirror", "MM")):
        entry = table[group]
        kind = "pmos" if group == "sources" else "nmos"
        d[name] = Device(kind, entry["width_um"], entry["length_um"], int(entry["fingers"]),
                         int(entry.get("series", 1)))
    d["MCA"] = Device("pmos", table["sources"]["cascode_width_um"], table["sources"]["cascode_length_um"],
                      int(table["sources"]["cascode_fingers"]))
    d["MNA"] = Device("nmos", table["mirror"]["cascode_width_um"], table["mirror"]["cascode_length_um"],
                      int(table["mirror"]["cascode_fingers"]))
    for name, nets in comparator.SINGLES.items():
        entry = table["device"][name]
        d[name] = Device(nets[0], entry["width_um"], entry["length_um"], int(entry["fingers"]),
                         int(entry["series"]))
    return Design(d)


# Predictions
def predict(design, kit, targets=TARGETS, report=print):
    """Print every prediction and return the targets it misses."""
    misses = []
    corners = list(kit["corner"])

    log(report, "\nbranch currents at typical, comparator A (MCA and MCB):")
    for vfb in (VREF + TAP, 0.3, 0.9):
        side_a, side_b = branch_currents(design, kit, TYPICAL, vfb)
        log(report, f"  VFB = {vfb:.3f} V: {side_a * 1e6:.3f} uA and {side_b * 1e6:.3f} uA")

    spread = offset(design, kit)
    log(report, f"\ninput gm {spread['gm_in'] * 1e6:.2f} uS a device at typical")
    log(report, f"offset sigma at typical: inputs {spread['inputs']:.3f} mV, folding sources {spread['sources']:.3f}, "
                f"mirror {spread['mirror']:.3f}, loads together {spread['loads']:.3f}, tails' gain error "
                f"{spread['tails']:.3f}, total {spread['total']:.3f} mV")
    if spread["loads"] > targets.load_offset_mv:
        misses.append(f"load-referred offset {spread['loads']:.2f} mV is over {targets.load_offset_mv:g} mV")
    if spread["total"] > targets.total_offset_mv:
        misses.append(f"offset sigma {spread['total']:.2f} mV is over {targets.total_offset_mv:g} mV")

    log(report, "\nper corner: reference, tail, folding, branch (uA), supply of one and of two comparators (uA), "
                "systematic trip error (mV), least margin (mV)")
    for corner in corners:
        point = operating_point(design, kit, corner)
        error = trip_error(design, kit, corner)
        name, margin = least(point["margins"])
        log(report, f"  {corner:13s} {point['ib'] * 1e6:5.3f} {point['tail'] * 1e6:5.3f} {point['folding'] * 1e6:5.3f} "
                    f"{point['branch'] * 1e6:5.3f}  {point['supply'] * 1e6:5.2f} {2 * point['supply'] * 1e6:6.2f}  "
                    f"{error:6.3f}  {name} {margin * 1e3:.0f}")
        if point["supply"] * 1e6 > targets.supply_most_ua:
            misses.append(f"supply {point['supply'] * 1e6:.2f} uA at {corner} is over {targets.supply_most_ua:g} uA")
        if abs(error) > targets.trip_error_mv:
            misses.append(f"systematic trip error {error:.2f} mV at {corner} is over {targets.trip_error_mv:g} mV")
        if corner in (SLOW, FAST):
            for name, margin in point["margins"].items():
                if margin < targets.margin_v:
                    misses.append(f"{name} margin {margin * 1e3:.0f} mV at {corner} is under "
                                  f"{targets.margin_v * 1e3:.0f} mV")
    typical = operating_point(design, kit, TYPICAL)["supply"] * 1e6
    if typical > targets.supply_typical_ua:
        misses.append(f"supply {typical:.2f} uA at typical is over {targets.supply_typical_ua:g} uA")
    fast = operating_point(design, kit, FAST)
    detector = 2 * fast["supply"] * 1e6 + targets.generator_ua * fast["ib"] * 1e6
    log(report, f"detector at {FAST}: two comparators and a generator of {targets.generator_ua:g} IB, "
                f"{detector:.2f} uA against {targets.detector_ua:g} uA")
    if detector > targets.detector_ua:
        misses.append(f"detector estimate {detector:.1f} uA at {FAST} is over {targets.detector_ua:g} uA")

    log(report, f"\nbias lines at {SLOW} (reference {operating_point(design, kit, SLOW)['ib'] * 1e6:.3f} uA): "
                "C (pF), swing (V), current (uA), slewing C dV/I (us), C/gm (us), slewing + 3 C/gm (us)")
    for name, line in bias_lines(design, kit, SLOW).items():
        settle = line["slew"] + SETTLED_TAUS * line["tau"]
        log(report, f"  {name:26s} {line['capacitance'] * 1e12:5.3f} {line['swing']:5.3f} {line['current'] * 1e6:5.3f} "
                    f"{line['slew'] * 1e6:5.3f} {line['tau'] * 1e6:5.3f} {settle * 1e6:5.3f}")
        budget = targets.settle_us * 1e-6
        if line["slew"] > budget or line["tau"] > budget:
            boost = math.ceil(line["capacitance"] * line["swing"] / (line["current"] * FAST_START_US * 1e-6))
            misses.append(f"{name} does not settle within {targets.settle_us:g} us; a fast start of {boost} times "
                          f"the reference current for {FAST_START_US:g} us slews it")
        elif settle > budget:
            log(report, f"    slewing and three time constants take {settle * 1e6:.2f} us, over the "
                        f"{targets.settle_us:g} us budget")

    late = delay(design, kit, SLOW, targets.overdrive_mv * 1e-3)
    log(report, f"\ndelay at {targets.overdrive_mv:g} mV overdrive at {SLOW}: imbalance {late['current'] * 1e9:.0f} nA, "
                f"folding node {late['folding_node'] * 1e15:.1f} fF raised {late['raised'] * 1e3:.0f} mV at rest, "
                f"output node {late['output_node'] * 1e15:.1f} fF; {late['recover'] * 1e9:.0f} ns to bring both back, "
                f"{late['fall'] * 1e9:.0f} ns to INV1's threshold, {late['output'] * 1e9:.0f} ns for INV1 into "
                f"{targets.load_ff:g} fF, {late['total'] * 1e9:.0f} ns in all")
    if late["total"] * 1e9 > targets.delay_ns:
        misses.append(f"delay {late['total'] * 1e9:.0f} ns at {SLOW} is over {targets.delay_ns:g} ns")

    log(report, "\nmisses against the targets:" if misses else "\nevery target is met")
    for miss in misses:
        log(report, f"  {miss}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default=Path("design/kit.toml"), type=Path)
    parser.add_argument("--out", default=OUT, type=Path)
    parser.add_argument("--bias-out", default=BIAS_OUT, type=Path)
    args = parser.parse_args(argv)
    try:
        kit = kitfit.load(args.kit)
        design = choose(kit)
        predict(design, kit)
        print("\nbias generator:")
        bias = sizing_bias.choose(kit, design)
        misses = sizing_bias.predict(bias, kit, design)
    except (ValueError, KeyError, spice.SpiceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print("\nmisses of the bias generator against its targets:" if misses else "\nthe bias generator meets every target")
    for miss in misses:
        print(f"  {miss}")
    for path, text in ((args.out, render(design)), (args.bias_out, sizing_bias.render(bias, GENERATOR))):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"sizing: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
