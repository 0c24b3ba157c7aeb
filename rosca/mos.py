"""Transistor rows with dummies, stacked into arrays inside their guard ring."""

import re
from dataclasses import dataclass, field

import klayout.db as db

from rosca.geometry import Canvas, fit, snap_down, snap_up
from rosca.guard import contact_line, draw_ring
from rosca.tech import DEVICES, rule

# diffusion strips beside the gates
END_STRIP = snap_up(rule("licon.11") + rule("licon.1") + rule("licon.5c"))
INNER_STRIP = 2 * rule("licon.11") + rule("licon.1")

# met1 strip columns, wide enough for a via1
COLUMN_WIDTH = rule("via.1a") + 2 * rule("via.4a")
COLUMN_MIN_HEIGHT = 400

BAR_HEIGHT = rule("licon.1") + 2 * rule("licon.8a")
BAR_MIN_WIDTH = rule("licon.1") + 2 * rule("licon.8")
GATE_BUS_INSET = (BAR_HEIGHT - COLUMN_WIDTH) // 2

# Poly contact bars keep their licon away from the diffusion (Magic checks it against p+
# diffusion at licon.9 plus psd.5a), and their li1 and gate met1 clear the strip li1 and
# met1, whose tops reach li.5 - licon.5c and via.5a above the diffusion.
BAR_GAP = max(
    rule("licon.14") - rule("licon.8a"),
    rule("licon.9") + rule("psd.5a") - rule("licon.8a"),
    rule("li.3") + rule("li.5") - rule("licon.5c"),
    rule("m1.2") + rule("via.5a") - GATE_BUS_INSET,
)

SOURCE_BUS_GAP = 200
SOURCE_BUS_HEIGHT = 300
STRAP_WIDTH = COLUMN_WIDTH
# room around an array for its straps and ring, well over difftap.3 and the implant
# enclosures
CLEARANCE = 400
ROW_GAP = 400


class PatternError(ValueError):
    pass


class SizeError(ValueError):
    def __init__(self, parameter, message):
        super().__init__(message)
        self.parameter = parameter


def check_size(device, width, length):
    info = DEVICES[device]
    for parameter, value, least in (("width", width, info["min_width"]),
                                    ("length", length, info["min_length"])):
        if value < least:
            raise SizeError(parameter, f"{value / 1000:g} um is under the {least / 1000:g} um "
                                       f"minimum of {device}")
    # The nfet_01v8 model bins start at 0.36 um, but Magic refuses a drawn transistor
    # narrower than difftap.2.
    if width < rule("difftap.2"):
        raise SizeError("width", f"{width / 1000:g} um is under the {rule('difftap.2') / 1000:g} "
                                 "um drawn transistor width of rule difftap.2")


@dataclass
class Pattern:
    text: str
    left: int
    units: str
    right: int

    @property
    def fingers(self):
        return ["d"] * self.left + [u for u in self.units for _ in range(2)] + ["d"] * self.right


def parse_pattern(text):
    # two-finger units named by capital letters, dummies `d` at both ends (dAAAAd)
    if not isinstance(text, str):
        raise PatternError(f"pattern {text!r} is not a string")
    if not text:
        raise PatternError("pattern is empty")
    match = re.fullmatch(r"(d*)([A-Z]+)(d*)", text)
    if not match:
        raise PatternError(
            f"pattern {text!r} is malformed: dummies 'd' may stand only at the ends, "
            "around units named by capital letters"
        )
    left, units, right = match.groups()
    if len(left) != len(right):
        raise PatternError(
            f"pattern {text!r} is odd: {len(left)} dummies on the left and {len(right)} on the right"
        )
    return Pattern(text, len(left), units, len(right))


