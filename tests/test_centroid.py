import re

import klayout.db as db
import pytest

from rosca.build import build_case
from rosca.checks import centroid
from rosca.checks.centroid import CheckError, check, main
from rosca.tech import LAYERS

PITCH = 600
ROW = """device = "nfet_01v8"
width = 1.0
length = 0.5
pattern = "dAAAAAAAAd"
"""


def _layout(path, fingers, nets, name="hand"):
    """A row of 0.15 um fingers centred at `fingers` (nm) over a 1 um strip of diffusion,
    and a contacted, labelled li1 strip between and beside them."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def draw(layer, box):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)

    right = fingers[-1] + 400
    draw("diff", db.Box(0, 0, right, 1000))
    for x in fingers:
        draw("poly", db.Box(x - 75, -130, x + 75, 1130))
    edges = [0] + [x for f in fingers for x in (f - 75, f + 75)] + [right]
    for (left, end), net in zip(zip(edges[::2], edges[1::2]), nets):
        middle = (left + end) // 2
        draw("licon", db.Box(middle - 85, 415, middle + 85, 585))
        draw("li1", db.Box(middle - 85, 100, middle + 85, 900))
        cell.shapes(layout.layer(*LAYERS["li1.label"])).insert(db.Text(net, db.Trans(middle, 500)))
    layout.write(str(path))
    return path


def _abba(tmp_path, moved=0):
    # A B B A in two-finger units, the second A finger moved right by `moved`
    fingers = [400 + PITCH * i for i in range(8)]
    fingers[1] += moved
    return _layout(tmp_path / "row.gds", fingers, ["s", "a", "s", "b", "s", "b", "s", "a", "s"])


def test_hand_computed_centroids(root, tmp_path):
    # A at 0.4 and 1.0 um, B at 1.6 and 2.2 um, so 0.7 and 1.9 um about a centre at 1.3 um
    path = _layout(tmp_path / "ab.gds", [400, 1000, 1600, 2200], ["s", "a", "s", "b", "s"])
    verdict = check(root / "tests/cases/centroid/ab.toml", path)
    assert verdict.centre == (1300, 500)
    assert verdict.centroids == {"A": (700, 500), "B": (1900, 500)}
    assert verdict.failures == ["device A (drain a) is 600.0 nm from the array centre, "
                                "over the 5 nm limit"]


@pytest.mark.parametrize("moved, passes", [(20, True), (40, False)])
def test_common_centroid_limit(root, tmp_path, moved, passes):
    # moving one of A's four fingers by 20 nm moves its centroid by 5 nm
    verdict = check(root / "tests/cases/centroid/abba.toml", _abba(tmp_path, moved))
    assert verdict.centroids["A"] == (2500 + moved / 4, 500)
    assert (verdict.failures == []) == passes


@pytest.mark.parametrize("moved, passes", [(0, True), (20, False)])
def test_interdigitated_limit(root, tmp_path, moved, passes):
    # A B A B: centroids 1.9 and 3.1 um, one unit pitch (1.2 um) apart; moving B's last
    # finger out by 20 nm adds 5 nm
    fingers = [400 + PITCH * i for i in range(8)]
    fingers[-1] += moved
    path = _layout(tmp_path / "abab.gds", fingers, ["s", "a", "s", "b", "s", "a", "s", "b", "s"])
    verdict = check(root / "tests/cases/centroid/abab.toml", path)
    assert verdict.centroids["B"][0] - verdict.centroids["A"][0] == 1200 + moved / 4
    assert (verdict.failures == []) == passes


@pytest.mark.parametrize("moved_finger, worst", [(1, "a"), (2, "b")])
def test_devices_in_both_orders_give_one_verdict(root, tmp_path, moved_finger, worst):
    fingers = [400 + PITCH * i for i in range(8)]
    fingers[moved_finger] += 40
    path = _layout(tmp_path / "row.gds", fingers, ["s", "a", "s", "b", "s", "b", "s", "a", "s"])
    claim_forward = centroid.read_claim(root / "tests/cases/centroid/abba.toml")
    claim_reverse = centroid.read_claim(root / "tests/cases/centroid/baab.toml")
    found = centroid.read_fingers(path)
    verdicts = [centroid.judge(found, claim_forward),
                centroid.judge(found[::-1], claim_reverse)]
    for verdict in verdicts:
        failure, = verdict.failures
        assert f"(drain {worst}) is 10.0 nm from the array centre" in failure


@pytest.mark.parametrize("make, case, words", [
    (lambda p: p / "none.gds", "abba.toml", "GDS file not found"),
    (lambda p: _garbled(p / "bad.gds"), "abba.toml", "cannot be read as GDS"),
    (lambda p: _metal_only(p / "metal.gds"), "abba.toml", "no gate finger"),
    (lambda p: _abba(p), "missing_device.toml", "device C (drain c) has no finger"),
    (lambda p: _abba(p), "drains_short.toml", "do not name the devices"),
    (lambda p: _abba(p), "placement_unknown.toml", "placement 'sideways' is not one of"),
    (lambda p: _abba(p), "nowhere.toml", "case file not found"),
])
def test_inputs_that_cannot_be_judged_fail(root, tmp_path, make, case, words):
    path = make(tmp_path)
    with pytest.raises(CheckError, match=re.escape(words)):
        check(root / "tests/cases/centroid" / case, path)


def _garbled(path):
    path.write_bytes(b"not a layout" * 10)
    return path


def _metal_only(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("metal")
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_command_line_exit_codes(root, tmp_path, capsys):
    claim = str(root / "tests/cases/centroid/abba.toml")
    good = _layout(tmp_path / "good.gds", [400 + PITCH * i for i in range(8)],
                   ["s", "a", "s", "b", "s", "b", "s", "a", "s"], name="abba")
    assert main([claim, str(good)]) == 0
    assert "centroid: PASS abba" in capsys.readouterr().out

    moved = [400 + PITCH * i for i in range(8)]
    moved[1] += 40
    bad = _layout(tmp_path / "bad.gds", moved, ["s", "a", "s", "b", "s", "b", "s", "a", "s"],
                  name="abba")
    assert main([claim, str(bad)]) == 1
    assert "centroid: FAIL abba: device A (drain a) is 10.0 nm" in capsys.readouterr().out

    assert main([claim, str(tmp_path / "none.gds")]) == 2
    assert "centroid: ERROR abba" in capsys.readouterr().out


def _built_row(tmp_path, claim):
    """A one-device row built from its case, and a claim file of the same name beside it.
    A plain row takes no claim, so the claim lives in a folder of its own."""
    case = tmp_path / "case" / "row.toml"
    case.parent.mkdir()
    case.write_text(ROW)
    gds = build_case(case, out=tmp_path / "out")["gds"]
    claimed = tmp_path / "claim" / "row.toml"
    claimed.parent.mkdir()
    claimed.write_text(ROW + 'placement = "interdigitated"\n\n[claim]\n' + claim)
    return claimed, gds


@pytest.mark.parametrize("claim, words", [
    ('rows = ["dAAAAAAAAd"]\ndrains = { A = "d" }\n',
     "claim: the rows name only device A, and a centroid claim compares two or more devices"),
    ('rows = []\ndrains = {}\n',
     "claim: the rows name no device, and a centroid claim compares two or more devices"),
    ('rows = ["dd"]\ndrains = {}\n', "claim: pattern 'dd' is malformed"),
], ids=["one device", "no rows", "dummies alone"])
def test_a_claim_of_fewer_than_two_devices_is_refused(tmp_path, capsys, claim, words):
    claimed, gds = _built_row(tmp_path, claim)
    assert main([str(claimed), str(gds)]) == 2
    out = capsys.readouterr().out
    assert out.count("\n") == 1
    assert out.startswith("centroid: ERROR row: ") and words in out


def test_a_mim_claim_of_dummies_alone_is_refused(tmp_path):
    case = tmp_path / "mim.toml"
    case.write_text('cell = "mim"\nplacement = "common_centroid"\n\n'
                    '[claim]\nrows = ["dd", "dd"]\ndrains = {}\n')
    with pytest.raises(CheckError, match="the rows name no device"):
        centroid.read_claim(case)


def test_a_garbled_case_under_all_is_an_error_not_a_traceback(tmp_path, monkeypatch, capsys):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "broken.toml").write_text("cell = [unclosed\n")
    monkeypatch.setattr(centroid, "CASES", cases)
    assert main(["--all"]) == 2
    out = capsys.readouterr().out
    assert "centroid: ERROR broken:" in out and "not a valid TOML case file" in out
