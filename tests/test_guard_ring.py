import re

import klayout.db as db
import pytest

from rosca.checks.guard_ring import CheckError, check, main
from rosca.tech import LAYERS

SIDE = 10000
WIDTH = 290
CUT = 170


def _draw(cell, layout, name, box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def _ring(layout, cell, x, y, gap, kind="substrate", missing=None, no_li1=None):
    """A square ring whose centre line runs SIDE nm a side from (x, y), with contacts every
    0.5 um along it but for one stretch of `gap` nm on the bottom, around one transistor."""
    inner = db.Box(x + WIDTH // 2, y + WIDTH // 2, x + SIDE - WIDTH // 2, y + SIDE - WIDTH // 2)
    outer = inner.enlarged(WIDTH, WIDTH)
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }
    tap_implant, device_implant = ("psdm", "nsdm") if kind == "substrate" else ("nsdm", "psdm")
    for side, box in sides.items():
        if side != missing:
            _draw(cell, layout, "tap", box)
            _draw(cell, layout, tap_implant, box.enlarged(125, 125))
            _draw(cell, layout, "met1", box)
            if side != no_li1:
                _draw(cell, layout, "li1", box)
    if kind == "n-well":
        _draw(cell, layout, "nwell", outer.enlarged(180, 180))

    # contacts: one gap on the bottom, 0.5 um apart elsewhere, along the centre line
    length = 4 * SIDE
    places = [SIDE // 2 - (gap + CUT) // 2, SIDE // 2 + (gap + CUT) - (gap + CUT) // 2]
    step = places[1] + 500
    while step < length + places[0] - 500:
        places.append(step)
        step += 500
    for s in places:
        s %= length
        side, offset = divmod(s, SIDE)
        px, py = [(x + offset, y), (x + SIDE, y + offset), (x + SIDE - offset, y + SIDE),
                  (x, y + SIDE - offset)][side]
        for contact in ("licon", "mcon"):
            _draw(cell, layout, contact, db.Box(px - CUT // 2, py - CUT // 2, px + CUT // 2,
                                                py + CUT // 2))

    # one transistor inside
    cx, cy = x + SIDE // 2, y + SIDE // 2
    _draw(cell, layout, "diff", db.Box(cx - 1000, cy - 500, cx + 1000, cy + 500))
    _draw(cell, layout, device_implant, db.Box(cx - 1125, cy - 625, cx + 1125, cy + 625))
    _draw(cell, layout, "poly", db.Box(cx - 75, cy - 700, cx + 75, cy + 700))


def _write(path, rings):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rings")
    for ring in rings:
        _ring(layout, cell, **ring)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("gap, passes", [(2000, True), (2005, False)])
def test_contact_gap_limit(tmp_path, gap, passes):
    lines, failures = check(_write(tmp_path / "ring.gds", [dict(x=0, y=0, gap=gap)]))
    assert f"longest stretch without licon {gap / 1000:.3f} um" in "\n".join(lines)
    assert (failures == []) == passes
    if not passes:
        assert failures == [
            "ring 1 (substrate, 10.29 by 10.29 um at (-0.145, -0.145)): 2.005 um without licon, "
            "over the 2 um limit",
            "ring 1 (substrate, 10.29 by 10.29 um at (-0.145, -0.145)): 2.005 um without mcon, "
            "over the 2 um limit",
        ]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_a_missing_segment_fails(tmp_path, side):
    _, failures = check(_write(tmp_path / "ring.gds", [dict(x=0, y=0, gap=500, missing=side)]))
    assert "no guard ring: no tap forms a closed loop" in failures
    assert any("1 nfet gates lie outside every substrate ring" in line for line in failures)


def test_an_open_li1_cover_fails(tmp_path):
    _, failures = check(_write(tmp_path / "ring.gds", [dict(x=0, y=0, gap=500, no_li1="top")]))
    assert failures == ["ring 1 (substrate, 10.29 by 10.29 um at (-0.145, -0.145)): its li1 "
                        "cover is not one closed loop"]


def test_two_rings_in_both_orders(tmp_path):
    good = dict(x=0, y=0, gap=1000, kind="n-well")
    bad = dict(x=20000, y=0, gap=2500)
    verdicts = [check(_write(tmp_path / f"{index}.gds", rings))
                for index, rings in enumerate([[good, bad], [bad, good]])]
    assert verdicts[0] == verdicts[1]
    _, failures = verdicts[0]
    assert len(failures) == 2 and all("ring 2 (substrate" in line and "2.500 um" in line
                                      for line in failures)


def test_a_transistor_outside_its_ring_fails(tmp_path):
    path = _write(tmp_path / "ring.gds", [dict(x=0, y=0, gap=500)])
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    _draw(cell, layout, "diff", db.Box(20000, 0, 21000, 1000))
    _draw(cell, layout, "nsdm", db.Box(19875, -125, 21125, 1125))
    _draw(cell, layout, "poly", db.Box(20425, -200, 20575, 1200))
    layout.write(str(path))
    _, failures = check(path)
    assert failures == ["1 nfet gates lie outside every substrate ring, within "
                        "(20.425, 0, 20.575, 1) um"]


def _no_ring(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    _draw(cell, layout, "met1", db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_inputs_that_cannot_be_judged(tmp_path):
    with pytest.raises(CheckError, match="GDS file not found"):
        check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout" * 10)
    with pytest.raises(CheckError, match="cannot be read as GDS"):
        check(garbled)
    _, failures = check(_no_ring(tmp_path / "bare.gds"))
    assert failures == ["no guard ring: no tap forms a closed loop"]


def test_command_line_exit_codes(tmp_path, capsys):
    good = _write(tmp_path / "good.gds", [dict(x=0, y=0, gap=1000)])
    bad = _write(tmp_path / "bad.gds", [dict(x=0, y=0, gap=3000)])
    assert main([str(good)]) == 0
    assert main([str(bad)]) == 1
    assert main([str(tmp_path / "none.gds")]) == 2
    out = capsys.readouterr().out
    assert re.search(r"^guard_ring: PASS good$", out, re.M)
    assert re.search(r"^guard_ring: FAIL bad: ring 1 .* 3.000 um without licon", out, re.M)
    assert re.search(r"^guard_ring: ERROR none: .*GDS file not found", out, re.M)
