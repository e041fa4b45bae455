"""Guard ring check"""

from pathlib import Path

import klayout.db as db
import pytest

from crosstrip.checks import ring
from crosstrip.layout.extract import Gate
from gds_edit import cut_ring, drop_ring_contact

CASES = Path(__file__).parent / "cases"
RINGED = ("mirror_nmos", "mirror_pmos")


def test_built_rings_pass(built, capsys):
    for name in RINGED:
        gds, netlist = built[name]
        print(f"checking {name}")
        assert ring.main([str(gds), str(netlist)]) == 0, name
    out = capsys.readouterr().out
    assert out.count("ring: PASS") == 2
    assert "is a substrate ring guarding nmos" in out and "is an n-well ring guarding pmos" in out


@pytest.mark.parametrize("name", RINGED)
@pytest.mark.parametrize("layers, failed", [
    (["Activ", "pSD"], "Activ"),
    (["Cont"], "Cont"),
    (["Metal1"], "Metal1"),
])
def test_one_side_cut_on_one_layer_fails(built, tmp_path, capsys, name, layers, failed):
    gds, netlist = built[name]
    cut = cut_ring(gds, tmp_path / f"{name}.gds", layers)
    assert ring.main([str(cut), str(netlist)]) == 1
    out = capsys.readouterr().out
    assert [line for line in out.splitlines()
            if f"_ring {failed}: " in line and line.endswith("one open piece, not a closed loop: FAIL")]
    # The other two layers still close
    assert out.count("closed loop: pass") == 2


def test_one_missing_contact_opens_the_chain(built, tmp_path, capsys):
    gds, netlist = built["mirror_pmos"]
    cut = drop_ring_contact(gds, tmp_path / "mirror_pmos.gds")
    assert ring.main([str(cut), str(netlist)]) == 1
    out = capsys.readouterr().out
    assert "481 contacts" in out and "Cont: 481 contacts, gaps up to 0.36 um joined, one open piece" in out


def test_right_side_cut_fails(built, tmp_path):
    gds, netlist = built["mirror_nmos"]
    cut = cut_ring(gds, tmp_path / "mirror_nmos.gds", ["Activ", "pSD", "Cont", "Metal1"], side="right")
    assert ring.main([str(cut), str(netlist)]) == 1


def test_device_outside_the_ring_fails(tmp_path, capsys, load_case):
    gds = tmp_path / "ring_outside.gds"
    netlist = load_case("ring_outside").draw(gds)
    assert ring.main([str(gds), str(netlist)]) == 1
    out = capsys.readouterr().out
    assert "MX has 2 fingers outside the ring" in out
    assert "MA (2 of 2 fingers inside)" in out


def test_enclosed_area_matches_a_hand_calculation(built):
    gds, netlist = built["mirror_pmos"]
    # Source line: 6 fingers of 10 um gates at a 10.98 um pitch (Activ 10.68 um), 65.58 um.
    # Buses overhang it by 1.5 um a side, 68.58 um; the ring sits 0.4 um out, 69.38 um inside.
    # Height: NWell 0.4 um over the 2.8 um sources, down to the rail at -1 - 3 x 0.6 = -2.8 um among
    # 9 buses (lowest at -5.8 um), the cascodes 1 um under it (-6.8 to -8.8 um) with 0.4 um of NWell,
    # so 3.2 - (-9.2) = 12.4 um, and 13.2 um inside the ring.
    hand = 69.38 * 13.2
    reports = ring.inspect(gds, netlist)
    assert len(reports) == 1
    assert reports[0].inner_um == pytest.approx((69.38, 13.2), abs=0.001)
    assert reports[0].enclosed_um2 == pytest.approx(hand, rel=1e-6)


def contacts(gap_nm, cut=None):
    """A square chain of 0.16 um contacts with the given gap, one gap widened to cut."""
    pitch = 160 + gap_nm
    region = db.Region()
    count = 20
    places = ([(index * pitch, 0) for index in range(count)] + [(count * pitch, index * pitch) for index in range(count)]
              + [(count * pitch - index * pitch, count * pitch) for index in range(count)]
              + [(0, count * pitch - index * pitch) for index in range(count)])
    for number, (x, y) in enumerate(places):
        shift = cut - gap_nm if cut and number == 1 else 0
        region.insert(db.Box(x + shift, y, x + shift + 160, y + 160))
    return region


