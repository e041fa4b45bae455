"""Pictures of the primitives"""

from pathlib import Path

import pytest

from crosstrip import pictures

DOC = Path(__file__).resolve().parents[1] / "doc" / "pictures"


def test_picture_is_drawn_and_names_its_generator(built, tmp_path):
    gds, _ = built["cap_min"]
    png = pictures.draw(gds, tmp_path / "cap_min.png", width=200)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"tEXtComment\x00Drawn from cap_min.gds by crosstrip.pictures (make pictures)" in data


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError, match="run make layout first"):
        pictures.draw(tmp_path / "none.gds", tmp_path / "none.png")


@pytest.mark.parametrize("cell", list(pictures.CELLS))
def test_committed_picture_is_small_and_names_its_generator(cell):
    png = DOC / f"{cell}.png"
    assert png.is_file(), f"{png} is missing; run make pictures"
    data = png.read_bytes()
    assert len(data) < 100_000
    assert b"by crosstrip.pictures (make pictures)" in data
