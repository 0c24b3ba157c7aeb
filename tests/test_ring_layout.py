import re

import klayout.db as db
import pytest
from test_connectivity import extract

from rosca.ring import layout, sizing
from rosca.ring.netlist import ring5

INSTANCE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) W=(\S+) L=(\S+)")
SIZES = sizing.as_tuples(sizing.read())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    ring = layout.build(SIZES)
    path = tmp_path_factory.mktemp("ring5") / "ring5.gds"
    ring.canvas.write(path)
    l2n, layers = extract(path)
    # the rows are subcells, and the nets are compared in the top cell
    l2n.netlist().flatten()
    return ring, l2n, layers, path


def test_every_transistor_sits_on_the_nets_of_the_schematic(drawn):
    _, l2n, _, _ = drawn
    circuit = l2n.netlist().circuit_by_name("ring5")
    found = sorted(
        (item.net_for_terminal("G").expanded_name(),
         *sorted(item.net_for_terminal(name).expanded_name() for name in ("S", "D")))
        for item in circuit.each_device())
    wanted = []
    for line in ring5().splitlines():
        match = INSTANCE.match(line)
        if match:
            drain, gate, source = match.group(1), match.group(2), match.group(3)
            wanted.append((gate, *sorted((drain, source))))
    assert found == sorted(wanted)
    names = {net.expanded_name() for net in circuit.each_net()}
    assert set(layout.PORTS + layout.INNER) <= names


def test_each_well_sits_on_its_own_supply(drawn):
    ring, l2n, layers, _ = drawn
    flip = db.Trans(db.Trans.M0, ring.origin, 0)
    header = next(item for item in ring.placed if item.name == "header")
    wells = [("vring", ring.row.well.center()),
             ("vddo", ring.output.well.transformed(flip).center()),
             ("vdd", header.array.ring.outer.moved(*header.offset).center())]
    for rail, centre in wells:
        net = l2n.probe_net(layers["nwell"], centre)
        assert net is not None and net.expanded_name() == rail, rail


