"""Gate row and the enable and blanking logic drawn whole"""

import klayout.db as db
import pytest

from crosstrip import build
from crosstrip.cells import logic
from crosstrip.layout import new_layout
from crosstrip.layout.extract import read_top
from crosstrip.layout.gates import KINDS, Style, gate_cell, gate_row, inverter, nand, sample
from crosstrip.layout.kit import LAYERS
from crosstrip.layout.route import buses
from crosstrip.layout.short import ShortMos, short_cell
from extraction import check_extraction

GATE_CELLS = [f"gate_{kind}" for kind in KINDS]


def test_every_kind_the_logic_uses_has_a_cell():
    used = {gate.kind for gate in logic.gates()}
    assert used == set(KINDS)
    assert set(GATE_CELLS) <= set(build.CELLS)


@pytest.mark.parametrize("gates, words", [
    ([], "at least one gate"),
    ([inverter("A", "X", "Y"), nand("A", ["X", "Z"], "W")], "gate names repeat"),
    ([inverter("A", "X", "Y"), inverter("B", "Y", "Z", Style("VDDC"))], "one supply"),
])
def test_rows_the_gate_row_cannot_draw_are_refused(gates, words):
    with pytest.raises(ValueError, match=words):
        gate_row(new_layout(), "r", gates)


def test_sample_of_an_unknown_kind_fails():
    with pytest.raises(KeyError):
        sample("nokind")


@pytest.mark.parametrize("kind, pmos, nmos", [
    ("inverter", 1, 1), ("nand2", 2, 2), ("nand3", 3, 3), ("nor2", 2, 2), ("nor3", 3, 3), ("aoi22", 4, 4),
    ("flip_flop", 16, 16),
])
def test_each_kind_holds_its_devices(kind, pmos, nmos):
    gate = sample(kind)
    assert (len(gate.row("pmos")), len(gate.row("nmos"))) == (pmos, nmos)


@pytest.mark.parametrize("name", GATE_CELLS)
def test_gate_cells_extract_as_their_netlists(built, name):
    check_extraction(*built[name])


def test_row_rails_run_unbroken(tmp_path):
    """VDD and VSS, their taps and the n-well each make one shape the row's length."""
    layout = new_layout()
    row, placed, subckt = gate_row(layout, "r", [inverter("A", "X", "Y"), nand("B", ["Y", "X"], "Z"),
                                                 inverter("C", "Z", "W")])
    rails = buses(row)
    gds = tmp_path / "r.gds"
    row.write(str(gds))
    layout, top = read_top(gds)
    top.flatten(True)
    outline = top.bbox()

    def merged(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    wells = merged("NWell")
    assert wells.count() == 1
    for net in ("VDD", "VSS"):
        bus = rails[net][0]
        metal = merged("Metal2").interacting(db.Region(db.Box(bus.left, bus.y - 10, bus.left + 10, bus.y + 10)))
        assert metal.count() == 1
        assert metal.bbox().width() >= outline.width() - 2000, net
    taps = [shape for shape in merged("Activ").each() if shape.bbox().width() > outline.width() - 2000]
    assert len(taps) == 2
    assert subckt.ports[:2] == ["VDD", "VSS"]
    assert [line.name for line in subckt.devices][:2] == ["MPA", "MNA"]


def test_logic_layout_netlist_is_the_schematic(built_logic):
    _, text = built_logic
    assert text == logic.netlist()


def test_logic_ports_are_labelled_on_their_edges(built_logic):
    """Inputs on the left edge, outputs on the right, rails on Metal2, every port in the top cell."""
    top, _ = built_logic
    layout = top.layout()
    outline = top.bbox()
    found = {}
    for name in ("Metal2.label", "Metal4.label"):
        for text in top.shapes(layout.layer(*LAYERS[name])).each():
            found.setdefault(text.text.string, []).append((name, text.text.trans.disp.x))
    for net in logic.INPUTS:
        assert any(x < outline.left + 1500 for name, x in found[net] if name == "Metal4.label"), net
    for net in logic.OUTPUTS:
        assert any(x > outline.right - 1500 for name, x in found[net] if name == "Metal4.label"), net
    for net in ("VDD", "VSS"):
        assert any(name == "Metal2.label" for name, _ in found[net]), net


@pytest.fixture(scope="module")
def built_logic():
    layout = new_layout()
    top, _ = logic.draw(layout)
    yield top, logic.netlist()
    del layout


def test_a_gate_on_another_supply_hangs_its_pmos_and_well_there():
    gate = nand("N", ["A", "B"], "Y", Style("VDDC", pmos=(0.6, 0.5)))
    lines = gate.lines()
    assert {line.bulk for line in lines if line.kind == "pmos"} == {"VDDC"}
    assert {line.source for line in lines if line.kind == "pmos"} == {"VDDC"}
    assert {line.length for line in lines if line.kind == "pmos"} == {0.5}
    layout = new_layout()
    row, subckt = gate_cell(layout, "g", gate)
    assert subckt.ports[:2] == ["VDDC", "VSS"]
    assert "VDDC" in buses(row.cell) and "VDD" not in buses(row.cell)


@pytest.mark.parametrize("rails", [{"nmos": "VSS"}, {"nmos": "VSS", "pmos": "VSS"}, {"nmos": "VSS", "pmos": "VDD",
                                                                                       "nokind": "X"}])
def test_short_cells_refuse_rails_that_name_no_supply_for_a_kind(rails):
    with pytest.raises(ValueError, match="rails"):
        short_cell(new_layout(), "s", [("pmos", [ShortMos("MP", "Y", "A", "VDD", 0.6, 0.13)])], rails)
