"""Reading netlists: a hierarchical netlist read flattened, as the layout checks read the comparator"""

from pathlib import Path

import pytest

from crosstrip.layout.netlist import read_subckt

CASES = Path(__file__).parent / "cases"


def test_instances_are_flattened_by_path():
    subckt = read_subckt(CASES / "hier.spice")
    assert subckt.name == "top"
    assert subckt.ports == ["VDD", "VSS", "IN", "OUT"]
    nets = {device.name: (device.drain, device.gate, device.source, device.bulk) for device in subckt.devices}
    # Ports of part take the instance's nets; its inner net MID is named by the instance path
    assert nets == {
        "XP.MA": ("OUT", "IN", "XP.MID", "VSS"),
        "XP.MB": ("N1", "IN", "XP.MID", "VSS"),
        "XP.MC": ("XP.MID", "IN", "VSS", "VSS"),
        "MT": ("N1", "IN", "VDD", "VDD"),
    }
    assert subckt.groups == [["XP.MA", "XP.MB"]]
    assert subckt.device("MT").fingers == 2 and subckt.device("XP.MC").width == 0.5


@pytest.mark.parametrize("case, words", [
    ("hier_ports.spice", "wires 3 nets to the 4 ports of part"),
    ("hier_loop.spice", "subcircuit part instantiates itself"),
    ("hier_twice.spice", "subcircuit part is defined twice"),
    ("hier_unknown.spice", "cannot read device line 'XP A B elsewhere'"),
    ("garbled.spice", "cannot read device line .MA DA GA S VSS."),
])
def test_broken_hierarchy_fails(case, words):
    with pytest.raises(ValueError, match=words):
        read_subckt(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        read_subckt(tmp_path / "absent.spice")


def test_comparator_schematic_reads_flat():
    """netlists/comparator.spice flattens to the devices of its four library cells and its single devices."""
    subckt = read_subckt(Path(__file__).resolve().parents[1] / "netlists" / "comparator.spice")
    assert subckt.name == "comparator"
    names = [device.name for device in subckt.devices]
    assert len(names) == len(set(names))
    assert {name.split(".")[0] for name in names if "." in name} == {"XQUAD", "XTAILS", "XSOURCES", "XMIRROR"}
    quad = {device.name: device for device in subckt.devices if device.name.startswith("XQUAD.")}
    assert (quad["XQUAD.M1"].drain, quad["XQUAD.M1"].gate, quad["XQUAD.M1"].source) == ("FA", "IN1", "S12")
    assert (quad["XQUAD.M4"].drain, quad["XQUAD.M4"].gate, quad["XQUAD.M4"].source) == ("FB", "IN4", "S34")
    # Every net is a net of the comparator: no instance path survives in a net name
    assert not [device.name for device in subckt.devices
                if any("." in net for net in (device.drain, device.gate, device.source, device.bulk))]


def test_a_named_subcircuit_is_read_in_place_of_the_first():
    part = read_subckt(CASES / "hier.spice", "part")
    assert part.name == "part" and [device.name for device in part.devices] == ["MA", "MB", "MC"]
    assert part.device("MA").source == "MID"
    with pytest.raises(ValueError, match="no absent subcircuit"):
        read_subckt(CASES / "hier.spice", "absent")


def test_resistor_lines_are_read(tmp_path):
    netlist = tmp_path / "string.spice"
    netlist.write_text(".subckt string NR NRB VSS\nXR1 NR R_1 VSS rppd w=1u l=21u\nXR2 R_1 NRB VSS rppd w=1u l=21u\n"
                       ".ends string\n")
    subckt = read_subckt(netlist)
    print(f"read {[device.line() for device in subckt.devices]}")
    assert [(device.name, device.kind, device.plus, device.minus, device.bulk, device.width, device.length)
            for device in subckt.devices] == [("R1", "res", "NR", "R_1", "VSS", 1.0, 21.0),
                                              ("R2", "res", "R_1", "NRB", "VSS", 1.0, 21.0)]
    assert subckt.devices[0].line() == "XR1 NR R_1 VSS rppd w=1u l=21u"


def test_the_bias_resistor_line_is_read(tmp_path):
    netlist = tmp_path / "bias_resistor.spice"
    netlist.write_text(".subckt half NR NRB VSS\nXR NR NRB VSS rppd w=1u l=147u\n.ends half\n")
    resistor, = read_subckt(netlist).devices
    assert (resistor.width, resistor.length) == (1.0, 147.0)


@pytest.mark.parametrize("line, words", [
    ("XR1 NR R_1 VSS rppd w=1u l=21", "cannot read the size of 'XR1 NR R_1 VSS rppd w=1u l=21'"),
    ("XR1 NR R_1 VSS rppd w=1u", "cannot read the size of 'XR1 NR R_1 VSS rppd w=1u'"),
    ("XR1 NR R_1 rppd w=1u l=21u", "cannot read device line 'XR1 NR R_1 rppd w=1u l=21u'"),
])
def test_garbled_resistor_line_fails(tmp_path, line, words):
    netlist = tmp_path / "garbled_resistor.spice"
    netlist.write_text(f".subckt bad NR NRB VSS\n{line}\n.ends bad\n")
    with pytest.raises(ValueError, match=words):
        read_subckt(netlist)


def test_fingers_in_parallel_are_read_and_written_back(tmp_path):
    """The bias mirror's MPA as two 2 um fingers in parallel (m=2): 4 um and two fingers, written back the same."""
    line = "MPA IBA NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=2"
    path = tmp_path / "mirror.spice"
    path.write_text(f".subckt mirror IBA NP VDD\n{line}\n.ends mirror\n")
    device = read_subckt(path).devices[0]
    assert (device.width, device.length, device.fingers, device.split) == (4.0, 2.0, 2, True)
    assert device.line() == line
    one = read_subckt_text(tmp_path, "MPA IBA NP VDD VDD sg13_lv_pmos w=4u l=2u ng=2").devices[0]
    assert (one.width, one.fingers, one.split) == (4.0, 2, False)
    assert one.line().endswith("w=4u l=2u ng=2")


def read_subckt_text(folder, line):
    path = folder / "one.spice"
    path.write_text(f".subckt one IBA NP VDD\n{line}\n.ends one\n")
    return read_subckt(path)


def test_fingers_and_parallel_devices_together_fail(tmp_path):
    with pytest.raises(ValueError, match="ng=2 with m=2"):
        read_subckt_text(tmp_path, "MPA IBA NP VDD VDD sg13_lv_pmos w=2u l=2u ng=2 m=2")
