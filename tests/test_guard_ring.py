import random
import re

import klayout.db as db
import pytest

from rosca.build import build_case
from rosca.checks.guard_ring import CheckError, check, find_rings, main
from rosca.tech import LAYERS

SIDE = 10000
WIDTH = 290
CUT = 170


def _draw(cell, layout, name, box):
    cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def _ring(layout, cell, x, y, gap, kind="substrate", missing=None, no_li1=None, strap=True):
    """A square ring whose centre line runs SIDE nm a side from (x, y), with contacts every
    0.5 um along it but for one stretch of `gap` nm on the bottom, around one transistor.
    Without `strap` it stops at li1, with neither mcon nor met1."""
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
            if strap:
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
        for contact in ("licon", "mcon") if strap else ("licon",):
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


def test_rings_without_met1_in_both_orders(tmp_path):
    bare = dict(x=0, y=0, gap=1000, kind="n-well", strap=False)
    good = dict(x=20000, y=0, gap=1000)
    verdicts = [check(_write(tmp_path / f"{index}.gds", rings))
                for index, rings in enumerate([[bare, good], [good, bare]])]
    assert verdicts[0] == verdicts[1]
    _, failures = verdicts[0]
    assert failures == ["ring 1 (n-well, 10.29 by 10.29 um at (-0.145, -0.145)): no met1 strap "
                        "over the ring, which must carry met1 along its whole length"]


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
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(random.Random(7).randrange(256) for _ in range(4096)))
    assert main([str(garbled)]) == 2
    out = capsys.readouterr().out
    assert re.search(r"^guard_ring: PASS good$", out, re.M)
    assert re.search(r"^guard_ring: FAIL bad: ring 1 .* 3.000 um without licon", out, re.M)
    assert re.search(r"^guard_ring: ERROR none: .*GDS file not found", out, re.M)
    assert re.search(r"^guard_ring: ERROR garbled: .*cannot be read as GDS", out, re.M)


# one of our own cells, built and then edited
CELL = "nfet_w1_l015_u4"
NAME = r"ring 1 \(substrate, [\d.]+ by [\d.]+ um at \([-\d.]+, [-\d.]+\)\)"
STRAP = "no met1 strap over the ring, which must carry met1 along its whole length"


@pytest.fixture
def built(root, tmp_path):
    return build_case(root / f"tests/cases/primitives/{CELL}.toml", out=tmp_path / "out")["gds"]


def _remove(source, target, layers, chosen):
    """A copy of `source` without the shapes on `layers` that chosen(ring, polygon) picks."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    ring, = find_rings(layout, cell)
    for name in layers:
        shapes = cell.shapes(layout.layer(*LAYERS[name]))
        for shape in [shape for shape in shapes.each() if chosen(ring, shape.polygon)]:
            shapes.erase(shape)
    layout.write(str(target))
    return target


def _on_ring(ring, polygon):
    return not (ring.region & db.Region(polygon)).is_empty()


def _in_top_segment(ring, polygon):
    top = db.Box(ring.outer.left, ring.inner.top, ring.outer.right, ring.outer.top)
    return polygon.bbox().inside(top)


def test_the_built_ring_passes(built, capsys):
    assert main([str(built)]) == 0
    assert f"guard_ring: PASS {CELL}" in capsys.readouterr().out


def test_a_ring_without_met1_fails_on_its_strap_alone(built, tmp_path, capsys):
    bare = _remove(built, tmp_path / "bare.gds", ["mcon", "met1"], _on_ring)
    assert main([str(bare)]) == 1
    out = capsys.readouterr().out
    failure, = [line for line in out.splitlines() if line.startswith("guard_ring: FAIL")]
    assert re.fullmatch(f"guard_ring: FAIL bare: {NAME}: {STRAP}", failure)
    for words in ("not one closed loop", "gap", "without mcon", "open", "broken"):
        assert words not in out
    assert re.search(r"longest stretch without licon [01]\.\d+ um", out)


def test_a_ring_without_met1_but_with_mcon_still_measures_its_mcon(built, tmp_path):
    bare = _remove(built, tmp_path / "bare.gds", ["met1"], _on_ring)
    lines, failures = check(bare)
    failure, = failures
    assert re.fullmatch(f"{NAME}: {STRAP}", failure)
    assert any(re.fullmatch(rf"{NAME}: longest stretch without mcon [01]\.\d+ um", line)
               for line in lines)


def test_a_ring_with_met1_in_pieces_is_open(built, tmp_path):
    cut = _remove(built, tmp_path / "cut.gds", ["met1"], _in_top_segment)
    _, failures = check(cut)
    failure, = failures
    assert re.fullmatch(f"{NAME}: its met1 cover is not one closed loop", failure)


def test_the_planted_cut_fails(built, tmp_path, capsys):
    # the top segment left out in tap, li1, met1 and its cuts
    layers = ["tap", "li1", "met1", "licon", "mcon"]
    cut = _remove(built, tmp_path / "cut.gds", layers, _in_top_segment)
    assert main([str(cut)]) == 1
    out = capsys.readouterr().out
    assert "guard_ring: FAIL cut: no guard ring: no tap forms a closed loop" in out
    assert re.search(r"^guard_ring: FAIL cut: \d+ nfet gates lie outside every substrate ring",
                     out, re.M)


def test_column_and_mim_cases_are_named_as_not_applicable(tmp_path, monkeypatch, capsys):
    cases = tmp_path / "tests/cases/primitives"
    cases.mkdir(parents=True)
    (cases / "col.toml").write_text('cell = "column"\n')
    (cases / "bank.toml").write_text('cell = "mim"\n')
    good = _write(tmp_path / "good.gds", [dict(x=0, y=0, gap=1000)])
    monkeypatch.chdir(tmp_path)
    assert main(["--all", str(good)]) == 0
    out = capsys.readouterr().out
    assert "guard_ring: N/A col: columns stand between tap strips" in out
    assert "guard_ring: N/A bank: a MiM array" in out
