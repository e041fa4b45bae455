"""ngspice runs on the kit's models"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from ..layout import kit as layout_kit

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "detector.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIMEOUT_S = 300
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")


class SpiceError(Exception):
    """An ngspice run that could not be made or read."""


def kit_root():
    try:
        return layout_kit.kit_root()
    except RuntimeError as error:
        raise SpiceError(str(error)) from None


def read_corners(path=LIMITS):
    """The [[corner]] tables of a limits file: name, process, vdd, temp and the passive corner res, typ if the
    table gives none."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            tables = tomllib.load(handle).get("corner")
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    if not tables:
        raise SpiceError(f"{path} has no [[corner]] tables")
    corners = []
    for table in tables:
        name = table.get("name")
        if not isinstance(name, str) or table.get("process") not in PROCESSES:
            raise SpiceError(f"{path}: corner {name} needs a name and a process among {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"{path}: corner {name} has no number {key}")
        passive = table.get("res", "typ")
        if passive not in PASSIVES:
            raise SpiceError(f"{path}: corner {name} has res = {passive!r}, not one of {', '.join(PASSIVES)}")
        corners.append(dict(name=name, process=table["process"], vdd=float(table["vdd"]),
                            temp=float(table["temp"]), res=passive))
    return corners


def corners(limits=LIMITS):
    """The specification's corners by name."""
    return {corner["name"]: corner for corner in read_corners(limits)}


def header(corner, mismatch=False):
    """Model lines for one corner: the lv MOS corner and the passive corner of the rppd bench resistor."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    section = f"mos_{corner['process']}" + ("_mismatch" if mismatch else "")
    return "\n".join([f".lib {models / 'cornerMOSlv.lib'} {section}",
                      f".lib {models / 'cornerRES.lib'} res_{corner['res']}",
                      f".temp {corner['temp']:g}"])


def schematic(path):
    """A project netlist for ngspice, where the kit's MOS models are subcircuits."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path} ({error})") from None
    return re.sub(r"(?m)^(M\S*\s)", r"X\1", text)


def spiceinit():
    """One thread, and the kit's compiled models."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"no {name} in {osdi}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def run(deck, folder, timeout=TIMEOUT_S):
    """Run a deck in its own folder and return what ngspice printed, which run.log keeps."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)

    # Keep ngspice from reading a .spiceinit in the user's home
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, HOME=str(folder)))
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice took more than {timeout} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode or re.search(r"(?im)^\s*error|simulation\(s\) aborted", output):
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise SpiceError(f"ngspice failed (exit {done.returncode}) in {folder}: {tail}")
    return output


def values(output):
    """Every 'name = number' line ngspice printed."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", output):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found