def test_the_stages_stand_in_the_folded_order_with_the_pair_under_the_middle(drawn):
    ring, _, _, _ = drawn
    assert [c.stage.name for c in ring.row.columns] == [f"stage{s}" for s in (1, 5, 2, 4, 3)]
    middle = ring.row.columns[2]
    first, second = ring.output.columns[:2]
    assert [first.stage.name, second.stage.name] == ["pair_in", "pair_out"]
    pair = ring.origin + first.left + (first.width + second.width) // 2
    assert abs(pair - (middle.left + middle.width // 2)) <= layout.PITCH


def test_no_ring_wire_spans_more_than_two_columns(drawn):
    ring, _, _, _ = drawn
    widest = max(c.width for c in ring.row.columns)
    for net in ("n1", "n2", "n3", "n4", "n5"):
        assert ring.row.wires[net].width() <= 2 * widest + 2 * layout.PITCH, net


def test_wells_of_two_supplies_keep_apart(drawn):
    ring, _, _, _ = drawn
    header = next(item for item in ring.placed if item.name == "header")
    wells = [ring.row.well, ring.output.well.transformed(db.Trans(db.Trans.M0, ring.origin, 0)),
             header.box()]
    for index, box in enumerate(wells):
        for neighbour in wells[index + 1:]:
            gap = max(neighbour.left - box.right, box.left - neighbour.right,
                      neighbour.bottom - box.top, box.bottom - neighbour.top)
            assert gap >= 1270


def test_the_area_is_the_outer_ring(drawn):
    ring, _, _, _ = drawn
    # the implant of the substrate ring reaches past its tap by psd.5a
    extent = ring.canvas.bbox()
    assert extent == ring.ring.outer.enlarged(125, 125)
    assert extent.width() * extent.height() / 1e6 < 1600


@pytest.mark.parametrize("gap, refused", [(2, True), (4, False)])
def test_wells_closer_than_nwell_2a_are_refused(monkeypatch, gap, refused):
    # two free tracks leave 0.8 um between the header and the stage row, four leave at
    # least 1.6 um less what the grid takes back, which stays above nwell.2a
    monkeypatch.setattr(layout, "GAP", gap)
    if refused:
        with pytest.raises(layout.LayoutError, match="under nwell.2a"):
            layout.build(SIZES)
    else:
        layout.build(SIZES)


@pytest.mark.parametrize("left, right", [((0, 1000), (2265, 3000)), ((2265, 3000), (0, 1000))])
def test_the_well_check_just_past_its_limit_in_either_order(left, right):
    boxes = [("a", db.Box(left[0], 0, left[1], 1000)), ("b", db.Box(right[0], 0, right[1], 1000))]
    with pytest.raises(layout.LayoutError, match="a and b lie 1.265 um apart"):
        layout.check_wells(boxes)
    # five nanometres further apart is legal
    shift = 5 if right[0] > left[0] else -5
    layout.check_wells([boxes[0], ("b", boxes[1][1].moved(shift, 0))])


def _bands(block, flip):
    """The y span of each rail of a row in the cell, with room for a pad either side."""
    levels = block.levels
    well = next(device.bulk for device in block.devices if device.bulk != "vss")
    spans = {"vss": levels["ground"], well: levels["well"]}
    spans.update({net: levels["rail"] for net in block.rails})
    bands = {}
    for net, y in spans.items():
        ends = sorted([(flip * db.Point(0, y - 200)).y, (flip * db.Point(0, y + 200)).y])
        bands[net] = tuple(ends)
    return bands


def test_no_route_crosses_a_row(drawn):
    ring, _, _, _ = drawn
    # A pin's pad may reach over a well's edge, and a route may run along a rail of its own
    # net, but nothing else enters a row.
    flip = db.Trans(db.Trans.M0, ring.origin, 0)
    rows = [(ring.row.well, _bands(ring.row, db.Trans(0, 0))),
            (ring.output.well.transformed(flip), _bands(ring.output, flip))]
    for route in ring.routes:
        for a, b in route.segments:
            box = ring.grid.segment_box(a, b)
            for row, bands in rows:
                if not box.overlaps(row.enlarged(-layout.PITCH, -layout.PITCH)):
                    continue
                low, high = bands.get(route.net, (0, 0))
                assert low <= box.bottom and box.top <= high, route.net


@pytest.fixture(scope="module")
def node_wiring(drawn):
    from rosca.ring import wiring

    _, _, _, path = drawn
    return wiring.design_wiring(wiring.net_wiring(path, wiring.RING_NODES))


def test_the_stage_nodes_differ_by_their_drops_and_spans(node_wiring):
    # n4 and n5 also reach the pair, and n3 and n5 span one column where the others span two,
    # so n4 carries the most and n3 the least
    assert max(node_wiring, key=node_wiring.get) == "n4"
    assert min(node_wiring, key=node_wiring.get) == "n3"


@pytest.mark.xfail(strict=True, reason="listed miss: the design's goal of 2 fF a stage node "
                   "within 1 fF of each other is not met; the small extraction gives 3.9 fF "
                   "to 7.2 fF, and Magic 3.8 fF to 6.9 fF")
def test_the_stage_nodes_meet_the_wiring_goal(node_wiring):
    from rosca.ring import wiring

    assert max(node_wiring.values()) <= 2e-15
    assert wiring.spread(node_wiring) <= 1e-15


def test_nothing_under_the_layout_imports_sizing(root):
    import subprocess
    import sys

    code = ("import sys, rosca.ring.layout, rosca.ring.rows, rosca.cells.column; "
            "print('rosca.ring.sizing' in sys.modules)")
    result = subprocess.run([sys.executable, "-c", code], cwd=root, capture_output=True,
                            text=True, check=True)
    assert result.stdout.strip() == "False"
