"""Kit parameters for hand analysis"""

import argparse
import math
import re
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ..sim import spice
from ..layout.kit import kit_root

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "detector.limits.toml"
OUT = ROOT / "design" / "kit.toml"
# The header keeps the module's name from before it moved into crosstrip.analysis, so that design/kit.toml stays byte for byte
GENERATOR = "crosstrip.kitfit (make kit)"

# Devices and bias of the fit
KINDS = ("nmos", "pmos")
PROCESSES = spice.PROCESSES
LENGTHS_UM = (1, 2, 5, 10)
WIDTH_UM = 10.0
FINGERS = 2
SWITCH_LENGTHS_UM = (0.13, 0.5)
SWITCH_WIDTH_UM = 1.0
SWITCH_FINGERS = 1
NARROW_LENGTH_UM = 10
NARROW_WIDTHS_UM = (0.3, 0.5)
NARROW_FINGERS = 1
NARROW_BOUNDS_UM = (0.4, 0.75)
RON_VDS_V = 0.01
VDS_V = 0.6
EARLY_VDS_V = 0.4
VGS_START_V = -0.4
VGS_STOP_V = 1.3
VGS_STEP_V = 0.002
IC_LOW = 0.01
IC_HIGH = 30.0
CGG_IC = 10.0
CDRAIN_HZ = 1e6
EARLY_IC = 3.0
BODY_IC = 1.0
BODY_VSB_V = 0.3
MAX_REL_ERROR_LIMIT = 0.25
NARROWER_IC_RANGES = ((0.01, 10.0), (0.01, 3.0), (0.03, 1.0))

# Bench resistor and reference
PASSIVES = spice.PASSIVES
BENCH_WIDTH_UM = 1.0
BENCH_LENGTH_UM = 180.0
BENCH_V = 0.047
# A short resistor beside the bench one separates the sheet from the two heads
SHORT_LENGTH_UM = 10.0
PTAT_V = 0.047
PTAT_T0_K = 300.15

KEYS = ("n", "ispec_na", "vt0_v", "cgg_ff_um2", "cdd_ff_um", "cdrain_ff_um", "va_v_um", "rms_log_error",
        "max_rel_error", "body_v_v")
RANGE_KEYS = ("ic_low", "ic_high")
SWITCH_KEYS = ("ron_kohm_um", "ioff_na_um")
CORNER_KEYS = ("process", "vdd_v", "temp_c")
BENCH_KEYS = ("ohm", "sheet_ohm", "body_sheet_ohm", "head_ohm")
BOLTZMANN_V_K = 8.617333262e-5
KELVIN = 273.15
TIMEOUT_S = 120
RUNS_AT_ONCE = 2


class KitError(Exception):
    """A run, an output or a file that the fit cannot use."""


def thermal_voltage(temp_c):
    return BOLTZMANN_V_K * (temp_c + KELVIN)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def length_key(length_um):
    """The table name of a fitted length, l0p13 for 0.13 um up to l10 for 10 um."""
    for length in SWITCH_LENGTHS_UM + LENGTHS_UM:
        if is_number(length_um) and math.isclose(length_um, length, rel_tol=1e-9):
            return "l" + f"{length:g}".replace(".", "p")
    fitted = ", ".join(f"{length:g}" for length in SWITCH_LENGTHS_UM + LENGTHS_UM)
    raise ValueError(f"no fit at L = {length_um!r} um, only at {fitted} um")


def narrow_key(width_um):
    """The table name of a narrow device, l10w0p3 for 0.3 um wide at L = 10 um."""
    return length_key(NARROW_LENGTH_UM) + "w" + f"{width_um:g}".replace(".", "p")


def table_key(length_um, width_um):
    """The table that models a device width_um wide at length_um.

    At NARROW_LENGTH_UM a width up to each of NARROW_BOUNDS_UM takes the narrow table of that bound, and any
    other width or length takes length_key(length_um).
    """
    key = length_key(length_um)
    if not (is_number(width_um) and width_um > 0):
        raise ValueError(f"no fit at W = {width_um!r} um, a width is a number above zero")
    if key == length_key(NARROW_LENGTH_UM):
        for width, bound in zip(NARROW_WIDTHS_UM, NARROW_BOUNDS_UM):
            if width_um <= bound:
                return narrow_key(width)
    return key


# Size the tables of each sweep group
GROUPS = {
    "long": {length_key(length): (length, WIDTH_UM, FINGERS) for length in LENGTHS_UM},
    "switch": {length_key(length): (length, SWITCH_WIDTH_UM, SWITCH_FINGERS) for length in SWITCH_LENGTHS_UM},
    "narrow": {narrow_key(width): (NARROW_LENGTH_UM, width, NARROW_FINGERS) for width in NARROW_WIDTHS_UM},
}

