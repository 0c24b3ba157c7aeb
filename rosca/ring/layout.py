"""The ring oscillator's layout: its transistor rows, each in its own guard ring, placed in
columns and wired by the grid router inside one substrate ring on vss."""

from dataclasses import dataclass

import klayout.db as db

from rosca import mos
from rosca.cells import routed
from rosca.geometry import Canvas, GeometryError, snap_down
from rosca.guard import draw_ring
from rosca.ring import rows, sizing
from rosca.router import Grid, Net, Pin, RouteError, Router
from rosca.tech import DEVICES, rule

PITCH = routed.PITCH
LAYERS = routed.LAYERS
# free tracks between neighbouring rows; at 0.4 um a track, four keep two n-wells more than
# nwell.2a apart
GAP = 4
# tracks around the rows for the top-level ports and routes
MARGIN = 3
PORTS = ["vdd", "vddo", "vss", "vctrl", "vfine", "out"]
# Inner nets are labelled in the top cell too: n1 to n5 and vring, which the benches probe or
# initialise, and the output stage's, so that LVS and our own checks name every net.
INNER = ["n1", "n2", "n3", "n4", "n5", "vring", "da", "lb", "o1"]
# The stages stand in the order 1, 5, 2, 4, 3, so that no ring wire spans more than two
# columns. The output stage sits under the middle column, between n5's and n4's drivers.
COLUMNS = [1, 5, 2, 4, 3]


class LayoutError(ValueError):
    pass


@dataclass
class Block:
    name: str
    row: str
    nets: dict
    column: float
    tier: int


def stage_nets(stage):
    """The generic nets of a stage's rows mapped to those of stage `stage`."""
    before = 5 if stage == 1 else stage - 1
    if stage == 5:
        return {"n5": "n5", "n4": "n4"}
    return {"n1": f"n{stage}", "n5": f"n{before}"}


def blocks():
    """Every row of the ring: the stages in their columns, pfet rows in tier 0 over nfet rows
    in tier 1, and the header and the output stage's pfets in tier 2 over its nfets in tier 3,
    with the pair under the middle column."""
    placed = []
    for column, stage in enumerate(COLUMNS):
        nets = stage_nets(stage)
        pfet, nfet = ("inverter_p", "inverter_n") if stage == 5 else ("nand_p", "nand_n")
        placed.append(Block(f"stage{stage}_p", pfet, nets, column, 0))
        placed.append(Block(f"stage{stage}_n", nfet, nets, column, 1))
    placed += [Block("header", "header", {}, 0, 2), Block("keeper", "keeper", {}, 1, 2),
               Block("mirror", "mirror", {}, 2, 2), Block("chain1_p", "chain1_p", {}, 3, 2),
               Block("chain2_p", "chain2_p", {}, 4, 2), Block("pair", "pair", {}, 2, 3),
               Block("chain1_n", "chain1_n", {}, 3, 3), Block("chain2_n", "chain2_n", {}, 4, 3)]
    return placed


def draw_block(block, sizes):
    """One row in its guard ring, without labels, with its signal ports on the side that
    faces the neighbouring tier and its rail on the right."""
    row = rows.describe(block.row, sizes)
    rename = block.nets
    nets = {letter: {terminal: rename.get(net, net) for terminal, net in pins.items()}
            for letter, pins in row["nets"].items()}
    source = row["source"]
    signals = list(dict.fromkeys(net for pins in nets.values() for net in
                                 (pins["gate"], pins["drain"])))
    side = "bottom" if block.tier % 2 == 0 else "top"
    ports = {side: signals, "right": [source]}
    try:
        array = routed.build_routed(f"ring5_{block.name}", row["device"], row["width"],
                                    row["length"], row["rows"], nets, ports, source,
                                    row["widths"], bulk=source, labels=False)
    except (mos.PatternError, mos.SizeError, routed.NetError, RouteError,
            GeometryError) as error:
        raise LayoutError(f"row {block.row} ({block.name}): {error}") from None
    return array, row["device"]


@dataclass
class Ring:
    canvas: Canvas
    placed: list
    ring: object
    routes: list
    grid: Grid


@dataclass
class Placed:
    block: Block
    array: object
    device: str
    offset: tuple


def _lattice(array):
    """The block's pin lattice, from any of its port pads' centres."""
    _, pad = next(iter(array.pads.values()))
    centre = pad.center()
    return centre.x % PITCH, centre.y % PITCH


