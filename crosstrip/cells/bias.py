"""Bias generator: schematic from design/bias.toml"""

import sys
import tomllib
from pathlib import Path

from ..layout import cap_array, new_layout
from ..layout.netlist import Mos
from ..layout.ratioed import ratioed_pair
from . import netlist_main
from .comparator import _require, stack

GENERATOR = "crosstrip.cells.bias (make layout) from design/bias.toml"
SIZES = Path(__file__).resolve().parents[2] / "design" / "bias.toml"
PORTS = ["VDD", "VSS", "PD", "VREF", "IBA", "IBB", "BIAS_OK"]
DECAP = "bias_decap"

# The reference: kind, drain, gate, source, bulk, and the sizes table it takes
CORE = {
    "MP1": ("pmos", "NP", "NP", "VDD", "VDD", "mirror"),
    "MP2": ("pmos", "NC", "NP", "VDD", "VDD", "mirror"),
    "MPA": ("pmos", "IBA", "NP", "VDD", "VDD", "mirror"),
    "MPB": ("pmos", "IBB", "NP", "VDD", "VDD", "mirror"),
    "MN3": ("nmos", "NC", "NC", "NG", "VSS", "cascode"),
    "MN1": ("nmos", "NG", "NG", "VSS", "VSS", "pair"),
    "MN4": ("nmos", "NP", "NC", "Y", "VSS", "cascode"),
    "MN2": ("nmos", "Y", "NG", "NR", "VSS", "pair"),
}
# Devices in the ratio of the pair: the second of each pair and cascode
RATIOED = ("MN2", "MN4")
# The ratioed lines of the reference: unit device, ratioed device and the sizes table of both
REFERENCE = (("MN1", "MN2", "pair"), ("MN3", "MN4", "cascode"))

# Single devices of the start-up and power-down: kind, drain, gate, source, bulk
SINGLES = {
    "MS1": ("pmos", "SX", "PD", "VDD", "VDD"),
    "MS2": ("nmos", "SX", "NG", "VST", "VSS"),
    "MS3": ("nmos", "NP", "SX", "VST", "VSS"),
    "MSS": ("nmos", "VST", "PDB", "VSS", "VSS"),
    "MS5": ("pmos", "SX", "PDB", "VDD", "VDD"),
    "MSP": ("nmos", "NRB", "PDB", "VSS", "VSS"),
    "MPU": ("pmos", "NP", "PDB", "VDD", "VDD"),
    "MND": ("nmos", "NG", "PD", "VSS", "VSS"),
    "MPI": ("pmos", "PDB", "PD", "VDD", "VDD"),
    "MNI": ("nmos", "PDB", "PD", "VSS", "VSS"),
}

# BIAS_OK: kind, drain, gate, source, bulk
SENSE = {
    # replica of the comparator's cascode bias (MLC, MDC1, MDC2) and of one finger of its PMOS cascode MCA
    "MRL": ("nmos", "VCR", "IBA", "VSR", "VSS"),
    "MRD": ("pmos", "VCR", "VCR", "VDD", "VDD"),
    "MRS": ("pmos", "FR", "NP", "VDD", "VDD"),
    "MRC": ("pmos", "VSS", "VCR", "FR", "VDD"),
    "MRH": ("pmos", "FH", "NP", "VDD", "VDD"),
    "MRW": ("pmos", "FR", "SB", "FH", "VDD"),
    # FR against VREF
    "MCP": ("nmos", "DA", "FR", "TL", "VSS"),
    "MCN": ("nmos", "OC", "VREF", "TL", "VSS"),
    "MCT": ("nmos", "TL", "NG", "VSR", "VSS"),
    "MCD": ("pmos", "DA", "DA", "VDD", "VDD"),
    "MCM": ("pmos", "OC", "DA", "VDD", "VDD"),
    "MCO": ("pmos", "SN", "OC", "VDD", "VDD"),
    "MCS": ("nmos", "SN", "NG", "VSS", "VSS"),
    "MCU": ("pmos", "OC", "PDB", "VDD", "VDD"),
    "MCZ": ("nmos", "SN", "PD", "VSS", "VSS"),
    "MIP1": ("pmos", "SG", "SN", "VDD", "VDD"),
    "MIN1": ("nmos", "SG", "SN", "VSS", "VSS"),
    "MIP2": ("pmos", "SB", "SG", "VDD", "VDD"),
    "MIN2": ("nmos", "SB", "SG", "VSS", "VSS"),
    # half of the final reference current: a quarter copy from NP against half of MN1 over four times R, under a
    # cascode as MN4 is over MN2
    "MHP": ("pmos", "HZ", "NP", "VDD", "VDD"),
    "MHC": ("nmos", "HZ", "NC", "HY", "VSS"),
    "MHN": ("nmos", "HY", "NG", "NH", "VSS"),
    "MHZ": ("nmos", "HZ", "PD", "VSS", "VSS"),
    "MIP3": ("pmos", "HB", "HZ", "VDD", "VDD"),
    "MIN3": ("nmos", "HB", "HZ", "VSS", "VSS"),
    # BIAS_OK = NOR(HB, SB, PD, SX)
    "MOP1": ("pmos", "OK1", "HB", "VDD", "VDD"),
    "MOP2": ("pmos", "OK2", "SB", "OK1", "VDD"),
    "MOP3": ("pmos", "OK3", "PD", "OK2", "VDD"),
    "MOP4": ("pmos", "BIAS_OK", "SX", "OK3", "VDD"),
    "MON1": ("nmos", "BIAS_OK", "HB", "VSS", "VSS"),
    "MON2": ("nmos", "BIAS_OK", "SB", "VSS", "VSS"),
    "MON3": ("nmos", "BIAS_OK", "PD", "VSS", "VSS"),
    "MON4": ("nmos", "BIAS_OK", "SX", "VSS", "VSS"),
    "MSR": ("nmos", "VSR", "PDB", "VSS", "VSS"),
}

