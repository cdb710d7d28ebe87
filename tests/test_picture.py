import gdstk
import pytest

from keisense.views.picture import PictureError, draw


def _gds(path, cells):
    library = gdstk.Library()
    for name, width, height in cells:
        cell = library.new_cell(name)
        if width:
            cell.add(gdstk.rectangle((0, 0), (width, height), layer=8, datatype=0))
    library.write_gds(str(path))
    return str(path)


def test_a_picture_keeps_the_cell_aspect(tmp_path):
    gds = _gds(tmp_path / "one.gds", [("one", 4.0, 1.0)])
    width, height = draw(gds, str(tmp_path / "one.png"), width=400)
    assert (width, height) == (400, 100)
    with open(tmp_path / "one.png", "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(PictureError):
        draw(str(tmp_path / "none.gds"), str(tmp_path / "none.png"))


def test_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a GDS at all")
    with pytest.raises(PictureError):
        draw(str(path), str(tmp_path / "garbled.png"))


def test_two_top_cells_or_an_empty_one_fail(tmp_path):
    with pytest.raises(PictureError):
        draw(_gds(tmp_path / "two.gds", [("a", 1.0, 1.0), ("b", 1.0, 1.0)]), str(tmp_path / "two.png"))
    with pytest.raises(PictureError):
        draw(_gds(tmp_path / "empty.gds", [("empty", 0, 0)]), str(tmp_path / "empty.png"))


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PictureError):
        draw(_gds(tmp_path / "one.gds", [("one", 1.0, 1.0)]), str(tmp_path / "one.png"))
