import klayout.db as db
import pytest

from hvst import density, kit


def tiny_gds(tmp_path, metal2=None, activ=(0, 0, 480, 500)):
    """A 2-site cell 1 um high with one gate; Activ and Metal2 boxes in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    for name, box in (("prBoundary", (0, 0, 960, 1000)), ("Activ", activ), ("GatPoly", (200, -100, 300, 600))):
        cell.shapes(layout.layer(*kit.LAYERS[name])).insert(db.Box(*box))
    if metal2:
        cell.shapes(layout.layer(*kit.LAYERS["Metal2"])).insert(db.Box(*metal2))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def test_tiny_cell_has_a_known_share(tmp_path):
    figures = density.measure(tiny_gds(tmp_path), "tiny")
    assert figures.width == pytest.approx(0.96)
    assert figures.height == pytest.approx(1.0)
    assert figures.sites == 2
    assert figures.area == pytest.approx(0.96)
    assert figures.activ_share == pytest.approx(0.25)
    assert figures.gates == 1
    assert figures.area_per_gate == pytest.approx(0.96)
    assert figures.metal2_tracks == 0


def test_activ_outside_the_boundary_is_left_out(tmp_path):
    figures = density.measure(tiny_gds(tmp_path, activ=(-480, 0, 480, 500)), "tiny")
    assert figures.activ_share == pytest.approx(0.25)


@pytest.mark.parametrize("box, tracks", [
    ((380, 0, 580, 1000), 1),
    ((140, 0, 340, 1000), 2),
])
def test_metal2_on_a_track_blocks_one_and_between_tracks_two(tmp_path, box, tracks):
    assert density.measure(tiny_gds(tmp_path, metal2=box), "tiny").metal2_tracks == tracks


def test_missing_gds_fails(tmp_path):
    with pytest.raises(density.DensityError, match="no such GDS"):
        density.measure(tmp_path / "none.gds", "tiny")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(density.DensityError, match="no cell other"):
        density.measure(tiny_gds(tmp_path), "other")


def test_kit_cells_are_one_coresite_high():
    rows = density.kit_figures()
    assert [row.name for row in rows] == list(density.KIT_CELLS)
    for row in rows:
        assert row.height == pytest.approx(3.78)
        assert 0 < row.activ_share < 1
        assert row.gates > 0


def test_main_reports_a_missing_gds(tmp_path, capsys):
    assert density.main(["--gds", str(tmp_path), "--no-kit", "hvst_c2_1"]) == 1
    assert capsys.readouterr().err.startswith("error: ")
