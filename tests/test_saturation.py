"""Saturation check"""

import pytest

from crosstrip.sim import spice
from crosstrip.checks import saturation

CASES = "tests/cases"


def test_devices_and_roles_are_read():
    found = {device.path: device for device in saturation.devices(f"{CASES}/saturation_roles.spice")}
    assert set(found) == {"XPAIR.MA", "XPAIR.MB2", "MSW", "MPU"}
    assert found["XPAIR.MA"].role == "amplifier"
    assert found["XPAIR.MB2"].role == "series"
    assert found["MSW"].role == "switch"
    assert found["MPU"].kind == "pmos" and found["MPU"].role == "off"
    assert found["XPAIR.MA"].probe("xa", "vds") == "@n.xa.xpair.xma.nsg13_lv_nmos[vds]"


def test_role_of_a_missing_device_is_refused(tmp_path):
    netlist = tmp_path / "roles.spice"
    netlist.write_text(open(f"{CASES}/saturation_roles.spice").read()
                       .replace("* off MPU", "* off MPU MGHOST"))
    with pytest.raises(ValueError, match="MGHOST"):
        saturation.devices(netlist)


@pytest.mark.parametrize("line", ["R1 OUT VSS 1k", "MX OUT IN1 VSS VSS nokit_nmos w=1u l=1u"])
def test_unreadable_device_line_is_refused(tmp_path, line):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(open(f"{CASES}/saturation_roles.spice").read().replace(".ends comparator",
                                                                              f"{line}\n.ends comparator"))
    with pytest.raises(ValueError, match="cannot read|unknown model"):
        saturation.devices(netlist)


def test_netlist_without_comparator_is_refused(tmp_path):
    netlist = tmp_path / "none.spice"
    netlist.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ValueError, match="no comparator"):
        saturation.devices(netlist)


def printed(found, vds, vdsat):
    values = {}
    for instance in saturation.INSTANCES:
        for device in found:
            values[device.probe(instance, "vds").lower()] = vds.get(device.path, 0.3)
            values[device.probe(instance, "vdss").lower()] = vdsat.get(device.path, 0.1)
    return values


@pytest.mark.parametrize("margin, passes", [(0.049, False), (0.051, True)])
def test_margin_just_either_side_of_the_limit(margin, passes):
    found = saturation.devices(f"{CASES}/saturation_roles.spice")
    rows, passed = saturation.judge(found, printed(found, {"XPAIR.MA": 0.1 + margin, "MSW": 0.005},
                                                   {"XPAIR.MA": 0.1}))
    assert passed is passes
    print(f"margin {margin * 1e3:.0f} mV: {'pass' if passed else 'fail'}")


@pytest.mark.parametrize("vds, passes", [(0.0105, False), (0.0095, True)])
def test_switch_drop_just_either_side_of_the_limit(vds, passes):
    found = saturation.devices(f"{CASES}/saturation_roles.spice")
    rows, passed = saturation.judge(found, printed(found, {"MSW": vds}, {}))
    assert passed is passes


def test_pmos_signs_are_taken_as_magnitudes():
    found = saturation.devices(f"{CASES}/saturation_roles.spice")
    values = printed(found, {"MSW": 0.005}, {})
    for instance in saturation.INSTANCES:
        values[found[3].probe(instance, "vds").lower()] = -0.3
        values[found[3].probe(instance, "vdss").lower()] = -0.1
    rows, passed = saturation.judge(found, values)
    assert passed
    assert all(row[3] > 0 for row in rows)


def test_missing_operating_point_fails():
    found = saturation.devices(f"{CASES}/saturation_roles.spice")
    values = printed(found, {"MSW": 0.005}, {})
    values.pop(found[0].probe("xb", "vdss").lower())
    with pytest.raises(ValueError, match="no operating point"):
        saturation.judge(found, values)


def test_missing_netlist_fails(tmp_path, capsys):
    assert saturation.main([str(tmp_path / "absent.spice"), "ss_1v08_m40c", "--out", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_unknown_corner_fails(tmp_path, capsys):
    assert saturation.main(["netlists/comparator.spice", "nokit_corner", "--out", str(tmp_path)]) == 1


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert saturation.main(["netlists/comparator.spice", "ss_1v08_m40c", "--out", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().out


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, capsys):
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text("#!/bin/sh\necho 'trip1 = banana'\n")
    (stub / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub}:/usr/bin:/bin")
    assert saturation.main(["netlists/comparator.spice", "ss_1v08_m40c", "--out", str(tmp_path / "run")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_comparator_at_the_slow_corner(tmp_path, capsys):
    code = saturation.main(["netlists/comparator.spice", "ss_1v08_m40c", "--out", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0, out
    assert out.count(" ok") > 40


def test_drain_voltage_agrees_with_the_node_voltages(tmp_path):
    """The check's VDS of the EN1 folding source against VDD less its drain node, from a second run."""
    from crosstrip.sim import bench
    from crosstrip.checks.saturation import check

    rows, passed, printed = check("netlists/comparator.spice", "ss_1v08_m40c", folder=tmp_path / "check")
    vds = next(row[3] for row in rows if row[0] == "xa" and row[1] == "XSOURCES.MA")
    corner = spice.corners()["ss_1v08_m40c"]
    folder = tmp_path / "nodes"
    folder.mkdir()
    (folder / "comparator.spice").write_text(spice.schematic("netlists/comparator.spice"))
    deck = bench.setup(corner, vfb=printed["trip1"]) + ".control\nop\nprint v(xa.fa)\n.endc\n.end\n"
    node = spice.values(spice.run(deck, folder))["v(xa.fa)"]
    print(f"folding source VDS: check {vds * 1e3:.2f} mV, VDD - V(FA) {(corner['vdd'] - node) * 1e3:.2f} mV")
    assert vds == pytest.approx(corner["vdd"] - node, abs=1e-3)