SIZE_KEYS = ("width_um", "length_um", "fingers")
TABLES = {
    "pair": ("finger_width_um", "length_um", "fingers", "ratio"),
    "cascode": ("finger_width_um", "length_um", "fingers"),
    "mirror": SIZE_KEYS,
    "resistor": ("width_um", "length_um", "segments"),
    "decap": ("units", "unit_um"),
    "half": ("width_um", "length_um", "segments"),
}


def load_sizes(path):
    """The sizes file, with every table and key the schematic needs, each a positive number."""
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    for table, keys in TABLES.items():
        _require(path, sizes, table, keys, table)
    for name in {**SINGLES, **SENSE}:
        _require(path, sizes.get("device", {}), name, SIZE_KEYS + ("series",), f"device.{name}")
    for label, value in (("pair.ratio", sizes["pair"]["ratio"]), ("decap.units", sizes["decap"]["units"]),
                         ("resistor.segments", sizes["resistor"]["segments"]),
                         ("half.segments", sizes["half"]["segments"])):
        if not float(value).is_integer():
            raise ValueError(f"{path}: {label} is not a whole number ({value!r})")
    return sizes


def core_devices(sizes):
    """The reference's devices, the second of the pair and of the cascodes ratio times the first."""
    ratio = int(sizes["pair"]["ratio"])
    devices = []
    for name, (kind, drain, gate, source, bulk, table) in CORE.items():
        size = sizes[table]
        if table == "mirror":
            width, fingers = size["width_um"], int(size["fingers"])
        else:
            fingers = int(size["fingers"]) * (ratio if name in RATIOED else 1)
            width = size["finger_width_um"] * fingers
        devices.append(Mos(name, kind, drain, gate, source, bulk, width, size["length_um"], fingers))
    return devices


def reference_pair(layout, name, sizes):
    """MN1 and MN2 on one line and their cascodes MN3 and MN4 on another, each line in the pair's ratio."""
    lines = []
    for unit, ratioed, table in REFERENCE:
        size = sizes[table]
        lines.append(((unit, CORE[unit][1:4]), (ratioed, CORE[ratioed][1:4]), int(size["fingers"]),
                      size["finger_width_um"], size["length_um"]))
    (a, b, fingers, width, length), cascode = lines
    return ratioed_pair(layout, name, "nmos", a, b, int(sizes["pair"]["ratio"]), fingers, width, length,
                        cascode=cascode)


def single_devices(sizes):
    return [device for name, (kind, drain, gate, source, bulk) in {**SINGLES, **SENSE}.items()
            for device in stack(name, kind, drain, gate, source, bulk, sizes["device"][name])]


def decap(sizes):
    """The decoupling array, drawn by the library's cap array: NG on A, NP on B, both over VSS."""
    units = int(sizes["decap"]["units"])
    side = float(sizes["decap"]["unit_um"])
    _, subckt = cap_array(new_layout(), DECAP, units=(units, units), unit=(side, side), rows=1)
    return subckt


def string_lines(name, size, plus, minus):
    """Equal rppd segments in series from plus to minus, one line a segment."""
    count = int(size["segments"])
    nets = [plus] + [f"{plus}_{index}" for index in range(1, count)] + [minus]
    return [f"X{name}{index + 1} {nets[index]} {nets[index + 1]} VSS rppd w={size['width_um']:g}u "
            f"l={size['length_um']:g}u" for index in range(count)]


def resistor_lines(sizes):
    """R, from NR to MSP's drain NRB."""
    return string_lines("R", sizes["resistor"], "NR", "NRB")


def half_lines(sizes):
    """The resistor under MHN, from NH to VSS."""
    return string_lines("RH", sizes["half"], "NH", "VSS")


def netlist(sizes):
    """The bias generator's schematic as SPICE text, the generator first, then its decoupling array."""
    array = decap(sizes)
    lines = [f"* bias, written by {GENERATOR}",
             f".subckt bias {' '.join(PORTS)}"]
    lines += [device.line() for device in core_devices(sizes)]
    lines += resistor_lines(sizes)
    lines += [device.line() for device in single_devices(sizes)]
    lines += half_lines(sizes)
    lines.append(f"XDECAP NG NP VSS {DECAP}")
    lines.append(".ends bias")
    lines.append(f".subckt {array.name} {' '.join(array.ports)}")
    lines += [device.line() for device in array.devices]
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return netlist_main("bias", __doc__.splitlines()[0], SIZES, load_sizes, netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
