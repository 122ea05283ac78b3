import klayout.db as db
import pytest

from hvst import kit, picture


def write_gds(path, cells=("top",), width=4.0, height=2.0):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*kit.LAYERS["Metal1"])).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def test_picture_keeps_the_cells_proportions(tmp_path):
    out = tmp_path / "top.png"
    assert picture.draw(write_gds(tmp_path / "top.gds"), out, width=200) == (200, 100)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")]) == 1
    assert "no such GDS" in capsys.readouterr().err
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(picture.PictureError, match="cannot read the GDS"):
        picture.draw(path, tmp_path / "garbled.png")


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(picture.PictureError, match="2 top cells, not one"):
        picture.draw(write_gds(tmp_path / "two.gds", ("a", "b")), tmp_path / "two.png")


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(picture.PictureError, match="top cell empty is empty"):
        picture.draw(tmp_path / "empty.gds", tmp_path / "empty.png")
