import itertools

import klayout.db as db
import pytest

from rosca import mos
from rosca.cells import routed
from rosca.cells.mirror import build_mirror
from rosca.cells.pair import build_pair
from rosca.geometry import Canvas
from rosca.tech import rule

LENGTHS = [150, 180, 250, 350, 500]
WIDTHS = [420, 500, 1000, 2300, 3000]
STYLES = ["interdigitated", "common_centroid", "common_centroid_2d"]
DEVICES = ["nfet_01v8", "pfet_01v8"]


def _region(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name))).merged()


def _spacing_problems(canvas):
    found = []
    for name, space in (("poly", "poly.2"), ("li1", "li.3"), ("met1", "m1.2"), ("met2", "m2.2"),
                        ("diff", "difftap.3")):
        found += [name] * _region(canvas, name).space_check(rule(space)).count()
    return found


@pytest.mark.parametrize("device, style", list(itertools.product(DEVICES, STYLES)))
def test_short_channel_pairs_and_mirrors_route(device, style):
    """Every size of the grid routes, and its poly, li1, metal and diffusion keep their
    spacing by our own small check (signoff's DRC judges the committed cases)."""
    refused, crowded = [], []
    for length, width in itertools.product(LENGTHS, WIDTHS):
        units = 2 if style == "common_centroid_2d" else 1
        for kind, build in (("pair", lambda: build_pair("t", device, width, length, 2, style)),
                            ("mirror", lambda: build_mirror("t", device, width, length, [1, 4],
                                                            units, style))):
            try:
                array = build()
            except Exception as error:  # noqa: BLE001 - every refusal is listed
                refused.append((kind, width, length, str(error)))
                continue
            problems = _spacing_problems(array.canvas)
            if problems:
                crowded.append((kind, width, length, problems))
    assert refused == []
    assert crowded == []


def test_rows_of_two_widths_stand_on_two_islands():
    nets = {"A": {"drain": "n1", "gate": "n5"}, "B": {"drain": "n1", "gate": "vctrl"}}
    ports = {"left": ["n5"], "right": ["vdd", "n1"], "top": ["vctrl"]}
    array = routed.build_routed("t", "pfet_01v8", 1000, 150, ["dAB'd"], nets, ports, "vdd",
                                {"B": 500})
    islands = sorted((box.left, box.bottom, box.right, box.top)
                     for box in (p.bbox() for p in _region(array.canvas, "diff").each()))
    assert len(islands) == 2
    (_, bottom_a, right_a, top_a), (left_b, bottom_b, _, top_b) = islands
    assert (top_a - bottom_a, top_b - bottom_b) == (1000, 500)
    assert bottom_a == bottom_b
    assert left_b - right_a == rule("difftap.3")
    widths = {(d.name, d.dummy): (d.finger_width, d.fingers, d.drain, d.source)
              for d in array.devices}
    assert widths[("A", False)] == (1000, 2, "n1", "vdd")
    assert widths[("B", False)] == (500, 1, "n1", "vdd")
    # the dummy beside P2's outer drain sits on that drain, the other on the source
    dummies = sorted((d.finger_width, d.drain, d.source) for d in array.devices if d.dummy)
    assert dummies == [(500, "n1", "n1"), (1000, "vdd", "vdd")]
    assert _spacing_problems(array.canvas) == []


@pytest.mark.parametrize("length", [150, 180, 250])
def test_single_finger_bars_keep_their_poly_apart(length):
    nets = {"A": {"drain": "da", "gate": "ga"}, "B": {"drain": "db", "gate": "gb"}}
    ports = {"left": ["ga", "da"], "right": ["vss", "db"], "top": ["gb"]}
    array = routed.build_routed("t", "nfet_01v8", 1000, length, ["dA'B'd"], nets, ports, "vss")
    assert _region(array.canvas, "poly").space_check(rule("poly.2")).count() == 0
    assert sum(d.fingers for d in array.devices if not d.dummy) == 2


def _row(width, pattern="dABd"):
    parsed = mos.parse_pattern(pattern, lone_ends=True)
    return mos.draw_devices(Canvas("t"), 0, parsed, "nfet_01v8", width, 150, "top", buses=False)


NETS = {"A": {"drain": "outp", "gate": "inp"}, "B": {"drain": "outn", "gate": "inn"}}


def test_a_narrow_row_puts_the_source_over_the_diffusion_and_the_drains_under_it():
    row = _row(420)
    plan = routed.plan_row(row, 0, NETS, "tail")
    assert [net for net, _, _ in plan.lower] == ["tail", "outp", "outn"]
    assert all(pin for _, _, pin in plan.lower)
    tail, *drains = [y for _, y, _ in plan.lower]
    assert 0 < tail < 420
    assert all(y < 0 for y in drains)
    assert [net for net, _, _ in plan.upper] == ["inp", "inn"]
    assert min(y for _, y, _ in plan.upper) - rule("ct.1") // 2 >= row.levels.bar_bottom


def test_a_wide_row_gives_its_spare_tracks_to_the_source():
    plan = routed.plan_row(_row(3000), 0, NETS, "tail")
    spare = [y for net, y, pin in plan.lower if not pin]
    assert len(spare) >= 3
    assert all(net == "tail" for net, _, pin in plan.lower if not pin)
    assert all(0 < y < 3000 for _, y, _ in plan.lower)


def _strap(net, left, right, pin=True):
    strap = routed.Strap(net, 0, [(left, right)], pin)
    strap.span()
    return strap


def test_pins_of_one_net_share_a_track_and_of_two_nets_never():
    xs = list(range(0, 8000, 400))
    straps = [_strap("a", 2000, 3000), _strap("b", 2000, 3000), _strap("a", 1000, 4000),
              _strap("s", 2000, 3000, pin=False)]
    routed.choose_pins(straps, xs)
    assert straps[0].pin_x == straps[2].pin_x
    assert straps[0].pin_x != straps[1].pin_x
    assert straps[3].pin_x is None
    for strap in straps[:3]:
        assert strap.left + routed.PAD_HALF <= strap.pin_x <= strap.right - routed.PAD_HALF


def test_a_strap_with_no_free_track_grows_to_the_nearest_one():
    xs = list(range(0, 4000, 400))
    straps = [_strap("a", 1900, 2100), _strap("b", 1900, 2100)]
    routed.choose_pins(straps, xs)
    second = straps[1]
    assert second.pin_x != straps[0].pin_x
    assert second.left <= second.pin_x - routed.PAD_HALF
    assert second.right >= second.pin_x + routed.PAD_HALF


def test_no_track_left_for_a_pin_is_refused():
    xs = [0, 400, 800]
    straps = [_strap("a", 300, 500), _strap("b", 300, 500)]
    with pytest.raises(routed.NetError, match="no track is left for a pin of net b"):
        routed.choose_pins(straps, xs)


@pytest.mark.parametrize("widths, error, words", [
    ({"C": 500}, routed.NetError, "device C is in no row"),
    ({"B": 410}, mos.SizeError, "0.41 um is under the 0.42 um"),
])
def test_device_widths_are_checked(widths, error, words):
    ports = {"left": ["inp", "outp"], "right": ["inn", "outn"], "bottom": ["tail"]}
    with pytest.raises(error, match=words):
        routed.build_routed("t", "nfet_01v8", 1000, 150, ["dABd"], NETS, ports, "tail", widths)
