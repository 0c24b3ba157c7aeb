"""The ring oscillator's layout: its five stages as columns of one row, the output stage as a
row of columns under it on the same substrate rail, and the header beside them, inside one
substrate ring on vss."""

from dataclasses import dataclass

import klayout.db as db

from rosca import mos
from rosca.cells import column, routed
from rosca.geometry import Canvas, GeometryError, snap_down
from rosca.guard import draw_ring
from rosca.ring import rows
from rosca.router import Grid, Net, Pin, RouteError, Router
from rosca.tech import rule

PITCH = routed.PITCH
LAYERS = routed.LAYERS
# free tracks between the header and the rows; at 0.4 um a track, four keep two n-wells more
# than nwell.2a apart
GAP = 4
# tracks around the blocks for the top-level ports and routes
MARGIN = 1
PORTS = ["vdd", "vddo", "vss", "vctrl", "vfine", "out"]
# Inner nets are labelled in the top cell too: n1 to n5 and vring, which the benches probe or
# initialise, and the output stage's, so that LVS and our own checks name every net.
INNER = ["n1", "n2", "n3", "n4", "n5", "vring", "da", "lb", "o1"]
# The stages stand in the order 1, 5, 2, 4, 3, so that no ring wire spans more than two
# columns, and n5 and n4, the pair's inputs, leave the columns either side of the middle one.
COLUMNS = [1, 5, 2, 4, 3]
# The pair's two columns stand under the middle stage column.
UNDER = 2
HEADER_SIDES = {"left": ["vdd", "vfine"], "right": ["vring"]}


class LayoutError(ValueError):
    pass


def stage_nets(stage):
    """The generic nets of a stage's rows mapped to those of stage `stage`."""
    before = 5 if stage == 1 else stage - 1
    if stage == 5:
        return {"n5": "n5", "n4": "n4"}
    return {"n1": f"n{stage}", "n5": f"n{before}"}


def _side(name, sizes, rename=None):
    row = rows.describe(name, sizes)
    rename = rename or {}
    nets = {letter: {terminal: rename.get(net, net) for terminal, net in pins.items()}
            for letter, pins in row["nets"].items()}
    return column.Side(row["device"], row["length"], row["rows"][0], row["widths"], nets,
                       row["source"])


def stages(sizes):
    """The five stages in their column order. The stages that drive the pair drop their
    output below the row."""
    placed = []
    for stage in COLUMNS:
        rename = stage_nets(stage)
        p, n = ("inverter_p", "inverter_n") if stage == 5 else ("nand_p", "nand_n")
        placed.append(column.Stage(f"stage{stage}", _side(p, sizes, rename),
                                   _side(n, sizes, rename),
                                   drop="down" if stage in (4, 5) else None))
    return placed


def output_stages(sizes):
    """The output stage's columns; the last drops out over its well rail, which lies under
    the cell once the row is turned over."""
    placed = []
    for index, (name, p, n) in enumerate(rows.OUTPUT):
        placed.append(column.Stage(name, _side(p, sizes), _side(n, sizes) if n else None,
                                   drop="up" if index == len(rows.OUTPUT) - 1 else None))
    return placed


def draw_header(sizes):
    """The header in its guard ring, without labels."""
    row = rows.describe("header", sizes)
    try:
        array = routed.build_routed("ring5_header", row["device"], row["width"],
                                    row["length"], row["rows"], row["nets"], HEADER_SIDES,
                                    row["source"], row["widths"], bulk=row["source"],
                                    labels=False)
    except (mos.PatternError, mos.SizeError, routed.NetError, RouteError,
            GeometryError) as error:
        raise LayoutError(f"row header: {error}") from None
    return array, row["device"]


@dataclass
class Placed:
    name: str
    array: object
    device: str
    offset: tuple

    def box(self):
        return self.array.canvas.bbox().moved(*self.offset)


@dataclass
class Ring:
    canvas: Canvas
    row: object
    output: object
    origin: int
    placed: list
    ring: object
    routes: list
    grid: Grid


def _on_grid(array, want_x, want_y):
    """The offset nearest below (want_x, want_y) that puts the block's port pads on the
    track grid."""
    _, pad = next(iter(array.pads.values()))
    centre = pad.center()
    dx = want_x - ((want_x + centre.x) % PITCH)
    dy = want_y - ((want_y + centre.y) % PITCH)
    return dx, dy


def output_origin(row, sizes):
    """x of the output row, on the track grid, that puts the pair's two columns under the
    middle stage column."""
    widths = column.widths(output_stages(sizes))
    middle = row.columns[UNDER]
    centre = middle.left + middle.width // 2
    return snap_down((centre - (widths[0] + widths[1]) // 2) // PITCH * PITCH)


def check_wells(wells):
    """Wells of different cells must keep nwell.2a apart."""
    for index, (name, box) in enumerate(wells):
        for other, neighbour in wells[index + 1:]:
            apart = max(neighbour.left - box.right, box.left - neighbour.right,
                        neighbour.bottom - box.top, box.bottom - neighbour.top)
            if apart < rule("nwell.2a"):
                raise LayoutError(f"the wells of {name} and {other} lie {apart / 1000:g} um "
                                  "apart, under nwell.2a")


def _insert(canvas, source, trans):
    cell = canvas.layout.create_cell(source.cell.name)
    cell.copy_tree(source.cell)
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))