# Order the tables as the kit file lists them
SIZES = {**GROUPS["switch"], **GROUPS["long"], **GROUPS["narrow"]}


def describe(table):
    """The drawn size of a table's device for messages, its width too where that is not the group's."""
    length, width, _ = SIZES[table]
    if table in GROUPS["narrow"]:
        return f"W = {width:g} um L = {length:g} um"
    return f"L = {length:g} um"


# EKV saturation model

def ekv_current(params, w_over_l, vgs):
    """Drain current magnitude in A at |VGS| = vgs in saturation, for an EKV table of load (which holds temp_c)."""
    slope = 2 * params["n"] * thermal_voltage(params["temp_c"])
    root = np.logaddexp(0.0, (np.asarray(vgs, dtype=float) - params["vt0_v"]) / slope)
    return params["ispec_na"] * 1e-9 * w_over_l * root**2


def ekv_vgs(params, w_over_l, current):
    """Gate-source voltage magnitude that gives current (A) in saturation, the inverse of ekv_current."""
    root = np.sqrt(np.asarray(current, dtype=float) / (params["ispec_na"] * 1e-9 * w_over_l))
    slope = 2 * params["n"] * thermal_voltage(params["temp_c"])
    return params["vt0_v"] + slope * (root + np.log(-np.expm1(-root)))


def gm_over_id(params, inversion_coefficient):
    """gm/ID in 1/V as (1 - exp(-sqrt(IC))) / (n UT sqrt(IC)), which is the exact derivative of the fitted form."""
    root = np.sqrt(np.asarray(inversion_coefficient, dtype=float))
    safe = np.where(root > 0, root, 1.0)
    share = np.where(root > 0, -np.expm1(-safe) / safe, 1.0)
    return share / (params["n"] * thermal_voltage(params["temp_c"]))


def vgs_shift(params, vsb):
    """The rise of |VGS| in V at a fixed current when the source sits |vsb| from the bulk, for a table of load."""
    return params["body_v_v"] * abs(vsb)


def switch(params, width_um):
    """On-resistance in ohm and off current in A of a switch width_um wide, from a switch-length table of load."""
    return params["ron_kohm_um"] * 1e3 / width_um, params["ioff_na_um"] * 1e-9 * width_um


def first_guess(vgs, current, w_over_l, temp_c):
    """n from the steepest log slope, then VT0 and I_spec from the point where gm/ID says IC = 1."""
    ut = thermal_voltage(temp_c)
    slope = np.gradient(np.log(current), vgs)
    n = 1 / (ut * slope.max())
    steepest = int(slope.argmax())
    beyond = np.nonzero(slope[steepest:] * n * ut <= -np.expm1(-1.0))[0]
    if not len(beyond):
        raise KitError("the sweep does not reach moderate inversion, so the fit has no starting point")
    index = steepest + int(beyond[0])
    vt0 = vgs[index] - 2 * n * ut * math.log(math.e - 1)
    return n, current[index] / w_over_l, vt0