def test_contacts_at_the_bridge_limit_close():
    assert ring.chain(contacts(180), 360).closed
    assert ring.chain(contacts(180, cut=360), 360).closed


def test_contacts_just_past_the_bridge_limit_open():
    found = ring.chain(contacts(180, cut=365), 360)
    assert not found.closed
    assert "open piece" in found.words


def test_activ_gap_of_one_grid_step_opens():
    sides = [db.Box(0, 0, 10000, 400), db.Box(0, 9600, 10000, 10000), db.Box(0, 400, 400, 9600),
             db.Box(9600, 400, 10000, 9600)]
    assert ring.loop(db.Region(sides), "Activ").closed
    sides[3] = db.Box(9600, 405, 10000, 9600)
    assert not ring.loop(db.Region(sides), "Activ").closed


def test_two_holes_are_not_one_loop():
    outer = db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(400, 400, 4800, 9600)) \
        - db.Region(db.Box(5200, 400, 9600, 9600))
    found = ring.loop(outer, "Metal1")
    assert not found.closed and "2 holes" in found.words


def finger(left, bottom, right, top):
    return Gate("nmos", "G", "D", "S", 1.0, 1.0, (left + right) / 2, (bottom + top) / 2, (left, bottom, right, top))


def test_finger_on_the_inner_edge_is_inside_and_one_step_past_is_out():
    inside = db.Region(db.Box(0, 0, 10000, 10000))
    assert ring.outside([finger(9.0, 1.0, 10.0, 2.0)], inside, 0.001) == []
    assert len(ring.outside([finger(9.005, 1.0, 10.005, 2.0)], inside, 0.001)) == 1


@pytest.mark.parametrize("written, changed, words", [
    ("MCB OUT VC XB VSS sg13_lv_nmos", "MCB OUT VC XB VSS sg13_lv_pmos", "MCB is pmos, which a substrate ring does not guard"),
    ("* ring mirror_nmos_ring", "* ring mirror_nmos_guard", "no ring cell mirror_nmos_guard"),
])
def test_netlist_that_the_layout_does_not_bear_out_fails(built, tmp_path, capsys, written, changed, words):
    gds, netlist = built["mirror_nmos"]
    edited = tmp_path / "mirror_nmos.spice"
    assert written in netlist.read_text()
    edited.write_text(netlist.read_text().replace(written, changed))
    assert ring.main([str(gds), str(edited)]) == 1
    assert words in capsys.readouterr().out


def test_missing_gds_is_an_error(built, tmp_path, capsys):
    _, netlist = built["mirror_nmos"]
    assert ring.main([str(tmp_path / "none.gds"), str(netlist)]) == 2
    assert "no such file" in capsys.readouterr().out


def test_garbled_gds_is_an_error(built, capsys):
    _, netlist = built["mirror_nmos"]
    assert ring.main([str(CASES / "garbled.gds"), str(netlist)]) == 2
    assert "cannot read it as GDS" in capsys.readouterr().out


def test_missing_or_garbled_netlist_is_an_error(built, tmp_path, capsys):
    gds, netlist = built["mirror_nmos"]
    assert ring.main([str(gds), str(tmp_path / "none.spice")]) == 2
    assert ring.main([str(gds), str(CASES / "garbled.spice")]) == 2
    no_ring = tmp_path / "no_ring.spice"
    no_ring.write_text("".join(line for line in netlist.read_text().splitlines(True) if not line.startswith("* ring")))
    assert ring.main([str(gds), str(no_ring)]) == 2
    bare = tmp_path / "bare_ring.spice"
    bare.write_text(netlist.read_text().replace("* ring mirror_nmos_ring MA1 MA2 MB1 MB2 MCA MCB",
                                                "* ring mirror_nmos_ring"))
    assert ring.main([str(gds), str(bare)]) == 2
    assert "names no guarded device" in capsys.readouterr().out
    stranger = tmp_path / "stranger.spice"
    stranger.write_text(netlist.read_text().replace("MCA MCB\n.subckt", "MCA MCB MX\n.subckt"))
    assert ring.main([str(gds), str(stranger)]) == 2
    assert "a ring names MX, which is no device" in capsys.readouterr().out
