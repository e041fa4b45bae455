"""IHP SG13G2 layers and PCells"""

import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "pSD": (14, 0),
    "PolyRes": (128, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.label": (50, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.label": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.label": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.label": (134, 25),
}

_loaded = False


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the ihp-sg13g2 PCells cannot be loaded")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return path


def load_pcells():
    """Register the SG13_dev PCell library once."""
    global _loaded
    if _loaded:
        return
    python = kit_root() / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    # The kit's library writes and deletes fixed file names in the temp folder as it loads, so two builds at
    # once collide there; load it with a temp folder of its own
    private = tempfile.mkdtemp(prefix="sg13g2_pycells_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the SG13_dev PCell library did not register")
    _loaded = True


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def pcell(layout, name, **params):
    """A variant of an SG13_dev PCell; values are given as the kit's strings ("5u")."""
    load_pcells()
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def um(value):
    """Micrometres to database units, snapped to the 5 nm grid."""
    nm = round(value / DBU)
    if nm % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return nm


def kit_string(nm):
    """Database units to the kit's parameter string."""
    return f"{nm / 1000:g}u"