def fit_ekv(vgs, current, w_over_l, temp_c, ic_range=(IC_LOW, IC_HIGH)):
    """Least-squares fit of n, I_spec and VT0 on log ID over the points whose IC lies in ic_range."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vgs) != len(current) or len(vgs) < 10:
        raise KitError(f"a sweep of {len(vgs)} gate voltages and {len(current)} currents is too short to fit")
    if not (np.all(np.isfinite(current)) and np.all(current > 0)):
        raise KitError("the sweep holds a current that is not a positive number")
    ut = thermal_voltage(temp_c)
    n, ispec, vt0 = first_guess(vgs, current, w_over_l, temp_c)

    def residual(x, volts, amps):
        root = np.logaddexp(0.0, (volts - x[2]) / (2 * x[0] * ut))
        return x[1] + math.log(w_over_l) + 2 * np.log(root) - np.log(amps)

    # Refit on the window of IC until a window comes back
    # A point at the edge of the window can flip in and out with each refit, so a repeat of any earlier
    # window ends the loop and not only a repeat of the last one.
    x = np.array([n, math.log(ispec), vt0])
    seen = []
    for _ in range(20):
        inversion = current / (w_over_l * math.exp(x[1]))
        window = (inversion >= ic_range[0]) & (inversion <= ic_range[1])
        if any(np.array_equal(window, earlier) for earlier in seen):
            break
        seen.append(window)
        if window.sum() < 10:
            raise KitError(f"only {window.sum()} points of the sweep lie between IC {ic_range[0]:g} and "
                           f"{ic_range[1]:g}")
        x = least_squares(residual, x, args=(vgs[window], current[window]), x_scale=(0.1, 1.0, 0.1),
                          xtol=1e-12, ftol=1e-12, gtol=1e-12).x
    else:
        raise KitError("the window of IC did not settle in 20 refits")

    # Check that the sweep spans the window
    inversion = current / (w_over_l * math.exp(x[1]))
    if inversion.min() > ic_range[0] or inversion.max() < ic_range[1]:
        raise KitError(f"the sweep spans IC {inversion.min():.3g} to {inversion.max():.3g}, "
                       f"short of {ic_range[0]:g} to {ic_range[1]:g}")
    error = residual(x, vgs[seen[-1]], current[seen[-1]])
    return {
        "n": float(x[0]),
        "ispec_na": float(math.exp(x[1]) * 1e9),
        "vt0_v": float(x[2]),
        "rms_log_error": float(np.sqrt(np.mean(error**2))),
        "max_rel_error": float(np.max(np.abs(np.expm1(error)))),
    }


def fit_ekv_narrowing(vgs, current, w_over_l, temp_c):
    """fit_ekv from IC_LOW to IC_HIGH, or else over the widest of NARROWER_IC_RANGES that fits within
    MAX_REL_ERROR_LIMIT. A narrowed fit comes back with its range as ic_low and ic_high.

    A range whose fit raises counts as missed, since a short device far from the square law can keep the
    window from settling as well as fit it badly.
    """
    misses = []
    for ic_range in ((IC_LOW, IC_HIGH),) + NARROWER_IC_RANGES:
        try:
            params = fit_ekv(vgs, current, w_over_l, temp_c, ic_range)
        except KitError as error:
            misses.append(f"IC {ic_range[0]:g} to {ic_range[1]:g} ({error})")
            continue
        if params["max_rel_error"] > MAX_REL_ERROR_LIMIT:
            misses.append(f"IC {ic_range[0]:g} to {ic_range[1]:g} (max_rel_error "
                          f"{100 * params['max_rel_error']:.0f} %)")
        elif ic_range == (IC_LOW, IC_HIGH):
            return params
        else:
            return dict(params, ic_low=ic_range[0], ic_high=ic_range[1])
    raise KitError(f"no range of IC fits within {100 * MAX_REL_ERROR_LIMIT:.0f} %, having tried "
                   + ", ".join(misses))


def at_current(vgs, current, target, values):
    """values at the first gate voltage of the sweep where current reaches target, interpolated on log current."""
    above = np.nonzero(current >= target)[0]
    if not len(above) or above[0] == 0:
        raise KitError(f"the sweep does not cross {target:.3g} A")
    high = int(above[0])
    low = high - 1
    share = (math.log(target) - math.log(current[low])) / (math.log(current[high]) - math.log(current[low]))
    return [value[low] + share * (value[high] - value[low]) for value in values]


# Corners

def read_corners(path=LIMITS):
    """The specification's corners, as spice.read_corners reads them, with its errors as KitError."""
    try:
        return spice.read_corners(path)
    except spice.SpiceError as error:
        raise KitError(str(error)) from None


# ngspice runs

def kit_folder():
    try:
        return kit_root()
    except RuntimeError as error:
        raise KitError(str(error)) from None


def header(corner, title):
    library = kit_folder() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise KitError(f"no MOS models at {library}")
    return [f"* {title} at {corner['name']}", f'.lib "{library}" mos_{corner["process"]}',
            f".temp {corner['temp']:g}", f"Vdd vdd 0 {corner['vdd']:g}"]


def resistor_library(corner):
    """The .lib line of the kit's resistors at the corner's passive corner."""
    library = kit_folder() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"
    if not library.is_file():
        raise KitError(f"no resistor models at {library}")
    return f'.lib "{library}" res_{corner["res"]}'


def instance(kind, table, state=""):
    return f"x{kind}{table[1:]}{state}"


def device(kind, table, state=""):
    return f"@n.{instance(kind, table, state)}.nsg13_lv_{kind}"


def rail(kind):
    return "0" if kind == "nmos" else "vdd"


def transistor(kind, table, drain, gate, state="", bulk=None):
    """The instance line of the device fitted for table, with its source at the kind's rail and its bulk there
    too unless bulk names another node."""
    length, width, fingers = SIZES[table]
    return (f"{instance(kind, table, state)} {drain} {gate} {rail(kind)} {bulk or rail(kind)} sg13_lv_{kind} "
            f"w={width:g}u l={length:g}u ng={fingers}")


def bulk_offset(kind, vsb):
    """The bulk's voltage from the kind's rail that reverse biases the source junction by vsb, below ground for
    nmos and above vdd for pmos."""
    return -vsb if kind == "nmos" else vsb


def bias(kind, vgs, vds, tag=""):
    """Gate and drain sources that set |VGS| and |VDS| from the kind's rail."""
    if kind == "nmos":
        return [f"Vg{kind}{tag} g{kind}{tag} 0 {vgs:.6g}", f"Vd{kind}{tag} d{kind}{tag} 0 {vds:.6g}"]
    return [f"Vg{kind}{tag} vdd g{kind}{tag} {vgs:.6g}", f"Vd{kind}{tag} vdd d{kind}{tag} {vds:.6g}"]


