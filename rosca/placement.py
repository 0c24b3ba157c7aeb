"""Finger patterns in two-finger units: interdigitated and common-centroid."""

from math import gcd

STYLES = ("interdigitated", "common_centroid", "common_centroid_2d")


class PlacementError(ValueError):
    pass


def unit_counts(ratio, units):
    """Units of each device, lettered from A, for a ratio such as [1, 4] and the units of
    its smallest step."""
    if not isinstance(ratio, list) or len(ratio) < 2 or not all(
            isinstance(r, int) and not isinstance(r, bool) and r > 0 for r in ratio):
        raise PlacementError(f"ratio {ratio!r} is not a list of two or more positive whole numbers")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise PlacementError(f"units {units!r} is not a positive whole number")
    if len(ratio) > 26:
        raise PlacementError(f"ratio {ratio!r} names more devices than there are letters")
    step = 0
    for value in ratio:
        step = gcd(step, value)
    if step != 1:
        raise PlacementError(f"ratio {ratio!r} is not in lowest terms")
    return {chr(ord("A") + index): value * units for index, value in enumerate(ratio)}


def interdigitated(counts):
    # each unit sorts by its place in its own device's even spread; ties keep letter order
    keys = [((index + 0.5) / count, letter) for letter, count in counts.items()
            for index in range(count)]
    return "".join(letter for _, letter in sorted(keys))


def common_centroid(counts):
    """A row that reads the same from both ends, so every device's centroid is the centre.
    At most one device may have an odd count, and it takes the middle unit."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PlacementError(
            f"{_describe(counts)} cannot be made common-centroid in one row: "
            f"{_odd(odd)}, and only one can take the middle unit")
    half = {letter: count // 2 for letter, count in counts.items() if count // 2}
    middle = odd[0] if odd else ""
    if not half:
        return middle
    if all(count % 2 == 0 for count in half.values()) and not middle:
        side = common_centroid(half)
    else:
        side = interdigitated(half)
    return side + middle + side[::-1]


def common_centroid_2d(counts):
    """Two rows, the second the first read backwards, so the array is symmetric about its
    centre point. Every device needs an even unit count, half in each row."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if odd:
        raise PlacementError(
            f"{_describe(counts)} cannot be made common-centroid in two rows: "
            f"{_odd(odd)}, and each row takes half")
    row = interdigitated({letter: count // 2 for letter, count in counts.items()})
    return [row, row[::-1]]


def rows(ratio, units, style, dummies):
    """Row patterns with `dummies` fingers at each end, for a ratio in a placement style."""
    if style not in STYLES:
        raise PlacementError(f"placement {style!r} is not one of {', '.join(STYLES)}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PlacementError(f"dummies {dummies!r} is not a whole number of fingers")
    counts = unit_counts(ratio, units)
    if style == "interdigitated":
        units_rows = [interdigitated(counts)]
    elif style == "common_centroid":
        units_rows = [common_centroid(counts)]
    else:
        units_rows = common_centroid_2d(counts)
    ends = "d" * dummies
    return [ends + row + ends for row in units_rows]


def _odd(letters):
    if len(letters) == 1:
        return f"{letters[0]} has an odd unit count"
    return f"{' and '.join(letters)} have odd unit counts"


def _describe(counts):
    return ":".join(str(count) for count in counts.values()) + " units"
