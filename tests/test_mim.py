import pytest

from rosca.build import build_case
from rosca.checks.centroid import check
from rosca.mim import MimError, build_mim, check_side


def _lines(path):
    return [line for line in path.read_text().splitlines() if line.startswith("X")]


def test_bank_netlist_lists_every_unit_top_plate_first(root, tmp_path):
    spice = build_case(root / "tests/cases/primitives/mim_bank_124.toml", tmp_path)["spice"]
    lines = _lines(spice)
    # 3 by 3 core with two dummies in it, inside a ring of 16
    assert len(lines) == 25
    tops = [line.split()[1] for line in lines]
    assert (tops.count("c1"), tops.count("c2"), tops.count("c4"), tops.count("bot")) == (1, 2, 4, 18)
    assert all(line.split()[2] == "bot" for line in lines)
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 W=7.08 L=7.08") for line in lines)


def test_bank_unit_centroids_match_a_hand_calculation(root, tmp_path):
    # 7.08 um units on 10.08 um by 12.6 um pitches (16 and 20 tracks of 0.63 um), five by
    # five with the ring, so the centre unit (2, 2) sits at (20.16, 25.2) um, and each
    # capacitor's units sit symmetrically about it
    gds = build_case(root / "tests/cases/primitives/mim_bank_124.toml", tmp_path)["gds"]
    verdict = check(root / "tests/cases/primitives/mim_bank_124.toml", gds)
    assert verdict.centre == (20160, 25200)
    assert verdict.centroids == {"A": (20160, 25200), "B": (20160, 25200), "C": (20160, 25200)}
    assert verdict.failures == []


@pytest.mark.parametrize("side, ok", [(4560, True), (4550, False), (3300, True), (700, False)])
def test_unit_side_must_put_the_tab_on_a_track(side, ok):
    if ok:
        check_side(side)
        return
    with pytest.raises(MimError):
        check_side(side)


@pytest.mark.parametrize("rows, nets, words", [
    (["AB"], {"A": "x", "B": "x"}, "two capacitors share a top plate net"),
    (["dd"], {}, "hold no capacitor"),
    (["A1"], {"A": "x"}, "not pattern strings"),
])
def test_bad_arrays_are_refused(rows, nets, words):
    with pytest.raises(ValueError, match=words):
        build_mim("t", 4560, rows, nets, {"left": sorted(set(nets.values())), "right": ["bot"]})
