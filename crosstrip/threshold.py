"""Threshold window and delay bound"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from .sim import bench, spice

RUN = Path("build/signoff/detector")
SWEEP_DECK = spice.ROOT / "benches" / "divider.sp"
EXTRACTED = Path("build/extracted/comparator.spice")
SWEEP_CORNER = "tt_1v20_27c"
# The divider of benches/divider.sp
SWEEP_K = 0.6
SWEEP_TOLERANCE_MV = 1.0
SIGMAS = 3.0
BAND_TOLERANCE_MV = 0.002

# Each comparator: its trip and offset rows, the delay bench's prefix, and the converter step it must catch
COMPARATORS = {
    "EN1": {"trip": "trip_en1", "offset": "offset_en1", "prefix": "en1", "step": "step_up_mv"},
    "EN2": {"trip": "trip_en2", "offset": "offset_en2", "prefix": "en2", "step": "step_down_mv"},
}

# Overdrives of the delay bench, by the suffix of its figures' names, in mV
OVERDRIVES = {"_od0p5_ns": 0.5, "_od1_ns": 1.0, "_od2_ns": 2.0, "_od4_ns": 4.0, "_ns": 10.0, "_od20_ns": 20.0}

CONVERTER_KEYS = {
    "ripple_mv": "ripple at VOUT (Vripple_max)",
    "step_up_mv": "VOUT rise after a load release, which EN1 must catch",
    "step_down_mv": "VOUT fall after a load step up, which EN2 must catch",
    "vref_v": "the reference VREF",
    "tap_mv": "the tap offset VH - VREF = VREF - VL",
    "cc_pf": "the compensation capacitor C_C",
    "vt_mv": "the RHBD circuit's threshold Vt",
    "delta_ic_ua": "the change of the EA's output current, delta I_C",
    "t_ea_ns": "the EA's delay, t_EA",
    "t_rhbd_ns": "the RHBD circuit's delay, t_RHBD",
}


class ThresholdError(Exception):
    pass


def number(value, name, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThresholdError(f"{where}: {name} must be a number, not {value!r}")
    if positive and value <= 0:
        raise ThresholdError(f"{where}: {name} must be above zero, not {value!r}")
    return float(value)


def ratios(table, where):
    """The divider ratios to evaluate: k alone, or k_from to k_to in steps of k_step."""
    if "k" in table:
        values = [number(table["k"], "k", where)]
    elif {"k_from", "k_to", "k_step"} <= table.keys():
        start, stop, step = (number(table[key], key, where) for key in ("k_from", "k_to", "k_step"))
        if stop < start:
            raise ThresholdError(f"{where}: k_to {stop:g} lies under k_from {start:g}")
        count = int(round((stop - start) / step))
        if count > 10000 or abs(start + count * step - stop) > 1e-9:
            raise ThresholdError(f"{where}: k_step {step:g} does not divide {start:g} to {stop:g}")
        values = [round(start + index * step, 9) for index in range(count + 1)]
    else:
        raise ThresholdError(f"{where}: give k, or k_from, k_to and k_step")
    for value in values:
        if not 0 < value <= 1:
            raise ThresholdError(f"{where}: a divider ratio must lie in (0, 1], not {value:g}")
    return values


def read_converter(path):
    """A converter description: its figures in the units their names give, and the ratios to evaluate."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ThresholdError(f"cannot read the converter file {path} ({error})") from None
    unknown = set(table) - set(CONVERTER_KEYS) - {"k", "k_from", "k_to", "k_step"}
    if unknown:
        raise ThresholdError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    converter = {}
    for key, meaning in CONVERTER_KEYS.items():
        if key not in table:
            raise ThresholdError(f"{path}: no {key} ({meaning})")
        converter[key] = number(table[key], key, path)
    converter["k"] = ratios(table, path)
    return converter


def trip_range(item):
    """The lowest and highest value of a trip row over its corners, from its report text."""
    found = re.search(r"; (\d+) values from (\S+) to (\S+)$", item.get("text", ""))
    if not found:
        raise ThresholdError(f"row {item.get('name')}: no range over corners in {item.get('text')!r}")
    count, low, high = int(found[1]), float(found[2]), float(found[3])
    if low > high:
        raise ThresholdError(f"row {item.get('name')}: lowest {low:g} above highest {high:g}")
    return count, low, high