@dataclass
class Device:
    name: str
    model: str
    finger_width: int
    length: int
    fingers: int
    drain: str
    gate: str
    source: str
    bulk: str
    dummy: bool = False
    kind: str = "mos"

    @property
    def width(self):
        return self.finger_width * self.fingers

    def as_dict(self):
        return {
            "name": self.name,
            "model": self.model,
            "w_um": self.width / 1000,
            "finger_w_um": self.finger_width / 1000,
            "l_um": self.length / 1000,
            "nf": self.fingers,
            "d": self.drain,
            "g": self.gate,
            "s": self.source,
            "b": self.bulk,
            "dummy": self.dummy,
        }


@dataclass
class Run:
    letter: str
    buses: list
    drains: list


@dataclass
class RowShapes:
    diff: db.Box
    strips: list
    runs: list
    dummy_bars: list
    levels: object
    source_bus: db.Box = None
    drain_bus: db.Box = None
    drain_columns: list = field(default_factory=list)

    @property
    def gate_buses(self):
        return [bus for run in self.runs for bus in run.buses]


@dataclass
class Array:
    canvas: Canvas
    devices: list
    ports: list
    ring: object
    routes: list = field(default_factory=list)


@dataclass
class Levels:
    column_bottom: int
    column_top: int
    source_bus_bottom: int
    source_bus_top: int
    bar_bottom: int
    bar_top: int
    low_bar_bottom: int = None
    low_bar_top: int = None

    @property
    def floor(self):
        lowest = min(self.source_bus_bottom, -rule("poly.8"))
        if self.low_bar_bottom is not None:
            lowest = min(lowest, self.low_bar_bottom)
        return lowest


def _strips(pattern, length):
    # left and right edges, from x = 0
    count = len(pattern.fingers)
    strips, gates = [], []
    x = 0
    for index in range(count + 1):
        width = END_STRIP if index in (0, count) else INNER_STRIP
        strips.append((x, x + width))
        x += width
        if index < count:
            gates.append((x, x + length))
            x += length
    return strips, gates


def _strip_is_drain(pattern, index):
    first = pattern.left
    last = pattern.left + 2 * len(pattern.units)
    return first < index < last and (index - first) % 2 == 1


def _contact_x(strips, index):
    # an end strip puts its spare width on the outer side
    x0, x1 = strips[index]
    if index == 0:
        return x1 - rule("licon.11") - rule("licon.1")
    return x0 + rule("licon.11")


def _column_span(width):
    # met1 column extent, from its mcon and via1 cuts
    spans = []
    for size, space, enclosure in ((rule("ct.1"), rule("ct.2"), rule("m1.5")),
                                   (rule("via.1a"), rule("via.2"), rule("via.5a"))):
        count, offset = fit(width, size, space, 0)
        spans.append((offset - enclosure, offset + count * (size + space) - space + enclosure))
    bottom = min(low for low, _ in spans)
    top = max(high for _, high in spans)
    if top - bottom < COLUMN_MIN_HEIGHT:
        grow = snap_up((COLUMN_MIN_HEIGHT - (top - bottom)) / 2)
        bottom, top = bottom - grow, top + grow
    return bottom, top


def row_levels(width, gate_sides):
    # heights from the bottom of the diffusion
    column_bottom, column_top = _column_span(width)
    source_bus_top = column_bottom - SOURCE_BUS_GAP
    source_bus_bottom = source_bus_top - SOURCE_BUS_HEIGHT
    bar_bottom = width + BAR_GAP
    levels = Levels(column_bottom, column_top, source_bus_bottom, source_bus_top,
                    bar_bottom, bar_bottom + BAR_HEIGHT)
    if gate_sides == "both":
        # The lower bar sits under the source bus, so that its met1 gate bus crosses no
        # source column.
        levels.low_bar_top = source_bus_bottom - (rule("m1.2") - GATE_BUS_INSET)
        levels.low_bar_bottom = levels.low_bar_top - BAR_HEIGHT
    return levels


