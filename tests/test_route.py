"""Routing between drawn cells: columns, trunks and the buses they land on"""

import klayout.db as db
import pytest

from crosstrip.layout import new_layout
from crosstrip.layout.device import label, pin
from crosstrip.layout.kit import layer
from crosstrip.layout.route import PITCH, Bus, Router, buses, strip_labels


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def fresh(keep_clear=None):
    """A layout, an empty top cell in it and a router over that, with its tracks through the origin."""
    layout = new_layout()
    top = layout.create_cell("t")
    return layout, top, Router(top, 0, 0, keep_clear)


def test_buses_are_read_from_labelled_pins():
    layout = new_layout()
    cell = layout.create_cell("c")
    pin(cell, "Metal2", "A", 0, -150, 10000, 150)
    pin(cell, "Metal2", "B", 0, -750, 6000, -450)
    found = buses(cell, db.Trans(1000, 2000))
    assert found["A"] == [Bus("A", 1000, 11000, 2000, "c")]
    assert found["B"] == [Bus("B", 1000, 7000, 1400, "c")]


def test_label_off_every_pin_fails():
    layout = new_layout()
    cell = layout.create_cell("c")
    pin(cell, "Metal2", "A", 0, -150, 10000, 150)
    label(cell, "Metal2.label", "B", 20000, 0)
    with pytest.raises(ValueError, match="label B lies on no Metal2 pin"):
        buses(cell)


def test_overlapping_buses_share_one_column():
    _, top, router = fresh()
    assert router.connect("A", [Bus("A", -5000, 5000, 0), Bus("A", -3000, 8000, 6000)]) is None
    metal3, via2 = region(top, "Metal3"), region(top, "Via2")
    assert metal3.count() == 1 and via2.count() == 2
    assert region(top, "Metal4").is_empty()
    column = metal3.bbox()
    assert column.width() == 300 and column.bottom == -150 and column.top == 6150


def test_apart_buses_take_a_trunk_to_the_edge():
    _, top, router = fresh()
    y = router.connect("A", [Bus("A", 0, 4000, 0), Bus("A", 10000, 14000, 3000)], edge=-20000)
    assert y is not None and y % PITCH == 0 and 0 <= y <= 3000
    trunk = region(top, "Metal4").bbox()
    assert trunk.left == -20000 - 150 and trunk.right > 10000
    assert region(top, "Via3").count() == 2 and region(top, "Via2").count() == 2


def test_columns_of_two_nets_never_share_a_track_where_they_meet():
    _, top, router = fresh()
    router.column("A", 0, [0, 6000])
    with pytest.raises(ValueError, match="column 0 is taken"):
        router.column("B", 0, [3000, 9000])
    # Apart by more than a pitch, the same track serves
    router.column("B", 0, [6000 + 2 * PITCH, 9000])
    # The second net's column moves to the next free track over its bus
    router.connect("C", [Bus("C", -200, 1400, 1000), Bus("C", -200, 1400, 5000)])
    assert {round(shape.bbox().center().x) for shape in region(top, "Metal3").each()} >= {0, PITCH}


def test_drawn_metal3_is_kept_clear():
    _, top, router = fresh(db.Region(db.Box(-300, -1000, 300, 1000)))
    router.connect("A", [Bus("A", -3000, 3000, -500), Bus("A", -3000, 3000, 500)])
    column = region(top, "Metal3").bbox()
    assert column.left >= 300 + 300 or column.right <= -300 - 300


def test_bus_with_no_free_column_fails():
    _, top, router = fresh()
    router.column("A", 0, [0, 4000])
    with pytest.raises(ValueError, match="B: no free"):
        router.connect("B", [Bus("B", -300, 300, 1000), Bus("B", -300, 300, 3000)])


def test_nothing_to_route_or_label_fails():
    _, _, router = fresh()
    with pytest.raises(ValueError, match="A: nothing to route"):
        router.connect("A", [])
    with pytest.raises(ValueError, match="A: nothing drawn to label"):
        router.name("A")


def test_labels_stay_only_in_the_kept_cell():
    layout = new_layout()
    top, child = layout.create_cell("t"), layout.create_cell("c")
    pin(child, "Metal2", "A", 0, -150, 1000, 150)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    pin(top, "Metal2", "B", 0, 1000, 1000, 1300)
    strip_labels(layout, top)
    assert region(child, "Metal2.pin").is_empty()
    assert not list(child.shapes(layer(layout, "Metal2.label")).each())
    assert [text.text.string for text in top.shapes(layer(layout, "Metal2.label")).each()] == ["B"]
    # The metal itself stays
    assert region(child, "Metal2").area() == 1000 * 300


@pytest.mark.parametrize("near, expected", [(1300, 2), (-1300, -2), (100, 0), (-100, 0)])
def test_column_nearest_the_asked_x_is_taken(near, expected):
    _, _, router = fresh()
    bus = Bus("A", -3000, 3000, 0)
    assert router.free_k("A", bus, 0, 0, near) == expected


def test_trunk_track_nearest_the_asked_height_is_taken():
    for near, expected in ((1900, 1800), (-1900, -1800)):
        layout, _, router = fresh()
        y = router.connect("A", [Bus("A", 0, 2000, -3000), Bus("A", 8000, 10000, 3000)], near_y=near)
        assert y == expected and layout.cells() == 1