def read_report(path):
    """Each comparator's trip range over the corners and its offset sigma, from a signoff run's report."""
    try:
        report = json.loads(Path(path).read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = report["figures"]
    except (OSError, ValueError) as error:
        raise ThresholdError(f"cannot read the report {path} ({error})") from None
    except (KeyError, TypeError) as error:
        raise ThresholdError(f"{path} has no spec items or figures ({error!r})") from None
    found = {}
    for name, rows in COMPARATORS.items():
        for row in (rows["trip"], rows["offset"]):
            if row not in items:
                raise ThresholdError(f"{path}: no row {row}")
            if items[row].get("status") != "pass":
                print(f"threshold: note: row {row} is {items[row].get('status')} in this run")
        count, low, high = trip_range(items[rows["trip"]])
        if "sigma of" not in items[rows["offset"]].get("text", ""):
            raise ThresholdError(f"{path}: row {rows['offset']} is not a sigma: {items[rows['offset']].get('text')!r}")
        sigma = number(figures.get(f"spec.{rows['offset']}"), f"spec.{rows['offset']}", path)
        found[name] = {"corners": count, "trip_low": low, "trip_high": high, "sigma": sigma}
    return found


def read_logs(folder):
    """What the delay bench printed at each corner, with the run log it came from, by corner."""
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise ThresholdError(f"no delay bench run logs under {folder}")
    return {log.parent.name: (log, spice.values(log.read_text())) for log in logs}


def read_delays(folder):
    """Each comparator's delay in ns against overdrive in mV at each corner, from the delay bench's run logs."""
    curves = {name: {} for name in COMPARATORS}
    for corner, (log, printed) in read_logs(folder).items():
        for name, rows in COMPARATORS.items():
            curve = {}
            for suffix, overdrive in OVERDRIVES.items():
                key = rows["prefix"] + suffix
                if key not in printed:
                    raise ThresholdError(f"{log}: the delay bench printed no {key}")
                curve[overdrive] = number(printed[key], key, log)
            curves[name][corner] = curve
    return curves


def slowest(curves):
    """The slowest delay at each overdrive over the corners, and the corner it came from."""
    overdrives = set()
    for curve in curves.values():
        overdrives |= set(curve)
    worst = {}
    for overdrive in sorted(overdrives):
        corner = None
        for name, curve in curves.items():
            if overdrive not in curve:
                raise ThresholdError(f"corner {name} has no delay at {overdrive:g} mV")
            if corner is None or curve[overdrive] > curves[corner][overdrive]:
                corner = name
        worst[overdrive] = (curves[corner][overdrive], corner)
    return worst


def delay_at(curve, overdrive):
    """The delay at an overdrive, interpolated as a power law between the two measured overdrives around it.

    An overdrive of zero or less, or under the lowest measured one, gives None, because there the delay is not
    bounded. Above the highest measured overdrive the delay there is the bound, since delay falls with overdrive.
    """
    points = sorted(curve.items())
    if len(points) < 2:
        raise ThresholdError("a delay curve needs two overdrives")
    for (low, low_delay), (high, high_delay) in zip(points, points[1:]):
        if high_delay >= low_delay:
            raise ThresholdError(f"the delay does not fall from {low:g} mV to {high:g} mV")
    if overdrive <= 0 or overdrive < points[0][0]:
        return None
    if overdrive >= points[-1][0]:
        return points[-1][1]
    for (low, low_delay), (high, high_delay) in zip(points, points[1:]):
        if low <= overdrive <= high:
            slope = math.log(high_delay / low_delay) / math.log(high / low)
            return low_delay * (overdrive / low) ** slope
    raise ThresholdError(f"no interval holds {overdrive:g} mV")


def allowed_ns(converter):
    """The right side of the delay bound: C_C * Vt / delta I_C + t_EA + t_RHBD, in ns."""
    charge = converter["cc_pf"] * 1e-12 * converter["vt_mv"] * 1e-3 / (converter["delta_ic_ua"] * 1e-6)
    return charge * 1e9 + converter["t_ea_ns"] + converter["t_rhbd_ns"]


def evaluate(k, converter, measured, curves):
    """Each comparator's window, edges, overdrive and delay at one divider ratio, and whether all hold."""
    bound = allowed_ns(converter)
    rows = {}
    for name, rules in COMPARATORS.items():
        trip = measured[name]
        curve = {overdrive: delay for overdrive, (delay, _) in curves[name].items()}
        margin = SIGMAS * trip["sigma"]
        ripple = k * converter["ripple_mv"]
        step = k * converter[rules["step"]]
        top = step - trip["trip_high"]
        bottom = trip["trip_low"] - ripple
        overdrive = step - (trip["trip_high"] + margin)
        delay = delay_at(curve, overdrive)
        row = {
            "v_fb_set": ripple,
            "dv_fb_load": step,
            "tap_inside": step > converter["tap_mv"] > ripple,
            "width": step - ripple,
            "width_ok": step - ripple >= margin,
            "top": top,
            "top_sigmas": top / trip["sigma"],
            "top_ok": top >= margin,
            "bottom": bottom,
            "bottom_sigmas": bottom / trip["sigma"],
            "bottom_ok": bottom >= margin,
            "overdrive": overdrive,
            "delay": delay,
            "delay_ok": delay is not None and delay < bound,
        }
        row["safe"] = all(row[key] for key in ("tap_inside", "width_ok", "top_ok", "bottom_ok", "delay_ok"))
        rows[name] = row
    return rows


def least_safe(results):
    """The least ratio at which every comparator is safe, or None."""
    safe = [k for k, rows in results.items() if all(row["safe"] for row in rows.values())]
    return min(safe) if safe else None


def check_tap(converter, measured):
    """The run measured the converter's tap: its trip points lie within the trip rows' 3 mV of the tap."""
    for name, trip in measured.items():
        if not (trip["trip_low"] - 3.0 <= converter["tap_mv"] <= trip["trip_high"] + 3.0):
            raise ThresholdError(f"{name}: the run's trip points {trip['trip_low']:g} to {trip['trip_high']:g} mV "
                                 f"were measured at another tap than {converter['tap_mv']:g} mV")


def verdict(row):
    failed = [label for key, label in (("tap_inside", "tap outside"), ("width_ok", "narrow"),
                                       ("top_ok", "top edge"), ("bottom_ok", "bottom edge"),
                                       ("delay_ok", "delay")) if not row[key]]
    return "safe" if not failed else "unsafe: " + ", ".join(failed)


def table(results, bound):
    lines = [f"delay bound C_C*Vt/dI_C + t_EA + t_RHBD = {bound:.1f} ns",
             "| k | comparator | V_FB_SET mV | dV_FB_LOAD mV | top edge mV (sigmas) | bottom edge mV (sigmas) "
             "| V_OD mV | delay ns | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for k, rows in results.items():
        for name, row in rows.items():
            delay = "unbounded" if row["delay"] is None else f"{row['delay']:.0f}"
            lines.append(f"| {k:.3f} | {name} | {row['v_fb_set']:.3f} | {row['dv_fb_load']:.2f} "
                         f"| {row['top']:.2f} ({row['top_sigmas']:.2f}) | {row['bottom']:.2f} "
                         f"({row['bottom_sigmas']:.2f}) | {row['overdrive']:.2f} | {delay} | {verdict(row)} |")
    return "\n".join(lines)


def predicted_changes(k, trips):
    """The VOUT changes, in mV, at which EN1 and EN2 trip for trip points in mV at VFB."""
    return {name: trip / k for name, trip in trips.items()}


def compare_sweep(k, trips, swept, tolerance=SWEEP_TOLERANCE_MV):
    """The script's VOUT thresholds against a direct sweep's, in mV at VFB; the failures, or []."""
    failures = []
    for name, change in predicted_changes(k, trips).items():
        measured = swept.get(name)
        if isinstance(measured, bool) or not isinstance(measured, (int, float)) or not math.isfinite(measured):
            failures.append(f"{name}: the sweep gave {measured!r}, not a VOUT change")
            continue
        error = k * (measured - change)
        if abs(error) > tolerance:
            failures.append(f"{name}: VOUT change {measured:.3f} mV swept against {change:.3f} mV predicted, "
                            f"{error:+.3f} mV at VFB, over {tolerance:g} mV")
    return failures


def read_trips(folder):
    """Each comparator's trip point in mV at each corner, as the delay bench printed it before its steps."""
    trips = {name: {} for name in COMPARATORS}
    for corner, (log, printed) in read_logs(folder).items():
        for name, rows in COMPARATORS.items():
            key = f"{rows['prefix']}_trip_mv"
            trips[name][corner] = number(printed.get(key), key, log, positive=False)
    return trips


def band(trips):
    """The lowest and the highest trip point over the corners, each with its corner."""
    if not trips:
        raise ThresholdError("no trip points")
    low = high = None
    for corner, trip in trips.items():
        if low is None or trip < trips[low]:
            low = corner
        if high is None or trip > trips[high]:
            high = corner
    return (trips[low], low), (trips[high], high)


def check_band(measured, trips, tolerance=BAND_TOLERANCE_MV):
    """The delay bench's trip points span the report's range, which gives five significant digits."""
    for name, rows in COMPARATORS.items():
        (low, _), (high, _) = band(trips[name])
        report = measured[name]
        if abs(low - report["trip_low"]) > tolerance or abs(high - report["trip_high"]) > tolerance:
            raise ThresholdError(f"{name}: the delay bench's trip points {low:g} to {high:g} mV differ from the "
                                 f"report's {report['trip_low']:g} to {report['trip_high']:g} mV")


def sweep(netlist, folder, deck=SWEEP_DECK, corner=SWEEP_CORNER):
    """The VOUT changes at which EN1 and EN2 trip, from the divider deck on a comparator netlist."""
    try:
        printed = bench.run(deck, corner, folder, schematic=netlist)
    except spice.SpiceError as error:
        raise ThresholdError(str(error)) from None
    return {name: printed.get(f"{rows['prefix']}_dvout_mv") for name, rows in COMPARATORS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("converter", type=Path)
    parser.add_argument("--run", type=Path, default=RUN, help="the folder of a signoff run of the detector")
    parser.add_argument("--sweep", type=Path, default=None, metavar="NETLIST",
                        help="also sweep the divider deck at k = 0.6 on this comparator netlist")
    parser.add_argument("--out", type=Path, default=Path("build/threshold"))
    args = parser.parse_args(argv)
    try:
        converter = read_converter(args.converter)
        measured = read_report(args.run / "report.json")
        check_tap(converter, measured)
        delays = read_delays(args.run / "spec" / "delay")
        trips = read_trips(args.run / "spec" / "delay")
        check_band(measured, trips)
        for name, trip in measured.items():
            if len(delays[name]) != trip["corners"]:
                raise ThresholdError(f"{name}: {len(delays[name])} delay runs against {trip['corners']} trip corners")
        curves = {name: slowest(delays[name]) for name in COMPARATORS}

        # Print the measurement the verdicts rest on
        print(f"threshold: run {args.run}, converter {args.converter}")
        for name, trip in measured.items():
            (_, low), (_, high) = band(trips[name])
            print(f"threshold: {name} trip {trip['trip_low']:.4f} mV ({low}) to {trip['trip_high']:.4f} mV ({high}) "
                  f"over {trip['corners']} corners, offset sigma {trip['sigma']:.4f} mV")
            print(f"threshold: {name} slowest delay: " + ", ".join(
                f"{overdrive:g} mV {delay:.1f} ns ({corner})" for overdrive, (delay, corner) in curves[name].items()))

        # Evaluate every ratio
        results = {k: evaluate(k, converter, measured, curves) for k in converter["k"]}
        print(table(results, allowed_ns(converter)))
        least = least_safe(results)
        print(f"threshold: least safe k = {least:.3f}" if least is not None
              else "threshold: no k of the range is safe")

        # Hold the thresholds against a direct sweep
        failures = []
        if args.sweep is not None:
            typical = {}
            for name in COMPARATORS:
                if SWEEP_CORNER not in trips[name]:
                    raise ThresholdError(f"the delay bench has no run at {SWEEP_CORNER}")
                typical[name] = trips[name][SWEEP_CORNER]
            swept = sweep(args.sweep, args.out / "sweep")
            for name, change in predicted_changes(SWEEP_K, typical).items():
                print(f"threshold: sweep at k = {SWEEP_K:g}: {name} VOUT change {swept.get(name)} mV swept, "
                      f"{change:.3f} mV predicted from the {SWEEP_CORNER} trip point {typical[name]:.4f} mV")
            failures = compare_sweep(SWEEP_K, typical, swept)
            for failure in failures:
                print(f"threshold: sweep: {failure}")
            print("sweep: FAIL" if failures else "sweep: PASS")
    except ThresholdError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
