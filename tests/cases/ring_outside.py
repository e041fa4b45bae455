"""Source pair in its n-well ring with one more device drawn outside it"""

import klayout.db as db

from crosstrip.layout import Finger, draw_row, new_layout, nwell_ring, source_pair
from crosstrip.layout.netlist import Mos


def draw(path):
    layout = new_layout()
    row, subckt = source_pair(layout, "ring_outside")
    ring = nwell_ring(layout, row.cell)

    # Put MX 5 um above the ring and declare it guarded
    fingers = [Finger("", "VDD", "VDD", "VDD"), Finger("MX", "DX", "GX", "VDD"), Finger("MX", "VDD", "GX", "DX"),
               Finger("", "VDD", "VDD", "VDD")]
    extra = draw_row(layout, "ring_outside_mx", "pmos", fingers, 2000, 1000, ["DX", "GX", "VDD"], "VDD")
    above = round((ring.outer.top + 5.0) / layout.dbu) - extra.cell.bbox().bottom
    row.cell.insert(db.CellInstArray(extra.cell.cell_index(), db.Trans(0, above)))
    subckt.devices.append(Mos("MX", "pmos", "DX", "GX", "VDD", "VDD", 4.0, 1.0, 2))
    subckt.rings.append((ring.cell.name, [device.name for device in subckt.devices]))

    row.cell.write(str(path))
    netlist = path.with_suffix(".spice")
    netlist.write_text(subckt.text("tests/cases/ring_outside.py"))
    return netlist
