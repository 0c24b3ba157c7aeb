import re

import pytest
from test_connectivity import extract

from rosca.ring import layout, rows
from rosca.ring.netlist import ring5

INSTANCE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) W=(\S+) L=(\S+)$")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    ring = layout.build()
    path = tmp_path_factory.mktemp("ring5") / "ring5.gds"
    ring.canvas.write(path)
    l2n, layers = extract(path)
    # the rows are subcells, and the nets are compared in the top cell
    l2n.netlist().flatten()
    return ring, l2n, layers


def test_every_transistor_sits_on_the_nets_of_the_schematic(drawn):
    _, l2n, _ = drawn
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


@pytest.mark.parametrize("rail, rows_on_it", [
    ("vdd", ["header"]),
    ("vring", ["nand_p", "inverter_p"]),
    ("vddo", ["mirror", "keeper", "chain1_p", "chain2_p"]),
])
def test_each_well_sits_on_its_own_supply(drawn, rail, rows_on_it):
    ring, l2n, layers = drawn
    pfets = [item for item in ring.placed if item.device.startswith("pfet")]
    on_rail = [item for item in pfets if item.block.row in rows_on_it]
    assert on_rail
    for item in on_rail:
        assert rows.ROWS[item.block.row][1] == rail
        centre = item.array.ring.outer.moved(*item.offset).center()
        net = l2n.probe_net(layers["nwell"], centre)
        assert net is not None and net.expanded_name() == rail, item.block.name


def test_wells_of_two_supplies_keep_apart(drawn):
    ring, _, _ = drawn
    wells = {}
    for item in ring.placed:
        if item.device.startswith("pfet"):
            box = item.array.canvas.bbox().moved(*item.offset)
            wells.setdefault(rows.ROWS[item.block.row][1], []).append(box)
    for rail, boxes in wells.items():
        for other, others in wells.items():
            if other <= rail:
                continue
            for box in boxes:
                for neighbour in others:
                    gap = max(neighbour.left - box.right, box.left - neighbour.right,
                              neighbour.bottom - box.top, box.bottom - neighbour.top)
                    assert gap >= 1270, (rail, other)


def test_the_area_is_the_outer_ring(drawn):
    ring, _, _ = drawn
    # the implant of the substrate ring reaches past its tap by psd.5a
    extent = ring.canvas.bbox()
    assert extent == ring.ring.outer.enlarged(125, 125)
    area = extent.width() * extent.height() / 1e6
    assert area < 1600


def test_the_area_against_a_sum_of_rows_gaps_and_rings(drawn):
    """The cell's width and height from the rows' own extents, the gaps between them, the
    routing margin, the clearance to the outer ring, the ring's tap and its implant. Each row
    moves by less than a track to land its pins on the grid, and the margin is rounded to a
    track, so the sum holds to two tracks each way."""
    ring, _, _ = drawn
    pitch, gap = layout.PITCH, layout.GAP * layout.PITCH
    boxes = [(item.block, item.array.canvas.bbox()) for item in ring.placed]
    columns = sorted({block.column for block, _ in boxes})
    tiers = sorted({block.tier for block, _ in boxes})
    width = sum(max(box.width() for block, box in boxes if block.column == column)
                for column in columns) + gap * (len(columns) - 1)
    height = sum(max(box.height() for block, box in boxes if block.tier == tier)
                 for tier in tiers) + gap * (len(tiers) - 1)
    # Left and right: the margin tracks and the pad on the outermost one, where the ports
    # stand. Top: none, since no port stands there. Bottom: the margin down to the second
    # track, where the lowest port stands. Then the clearance, the tap and its implant.
    ring_border = 400 + 290 + 125
    side = layout.MARGIN * pitch + 160 + ring_border
    bottom = (layout.MARGIN - 1) * pitch + 130 + ring_border
    width, height = width + 2 * side, height + bottom + ring_border
    extent = ring.canvas.bbox()
    assert abs(extent.width() - width) <= 2 * pitch
    assert abs(extent.height() - height) <= 2 * pitch
    area = extent.width() * extent.height() / 1e6
    assert area == pytest.approx(width * height / 1e6, rel=0.08)


@pytest.mark.parametrize("gap, refused", [(2, True), (4, False)])
def test_wells_closer_than_nwell_2a_are_refused(monkeypatch, gap, refused):
    # two free tracks leave 0.8 um between rows, four leave at least 1.2 um plus what the
    # grid gives back, which the present sizes keep above nwell.2a
    monkeypatch.setattr(layout, "GAP", gap)
    if refused:
        with pytest.raises(layout.LayoutError, match="under nwell.2a"):
            layout.build()
    else:
        layout.build()
