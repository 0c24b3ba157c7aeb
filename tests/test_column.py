import klayout.db as db
import pytest
from test_connectivity import extract

from rosca import mos
from rosca.build import CaseError, build_case, load_case
from rosca.cells import column
from rosca.geometry import Canvas
from rosca.tech import rule


def _side(kind, pattern, widths, nets, source=None):
    device = "pfet_01v8" if kind == "p" else "nfet_01v8"
    return column.Side(device, 150, pattern, widths, nets, source or
                       ("vring" if kind == "p" else "vss"))


def nand(name="nand", net="a", output="y", drop=None):
    return column.Stage(name,
                        _side("p", "AB'", {"A": 2000, "B": 1200},
                              {"A": {"drain": output, "gate": net},
                               "B": {"drain": output, "gate": "vctrl"}}),
                        _side("n", "A'", {"A": 2400}, {"A": {"drain": output, "gate": net}}),
                        drop)


def inverter(name="inverter", net="a", output="y", drop=None):
    return column.Stage(name, _side("p", "AA", {"A": 840}, {"A": {"drain": output, "gate": net}}),
                        _side("n", "A", {"A": 840}, {"A": {"drain": output, "gate": net}}),
                        drop)


def _region(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name))).merged()


@pytest.fixture(scope="module")
def pair_of_columns():
    return column.build_row("t", [nand(output="b"), inverter(net="b")], rail="vctrl")


def test_a_column_has_its_well_taps_and_drain_strap():
    row = column.build_row("t", [nand()], rail="vctrl")
    canvas = row.canvas
    total = row.columns[0].width
    taps = _region(canvas, "tap")
    # one tap strip on each rail, the full width of the column
    assert taps.count() == 2
    assert sorted(box.width() for box in (p.bbox() for p in taps.each())) == [total, total]
    well = _region(canvas, "nwell")
    assert well.count() == 1
    # the well holds the pfets and the upper tap with difftap.8 and difftap.10, and keeps
    # difftap.9 from the nfets
    diff = _region(canvas, "diff")
    pfets = diff & well
    nfets = diff - well
    assert pfets.count() == 1 and nfets.count() == 1
    assert (pfets.sized(rule("difftap.8")) - well).is_empty()
    upper = next(p.bbox() for p in taps.each() if p.bbox().bottom > 0)
    assert (db.Region(upper).sized(rule("difftap.10")) - well).is_empty()
    assert well.separation_check(nfets, rule("difftap.9")).count() == 0
    # a met2 strap from the pfets' drains to the nfets'
    strap, = row.drains["y"]
    assert strap.bottom < nfets.bbox().top and strap.top > pfets.bbox().bottom


def test_a_stepped_strip_joins_the_two_pfets_in_one_diffusion():
    row = column.build_row("t", [nand()], rail="vctrl")
    pfets = _region(row.canvas, "diff") & _region(row.canvas, "nwell")
    assert pfets.count() == 1
    polygon = next(pfets.each())
    # an L: the 2.0 um fingers, then the 1.2 um one
    assert polygon.num_points() == 6
    assert polygon.bbox().height() == 2000


def test_abutting_columns_share_their_rails_and_keep_their_rules(pair_of_columns):
    canvas = pair_of_columns.canvas
    assert _region(canvas, "tap").count() == 2
    assert _region(canvas, "nwell").count() == 1
    for name, space in (("diff", "difftap.3"), ("poly", "poly.2"), ("li1", "li.3"),
                        ("met1", "m1.2"), ("met2", "m2.2"), ("nsdm", "nsd.2"),
                        ("psdm", "psd.2")):
        assert _region(canvas, name).space_check(rule(space)).count() == 0, name
    for name, width in (("poly", "poly.1a"), ("li1", "li.1"), ("met1", "m1.1"),
                        ("met2", "m2.1"), ("nsdm", "nsd.1"), ("psdm", "psd.1")):
        assert _region(canvas, name).width_check(rule(width)).count() == 0, name
    assert (_region(canvas, "nsdm") & _region(canvas, "psdm")).is_empty()


def _devices_on_their_nets(row, path):
    """Each finger's gate and diffusion nets in the written layout against the row's list."""
    l2n, _ = extract(path)
    circuit = l2n.netlist().circuit_by_name("t")
    found = sorted((d.net_for_terminal("G").expanded_name(),
                    *sorted(d.net_for_terminal(t).expanded_name() for t in ("S", "D")))
                   for d in circuit.each_device())
    wanted = sorted((d.gate, *sorted((d.drain, d.source)))
                    for d in row.devices for _ in range(d.fingers))
    return found == wanted


