"""Columns of pfets over nfets, side by side on one well rail and one substrate rail."""

from dataclasses import dataclass, field

import klayout.db as db

from rosca import mos
from rosca.cells.routed import NET_NAME, PITCH
from rosca.geometry import Canvas, snap_down
from rosca.guard import LICON_INSET, MCON_INSET, TAP_WIDTH
from rosca.tech import DEVICES, rule

# Columns are a whole number of router tracks wide, so that every pin of a row lands on the
# track grid of the cell that holds it.
COLUMN_GAP = rule("difftap.3")
TAP_HALF = TAP_WIDTH // 2
# met1 wires and straps are as tall as a via1 pad across, and run past their last via or mcon
# by the via's half and via.5a
WIRE_HALF = (rule("via.1a") + 2 * rule("via.4a")) // 2
WIRE_END = rule("via.1a") // 2 + rule("via.5a")
VIA_HALF = rule("via.1a") // 2
MCON_HALF = rule("ct.1") // 2
LI_HALF = rule("li.1") // 2
STRAP_HALF = (rule("via.1a") + 2 * rule("m2.4")) // 2
STRAP_END = VIA_HALF + rule("m2.5")
BAR_CENTRE = mos.BAR_HEIGHT // 2
DROPS = (None, "down", "up")


class ColumnError(ValueError):
    pass


@dataclass
class Side:
    """One row of a column: devices by letter with their drain and gate nets."""
    device: str
    length: int
    pattern: str
    widths: dict
    nets: dict
    source: str


@dataclass
class Stage:
    """A column: its pfets over its nfets, either of which may be left out. Every device
    drains onto the column's one output. `drop` takes the output below the substrate rail
    ("down") or over the well rail ("up") to a pin."""
    name: str
    p: Side = None
    n: Side = None
    drop: str = None

    def sides(self):
        return [(kind, side) for kind, side in (("p", self.p), ("n", self.n)) if side]

    def output(self):
        drains = {pins["drain"] for _, side in self.sides() for pins in side.nets.values()}
        if len(drains) != 1:
            raise ColumnError(f"stage {self.name}: its devices drain onto {sorted(drains)}, "
                              "and a column has one output")
        output, = drains
        return output

    def gates(self, kind):
        side = getattr(self, kind)
        return {pins["gate"] for pins in side.nets.values()} if side else set()


@dataclass
class Column:
    stage: Stage
    left: int
    width: int
    output: str = ""
    # gate nets and their landing: a strap from the pfets' bar to the nfets', or a stub from
    # one bar into the channel
    landings: dict = field(default_factory=dict)
    x_drain: int = 0
    rows: dict = field(default_factory=dict)


@dataclass
class Row:
    canvas: Canvas
    columns: list
    devices: list
    ports: list
    pins: dict
    wires: dict
    drains: dict
    rails: dict
    tracks: dict
    levels: dict
    well: db.Box = None
    routes: list = field(default_factory=list)

    @property
    def width(self):
        return self.columns[-1].left + self.columns[-1].width


def _side_device(side, kind):
    if side.device not in DEVICES:
        raise ColumnError(f"unknown device {side.device!r}")
    if DEVICES[side.device]["well"] != ("nwell" if kind == "p" else None):
        raise ColumnError(f"{side.device} cannot stand in the {kind}-row of a column")
    for letter, width in side.widths.items():
        try:
            mos.check_size(side.device, width, side.length)
        except mos.SizeError as error:
            raise ColumnError(f"device {letter}: {error}") from None


def _draw_side(side):
    """The row drawn at the origin in a scratch cell, and its shapes."""
    pattern = mos.parse_pattern(side.pattern, lone_ends=True)
    if pattern.left or pattern.right:
        raise ColumnError(f"pattern {side.pattern!r}: a column's rows carry no dummies")
    letters = pattern.letters
    if sorted(side.nets) != letters or sorted(side.widths) != letters:
        raise ColumnError(f"pattern {side.pattern!r} names devices {letters}, and the nets "
                          f"and widths name {sorted(side.nets)} and {sorted(side.widths)}")
    scratch = Canvas("scratch")
    shapes = mos.draw_devices(scratch, 0, pattern, side.device, side.widths, side.length, "top",
                              buses=False, step=True)
    return scratch, shapes