def build(sizes, name="ring5"):
    """The ring's top cell from sizes given as (device, width, length, fingers) by name, with
    its nets routed and its ports and probed nets labelled."""
    try:
        row = column.build_row("ring5_stages", stages(sizes), rail="vctrl", labels=False,
                               ground_tap=False)
        origin = output_origin(row, sizes)
        # n5 and n4 come down from the stage row's drops on met2
        entries = {net: row.pins[net][0][1] - origin for net in ("n5", "n4")}
        output = column.build_row("ring5_output", output_stages(sizes), rail="vring",
                                  entries=entries, labels=False, ground_tap=False)
    except (column.ColumnError, mos.PatternError, mos.SizeError, GeometryError) as error:
        raise LayoutError(f"rows: {error}") from None
    header, device = draw_header(sizes)
    box = header.canvas.bbox()
    # The header stands left of the output row and under the stage row, beside the keeper's
    # end of the vring rail.
    well_left = output.well.left + origin
    placed = [Placed("header", header, device,
                     _on_grid(header, well_left - GAP * PITCH - box.right,
                              -GAP * PITCH - box.top))]

    wells = [("the stage row", row.well),
             ("the output row", output.well.transformed(db.Trans(db.Trans.M0, origin, 0))),
             ("the header", placed[0].box())]
    check_wells(wells)

    canvas = Canvas(name)
    _insert(canvas, row.canvas, db.Trans(0, 0))
    # The output row is turned over, so that its nfets face the stage row's across the
    # substrate rail that both share.
    flip = db.Trans(db.Trans.M0, origin, 0)
    _insert(canvas, output.canvas, flip)
    # one substrate rail under both rows, its implant up to each row's nfets
    left, right = min(0, origin), max(row.width, origin + output.width)
    implant = rule("psd.5a")
    reach = row.levels["n_bottom"] - implant
    column.draw_tap(canvas, db.Box(left, -column.TAP_HALF, right, column.TAP_HALF), "psdm",
                    (left - implant, -reach, right + implant, reach))
    pins = {}
    for block, trans in ((row, db.Trans(0, 0)), (output, flip)):
        for net, spots in block.pins.items():
            # the substrate rail is one, with its pin in the stage row
            if block is output and net == "vss":
                continue
            for layer, x, y in spots:
                point = trans * db.Point(x, y)
                pins.setdefault(net, []).append(Pin(layer, point.x, point.y))
    # n4 and n5 reach the pair inside the rows, so the router leaves them alone.
    for net in ("n4", "n5"):
        pins.pop(net)
    item = placed[0]
    _insert(canvas, item.array.canvas, db.Trans(*item.offset))
    dx, dy = item.offset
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
        raise LayoutError(f"ports {', '.join(missing)} reach no block")

    # routing, the longest nets first
    order = sorted(pins, key=lambda net: (-len(pins[net]), net))
    router = Router(grid)
    nets = [Net(net, pins[net]) for net in order]
    router.block_cell(canvas.cell, canvas.layer, nets)
    # A block's rail port is one shape with its guard ring, which would let the rail's wires
    # run alongside the ring closer than m1.2, so the ring's met1 keeps every net away.
    spacing = rule("m1.2")
    for item in placed:
        for segment in item.array.ring.segments:
            router.reserve("met1", segment.moved(*item.offset).enlarged(spacing, spacing))
    # Routes keep off the rows, so that no supply or control wire crosses a ring node. The
    # rows' pins stand left of them.
    for box in (db.Box(row.well.left, -column.TAP_HALF, row.well.right, row.well.top),
                db.Box(origin + output.well.left, flip * db.Point(0, output.well.top).y,
                       origin + output.well.right, column.TAP_HALF)):
        for layer in LAYERS:
            router.reserve(layer, box)
    try:
        routes = router.route(nets)
    except RouteError as error:
        raise LayoutError(f"top level: {error}") from None
    router.draw(canvas, routes)

    # The substrate ring on vss is the cell's edge.
    inner = canvas.bbox().enlarged(mos.CLEARANCE, mos.CLEARANCE)
    ring = draw_ring(canvas, inner, "nfet_01v8", "vss", label=False)

    # labels: the ports on their pads, vss where its strap meets the outer ring, the stage
    # nodes on their channel wires, vring on its rail, and the output stage's nets on a pad
    # of their route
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
        if net in row.wires:
            canvas.label("met1", net, row.wires[net])
        elif net == "vring":
            level = row.levels["well"]
            canvas.label("met1", net, db.Box(0, level - column.TAP_HALF, row.width,
                                             level + column.TAP_HALF))
        else:
            canvas.label("met1", net, output.wires[net].transformed(flip))
    return Ring(canvas, row, output, origin, placed, ring, routes, grid)