def test_abutting_columns_put_every_device_on_its_nets(pair_of_columns, tmp_path):
    path = tmp_path / "t.gds"
    pair_of_columns.canvas.write(path)
    assert _devices_on_their_nets(pair_of_columns, path)


def test_a_dropped_output_reaches_below_the_substrate_rail_on_a_track():
    row = column.build_row("t", [inverter(drop="down")])
    (layer, x, y), = row.pins["y"]
    assert (layer, y) == ("met2", -column.PITCH)
    assert x % column.PITCH == 0
    assert row.drains["y"][0].bottom < y


def test_pins_stand_on_the_track_grid(pair_of_columns):
    for spots in pair_of_columns.pins.values():
        for _, x, y in spots:
            assert x % column.PITCH == 0 and y % column.PITCH == 0


@pytest.mark.parametrize("spans, tracks", [
    # two wires one track apart in x share a track, one nm closer they do not
    ([("a", 0, 1000), ("b", 1400, 2000)], {"a": 1, "b": 1}),
    ([("a", 0, 1000), ("b", 1395, 2000)], {"a": 1, "b": 2}),
    ([("b", 1395, 2000), ("a", 0, 1000)], {"a": 1, "b": 2}),
    ([("a", 0, 3000), ("b", 500, 1000), ("c", 1500, 2000)], {"a": 1, "b": 2, "c": 2}),
    ([("c", 1500, 2000), ("b", 500, 1000), ("a", 0, 3000)], {"a": 1, "b": 2, "c": 2}),
])
def test_tracks_go_to_the_lowest_free_one(spans, tracks):
    assert column._assign_tracks(spans) == tracks


@pytest.mark.parametrize("stages, words", [
    ([column.Stage("s", nand().p, inverter(output="z").n)], "drain onto"),
    ([column.Stage("s", _side("p", "AB'", {"A": 2000, "B": 1200},
                              {"A": {"drain": "y", "gate": "a"}, "B": {"drain": "y", "gate": "b"}}),
                   nand().n)], "one net on each side besides the rail"),
    ([nand(), inverter(net="y", output="z"), column.Stage(
        "x", _side("p", "AB'", {"A": 2000, "B": 1200}, {"A": {"drain": "w", "gate": "z"},
                                                        "B": {"drain": "w", "gate": "vbias"}}),
        _side("n", "A'", {"A": 2400}, {"A": {"drain": "w", "gate": "z"}}))],
     "one net on each side besides the rail"),
    ([column.Stage("s", _side("n", "A'", {"A": 2400}, {"A": {"drain": "y", "gate": "a"}},
                              source="vring"), nand().n)], "cannot stand in the p-row"),
    ([nand(), nand()], "stage names repeat"),
    ([column.Stage("s", nand().p, _side("n", "A'", {"A": 2400},
                                        {"A": {"drain": "y", "gate": "vctrl"}}))],
     "nfet gates on the rail"),
    ([nand(output="vctrl")], "both a rail"),
    ([column.Stage("s", nand().p, _side("n", "A'", {"A": 2400},
                                        {"A": {"drain": "y", "gate": "a"}}, source="gnd"))],
     "substrate rail is gnd"),
    ([column.Stage("s", _side("p", "dAd", {"A": 840}, {"A": {"drain": "y", "gate": "a"}}),
                   inverter().n)], "no dummies"),
    ([column.Stage("s", _side("p", "AA", {"A": 410}, {"A": {"drain": "y", "gate": "a"}}),
                   inverter().n)], "0.42 um minimum"),
    ([], "at least one stage"),
    ([column.Stage("s", nand().p, _side("n", "A'", {"A": 2400},
                                        {"A": {"drain": "Y", "gate": "a"}}))], "'Y' is not a net"),
])
def test_a_row_refuses_what_a_column_cannot_hold(stages, words):
    with pytest.raises(column.ColumnError, match=words):
        column.build_row("t", stages, rail="vctrl")


def test_the_column_cases_build_and_list_their_ports(root, tmp_path):
    targets = build_case(root / "tests/cases/primitives/ring_columns_abut.toml", tmp_path)
    text = targets["spice"].read_text()
    assert ".subckt ring_columns_abut a b y vctrl vring vss" in text
    assert text.count("sky130_fd_pr__pfet_01v8") == 7


@pytest.mark.parametrize("text, words", [
    ('cell = "column"\n', "expected one or more"),
    ('cell = "column"\n[[stage]]\nname = "s"\n', "stage 1: p and n: missing"),
    ('cell = "column"\n[[stage]]\nname = "s"\nspeed = 1\n', "speed: unknown"),
    ('cell = "column"\n[[stage]]\nname = "S"\n', "not a stage name"),
])
def test_a_garbled_column_case_is_refused(tmp_path, text, words):
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=words):
        load_case(path)