def _bar(canvas, x0, y0, x1, y1):
    if x1 - x0 < BAR_MIN_WIDTH:
        grow = snap_up((BAR_MIN_WIDTH - (x1 - x0)) / 2)
        x0, x1 = x0 - grow, x1 + grow
    box = canvas.rect("poly", x0, y0, x1, y1)
    licons = canvas.cuts("licon", box, rule("licon.1"), rule("licon.2"),
                         rule("licon.8"), rule("licon.8a"))
    canvas.rect("li1", x0, y0, x1, y1)
    return box, licons


def _gate_bus(canvas, bar):
    canvas.cuts("mcon", bar, rule("ct.1"), rule("ct.2"), rule("m1.5"), rule("li.5"))
    return canvas.rect("met1", bar.left, bar.bottom + GATE_BUS_INSET,
                       bar.right, bar.top - GATE_BUS_INSET)


def _npc(canvas, licons):
    grow = rule("licon.15")
    canvas.rect("npc",
                min(c.left for c in licons) - grow, min(c.bottom for c in licons) - grow,
                max(c.right for c in licons) + grow, max(c.top for c in licons) + grow)


def strip_roles(pattern):
    """Letter of the device whose drain each strip is, or `s` for a source strip."""
    roles = []
    for index in range(len(pattern.fingers) + 1):
        if _strip_is_drain(pattern, index):
            roles.append(pattern.units[(index - pattern.left - 1) // 2])
        else:
            roles.append("s")
    return roles


def draw_devices(canvas, y, pattern, device, width, length, gate_sides):
    """Diffusion, strip contacts up to mcon, gate fingers and a contacted bar over each run
    of units of one device. Wiring above li1 is left to the caller."""
    info = DEVICES[device]
    strips, gates = _strips(pattern, length)
    count = len(pattern.fingers)
    row_length = strips[-1][1]
    levels = row_levels(width, gate_sides)

    diff = canvas.rect("diff", 0, y, row_length, y + width)
    grow = rule(info["implant_enclosure"])
    canvas.rect(info["implant"], -grow, y - grow, row_length + grow, y + width + grow)

    # strip contacts
    centres = []
    for index in range(count + 1):
        left = _contact_x(strips, index)
        cuts = canvas.cuts("licon", db.Box(left, y, left + rule("licon.1"), y + width),
                           rule("licon.1"), rule("licon.2"), 0, rule("licon.5c"))
        li_bottom = min(y, cuts[0].bottom - rule("li.5"))
        li_top = max(y + width, cuts[-1].top + rule("li.5"))
        canvas.rect("li1", left, li_bottom, left + rule("licon.1"), li_top)
        canvas.cuts("mcon", db.Box(left, y, left + rule("ct.1"), y + width),
                    rule("ct.1"), rule("ct.2"), 0, 0)
        centres.append(left + rule("licon.1") // 2)

    # gate fingers
    first = pattern.left
    last = pattern.left + 2 * len(pattern.units) - 1
    bar_bottom, bar_top = y + levels.bar_bottom, y + levels.bar_top
    dummy_bottom = y - rule("poly.8")
    device_bottom = dummy_bottom if gate_sides == "top" else y + levels.low_bar_bottom
    for index, (x0, x1) in enumerate(gates):
        is_dummy = not first <= index <= last
        canvas.rect("poly", x0, dummy_bottom if is_dummy else device_bottom, x1, bar_top)

    # gate bars and buses, one a run of units of one device
    roles = strip_roles(pattern)
    runs, top_licons = [], []
    start = 0
    for end in range(1, len(pattern.units) + 1):
        if end < len(pattern.units) and pattern.units[end] == pattern.units[start]:
            continue
        left_gate, right_gate = gates[first + 2 * start], gates[first + 2 * end - 1]
        bar, licons = _bar(canvas, left_gate[0], bar_bottom, right_gate[1], bar_top)
        top_licons += licons
        buses = [_gate_bus(canvas, bar)]
        if gate_sides == "both":
            low_bar, low_licons = _bar(canvas, left_gate[0], y + levels.low_bar_bottom,
                                       right_gate[1], y + levels.low_bar_top)
            buses.append(_gate_bus(canvas, low_bar))
            _npc(canvas, low_licons)
        drains = [centres[first + 2 * unit + 1] for unit in range(start, end)]
        runs.append(Run(pattern.units[start], buses, drains))
        start = end

    # dummy gate bars, tied to the ring's li1 later
    dummy_bars = []
    for side, span in (("left", range(0, first)), ("right", range(last + 1, count))):
        if not span:
            continue
        bar, licons = _bar(canvas, gates[span[0]][0], bar_bottom, gates[span[-1]][1], bar_top)
        top_licons += licons
        dummy_bars.append((side, bar))
    _npc(canvas, top_licons)

    return RowShapes(diff=diff, strips=list(zip(centres, roles)), runs=runs,
                     dummy_bars=dummy_bars, levels=levels)


def draw_row(canvas, y, pattern, device, width, length, gate_sides):
    """A row of one device wired by buses: sources to met1 under the row, drains to met2
    over it."""
    row = draw_devices(canvas, y, pattern, device, width, length, gate_sides)
    levels = row.levels

    # drain columns and vias
    drain_vias, source_columns = [], []
    for center, role in row.strips:
        column = (center - COLUMN_WIDTH // 2, center + COLUMN_WIDTH // 2)
        if role == "s":
            source_columns.append(column)
            continue
        half = rule("via.1a") // 2
        drain_vias += canvas.cuts("via", db.Box(center - half, y, center + half, y + row.diff.height()),
                                  rule("via.1a"), rule("via.2"), 0, 0)
        canvas.rect("met1", column[0], y + levels.column_bottom, column[1], y + levels.column_top)
        row.drain_columns.append(center)

    # source drops and bus
    bus_bottom = y + levels.source_bus_bottom
    for x0, x1 in source_columns:
        canvas.rect("met1", x0, bus_bottom, x1, y + levels.column_top)
    row.source_bus = canvas.rect("met1", source_columns[0][0], bus_bottom,
                                 source_columns[-1][1], y + levels.source_bus_top)

    # drain bus on met2
    enclose = rule("m2.4")
    row.drain_bus = canvas.rect(
        "met2",
        min(v.left for v in drain_vias) - rule("m2.5"),
        min(v.bottom for v in drain_vias) - enclose,
        max(v.right for v in drain_vias) + rule("m2.5"),
        max(v.top for v in drain_vias) + enclose,
    )
    return row


def _bus_via(canvas, x_center, bus, strap_side):
    # The bus runs on past the via by via.5a, so that one direction keeps the larger
    # enclosure.
    half = rule("via.1a") // 2
    mid = snap_down((bus.bottom + bus.top) // 2)
    via = canvas.rect("via", x_center - half, mid - half, x_center + half, mid + half)
    if strap_side == "right":
        canvas.rect("met1", bus.right, bus.bottom, via.right + rule("via.5a"), bus.top)
    else:
        canvas.rect("met1", via.left - rule("via.5a"), bus.bottom, bus.left, bus.top)
    return via


def _strap(canvas, x_center, vias):
    half = STRAP_WIDTH // 2
    canvas.rect("met2", x_center - half, min(v.bottom for v in vias) - rule("m2.5"),
                x_center + half, max(v.top for v in vias) + rule("m2.5"))


def build_array(name, device, width, length, rows, gate_sides="top", nets=None):
    """Rows of one device, sizes in nm, inside the guard ring of its type."""
    if device not in DEVICES:
        raise PatternError(f"unknown device {device!r}")
    info = DEVICES[device]
    check_size(device, width, length)
    patterns = [parse_pattern(text) for text in rows]
    letters = sorted({u for p in patterns for u in p.units})
    if len(letters) != 1:
        raise PatternError(f"rows {rows!r} name {len(letters)} devices, and a row array holds one "
                           "unless the case gives nets and ports for the router")
    if len({len(p.fingers) for p in patterns}) != 1 or len({p.left for p in patterns}) != 1:
        raise PatternError(f"rows {rows!r} differ in length or dummies, and stacked rows must match")
    nets = nets or {"d": "d", "g": "g", "s": "s"}
    bulk = info["bulk"]

    canvas = Canvas(name)
    placed = []
    levels = row_levels(width, gate_sides)
    pitch = levels.bar_top + ROW_GAP - levels.floor
    for index, pattern in enumerate(patterns):
        placed.append(draw_row(canvas, index * pitch, pattern, device, width, length, gate_sides))

    # straps: drain over the rows, gate on the right, source on the left
    implant = rule(info["implant_enclosure"])
    x_gate = placed[0].diff.right + implant + CLEARANCE + STRAP_WIDTH // 2
    x_source = -implant - CLEARANCE - STRAP_WIDTH // 2
    gate_buses = [bus for row in placed for bus in row.gate_buses]
    if len(gate_buses) > 1:
        _strap(canvas, x_gate, [_bus_via(canvas, x_gate, bus, "right") for bus in gate_buses])
    if len(placed) > 1:
        x_drain = placed[0].drain_columns[0]
        canvas.rect("met2", x_drain - STRAP_WIDTH // 2, placed[0].drain_bus.bottom,
                    x_drain + STRAP_WIDTH // 2, placed[-1].drain_bus.top)
        _strap(canvas, x_source, [_bus_via(canvas, x_source, r.source_bus, "left") for r in placed])

    # ring, after the latch-up bound
    inner = canvas.bbox().enlarged(CLEARANCE, CLEARANCE)
    farthest = latchup_distance(contact_line(inner), [row.diff for row in placed])
    if farthest >= rule(info["latchup"]):
        raise PatternError(
            f"rows {rows!r} put diffusion {farthest / 1000:.3f} um from the guard ring's "
            f"contacts, and {info['latchup']} allows less than "
            f"{rule(info['latchup']) / 1000:g} um, so stack fewer rows"
        )
    ring = draw_ring(canvas, inner, device, bulk)
    for row in placed:
        for side, bar in row.dummy_bars:
            if side == "left":
                canvas.rect("li1", inner.left, bar.bottom, bar.right, bar.top)
            else:
                canvas.rect("li1", bar.left, bar.bottom, inner.right, bar.top)

    first = placed[0]
    canvas.label("met2", nets["d"], first.drain_bus)
    canvas.label("met1", nets["g"], first.gate_buses[0])
    canvas.label("met1", nets["s"], first.source_bus)

    letter = letters[0]
    fingers = sum(2 * len(p.units) for p in patterns)
    devices = [Device(letter, info["model"], width, length, fingers,
                      nets["d"], nets["g"], nets["s"], bulk)]
    for pattern in patterns:
        for _ in range(pattern.left + pattern.right):
            devices.append(Device(f"D{len(devices)}", info["model"], width, length, 1,
                                  nets["s"], bulk, nets["s"], bulk, dummy=True))
    ports = [nets["d"], nets["g"], nets["s"], bulk]
    return Array(canvas=canvas, devices=devices, ports=ports, ring=ring)


def latchup_distance(line, diffs):
    """Largest distance from any diffusion point to the nearest side of `line`, the box
    through the ring's contacts. The least of the four side distances splits into x and
    y, so each is taken at the point of the diffusion nearest the box's centre."""
    def nearest(low, high, start, end):
        centre = (low + high) / 2
        point = min(max(centre, start), end)
        return min(point - low, high - point)

    return max(
        min(nearest(line.left, line.right, d.left, d.right),
            nearest(line.bottom, line.top, d.bottom, d.top))
        for d in diffs
    )
