import pytest

from rosca.geometry import Canvas, GeometryError, fit, snap_down, snap_up, to_nm


@pytest.mark.parametrize("um, nm", [(0.42, 420), (0.005, 5), (1.0, 1000), (0.15, 150), (5, 5000)])
def test_microns_on_grid(um, nm):
    assert to_nm(um) == nm


@pytest.mark.parametrize("um", [0.0025, 1.0001, 0.412, 0.1501])
def test_microns_off_grid_refused(um):
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        to_nm(um)


def test_snap():
    assert snap_down(7) == 5 and snap_up(7) == 10
    assert snap_down(10) == 10 and snap_up(10) == 10
    assert snap_down(-7) == -10 and snap_up(-7) == -5


def test_fit_counts_and_centres():
    assert fit(170, 170, 170, 0) == (1, 0)
    assert fit(169, 170, 170, 0) == (0, 0)
    assert fit(510, 170, 170, 0) == (2, 0)
    # one cut centred in 290 with 60 of enclosure each side
    assert fit(290, 170, 170, 60) == (1, 60)
    # the spare 100 nm is split, and the split is snapped down to the grid
    assert fit(610, 170, 170, 0) == (2, 50)
    assert fit(615, 170, 170, 0) == (2, 50)


def test_canvas_refuses_off_grid_and_empty_boxes():
    canvas = Canvas("t")
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        canvas.rect("met1", 0, 0, 142, 300)
    with pytest.raises(GeometryError, match="empty"):
        canvas.rect("met1", 0, 0, 0, 300)


def test_cuts_need_room():
    canvas = Canvas("t")
    import klayout.db as db

    with pytest.raises(GeometryError, match="no mcon cut fits"):
        canvas.cuts("mcon", db.Box(0, 0, 200, 200), 170, 190, 30, 30)
    placed = canvas.cuts("mcon", db.Box(0, 0, 230, 590), 170, 190, 30, 30)
    assert [(b.left, b.bottom, b.right, b.top) for b in placed] == [
        (30, 30, 200, 200), (30, 390, 200, 560)]
