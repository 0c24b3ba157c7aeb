import klayout.db as db
import pytest

from rosca import mos
from rosca.tech import GRID, rule


@pytest.mark.parametrize("text, left, units, right", [
    ("dAAAAd", 1, "AAAA", 1),
    ("A", 0, "A", 0),
    ("ddAAdd", 2, "AA", 2),
])
def test_pattern_parsed(text, left, units, right):
    pattern = mos.parse_pattern(text)
    assert (pattern.left, pattern.units, pattern.right) == (left, units, right)
    assert len(pattern.fingers) == left + 2 * len(units) + right


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("dAdAd", "malformed"),
    ("daad", "malformed"),
    ("d", "malformed"),
    ("dA1d", "malformed"),
    ("ddAd", "odd"),
    ("dAAdd", "odd"),
])
def test_pattern_refused(text, words):
    with pytest.raises(mos.PatternError, match=words):
        mos.parse_pattern(text)


def test_strip_nets_alternate_inside_units_only():
    pattern = mos.parse_pattern("ddAAdd")
    drains = [i for i, role in enumerate(mos.strip_roles(pattern)) if role != "s"]
    # strips 0 to 2 and 6 to 8 sit beside dummies and carry the source
    assert drains == [3, 5]


@pytest.mark.parametrize("text, roles", [
    # a lone finger at an end puts its drain on the outer strip, and dummies beside it
    # take that drain
    ("dA'BBd", ["A", "A", "s", "B", "s", "B", "s", "s"]),
    ("AB'", ["s", "A", "s", "B"]),
    ("dA'B'd", ["A", "A", "s", "B", "B"]),
    ("A'", ["A", "s"]),
    ("A'A'", ["A", "s", "A"]),
    ("ABBBB'", ["s", "A", "s", "B", "s", "B", "s", "B", "s", "B"]),
])
def test_lone_end_fingers_put_their_drain_outside(text, roles):
    pattern = mos.parse_pattern(text, lone_ends=True)
    assert mos.strip_roles(pattern) == roles
    assert len(pattern.fingers) == len(roles) - 1


@pytest.mark.parametrize("text, counts", [
    ("dA'BBd", {"A": 1, "B": 4}),
    ("AB'", {"A": 2, "B": 1}),
    ("A'AAAA'", {"A": 8}),
    ("dA'd", {"A": 1}),
])
def test_lone_end_fingers_are_counted_once(text, counts):
    pattern = mos.parse_pattern(text, lone_ends=True)
    assert {letter: pattern.count(letter) for letter in pattern.letters} == counts


@pytest.mark.parametrize("text, words", [
    ("dA'd", "single-finger end unit"),
    ("AB'", "single-finger end unit"),
])
def test_lone_end_fingers_only_in_routed_rows(text, words):
    with pytest.raises(mos.PatternError, match=words):
        mos.parse_pattern(text)


@pytest.mark.parametrize("text", ["dA'B'C'd", "A''", "d'd", "'A", "dA'dd", "A'd"])
def test_lone_end_pattern_refused(text):
    with pytest.raises(mos.PatternError):
        mos.parse_pattern(text, lone_ends=True)


@pytest.mark.parametrize("device, offrail", [("nfet_01v8", "vss"), ("pfet_01v8", "vdd")])
def test_dummies_sit_on_the_source_strip_and_the_off_rail(device, offrail):
    array = mos.build_array("t", device, 1000, 150, ["ddAAAAdd"])
    main, *dummies = array.devices
    assert (main.fingers, main.drain, main.gate, main.source, main.bulk) == (8, "d", "g", "s", offrail)
    assert len(dummies) == 4
    for dummy in dummies:
        assert dummy.dummy and dummy.fingers == 1
        assert (dummy.drain, dummy.gate, dummy.source, dummy.bulk) == ("s", offrail, "s", offrail)
    assert array.ports == ["d", "g", "s", offrail]


def test_stacked_rows_add_their_fingers():
    array = mos.build_array("t", "nfet_01v8", 1000, 150, ["dAAd", "dAAd", "dAAd"])
    assert array.devices[0].fingers == 12
    assert sum(d.dummy for d in array.devices) == 6


def _region(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name)))


@pytest.mark.parametrize("rows, gates", [(["dAAAAd"], "top"), (["ddAdd", "ddAdd"], "both")])
def test_gate_regions_match_the_devices(rows, gates):
    array = mos.build_array("t", "pfet_01v8", 3000, 500, rows, gates)
    gate_regions = (_region(array.canvas, "poly") & _region(array.canvas, "diff")).merged()
    fingers = sum(d.fingers for d in array.devices)
    assert gate_regions.count() == fingers
    for polygon in gate_regions.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (500, 3000)


def test_written_gds_keeps_every_shape_and_label_on_the_grid(tmp_path):
    array = mos.build_array("t", "nfet_01v8", 420, 150, ["ddAdd", "ddAdd"], "both")
    path = tmp_path / "t.gds"
    array.canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == 0.001
    labels = 0
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                labels += 1
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % GRID == 0 and point.y % GRID == 0
    assert labels == 4


@pytest.mark.parametrize("device, implant, well", [("nfet_01v8", "psdm", None),
                                                    ("pfet_01v8", "nsdm", "nwell")])
