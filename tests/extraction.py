"""The extracted gates of a built cell against its netlist, for the short-gate and gate-row tests"""

import pytest

from crosstrip.layout.extract import dummy_leaks, extract_gates
from crosstrip.layout.netlist import read_subckt


def check_extraction(gds, netlist):
    """Every device of the netlist is found in the GDS with its nets, fingers, width and length, no finger is left
    over, and no dummy joins two nets."""
    subckt = read_subckt(netlist)
    gates = extract_gates(gds)
    assert dummy_leaks(gds, subckt) == []
    assert len(gates) == sum(mos.fingers for mos in subckt.devices)
    for mos in subckt.devices:
        mine = [gate for gate in gates if gate.gate == mos.gate and gate.diffusions == {mos.drain, mos.source}
                and gate.kind == mos.kind]
        assert len(mine) == mos.fingers, mos.name
        assert sum(gate.width for gate in mine) == pytest.approx(mos.width), mos.name
        assert [gate.length for gate in mine] == pytest.approx([mos.length] * mos.fingers), mos.name
