"""Enable and blanking logic: schematic"""

import sys

from ..layout.netlist import Mos
from . import schematic_main

GENERATOR = "crosstrip.cells.logic (make layout)"
PORTS = ["VDD", "VSS", "C_A", "C_B", "CK", "PD", "BIAS_OK", "EN1", "EN2", "EN", "ENB", "BLANK"]
NMOS = (0.3, 0.13)
PMOS = (0.6, 0.13)


def nmos(name, drain, gate, source):
    return Mos(name, "nmos", drain, gate, source, "VSS", NMOS[0], NMOS[1], 1)


def pmos(name, drain, gate, source):
    return Mos(name, "pmos", drain, gate, source, "VDD", PMOS[0], PMOS[1], 1)


def inverter(name, a, y):
    return [pmos(f"MP{name}", y, a, "VDD"), nmos(f"MN{name}", y, a, "VSS")]


def nand(name, inputs, y):
    """NMOS in series from y, PMOS in parallel."""
    devices = [pmos(f"MP{name}{index}", y, a, "VDD") for index, a in enumerate(inputs, 1)]
    nets = [y] + [f"{name}_N{index}" for index in range(1, len(inputs))] + ["VSS"]
    devices += [nmos(f"MN{name}{index}", nets[index - 1], a, nets[index]) for index, a in enumerate(inputs, 1)]
    return devices


def nor(name, inputs, y):
    """PMOS in series from VDD, NMOS in parallel."""
    nets = ["VDD"] + [f"{name}_P{index}" for index in range(1, len(inputs))] + [y]
    devices = [pmos(f"MP{name}{index}", nets[index], a, nets[index - 1]) for index, a in enumerate(inputs, 1)]
    devices += [nmos(f"MN{name}{index}", y, a, "VSS") for index, a in enumerate(inputs, 1)]
    return devices


def aoi22(name, a1, a2, b1, b2, y):
    """y = not (a1 a2 or b1 b2)."""
    return [
        nmos(f"MN{name}1", y, a1, f"{name}_NA"), nmos(f"MN{name}2", f"{name}_NA", a2, "VSS"),
        nmos(f"MN{name}3", y, b1, f"{name}_NB"), nmos(f"MN{name}4", f"{name}_NB", b2, "VSS"),
        pmos(f"MP{name}1", f"{name}_P", a1, "VDD"), pmos(f"MP{name}2", f"{name}_P", a2, "VDD"),
        pmos(f"MP{name}3", y, b1, f"{name}_P"), pmos(f"MP{name}4", y, b2, f"{name}_P"),
    ]


def flip_flop(name, d, q, qb):
    """Rising-edge flip-flop with clear, of six NAND gates and no clock phases: while CK is low the two input
    gates hold S and R high and the output latch keeps Q; when CK rises one of S and R falls, sets or resets the
    output latch and locks itself, so a later change of D reaches no output until the next rising edge. CLRB low
    holds S high and Q low, and a clear ending while CK is high leaves Q low until the next rising edge."""
    a, s_, r, b = (f"{name}_{node}" for node in ("A", "S", "R", "B"))
    return (nand(f"{name}A", [b, s_], a) + nand(f"{name}S", [a, "CLRB", "CK"], s_)
            + nand(f"{name}R", [s_, "CK", b], r) + nand(f"{name}B", [r, "CLRB", d], b)
            + nand(f"{name}Q", [s_, qb], q) + nand(f"{name}N", [q, "CLRB", r], qb))


def devices():
    """Every device of the logic, gate by gate."""
    found = []

    # Power-down and clear
    found += inverter("PDB", "PD", "PDB")
    found += nand("CLR", ["PDB", "BIAS_OK"], "CLR")
    found += inverter("CLRB", "CLR", "CLRB")

    # EN1, EN2, EN and ENB
    found += inverter("CAB", "C_A", "CAB")
    found += nor("EN1", ["CAB", "PD"], "EN1")
    found += inverter("CBB", "C_B", "CBB")
    found += nor("EN2", ["CBB", "PD"], "EN2")
    found += nor("ENB", ["EN1", "EN2", "CK"], "ENB")
    found += inverter("EN", "ENB", "EN")

    # Saturating counter of CK rising edges: each bit toggles on its carry until all three are set
    found += nand("SATB", ["Q0", "Q1", "Q2"], "SATB")
    found += inverter("SAT", "SATB", "SAT")
    found += nand("D0", ["Q0", "SATB"], "D0")
    found += aoi22("X1", "Q1", "Q0B", "Q1B", "Q0", "X1")
    found += nand("D1", ["X1", "SATB"], "D1")
    found += nand("C01B", ["Q0", "Q1"], "C01B")
    found += inverter("C01", "C01B", "C01")
    found += aoi22("X2", "Q2", "C01B", "Q2B", "C01", "X2")
    found += nand("D2", ["X2", "SATB"], "D2")
    for bit in range(3):
        found += flip_flop(f"FF{bit}", f"D{bit}", f"Q{bit}", f"Q{bit}B")

    # BLANK while clear or under seven counted edges
    found += nand("BLANK", ["CLRB", "SAT"], "BLANK")
    return found


def netlist():
    lines = [f"* logic, written by {GENERATOR}", f".subckt logic {' '.join(PORTS)}"]
    lines += [device.line() for device in devices()]
    lines.append(".ends logic")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return schematic_main("logic", __doc__.splitlines()[0], netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
