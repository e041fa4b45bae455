"""Saturation margin of every comparator device at its trip point"""

import argparse
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..sim import bench, spice
from ..layout.netlist import read_subckt

MARGIN_V = 0.050
SWITCH_VDS_V = 0.010
ROLES = ("switch", "off", "series", "inverter")
INSTANCES = {"xa": "trip1", "xb": "trip2"}


@dataclass
class Device:
    path: str
    kind: str
    role: str

    def probe(self, instance, quantity):
        inner = "nsg13_lv_nmos" if self.kind == "nmos" else "nsg13_lv_pmos"
        # A MOS device M1 becomes the kit subcircuit instance XM1
        hops = ".".join(part.lower() if part[0] in "Xx" else f"x{part.lower()}" for part in self.path.split("."))
        return f"@n.{instance}.{hops}.{inner}[{quantity}]"


def devices(path):
    """Every MOS device under the netlist's comparator subcircuit, with its role."""
    text = Path(path).read_text()
    roles = {}
    for role in ROLES:
        for line in re.findall(rf"(?m)^\* {role} (.*)$", text):
            roles.update({name: role for name in line.split()})
    found = []
    for device in read_subckt(path, "comparator").devices:
        if device.kind == "cap":
            raise ValueError(f"{path}: cannot read the capacitor {device.name} as a MOS device")
        found.append(Device(device.name, device.kind, roles.pop(device.name, "amplifier")))
    if roles:
        raise ValueError(f"{path}: roles name devices that do not exist: {', '.join(sorted(roles))}")
    return found


def deck(corner, found):
    """Find both trip points, then print every device's VDS and VDSAT at each."""
    lines = [bench.setup(corner), ".control", bench.trip_search().rstrip()]
    lines += [f'echo "{trip} = ${trip}"' for trip in INSTANCES.values()]
    for instance, trip in INSTANCES.items():
        lines += [f"alter Vfb dc = ${trip}", "op"]
        lines += [f"print {device.probe(instance, quantity)}" for device in found for quantity in ("vds", "vdss")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def judge(found, printed):
    """Rows of (instance, device, role, vds, vdsat, margin, verdict) and whether all passed."""
    rows = []
    passed = True
    for instance in INSTANCES:
        for device in found:
            try:
                vds = abs(printed[device.probe(instance, "vds").lower()])
                vdsat = abs(printed[device.probe(instance, "vdss").lower()])
            except KeyError:
                raise ValueError(f"no operating point for {instance}.{device.path}") from None
            margin = vds - vdsat
            if device.role == "amplifier":
                verdict = "ok" if margin >= MARGIN_V else "LOW"
            elif device.role == "switch":
                verdict = "ok" if vds <= SWITCH_VDS_V else "HIGH VDS"
            else:
                verdict = device.role
            passed &= verdict in ("ok",) + ROLES[1:]
            rows.append((instance, device.path, device.role, vds, vdsat, margin, verdict))
    return rows, passed


def check(netlist, corner_name, limits=spice.LIMITS, folder=None):
    found = devices(netlist)
    corner = spice.corners(limits).get(corner_name)
    if corner is None:
        raise ValueError(f"no corner {corner_name} in {limits}")
    folder = Path(folder or tempfile.mkdtemp(prefix="saturation_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comparator.spice").write_text(spice.schematic(netlist))
    printed = spice.values(spice.run(deck(corner, found), folder))
    for trip in INSTANCES.values():
        if trip not in printed:
            raise ValueError(f"no {trip} printed in {folder / 'run.log'}")
    rows, passed = judge(found, printed)
    return rows, passed, printed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--limits", default=spice.LIMITS, type=Path)
    parser.add_argument("--out", default=Path("build/saturation"), type=Path)
    args = parser.parse_args(argv)
    failed = []
    for corner in args.corners:
        try:
            rows, passed, printed = check(args.netlist, corner, args.limits, args.out / corner)
        except (ValueError, OSError, spice.SpiceError) as error:
            print(f"saturation: {corner}: {error}")
            failed.append(corner)
            continue
        print(f"saturation: {corner}, EN1 trip at VFB = {printed['trip1']:.5f} V, EN2 at {printed['trip2']:.5f} V")
        for instance, path, role, vds, vdsat, margin, verdict in rows:
            print(f"  {instance}.{path:16s} {role:9s} VDS {vds * 1e3:7.1f} mV  VDSAT {vdsat * 1e3:6.1f} mV  "
                  f"margin {margin * 1e3:7.1f} mV  {verdict}")
        if not passed:
            failed.append(corner)
    print(f"saturation: {'FAIL at ' + ', '.join(failed) if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
