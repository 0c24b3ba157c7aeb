import pytest

from rosca import placement
from rosca.build import load_case, read_toml
from rosca.placement import PlacementError


def _centroid(rows, letter):
    places = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == letter]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


@pytest.mark.parametrize("ratio, units, style, rows", [
    ([1, 1], 2, "common_centroid", ["ABBA"]),
    ([1, 1], 4, "common_centroid", ["ABBAABBA"]),
    ([1, 4], 1, "common_centroid", ["BBABB"]),
    ([1, 2, 4], 1, "common_centroid", ["CBCACBC"]),
    ([1, 1], 2, "interdigitated", ["ABAB"]),
    ([1, 2], 2, "interdigitated", ["BABBAB"]),
    ([1, 1], 2, "common_centroid_2d", ["AB", "BA"]),
    ([1, 1], 4, "common_centroid_2d", ["ABAB", "BABA"]),
])
def test_patterns(ratio, units, style, rows):
    assert placement.rows(ratio, units, style, 0) == rows


def test_dummies_stand_at_both_ends():
    assert placement.rows([1, 4], 1, "common_centroid", 2) == ["ddBBABBdd"]


@pytest.mark.parametrize("ratio", [[1, 1], [1, 2], [1, 4], [2, 3], [1, 2, 4], [3, 5], [1, 8]])
@pytest.mark.parametrize("units", [2, 4])
@pytest.mark.parametrize("style", ["common_centroid", "common_centroid_2d"])
def test_common_centroid_puts_every_device_at_the_centre(ratio, units, style):
    rows = placement.rows(ratio, units, style, 0)
    centre = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    for letter in "ABC"[:len(ratio)]:
        assert _centroid(rows, letter) == centre


@pytest.mark.parametrize("ratio", [[1, 1], [1, 2], [1, 4], [2, 3], [1, 2, 4]])
def test_interdigitated_centroids_lie_within_a_unit(ratio):
    row, = placement.rows(ratio, 2, "interdigitated", 0)
    xs = [_centroid([row], letter)[0] for letter in "ABC"[:len(ratio)]]
    assert max(xs) - min(xs) <= 1


@pytest.mark.parametrize("ratio, units, style, words", [
    ([1, 1], 1, "common_centroid", "A and B have odd unit counts"),
    ([1, 2], 1, "common_centroid_2d", "A has an odd unit count"),
    ([1, 3], 1, "common_centroid", "A and B have odd unit counts"),
    ([2, 4], 1, "common_centroid", "not in lowest terms"),
    ([1], 1, "interdigitated", "two or more positive whole numbers"),
    ([1, 0], 1, "interdigitated", "two or more positive whole numbers"),
    ([1, True], 1, "interdigitated", "two or more positive whole numbers"),
    ([1, 1], 0, "interdigitated", "units 0 is not a positive whole number"),
    ([1, 1], 2, "spiral", "placement 'spiral' is not one of"),
])
def test_refused(ratio, units, style, words):
    with pytest.raises(PlacementError, match=words):
        placement.rows(ratio, units, style, 1)


def test_negative_dummies_are_refused():
    with pytest.raises(PlacementError, match="dummies -1"):
        placement.rows([1, 1], 2, "interdigitated", -1)


def test_every_claim_of_the_sweep_is_what_placement_draws(root):
    claimed = 0
    for path in sorted((root / "tests/cases/primitives").glob("*.toml")):
        data = read_toml(path)
        if "claim" in data:
            assert load_case(path)["rows"] == data["claim"]["rows"], path.name
            claimed += 1
    assert claimed == 27
