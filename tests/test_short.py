"""Short-gate finger style and the comparator's short-gate cells"""

import klayout.db as db
import pytest

from crosstrip.cells import comparator
from crosstrip.layout import new_layout
from crosstrip.layout.extract import extract_gates, read_top
from crosstrip.layout.kit import LAYERS
from crosstrip.layout.netlist import read_subckt
from crosstrip.layout.short import ShortMos, short_cell, short_row
from extraction import check_extraction

SHORT_CELLS = ["short_nmos_min", "short_nmos_max", "short_pmos_min", "short_pmos_max", "comparator_inv1",
               "comparator_switches"]


def device(width=1.0, length=0.13, fingers=1, name="M"):
    return ShortMos(name, "D", "G", "S", width, length, fingers)


@pytest.mark.parametrize("mos, words", [
    (device(width=0.155), "under 0.3 um and off the 10 nm grid, where the kit's PCell draws the finger without"),
    (device(width=0.145), "finger width 0.145 um is outside 0.15 to 10 um"),
    (device(width=40.04, fingers=4), "finger width 10.01 um is outside 0.15 to 10 um"),
    (device(length=0.125), "gate length 0.125 um is outside 0.13 to 0.5 um"),
    (device(length=0.505), "gate length 0.505 um is outside 0.13 to 0.5 um"),
    (device(length=0.1325), "gate length 0.1325 um is off the 5 nm grid"),
    (device(width=1.0025), "finger width 1.0025 um is off the 5 nm grid"),
    (device(fingers=0), "fingers a short-gate device 0 is outside 1 to 48"),
    (device(width=49.0, fingers=49), "fingers a short-gate device 49 is outside 1 to 48"),
])
def test_sizes_the_style_cannot_draw_are_refused(mos, words):
    with pytest.raises(ValueError, match=words):
        short_row(new_layout(), "s", "nmos", [mos])
    # The schematic alone refuses them too, so no netlist holds a size that cannot be drawn
    with pytest.raises(ValueError, match=words):
        short_row(None, "s", "nmos", [mos])


@pytest.mark.parametrize("mos", [device(width=0.15), device(width=0.16), device(width=0.3),
                                 device(width=480.0, fingers=48), device(length=0.13), device(length=0.5),
                                 device(length=0.135)])
def test_sizes_at_the_span_ends_are_drawn(mos):
    layout = new_layout()
    row, subckt = short_row(layout, "s", "nmos", [mos])
    assert row.cell.bbox().width() > 0
    assert subckt.devices[0].width == mos.width


@pytest.mark.parametrize("rows, words", [
    ([("nmos", [device()]), ("pmos", [device(name="MP")])], "a PMOS row above an NMOS row"),
    ([("pmos", [device()]), ("pmos", [device(name="MP")])], "a PMOS row above an NMOS row"),
    ([("nmos", [])], "holds no device"),
    ([("pmos", [device()]), ("nmos", [device()])], "device names repeat"),
    ([], "one or two rows, not 0"),
    ([("nokind", [device()])], "no MOS kind"),
])
def test_rows_the_style_cannot_draw_are_refused(rows, words):
    with pytest.raises(ValueError, match=words):
        short_cell(new_layout(), "s", rows)


def test_subcircuit_puts_rails_first_then_nets_as_they_come():
    _, subckt = short_cell(None, "s", [("pmos", [ShortMos("MP", "Y", "A", "VDD", 0.6, 0.13)]),
                                        ("nmos", [ShortMos("MN", "Y", "A", "VSS", 0.3, 0.13)])])
    assert subckt.ports == ["VDD", "VSS", "Y", "A"]
    assert [device.line() for device in subckt.devices] == [
        "MP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1",
        "MN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1"]


def test_both_ends_of_the_short_spans_are_built(built):
    small = read_subckt(built["short_nmos_min"][1]).devices[0]
    large = read_subckt(built["short_pmos_max"][1]).devices[0]
    assert (small.width, small.length, small.fingers) == (0.15, 0.13, 1)
    assert (large.width, large.length, large.fingers) == (480.0, 0.5, 48)


@pytest.mark.parametrize("name", SHORT_CELLS)
def test_extraction_agrees_with_the_netlist(built, name):
    check_extraction(*built[name])


@pytest.mark.parametrize("name", SHORT_CELLS)
def test_gates_are_contacted_beyond_the_diffusion(built, name):
    """No contact on poly lies over Activ or within Cnt.f's 0.14 um of it; each sits past a diffusion's end."""
    layout, top = read_top(built[name][0])
    top.flatten(True)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()

    activ, poly, cont = region("Activ"), region("GatPoly"), region("Cont")
    gate_contacts = cont & poly
    assert gate_contacts.count() == len(extract_gates(built[name][0]))
    assert (gate_contacts & activ.sized(140)).is_empty()


def test_comparator_cells_hold_the_schematic_devices(built):
    """The drawn INV1 and switch cells carry the devices of netlists/comparator.spice, nets and sizes alike."""
    lines = {}
    for line in (comparator.SIZES.parents[1] / "netlists" / "comparator.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in comparator.SINGLES:
            lines[words[0]] = line
    drawn = {}
    for name in ("comparator_inv1", "comparator_switches"):
        for mos in read_subckt(built[name][1]).devices:
            drawn[mos.name] = mos.line()
    assert set(drawn) == set(comparator.INV1) | set(comparator.PD_SWITCHES)
    for name, line in drawn.items():
        assert line == lines[name]


def test_short_cells_refuse_series_devices():
    sizes = comparator.load_sizes(comparator.SIZES)
    sizes["device"]["MO1"]["series"] = 2
    with pytest.raises(ValueError, match="MO1: 2 devices in series"):
        comparator.inverter(None, sizes)