def test_ring_is_closed_on_every_layer_around_every_device_shape(device, implant, well):
    array = mos.build_array("t", device, 1000, 150, ["dAAd", "dAAd"], "both")
    devices = _region(array.canvas, "diff") + _region(array.canvas, "poly")
    assert array.ring.inner.contains(devices.bbox().p1)
    assert array.ring.inner.contains(devices.bbox().p2)
    taps = _region(array.canvas, "tap").merged()
    assert taps.count() == 1 and taps[0].holes() == 1
    assert (taps - _region(array.canvas, implant)).is_empty()
    ring = db.Region(array.ring.outer) - db.Region(array.ring.inner)
    for layer in ("li1", "met1"):
        assert (ring - _region(array.canvas, layer)).is_empty(), layer
    if well:
        wells = _region(array.canvas, well).merged()
        assert wells.count() == 1 and wells.bbox().contains(array.ring.outer.p1)
        assert wells.bbox().contains(array.ring.outer.p2)
    else:
        assert _region(array.canvas, "nwell").is_empty()


def test_more_than_one_device_a_row_is_refused():
    with pytest.raises(mos.PatternError, match="holds one"):
        mos.build_array("t", "nfet_01v8", 1000, 150, ["dABd"])


def test_latchup_distance_just_past_and_inside_the_limit():
    line = db.Box(0, 0, 40000, 30000)
    centre = db.Box(19000, 14000, 21000, 16000)
    assert mos.latchup_distance(line, [centre]) == 15000
    assert mos.latchup_distance(db.Box(0, 0, 40000, 29990), [centre]) == 14995


@pytest.mark.parametrize("line, diff", [
    # y limits: 20 um to the sides in x, 13 um in y
    (db.Box(0, 0, 40000, 26000), db.Box(19000, 12000, 21000, 14000)),
    # x limits: 13 um to the sides in x, 20 um in y
    (db.Box(0, 0, 26000, 40000), db.Box(12000, 19000, 14000, 21000)),
])
def test_latchup_distance_takes_the_nearer_side(line, diff):
    assert mos.latchup_distance(line, [diff]) == 13000


def test_latchup_distance_takes_the_worst_row_in_either_order():
    line = db.Box(0, 0, 40000, 30000)
    near = db.Box(1000, 1000, 39000, 3000)
    far = db.Box(1000, 12000, 39000, 13000)
    assert mos.latchup_distance(line, [near, far]) == 13000
    assert mos.latchup_distance(line, [far, near]) == 13000


@pytest.mark.parametrize("device, rule_name", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_stacks_are_measured_to_the_ring_contacts(device, rule_name):
    # Five rows of 4.39 um fingers lie 14.9975 um from the centres of the ring's licons
    # and pass Magic's full rules in the sweep. At 4.395 um they lie 15.010 um away,
    # where Magic flags the rule.
    mos.build_array("t", device, 4390, 2000, ["dAAAAAAAAd"] * 5)
    with pytest.raises(mos.PatternError,
                       match=f"15.010 um from the guard ring's contacts, and {rule_name}"):
        mos.build_array("t", device, 4395, 2000, ["dAAAAAAAAd"] * 5)

    # the stack that Magic flagged at 14.96 um from the tap's inner edge
    with pytest.raises(mos.PatternError, match=f"15.105 um .* {rule_name}"):
        mos.build_array("t", device, 6230, 2000, ["dAAAAAAAAd"] * 4)


@pytest.mark.parametrize("device, width, length, parameter, words", [
    ("nfet_01v8", 415, 150, "width", "difftap.2"),
    ("pfet_01v8", 410, 150, "width", "0.42 um minimum of pfet_01v8"),
    ("nfet_01v8", 1000, 145, "length", "0.15 um minimum of nfet_01v8"),
    # the low-threshold pfet's shortest gate is poly.1b
    ("pfet_01v8_lvt", 1000, 345, "length", "0.35 um minimum of pfet_01v8_lvt"),
])
def test_generator_refuses_sizes_it_cannot_draw(device, width, length, parameter, words):
    with pytest.raises(mos.SizeError, match=words) as caught:
        mos.build_array("t", device, width, length, ["dAAd"])
    assert caught.value.parameter == parameter


@pytest.mark.parametrize("rows", [["dAAd"], ["AA"], ["dAd", "dAd"]])
def test_low_threshold_rows_put_lvtn_over_every_gate_with_its_enclosure(rows):
    enclosure = rule("lvtn.4b")
    array = mos.build_array("t", "pfet_01v8_lvt", 1000, 350, rows)
    gates = (_region(array.canvas, "poly") & _region(array.canvas, "diff")).merged()
    lvtn = _region(array.canvas, "lvtn").merged()
    assert not gates.is_empty()
    assert (gates.sized(enclosure) - lvtn).is_empty()
    # one piece a row, no narrower than lvtn.1a, and inside the well with the diffusion
    assert lvtn.count() == len(rows)
    assert all(min(p.bbox().width(), p.bbox().height()) >= rule("lvtn.1a") for p in lvtn.each())
    assert (lvtn - _region(array.canvas, "nwell")).is_empty()


def test_standard_rows_draw_no_lvtn():
    for device in ("pfet_01v8", "nfet_01v8"):
        array = mos.build_array("t", device, 1000, 350, ["dAAd"])
        assert _region(array.canvas, "lvtn").is_empty(), device