def sweep_columns(kind, saturated, group="long"):
    names = ("ids", "gm", "cgg", "cdd") if saturated else ("ids", "gds")
    return [f"{device(kind, table)}[{name}]" for table in GROUPS[group] for name in names]


def sweep_file(kind, vds, group="long"):
    return f"{kind}{'' if group == 'long' else '_' + group}_vds{round(1000 * vds)}mv.data"


def body_columns(kind):
    return [f"{device(kind, table)}[ids]" for table in SIZES]


def body_file(kind):
    return f"{kind}_body_vsb{round(1000 * BODY_VSB_V)}mv.data"


def sweep_deck(corner):
    """Every kind and table on its kind's drain and gate, swept at VDS_V and again at EARLY_VDS_V with the bulk
    on the source, then at VDS_V once more with the bulk BODY_VSB_V beyond the source.

    The switch and narrow devices go to files of their own group, so that the files of the long ones keep
    their columns, and the body sweep of each kind goes to a file of its own.
    """
    lines = header(corner, "EKV sweeps")
    for kind in KINDS:
        lines += bias(kind, 0.0, VDS_V) + [f"Vb{kind} b{kind} {rail(kind)} 0"]
        lines += [transistor(kind, table, f"d{kind}", f"g{kind}", bulk=f"b{kind}")
                  for group in GROUPS.values() for table in group]
    columns = [column for kind in KINDS for saturated in (True, False) for group in GROUPS
               for column in sweep_columns(kind, saturated, group)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(dict.fromkeys(columns))]
    for vds, saturated in ((VDS_V, True), (EARLY_VDS_V, False)):
        for kind in KINDS:
            lines.append(f"alter vd{kind} dc={vds:g}")
            lines.append(f"dc vg{kind} {VGS_START_V:g} {VGS_STOP_V:g} {VGS_STEP_V:g}")
            for group in GROUPS:
                lines.append(f"wrdata {sweep_file(kind, vds, group)} "
                             + " ".join(sweep_columns(kind, saturated, group)))

    # Sweep again with the bulk moved off the source
    for kind in KINDS:
        lines += [f"alter vd{kind} dc={VDS_V:g}", f"alter vb{kind} dc={bulk_offset(kind, BODY_VSB_V):g}",
                  f"dc vg{kind} {VGS_START_V:g} {VGS_STOP_V:g} {VGS_STEP_V:g}",
                  f"wrdata {body_file(kind)} " + " ".join(body_columns(kind))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_states(corner):
    """State name, |VGS| and |VDS| of the on and off measurements of a switch at corner."""
    return (("on", corner["vdd"], RON_VDS_V), ("off", 0.0, corner["vdd"]))


def point_deck(corner):
    """Each kind and switch length once on and once off, each device on its own gate and drain, and the bench
    resistor with BENCH_V across it, all in one operating point."""
    lines = header(corner, "switch states and bench resistor")
    lines += [resistor_library(corner), f"Vbench rbench 0 {BENCH_V:g}",
              f"xbench rbench 0 0 rppd w={BENCH_WIDTH_UM:g}u l={BENCH_LENGTH_UM:g}u",
              f"Vshort rshort 0 {BENCH_V:g}", f"xshort rshort 0 0 rppd w={BENCH_WIDTH_UM:g}u l={SHORT_LENGTH_UM:g}u"]
    prints = ["print i(vbench)", "print i(vshort)"]
    for kind in KINDS:
        for table in GROUPS["switch"]:
            for state, vgs, vds in switch_states(corner):
                tag = table[1:] + state
                lines += bias(kind, vgs, vds, tag)
                lines.append(transistor(kind, table, f"d{kind}{tag}", f"g{kind}{tag}", state))
                prints.append(f"print i(vd{kind}{tag})")
    lines += [".control", "op"] + prints + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_deck(corner, biases):
    """Each kind and table at its |VGS| in biases and at VDS_V, on its own gate and drain, with a unit AC source
    on the drain, in one AC run at CDRAIN_HZ."""
    lines = header(corner, "drain capacitance")
    prints = []
    for (kind, table), vgs in biases.items():
        tag = table[1:] + "ac"
        gate, drain = bias(kind, vgs, VDS_V, tag)
        lines += [gate, drain + " ac 1", transistor(kind, table, f"d{kind}{tag}", f"g{kind}{tag}", "ac")]
        prints.append(f"print imag(i(vd{kind}{tag}))")
    lines += [".control", f"ac lin 1 {CDRAIN_HZ:g} {CDRAIN_HZ:g}"] + prints + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_capacitances(corner, biases):
    """The whole capacitance in F at each drain of drain_deck, Im(Y_dd) over the angular frequency, by kind and
    table."""
    output, _ = simulate(drain_deck(corner, biases))
    found = {}
    for kind, table in biases:
        admittance = printed_value(output, f"imag(i(vd{kind}{table[1:]}ac))")
        if not admittance > 0:
            raise KitError(f"{corner['name']} {kind} {describe(table)} shows no capacitance at its drain")
        found[kind, table] = admittance / (2 * math.pi * CDRAIN_HZ)
    return found


def printed_value(output, name):
    """The number ngspice printed as name = value, in magnitude."""
    match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    try:
        return abs(float(match.group(1)))
    except (AttributeError, ValueError):
        raise KitError(f"ngspice printed no {name}") from None


def point_figures(corner):
    """ron_kohm_um and ioff_na_um of each kind and switch table at corner, from the drain source currents, and
    the bench resistor's ohm from the current of its source.

    The off current is the whole drain current, so junction and gate leakage count along with the channel.
    """
    output, _ = simulate(point_deck(corner))
    bench = printed_value(output, "i(vbench)")
    short = printed_value(output, "i(vshort)")
    if not bench > 0 or not short > 0:
        raise KitError(f"{corner['name']} bench resistor carries no current")
    figures = {}
    for kind in KINDS:
        figures[kind] = {}
        for table, (_, width, _) in GROUPS["switch"].items():
            tag = table[1:]
            on = printed_value(output, f"i(vd{kind}{tag}on)")
            off = printed_value(output, f"i(vd{kind}{tag}off)")
            if not on > 0:
                raise KitError(f"{corner['name']} {kind} {describe(table)} carries no current when on")
            figures[kind][table] = {"ron_kohm_um": RON_VDS_V / on * 1e-3 * width, "ioff_na_um": off * 1e9 / width}
    return figures, dict(ohm=BENCH_V / bench, short_ohm=BENCH_V / short)


def simulate(text, outputs=()):
    """Run ngspice on text in a fresh folder under build/; its printed output and each output file's text."""
    scratch = ROOT / "build"
    scratch.mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=scratch, prefix="kitfit_") as folder:
        folder = Path(folder)
        try:
            output = spice.run(text, folder, TIMEOUT_S)
        except spice.SpiceError as error:
            raise KitError(str(error)) from None
        files = {}
        for name in outputs:
            if not (folder / name).is_file():
                raise KitError(f"ngspice wrote no {name}")
            files[name] = (folder / name).read_text()
    return output, files