def place(drawn):
    """Offsets that put every block's port pads on one track grid, with GAP free tracks
    between the blocks of a tier and between the tiers."""
    tiers = sorted({block.tier for block, _, _ in drawn})
    columns = sorted({block.column for block, _, _ in drawn})
    boxes = {block.name: array.canvas.bbox() for block, array, _ in drawn}
    gap = GAP * PITCH

    # widest block of each column, tallest of each tier
    width = {column: max(boxes[b.name].width() for b, _, _ in drawn if b.column == column)
             for column in columns}
    height = {tier: max(boxes[b.name].height() for b, _, _ in drawn if b.tier == tier)
              for tier in tiers}
    left, x = {}, 0
    for column in columns:
        left[column] = x
        x += width[column] + gap
    top, y = {}, 0
    for tier in tiers:
        top[tier] = y
        y -= height[tier] + gap

    placed = []
    for block, array, device in drawn:
        box = boxes[block.name]
        # centred in its column, hung from the top of its tier, then moved onto the grid
        want_x = left[block.column] + (width[block.column] - box.width()) // 2 - box.left
        want_y = top[block.tier] - box.top
        lattice_x, lattice_y = _lattice(array)
        dx = want_x - ((want_x + lattice_x) % PITCH)
        dy = want_y - ((want_y + lattice_y) % PITCH)
        placed.append(Placed(block, array, device, (dx, dy)))

    # Moving a row onto the grid can take up to a track off a gap, so the wells are checked.
    wells = [(item.block.name, boxes[item.block.name].moved(*item.offset)) for item in placed
             if DEVICES[item.device]["well"]]
    for index, (name, box) in enumerate(wells):
        for other, neighbour in wells[index + 1:]:
            apart = max(neighbour.left - box.right, box.left - neighbour.right,
                        neighbour.bottom - box.top, box.bottom - neighbour.top)
            if apart < rule("nwell.2a"):
                raise LayoutError(f"the wells of rows {name} and {other} lie {apart / 1000:g} um "
                                  f"apart, under nwell.2a")
    return placed


def build(sizes=None, name="ring5"):
    """The ring's top cell, with its nets routed and its ports and probed nets labelled."""
    sizes = sizes or sizing.as_tuples(sizing.read())
    drawn = [(block, *draw_block(block, sizes)) for block in blocks()]
    placed = place(drawn)

    canvas = Canvas(name)
    pins = {}
    for item in placed:
        cell = canvas.layout.create_cell(item.array.canvas.cell.name)
        cell.copy_tree(item.array.canvas.cell)
        dx, dy = item.offset
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        for net, (layer, pad) in item.array.pads.items():
            centre = pad.center()
            pins.setdefault(net, []).append(Pin(layer, centre.x + dx, centre.y + dy))

    # tracks over the blocks and a margin for the ports
    extent = canvas.bbox()
    margin = MARGIN * PITCH
    xs = list(range(snap_down(extent.left - margin) // PITCH * PITCH, extent.right + margin,
                    PITCH))
    ys = list(range(snap_down(extent.bottom - margin) // PITCH * PITCH, extent.top + margin,
                    PITCH))
    grid = Grid(xs, ys, LAYERS)
    sides = {"left": ["vss", "vdd", "vfine", "vctrl"], "right": ["vddo", "out"]}
    port_pins = routed.place_ports(sides, xs, ys, "met1", "met2")
    for net, pin in port_pins.items():
        pins.setdefault(net, []).append(pin)
    missing = [net for net in PORTS if len(pins.get(net, [])) < 2]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} reach no row")

    # routing, the longest nets first
    order = sorted(pins, key=lambda net: (-len(pins[net]), net))
    router = Router(grid)
    nets = [Net(net, pins[net]) for net in order]
    router.block_cell(canvas.cell, canvas.layer, nets)
    # A row's rail port is one shape with its guard ring, which would let the rail's wires
    # run alongside the ring closer than m1.2, so the ring's met1 keeps every net away.
    spacing = rule("m1.2")
    for item in placed:
        for segment in item.array.ring.segments:
            router.reserve("met1", segment.moved(*item.offset).enlarged(spacing, spacing))
    routes = router.route(nets)
    router.draw(canvas, routes)

    # The substrate ring on vss is the cell's edge. Every row keeps its own ring, which is
    # what holds it inside the latch-up distance.
    inner = canvas.bbox().enlarged(mos.CLEARANCE, mos.CLEARANCE)
    ring = draw_ring(canvas, inner, "nfet_01v8", "vss", label=False)

    # labels: the ports on their pads, vss where its strap meets the outer ring, and the
    # probed nets on a pad of their route
    pads = {}
    for route in routes:
        pads.update(route.pads)
    for net, pin in port_pins.items():
        pad = pads[grid.node(net, pin)]
        if net == "vss":
            strap = canvas.rect("met1", ring.outer.left, pad.bottom, pad.left, pad.top)
            canvas.label("met1", net, strap)
        else:
            canvas.label(pin.layer, net, pad)
    for net in INNER:
        pin = pins[net][0]
        canvas.label(pin.layer, net, pads[grid.node(net, pin)])
    return Ring(canvas, placed, ring, routes, grid)

