"""Cap array capacitance: the kit model's area and perimeter terms against the extracted netlist"""

import argparse
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..sim import spice
from ..layout.kit import kit_root
from ..layout.netlist import read_subckt
from .verdict import CheckError

# The kit's cmim_core model at the typical corner: CJ (cap_carea) and CJSW
AREA_FF_UM2 = 1.5
PERIMETER_FF_UM = 0.04
LIMIT = 0.05
FREQUENCY = 1e6
TIMEOUT_S = 120


@dataclass
class Figure:
    """One capacitance, from the model's terms and from the extracted netlist, in fF."""

    name: str
    model: float
    extracted: float

    @property
    def error(self):
        return (self.extracted - self.model) / self.model


def unit_ff(width, length):
    """One cap_cmim unit of width x length um: the area and perimeter terms of the kit's model."""
    return AREA_FF_UM2 * width * length + PERIMETER_FF_UM * 2 * (width + length)


def capacitors(netlist):
    """The subcircuit and its capacitors that are not dummies (top plate on another net than the bottom)."""
    try:
        subckt = read_subckt(netlist)
    except (OSError, ValueError) as error:
        raise CheckError(str(error)) from None
    caps = [device for device in subckt.devices if device.kind == "cap" and device.top != device.bottom]
    if not caps:
        raise CheckError(f"{netlist} holds no cap_cmim capacitor")
    if any(device.kind != "cap" for device in subckt.devices):
        raise CheckError(f"{netlist} holds devices other than cap_cmim, for which this check has no model terms")
    return subckt, caps


def from_model(caps):
    """Each capacitor and the whole array (every top plate against the bottom plate), in fF."""
    each = {device.name: device.units * unit_ff(device.width, device.length) for device in caps}
    return each, sum(each.values())


def deck(subckt, extracted, caps):
    """An ngspice deck that drives each top plate alone, then all of them together, at 0 V on the other ports."""
    library = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    if not library.is_file():
        raise CheckError(f"no capacitor models at {library}")
    runs = [(device.name, [device.top]) for device in caps] + [("array", [device.top for device in caps])]
    lines = [f"* capacitance of {subckt.name}", f'.lib "{library}" cap_typ', f'.include "{Path(extracted).resolve()}"']
    for index, (name, driven) in enumerate(runs):
        nodes = [f"d{index}" if port in driven else "0" for port in subckt.ports]
        lines.append(f"X{index} {' '.join(nodes)} {subckt.name}")
        lines.append(f"V{index} d{index} 0 dc 0 ac 1")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, (name, _) in enumerate(runs):
        lines.append(f"let c_{name.lower()} = abs(imag(i(v{index}))) / (2 * pi * {FREQUENCY:g}) * 1e15")
    lines.append("print " + " ".join(f"c_{name.lower()}" for name, _ in runs))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in runs]


def simulate(text, names):
    """Run ngspice on text and read one figure a name, in fF."""
    with tempfile.TemporaryDirectory() as folder:
        try:
            output = spice.run(text, folder, TIMEOUT_S)
        except spice.SpiceError as error:
            raise CheckError(str(error)) from None
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*c_{name.lower()}\s*=\s*([-+0-9.eE]+)\s*$", output)
        if not match:
            raise CheckError(f"ngspice printed no figure c_{name.lower()}")
        found[name] = float(match.group(1))
    return found


def measure(netlist, extracted):
    """The figures of each capacitor and of the array."""
    subckt, caps = capacitors(netlist)
    if not Path(extracted).is_file():
        raise CheckError(f"{extracted}: no such file")
    extracted_text = Path(extracted).read_text()
    head = re.search(rf"(?im)^\.subckt\s+{re.escape(subckt.name)}\s+(.*)$", extracted_text)
    if not head:
        raise CheckError(f"{extracted} has no subcircuit {subckt.name}")
    if head.group(1).split() != subckt.ports:
        raise CheckError(f"{extracted} has ports {head.group(1)}, not {' '.join(subckt.ports)}")
    text, names = deck(subckt, extracted, caps)
    simulated = simulate(text, names)
    each, total = from_model(caps)
    each["array"] = total
    return [Figure(name, each[name], simulated[name]) for name in names]


def check(netlist, extracted, limit=LIMIT, report=print):
    """True when the whole array's extracted capacitance lies within limit of its model figure."""
    report(f"capacitance: {netlist} from the model's terms against {extracted} in ngspice at {FREQUENCY:g} Hz")
    figures = measure(netlist, extracted)
    passed = True
    for figure in figures:
        line = (f"capacitance: {figure.name}: model {figure.model:.2f} fF, extracted {figure.extracted:.2f} fF, "
                f"{100 * figure.error:+.2f} %")
        if figure.name == "array":
            ok = round(abs(figure.error), 6) <= limit
            passed &= ok
            report(f"{line}, limit {100 * limit:g} %: {'pass' if ok else 'FAIL'}")
        else:
            report(f"{line} (the capacitor alone, with the other top plate at 0 V; printed, not judged)")
    alone = [figure for figure in figures if figure.name != "array"]
    if len(alone) == 2:
        first, second = alone
        report(f"capacitance: ratio {second.name}/{first.name}: model {second.model / first.model:.4f}, "
               f"extracted {second.extracted / first.extracted:.4f} (printed, not judged)")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="A cap array's capacitance from the kit model's terms against its extracted netlist.")
    parser.add_argument("netlist", help="the generator's subcircuit, with the capacitors' unit sizes and counts")
    parser.add_argument("extracted", help="the extracted netlist of the same cell")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest relative difference (default 0.05)")
    args = parser.parse_args(argv)
    try:
        passed = check(args.netlist, args.extracted, args.limit, lambda line: print(line, flush=True))
    except CheckError as error:
        print(f"capacitance: ERROR {error}", flush=True)
        return 2
    print(f"capacitance: {'PASS' if passed else 'FAIL'} {args.extracted}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