def _width(placed):
    """A column's width: its longer row and the gap to its neighbour, in whole tracks."""
    length = max(shapes.islands[-1].right for _, shapes in placed.values())
    return -(-(length + COLUMN_GAP) // PITCH) * PITCH


def widths(stages):
    """The width of each stage's column, from its rows alone."""
    return [_width({kind: _draw_side(side) for kind, side in stage.sides()})
            for stage in stages]


def _paste(canvas, scratch, trans):
    for name, index in scratch._layers.items():
        target = canvas.cell.shapes(canvas.layer(name))
        for shape in scratch.cell.shapes(index).each():
            target.insert(shape.box.transformed(trans))


def _transform_shapes(shapes, trans):
    """Strip columns, bars and islands of a drawn row, moved into the row's frame."""
    columns = []
    for column in shapes.columns:
        box = db.Box(column.x, column.bottom, column.x + rule("licon.1"), column.top)
        columns.append((box.transformed(trans), column.role))
    bars = [(run.letter, run.bar.transformed(trans)) for run in shapes.runs]
    islands = [island.transformed(trans) for island in shapes.islands]
    return {"columns": columns, "bars": bars, "islands": islands}


def _bars(column, kind, net):
    side = getattr(column.stage, kind)
    return [bar for letter, bar in column.rows[kind]["bars"] if side.nets[letter]["gate"] == net]


def draw_tap(canvas, box, implant, coords):
    canvas.rect("tap", box.left, box.bottom, box.right, box.top)
    canvas.rect("li1", box.left, box.bottom, box.right, box.top)
    canvas.rect("met1", box.left, box.bottom, box.right, box.top)
    canvas.cuts("licon", box, rule("licon.1"), rule("licon.2"), rule("licon.7"), LICON_INSET)
    canvas.cuts("mcon", box, rule("ct.1"), rule("ct.2"), rule("m1.5"), MCON_INSET)
    canvas.rect(implant, *coords)


def _assign_tracks(spans):
    """Track numbers from 1 for (net, left, right) spans, the lowest free track first, with
    a track's width between two wires on one track."""
    ends, tracks = {}, {}
    for net, left, right in sorted(spans, key=lambda span: (span[1], span[0])):
        track = 1
        while track in ends and ends[track] + PITCH > left:
            track += 1
        ends[track] = right
        tracks[net] = track
    return tracks


def _check_stages(stages):
    if not stages:
        raise ColumnError("a row needs at least one stage")
    names = [stage.name for stage in stages]
    if len(set(names)) != len(names):
        raise ColumnError(f"stage names repeat in {names}")
    for stage in stages:
        if not stage.sides():
            raise ColumnError(f"stage {stage.name}: a column needs pfets, nfets or both")
        if stage.drop not in DROPS:
            raise ColumnError(f"stage {stage.name}: drop {stage.drop!r} is not down or up")
        for kind, side in stage.sides():
            _side_device(side, kind)
            names = [side.source] + [net for pins in side.nets.values() for net in pins.values()]
            for name in names:
                if not isinstance(name, str) or not NET_NAME.fullmatch(name):
                    raise ColumnError(f"stage {stage.name}: {name!r} is not a net name")
    wells = {stage.p.source for stage in stages if stage.p}
    grounds = {stage.n.source for stage in stages if stage.n}
    if len(wells) > 1 or len(grounds) > 1:
        raise ColumnError(f"the stages' sources are {sorted(wells)} and {sorted(grounds)}, "
                          "and a row has one well rail and one substrate rail")
    if not wells or not grounds:
        raise ColumnError("a row needs pfets for its well rail and nfets for its substrate "
                          "rail")
    well, = wells
    ground, = grounds
    if well == ground:
        raise ColumnError(f"the well and the substrate are both on {well}")
    if ground != DEVICES["nfet_01v8"]["bulk"]:
        raise ColumnError(f"the substrate rail is {ground}, not "
                          f"{DEVICES['nfet_01v8']['bulk']}")
    return well, ground


def _gate_landings(column, rail):
    """How each gate net of a column is reached: a strap where the pfets and the nfets share
    the net, a stub from the bars of one side where they do not, and the gate rail's mcons."""
    stage = column.stage
    upper, lower = stage.gates("p"), stage.gates("n")
    if rail in lower:
        raise ColumnError(f"stage {stage.name}: nfet gates on the rail {rail}, which only "
                          "reaches the pfets")
    shared = upper & lower
    only_upper = upper - lower - {rail}
    only_lower = lower - upper
    if len(shared) + len(only_lower) > 1 or len(shared) + len(only_upper) > 1:
        raise ColumnError(f"stage {stage.name}: gates on {sorted(upper | lower)}, and a "
                          "column takes one net on each side besides the rail")
    landings = {}
    for net in shared:
        for upper_bar in _bars(column, "p", net):
            for lower_bar in _bars(column, "n", net):
                left = max(upper_bar.left, lower_bar.left)
                right = min(upper_bar.right, lower_bar.right)
                if right - left >= rule("li.1"):
                    landings[net] = ("strap", snap_down((left + right) // 2), lower_bar,
                                     upper_bar)
                    break
            if net in landings:
                break
        else:
            raise ColumnError(f"stage {stage.name}: no {net} bar of its pfets lies over one of "
                              "its nfets, so no strap can join them")
    # A stub stands at the end of its bar away from the other side's stub.
    for net in only_lower:
        bar = _bars(column, "n", net)[0]
        landings[net] = ("low", bar.left + LI_HALF, bar, None)
    for net in only_upper:
        bar = _bars(column, "p", net)[-1]
        landings[net] = ("high", bar.right - LI_HALF, None, bar)
    stubs = [x for kind, x, _, _ in landings.values() if kind in ("low", "high")]
    if len(stubs) == 2 and abs(stubs[0] - stubs[1]) < 2 * LI_HALF + rule("li.3"):
        raise ColumnError(f"stage {stage.name}: its two gate stubs would stand "
                          f"{abs(stubs[0] - stubs[1]) / 1000:g} um apart, under li.3")
    return landings


def build_row(name, stages, rail=None, entries=None, labels=True, ground_tap=True):
    """Columns side by side in one n-well on the pfets' source and on one substrate rail on
    the nfets' source. Each gate net of a column lands on a met1 track in the channel between
    the pfets' and the nfets' gate bars, where the wire of that net joins the drains that
    drive it. Gates of pfets on `rail` ride one met1 rail in that channel instead, and
    `entries` brings nets in on met2 from under the substrate rail at the x given. Without
    `ground_tap`, the substrate rail is left to the cell that holds the row, where two rows
    share it."""
    well, ground = _check_stages(stages)
    entries = dict(entries or {})

    # columns and their rows drawn at the origin
    columns, drawn = [], []
    left = 0
    for stage in stages:
        placed = {kind: _draw_side(side) for kind, side in stage.sides()}
        width = _width(placed)
        columns.append(Column(stage, left, width, stage.output()))
        drawn.append(placed)
        left += width
    total = left
    rails = {rail} if rail and any(rail in c.stage.gates("p") for c in columns) else set()
    outputs = {c.output for c in columns}
    gate_nets = {net for c in columns for net in c.stage.gates("p") | c.stage.gates("n")}
    clash = sorted(({well, ground} & (outputs | gate_nets)) | (rails & outputs))
    if clash:
        raise ColumnError(f"net {clash[0]} is both a rail and a column's gate or output")
    for net in entries:
        if net in outputs:
            raise ColumnError(f"net {net} enters the row and is driven in it")

    # widest rows set the levels of the bars
    widest = {kind: max((max(getattr(c.stage, kind).widths.values()) for c in columns
                         if getattr(c.stage, kind)), default=0) for kind in ("p", "n")}
    n_bottom = TAP_HALF + rule("difftap.3")
    n_levels = mos.row_levels(widest["n"], "top")
    n_bar_bottom = n_bottom + n_levels.bar_bottom
    n_bar_top = n_bottom + n_levels.bar_top

    # rows in place for their bars, first at a trial level for the landings' x
    def place_rows(p_top):
        for column, placed in zip(columns, drawn):
            row_x = column.left + COLUMN_GAP // 2
            column.rows = {}
            for kind, (_, shapes) in placed.items():
                if kind == "n":
                    trans = db.Trans(row_x, n_bottom)
                else:
                    trans = db.Trans(db.Trans.M0, row_x, p_top)
                column.rows[kind] = _transform_shapes(shapes, trans)
                column.rows[kind]["trans"] = trans

    p_levels = mos.row_levels(widest["p"], "top")
    place_rows(BAR_CENTRE + p_levels.bar_bottom)
    for column in columns:
        column.landings = _gate_landings(column, rail)

    # drain x on the track grid, clear of the nets that enter from below
    for column in columns:
        candidates = [column.left + step * PITCH for step in (2, 1, 3, 4, 5)
                      if column.left + step * PITCH + STRAP_HALF < column.left + column.width]
        free = [x for x in candidates if all(abs(x - entry) >= PITCH
                                             for entry in entries.values())]
        if not free:
            raise ColumnError(f"stage {column.stage.name}: no track for its drain strap clear "
                              "of the nets that enter the row")
        column.x_drain = free[0]

    # wires: every net with more than one landing, or a gate that nothing in the row drives
    ends = {}
    for column in columns:
        ends.setdefault(column.output, []).append(("drain", column.x_drain, column))
        for net, landing in column.landings.items():
            ends.setdefault(net, []).append((landing[0], landing[1], column))
    for net, x in entries.items():
        if net not in ends:
            raise ColumnError(f"net {net} enters the row, and no gate takes it")
        ends[net].append(("entry", x, None))
    wired = {net: found for net, found in ends.items()
             if len(found) > 1 or found[0][0] != "drain"}
    spans = [(net, min(x for _, x, _ in found) - WIRE_END, max(x for _, x, _ in found) +
              WIRE_END) for net, found in wired.items()]
    tracks = _assign_tracks(spans)
    count = max(tracks.values(), default=0)
    stubbed = any(kind in ("low", "high") for found in wired.values() for kind, _, _ in found)

    # Levels: the substrate rail on y = 0, the nfets over it, the tracks, the gate rail at the
    # bars of the widest pfet row, the pfets and the well rail. The lowest track lands on the
    # widest nfet bar or over it, and the pfets' bars keep poly.2 and li.3 from the nfets'.
    # Where a stub stands, its track keeps li.3 from the bars of the other side.
    first = 2 if stubbed else 1
    clear = MCON_HALF + rule("li.3")
    rail_level = max(n_bar_bottom + MCON_HALF + (count + first - 1) * PITCH,
                     n_bar_top + max(rule("poly.2"), rule("li.3")) + BAR_CENTRE)
    if stubbed:
        rail_level = max(rail_level, n_bar_top + clear + (count + first - 1) * PITCH)
    rail_level = -(-rail_level // PITCH) * PITCH
    p_top = rail_level + BAR_CENTRE + p_levels.bar_bottom
    well_rail = -(-(p_top + rule("difftap.3") + TAP_HALF) // PITCH) * PITCH
    levels = {"ground": 0, "n_bottom": n_bottom, "rail": rail_level, "p_top": p_top,
              "well": well_rail,
              "tracks": {k: rail_level - (k + first - 1) * PITCH for k in range(1, count + 1)}}
    place_rows(p_top)
    for column in columns:
        column.landings = _gate_landings(column, rail)

    canvas = Canvas(name)
    for column, placed in zip(columns, drawn):
        for kind, (scratch, _) in placed.items():
            _paste(canvas, scratch, column.rows[kind]["trans"])

    # sources to the rails on li1
    for column in columns:
        for box, role in column.rows.get("n", {}).get("columns", []):
            if role == "s":
                canvas.rect("li1", box.left, 0, box.right, box.bottom)
        for box, role in column.rows.get("p", {}).get("columns", []):
            if role == "s":
                canvas.rect("li1", box.left, box.top, box.right, well_rail)

    # drains: a met1 strap over each row's drain strips, joined by a met2 strap that reaches
    # every track of the output's wire
    drains = {}
    for column in columns:
        levels_y = []
        for kind, _ in column.stage.sides():
            strips = [box for box, role in column.rows[kind]["columns"] if role != "s"]
            bottom = max(box.bottom for box in strips)
            top = min(box.top for box in strips)
            if top - bottom < rule("ct.1"):
                raise ColumnError(f"stage {column.stage.name}: the drain strips of its "
                                  f"{kind}-row share no height for a strap")
            y = snap_down((bottom + top) // 2)
            for box in strips:
                canvas.rect("mcon", box.left, y - MCON_HALF, box.left + rule("ct.1"),
                            y + MCON_HALF)
            x0 = min(min(box.left for box in strips) - rule("m1.5"), column.x_drain - WIRE_END)
            x1 = max(max(box.left + rule("ct.1") for box in strips) + rule("m1.5"),
                     column.x_drain + WIRE_END)
            canvas.rect("met1", x0, y - WIRE_HALF, x1, y + WIRE_HALF)
            canvas.rect("via", column.x_drain - VIA_HALF, y - VIA_HALF,
                        column.x_drain + VIA_HALF, y + VIA_HALF)
            levels_y.append(y)
        if column.output in tracks:
            levels_y.append(levels["tracks"][tracks[column.output]])
        bottom, top = min(levels_y) - STRAP_END, max(levels_y) + STRAP_END
        if column.stage.drop == "down":
            bottom = -PITCH - STRAP_END
        elif column.stage.drop == "up":
            top = well_rail + PITCH + STRAP_END
        drains.setdefault(column.output, []).append(
            canvas.rect("met2", column.x_drain - STRAP_HALF, bottom, column.x_drain + STRAP_HALF,
                        top))

    # gate straps and stubs on li1
    for column in columns:
        for net, (kind, x, lower, upper) in column.landings.items():
            y = levels["tracks"][tracks[net]] if net in tracks else None
            if kind == "strap":
                canvas.rect("li1", x - LI_HALF, lower.bottom, x + LI_HALF, upper.top)
            elif kind == "low":
                canvas.rect("li1", x - LI_HALF, lower.bottom, x + LI_HALF,
                            max(lower.top, y + MCON_HALF))
            else:
                canvas.rect("li1", x - LI_HALF, min(upper.bottom, y - MCON_HALF),
                            x + LI_HALF, upper.top)

    # the gate rail, with an mcon on each bar that it feeds
    rail_boxes = {}
    for net in rails:
        rail_boxes[net] = canvas.rect("met1", 0, rail_level - WIRE_HALF, total,
                                      rail_level + WIRE_HALF)
        for column in columns:
            if not column.stage.p:
                continue
            for bar in _bars(column, "p", net):
                x = snap_down((bar.left + bar.right) // 2)
                if bar.bottom > rail_level - MCON_HALF:
                    canvas.rect("li1", x - LI_HALF, rail_level - MCON_HALF - rule("li.5"),
                                x + LI_HALF, bar.bottom)
                canvas.rect("mcon", x - MCON_HALF, rail_level - MCON_HALF, x + MCON_HALF,
                            rail_level + MCON_HALF)

    # wires on their tracks
    wires = {}
    for net, found in wired.items():
        y = levels["tracks"][tracks[net]]
        xs = [x for _, x, _ in found]
        wires[net] = canvas.rect("met1", min(xs) - WIRE_END, y - WIRE_HALF,
                                 max(xs) + WIRE_END, y + WIRE_HALF)
        for kind, x, column in found:
            if kind in ("drain", "entry"):
                canvas.rect("via", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
            else:
                land(canvas, net, column, x, y)
            if kind == "entry":
                canvas.rect("met2", x - STRAP_HALF, -PITCH - STRAP_END, x + STRAP_HALF,
                            y + STRAP_END)

    # rails of the well and the substrate, the implants and the well
    implant = rule("nsd.5a")
    n_top = n_bottom + widest["n"]
    p_bottom = p_top - widest["p"]
    if ground_tap:
        draw_tap(canvas, db.Box(0, -TAP_HALF, total, TAP_HALF), "psdm",
                 (-implant, -TAP_HALF - implant, total + implant, n_bottom - implant))
    draw_tap(canvas, db.Box(0, well_rail - TAP_HALF, total, well_rail + TAP_HALF), "nsdm",
         (-implant, p_top + implant, total + implant, well_rail + TAP_HALF + implant))
    canvas.rect("nsdm", 0, n_bottom - implant, total, n_top + implant)
    canvas.rect("psdm", 0, p_bottom - implant, total, p_top + implant)
    enclose = max(rule("difftap.8"), rule("difftap.10"))
    well_box = canvas.rect("nwell", -enclose, p_bottom - enclose, total + enclose,
                           well_rail + TAP_HALF + enclose)
    if p_bottom - enclose - n_top < rule("difftap.9"):
        raise ColumnError("the n-well comes nearer the nfets than difftap.9")

    # devices, one line a finger in the netlist
    devices = []
    for column in columns:
        for kind, side in column.stage.sides():
            bulk = well if kind == "p" else ground
            pattern = mos.parse_pattern(side.pattern, lone_ends=True)
            info = DEVICES[side.device]
            for letter in pattern.letters:
                nets = side.nets[letter]
                devices.append(mos.Device(f"{column.stage.name}_{kind}{letter}", info["model"],
                                          side.widths[letter], side.length,
                                          pattern.count(letter), nets["drain"], nets["gate"],
                                          side.source, bulk))

    # pins on the track grid, and the ports: gates that no column drives, every output, the
    # gate rail and the two supply rails
    # The rails' pins stand a track left of the row, so that a route reaches them without
    # crossing a column.
    pins = {}
    for net, y in [(well, well_rail), (ground, 0)] + [(net, rail_level) for net in rails]:
        canvas.rect("met1", -PITCH - WIRE_END, y - WIRE_HALF, 0, y + WIRE_HALF)
        pins[net] = [("met1", -PITCH, y)]
    for column in columns:
        if column.stage.drop == "down":
            pins.setdefault(column.output, []).append(("met2", column.x_drain, -PITCH))
        elif column.stage.drop == "up":
            pins.setdefault(column.output, []).append(("met2", column.x_drain,
                                                       well_rail + PITCH))
    gates = [net for c in columns for net in c.landings]
    ports = [net for net in gates if net not in outputs] + [c.output for c in columns] + \
        sorted(rails) + [well, ground]
    ports = list(dict.fromkeys(ports))

    row = Row(canvas, columns, devices, ports, pins, wires, drains, rail_boxes, tracks, levels,
              well_box)
    if labels:
        canvas.label("met1", well, db.Box(0, well_rail - TAP_HALF, total, well_rail + TAP_HALF))
        canvas.label("met1", ground, db.Box(0, -TAP_HALF, total, TAP_HALF))
        for net, box in rail_boxes.items():
            canvas.label("met1", net, box)
        for net, boxes in drains.items():
            canvas.label("met2", net, boxes[0])
        for net, box in wires.items():
            if net not in outputs:
                canvas.label("met1", net, box)
    return row


def land(canvas, net, column, x, y):
    """A wire's mcon onto a column's gate strap or stub."""
    canvas.rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