def read_sweep(text, name, columns):
    """The columns of a wrdata file as arrays, with the swept voltage under 'vgs'."""
    lines = text.strip().splitlines()
    if not lines or lines[0].split() != ["v-sweep"] + columns:
        raise KitError(f"{name}: the header does not name v-sweep and {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(columns) + 1 or not all(math.isfinite(value) for value in row):
            raise KitError(f"{name} line {number}: cannot read {line.strip()[:60]!r}")
        rows.append(row)
    points = round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1
    if len(rows) != points:
        raise KitError(f"{name}: {len(rows)} points, not the {points} of the sweep")
    table = np.array(rows)
    found = {"vgs": table[:, 0]}
    found.update({column: np.abs(table[:, index + 1]) for index, column in enumerate(columns)})
    return found


def fit_corner(corner, report=print):
    """Every kind and table at one corner: the EKV fit, cgg, cdd and the whole drain capacitance near CGG_IC,
    VA near EARLY_IC and the body effect near BODY_IC, and for the switch tables the on-resistance and off current
    as well, by kind and table name in the order of SIZES, with the bench resistor's ohm under rppd."""
    started = time.monotonic()
    files = [sweep_file(kind, vds, group) for group in GROUPS for kind in KINDS for vds in (VDS_V, EARLY_VDS_V)]
    files += [body_file(kind) for kind in KINDS]
    _, texts = simulate(sweep_deck(corner), files)

    # Fit each group of each kind
    # The long tables keep the full range of IC, while a switch or narrow table may narrow it.
    fits = {}
    biases = {}
    for kind in KINDS:
        found = {}
        sweeps = {}
        for group in GROUPS:
            saturated_file = sweep_file(kind, VDS_V, group)
            early_file = sweep_file(kind, EARLY_VDS_V, group)
            sweeps[group] = (read_sweep(texts[saturated_file], saturated_file, sweep_columns(kind, True, group)),
                             read_sweep(texts[early_file], early_file, sweep_columns(kind, False, group)))
        body = read_sweep(texts[body_file(kind)], body_file(kind), body_columns(kind))
        for group, tables in GROUPS.items():
            saturated, early = sweeps[group]
            fit = fit_ekv if group == "long" else fit_ekv_narrowing
            for table, (length, width, _) in tables.items():
                name = device(kind, table)
                w_over_l = width / length
                try:
                    params = fit(saturated["vgs"], saturated[f"{name}[ids]"], w_over_l, corner["temp"])
                    unit = params["ispec_na"] * 1e-9 * w_over_l
                    cgg, cdd, vgs = at_current(saturated["vgs"], saturated[f"{name}[ids]"], CGG_IC * unit,
                                               [saturated[f"{name}[cgg]"], saturated[f"{name}[cdd]"],
                                                saturated["vgs"]])
                    current, gds = at_current(early["vgs"], early[f"{name}[ids]"], EARLY_IC * unit,
                                              [early[f"{name}[ids]"], early[f"{name}[gds]"]])
                    flat = at_current(saturated["vgs"], saturated[f"{name}[ids]"], BODY_IC * unit,
                                      [saturated["vgs"]])[0]
                    raised = at_current(body["vgs"], body[f"{name}[ids]"], BODY_IC * unit, [body["vgs"]])[0]
                    if not raised > flat:
                        raise KitError(f"|VGS| at IC {BODY_IC:g} does not rise with the bulk {BODY_VSB_V:g} V "
                                       "off the source")
                except KitError as error:
                    raise KitError(f"{corner['name']} {kind} {describe(table)}: {error}") from None
                params["cgg_ff_um2"] = cgg * 1e15 / (width * length)
                params["cdd_ff_um"] = cdd * 1e15 / width
                biases[kind, table] = vgs
                params["va_v_um"] = current / gds / length
                params["body_v_v"] = (raised - flat) / BODY_VSB_V
                if "ic_low" in params:
                    report(f"kitfit: {corner['name']}: {kind} {describe(table)} refitted from IC "
                           f"{params['ic_low']:g} to {params['ic_high']:g}")
                found[table] = params
        fits[kind] = {table: found[table] for table in SIZES}

    # Measure each drain at the bias of its cgg
    for (kind, table), farad in drain_capacitances(corner, biases).items():
        fits[kind][table]["cdrain_ff_um"] = farad * 1e15 / SIZES[table][1]

    # Add the switch figures and the bench resistor from a run of their own
    switches, bench = point_figures(corner)
    for kind, by_table in switches.items():
        for table, figures in by_table.items():
            fits[kind][table].update(figures)

    devices = sum(len(by_table) for by_table in fits.values())
    worst = max(params["max_rel_error"] for kind in KINDS for params in fits[kind].values())
    report(f"kitfit: {corner['name']}: {devices} devices fitted in "
           f"{time.monotonic() - started:.1f} s, worst max_rel_error {100 * worst:.1f} %, rppd "
           f"{1e-3 * bench['ohm']:.2f} kohm at res_{corner['res']}")
    return dict(fits, rppd=bench)


def operating_point(corner, kind, table, vgs, vds=VDS_V):
    """ids, gm, gds, cgg and cdd of the device fitted for table, at |VGS| = vgs and |VDS| = vds, from its own
    ngspice run."""
    names = ("ids", "gm", "gds", "cgg", "cdd")
    lines = header(corner, "operating point") + bias(kind, vgs, vds)
    lines += [transistor(kind, table, f"d{kind}", f"g{kind}"), ".control", "op"]
    lines += [f"print {device(kind, table)}[{name}]" for name in names]
    lines += [".endc", ".end"]
    output, _ = simulate("\n".join(lines) + "\n")
    found = {}
    for name in names:
        pattern = rf"(?m)^\s*{re.escape(device(kind, table))}\[{name}\]\s*=\s*(\S+)\s*$"
        match = re.search(pattern, output)
        try:
            found[name] = abs(float(match.group(1)))
        except (AttributeError, ValueError):
            raise KitError(f"ngspice printed no {name} for {kind} {describe(table)}") from None
    return found


# Kit file

def number(value):
    """value to 4 significant digits, always as a TOML float."""
    if not math.isfinite(value):
        raise KitError(f"{value} cannot go in the kit file")
    text = f"{value:.4g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def render(corners, fits, benches, display="design/kit.toml"):
    """The kit file: the fit's conditions, then each corner, the bench resistor of each corner from benches
    (ohm by corner name), then each kind, corner and table of fits (by kind, corner name and table name)."""
    lines = [f"# {display}, written by {GENERATOR} from ngspice runs of the kit's lv MOS models; do not edit",
             "# |ID| = ispec_na * W/L * ln^2(1 + exp((|VGS| - vt0_v) / (2 n UT))), UT = kT/q at the corner's temp_c",
             "# rms_log_error is the rms of ln(model/ngspice) and max_rel_error the largest |model/ngspice - 1|, "
             "both from ic_low to ic_high",
             f"# {' and '.join(length_key(length) for length in SWITCH_LENGTHS_UM)} are switches of width "
             "switch_width_um. ron_kohm_um is VDS/ID times W at |VGS| = vdd_v and |VDS| = ron_vds_v,",
             "# and ioff_na_um is the whole drain current over W at VGS = 0 and |VDS| = vdd_v, leakage included",
             f"# {' and '.join(GROUPS['narrow'])} are one-finger devices narrow_widths_um wide at narrow_length_um, "
             "so they carry the narrow-width shifts of vt0_v and ispec_na. Their ispec_na is per square of drawn "
             "W/L as elsewhere",
             f"# A switch or narrow table with ic_low and ic_high of its own was fitted over that narrower range, "
             f"because the fit from ic_low to ic_high of [fit] missed by more than {100 * MAX_REL_ERROR_LIMIT:.0f} %",
             "# cdd_ff_um is the PSP operating-point cdd over W where cgg_ff_um2 is taken, so it leaves out the "
             "gate overlap and the drain junction",
             "# cdrain_ff_um is the whole drain capacitance over W at that bias, Im(Y_dd) / (2 pi cdrain_hz) of an AC "
             "run with source, gate and bulk at AC ground, so it holds cdd, the gate-drain overlap and the drain "
             "junction",
             "# body_v_v is the rise of |VGS| per volt of reverse bias from source to bulk, at the current of IC = "
             "body_ic and |VDS| = vds_v, taken from |VGS| with the bulk on the source and with it body_vsb_v below "
             "ground for nmos or above vdd_v for pmos",
             "# [rppd.CORNER] ohm is bench_v over the current of an rppd bench_width_um by bench_length_um at the "
             "corner's res, and sheet_ohm is ohm over its squares",
             "# body_sheet_ohm and head_ohm split ohm into the body's squares and two heads, from a second rppd of "
             "short_length_um beside it",
             "", "[fit]", f"width_um = {number(WIDTH_UM)}", f"fingers = {FINGERS}",
             f"lengths_um = [{', '.join(number(length) for length in LENGTHS_UM)}]",
             f"vds_v = {number(VDS_V)}", f"vgs_start_v = {number(VGS_START_V)}",
             f"vgs_stop_v = {number(VGS_STOP_V)}", f"vgs_step_v = {number(VGS_STEP_V)}",
             f"ic_low = {number(IC_LOW)}", f"ic_high = {number(IC_HIGH)}", f"cgg_ic = {number(CGG_IC)}",
             f"cdrain_hz = {number(CDRAIN_HZ)}", f"early_ic = {number(EARLY_IC)}",
             f"early_vds_v = {number(EARLY_VDS_V)}", f"body_ic = {number(BODY_IC)}",
             f"body_vsb_v = {number(BODY_VSB_V)}",
             f"switch_lengths_um = [{', '.join(number(length) for length in SWITCH_LENGTHS_UM)}]",
             f"switch_width_um = {number(SWITCH_WIDTH_UM)}", f"switch_fingers = {SWITCH_FINGERS}",
             f"ron_vds_v = {number(RON_VDS_V)}", f"narrow_length_um = {number(NARROW_LENGTH_UM)}",
             f"narrow_widths_um = [{', '.join(number(width) for width in NARROW_WIDTHS_UM)}]",
             f"narrow_fingers = {NARROW_FINGERS}", f"bench_width_um = {number(BENCH_WIDTH_UM)}",
             f"bench_length_um = {number(BENCH_LENGTH_UM)}", f"bench_v = {number(BENCH_V)}",
             f"short_length_um = {number(SHORT_LENGTH_UM)}"]
    for corner in corners:
        lines += ["", f"[corner.{corner['name']}]", f'process = "{corner["process"]}"',
                  f"vdd_v = {number(corner['vdd'])}", f"temp_c = {number(corner['temp'])}"]
    squares = BENCH_LENGTH_UM / BENCH_WIDTH_UM
    short_squares = SHORT_LENGTH_UM / BENCH_WIDTH_UM
    for corner in corners:
        ohm, short = (benches[corner["name"]][key] for key in ("ohm", "short_ohm"))
        body = (ohm - short) / (squares - short_squares)
        head = (short - body * short_squares) / 2
        if not head > 0:
            raise KitError(f"{corner['name']}: the short rppd bench leaves {head:.1f} ohm for its two heads")
        lines += ["", f"[rppd.{corner['name']}]", f'res = "{corner["res"]}"', f"ohm = {number(ohm)}",
                  f"sheet_ohm = {number(ohm / squares)}", f"body_sheet_ohm = {number(body)}",
                  f"head_ohm = {number(head)}"]
    for kind, by_corner in fits.items():
        for name, by_table in by_corner.items():
            for table, params in by_table.items():
                keys = KEYS + (RANGE_KEYS if "ic_low" in params else ())
                keys += SWITCH_KEYS if table in GROUPS["switch"] else ()
                lines += ["", f"[{kind}.{name}.{table}]"]
                lines += [f"{key} = {number(params[key])}" for key in keys]
    return "\n".join(lines) + "\n"


def load(path=OUT, limits=LIMITS):
    """The kit file's tables, checked against the corners of limits.

    Each length and narrow table comes back with its corner's temp_c added, so that it alone feeds ekv_current,
    ekv_vgs, gm_over_id and vgs_shift, and the switch-length tables feed switch as well. Raises ValueError on a
    missing file, table or key, on an ic_low without its ic_high, on a value that is not a number, or on a bench
    resistor that is not above zero.
    """
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            kit = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    try:
        names = [corner["name"] for corner in read_corners(limits)]
    except KitError as error:
        raise ValueError(str(error)) from None
    if not isinstance(kit.get("fit"), dict):
        raise ValueError(f"{path} has no [fit] table")
    for name in names:
        corner = kit.get("corner", {}).get(name)
        if not isinstance(corner, dict) or any(key not in corner for key in CORNER_KEYS):
            raise ValueError(f"{path} has no full [corner.{name}] table")
        if not is_number(corner["temp_c"]):
            raise ValueError(f"{path}: [corner.{name}] temp_c is not a number")
        bench = kit.get("rppd", {}).get(name)
        if not isinstance(bench, dict):
            raise ValueError(f"{path} has no [rppd.{name}] table")
        for key in BENCH_KEYS:
            if key not in bench:
                raise ValueError(f"{path}: [rppd.{name}] has no {key}")
            if not (is_number(bench[key]) and bench[key] > 0):
                raise ValueError(f"{path}: [rppd.{name}] {key} = {bench[key]!r} is not a number above zero")
        for kind in KINDS:
            for group, tables in GROUPS.items():
                for key in tables:
                    label = f"[{kind}.{name}.{key}]"
                    table = kit.get(kind, {}).get(name, {}).get(key)
                    if not isinstance(table, dict):
                        raise ValueError(f"{path} has no {label} table")
                    needed = KEYS + (SWITCH_KEYS if group == "switch" else ())
                    if any(field in table for field in RANGE_KEYS):
                        needed += RANGE_KEYS
                    for field in needed:
                        if field not in table:
                            raise ValueError(f"{path}: {label} has no {field}")
                        if not is_number(table[field]):
                            raise ValueError(f"{path}: {label} {field} = {table[field]!r} is not a number")
                    table["temp_c"] = corner["temp_c"]
    return kit


def bench_current(kit, corner, ptat_v=PTAT_V, t0_k=PTAT_T0_K):
    """The bench reference current in A at corner (a name), ptat_v scaled to the corner's temperature over the
    bench resistor, from a kit of load."""
    try:
        temp_k = kit["corner"][corner]["temp_c"] + KELVIN
        ohm = kit["rppd"][corner]["ohm"]
    except (KeyError, TypeError):
        raise ValueError(f"the kit has no corner {corner!r} with a bench resistor") from None
    return ptat_v * temp_k / t0_k / ohm


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the kit's lv MOS models for hand analysis.")
    parser.add_argument("--out", type=Path, default=OUT, help="kit file to write (default design/kit.toml)")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file whose [[corner]] tables to fit")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = read_corners(args.limits)
        print(f"kitfit: {len(corners)} corners from {args.limits}, {len(KINDS)} kinds, L = "
              f"{', '.join(f'{length:g}' for length in LENGTHS_UM)} um at W = {WIDTH_UM:g} um and L = "
              f"{', '.join(f'{length:g}' for length in SWITCH_LENGTHS_UM)} um at W = {SWITCH_WIDTH_UM:g} um, "
              f"W = {', '.join(f'{width:g}' for width in NARROW_WIDTHS_UM)} um at L = {NARROW_LENGTH_UM:g} um",
              flush=True)
        with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
            results = list(pool.map(lambda corner: fit_corner(corner, lambda line: print(line, flush=True)),
                                    corners))
        fits = {kind: {corner["name"]: result[kind] for corner, result in zip(corners, results)} for kind in KINDS}
        benches = {corner["name"]: result["rppd"] for corner, result in zip(corners, results)}
        out = args.out.resolve()
        display = str(out.relative_to(ROOT)) if out.is_relative_to(ROOT) else str(args.out)
        text = render(corners, fits, benches)
    except KitError as error:
        print(f"kitfit: ERROR {error}", flush=True)
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    worst = max(params["max_rel_error"] for by_corner in fits.values() for by_table in by_corner.values()
                for params in by_table.values())
    print(f"kitfit: wrote {display} in {time.monotonic() - started:.1f} s, worst max_rel_error "
          f"{100 * worst:.1f} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
