"""Shared fixtures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from crosstrip import build  # noqa: E402


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of the build, drawn once into a scratch folder."""
    out = tmp_path_factory.mktemp("build")
    cells = {}
    for name in build.CELLS:
        print(f"building {name}", flush=True)
        cells[name] = build.build(name, out)
    return cells
