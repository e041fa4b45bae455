"""Shared fixtures"""

import importlib.util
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


@pytest.fixture
def load_case():
    """Import a drawing script from tests/cases by name."""

    def load(name):
        spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "cases" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module

    return load


@pytest.fixture(scope="session")
def slow_delay(tmp_path_factory):
    """The delay bench at the slow corner on the comparator's schematic, run once for every test that reads it."""
    from crosstrip.analysis import sizing
    from crosstrip.sim import bench

    print(f"running the delay bench at {sizing.SLOW}", flush=True)
    return bench.run(bench.DELAY_DECK, sizing.SLOW, tmp_path_factory.mktemp(f"delay_{sizing.SLOW}"))