def test_a_missing_column_case_is_refused(tmp_path):
    with pytest.raises(CaseError, match="not found"):
        load_case(tmp_path / "absent.toml")


@pytest.mark.parametrize("pattern, widths, step, finger, wanted", [
    # N1 alone: both strips are end strips of 0.285 um by 2.4 um
    ("A'", {"A": 2400}, False, 0, (0.285 * 2.4, 0.285 * 2.4, 2 * (0.285 + 2.4),
                                   2 * (0.285 + 2.4))),
    # an inner finger of four shares both 0.28 um strips with its neighbours
    ("AA", {"A": 840}, False, 1, (0.28 * 0.84 / 2, 0.28 * 0.84 / 2, (0.28 + 0.84),
                                  (0.28 + 0.84))),
    # P2 beside P1: its source is the stepped strip, 0.265 um at 2.0 um then 0.1 um at 1.2 um,
    # shared with P1's second finger
    ("AB'", {"A": 2000, "B": 1200}, True, 2, (0.285 * 1.2, (0.265 * 2.0 + 0.1 * 1.2) / 2,
                                              2 * (0.285 + 1.2), (2 * 0.365 + 2 * 2.0) / 2)),
    # drawn as two islands, P2's source strip is an end strip of its own
    ("AB'", {"A": 2000, "B": 1200}, False, 2, (0.285 * 1.2, 0.285 * 1.2, 2 * (0.285 + 1.2),
                                               2 * (0.285 + 1.2))),
])
def test_junctions_against_the_strip_and_finger_widths(pattern, widths, step, finger, wanted):
    parsed = mos.parse_pattern(pattern, lone_ends=True)
    ad, as_, pd, ps = mos.junctions(parsed, widths, 150, step)[finger]
    assert (ad / 1e6, as_ / 1e6, pd / 1e3, ps / 1e3) == pytest.approx(wanted, abs=1e-9)


def test_junctions_follow_the_drawn_strips():
    parsed = mos.parse_pattern("AB'", lone_ends=True)
    assert mos.STEP_WIDE + mos.STEP_GAP == 365
    shapes = mos.draw_devices(Canvas("t"), 0, parsed, "pfet_01v8", {"A": 2000, "B": 1200}, 150,
                              "top", buses=False, step=True)
    area = sum(island.width() * island.height() for island in shapes.islands)
    found = mos.junctions(parsed, {"A": 2000, "B": 1200}, 150, step=True)
    gate_area = 2 * 150 * 2000 + 150 * 1200
    assert sum(ad + as_ for ad, as_, _, _ in found) == area - gate_area


def test_a_net_that_enters_the_row_cannot_also_be_driven_in_it():
    with pytest.raises(column.ColumnError, match="enters the row and is driven in it"):
        column.build_row("t", [nand()], rail="vctrl", entries={"y": 0})


def test_a_net_that_enters_must_reach_a_gate():
    with pytest.raises(column.ColumnError, match="no gate takes it"):
        column.build_row("t", [nand()], rail="vctrl", entries={"z": 0})


@pytest.fixture(scope="module")
def output_row(tmp_path_factory):
    import importlib

    root = importlib.import_module("conftest").ROOT
    case = load_case(root / "tests/cases/primitives/ring_column_output.toml")
    row = column.build_row("t", case["stages"], case["rail"], case["entries"])
    path = tmp_path_factory.mktemp("output") / "t.gds"
    row.canvas.write(path)
    return row, path


def test_stubs_rail_and_entries_put_every_device_on_its_nets(output_row):
    row, path = output_row
    assert _devices_on_their_nets(row, path)
    # a column without nfets, and a net driven from two columns
    assert row.columns[2].stage.n is None
    assert len(row.drains["lb"]) == 2


def test_stub_rows_keep_their_layers_apart(output_row):
    canvas = output_row[0].canvas
    for name, space in (("diff", "difftap.3"), ("poly", "poly.2"), ("li1", "li.3"),
                        ("met1", "m1.2"), ("met2", "m2.2"), ("nsdm", "nsd.2"),
                        ("psdm", "psd.2")):
        assert _region(canvas, name).space_check(rule(space)).count() == 0, name


def test_an_output_dropped_up_leaves_over_the_well_rail(output_row):
    row, _ = output_row
    (layer, x, y), = row.pins["out"]
    assert (layer, y) == ("met2", row.levels["well"] + column.PITCH)


def test_column_widths_come_from_the_rows_alone(pair_of_columns):
    assert column.widths([nand(output="b"), inverter(net="b")]) == \
        [c.width for c in pair_of_columns.columns]
