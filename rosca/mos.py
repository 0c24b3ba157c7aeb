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

# a stepped strip: the wide part, then the gap to the narrow finger's poly
STEP_WIDE = max(rule("poly.7"), rule("licon.11") + rule("licon.1") + rule("licon.5a"))
STEP_GAP = rule("poly.4") + 25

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
    # lone fingers at the row ends, each with its drain on the outer strip
    head: str = ""
    tail: str = ""

    @property
    def fingers(self):
        return (["d"] * self.left + list(self.head) + [u for u in self.units for _ in range(2)]
                + list(self.tail) + ["d"] * self.right)

    @property
    def letters(self):
        return sorted(set(self.head + self.units + self.tail))

    def count(self, letter):
        return (self.head + self.tail).count(letter) + 2 * self.units.count(letter)


def parse_pattern(text, lone_ends=False):
    """Two-finger units named by capital letters, dummies `d` at both ends (dAAAAd). With
    `lone_ends`, a unit at either end of the run may be a single finger, written with a
    prime (dA'BBd), whose drain is the outer strip."""
    if not isinstance(text, str):
        raise PatternError(f"pattern {text!r} is not a string")
    if not text:
        raise PatternError("pattern is empty")
    match = re.fullmatch(r"(d*)(?:([A-Z])')?([A-Z]*)(?:([A-Z])')?(d*)", text)
    if not match or not (match.group(2) or match.group(3) or match.group(4)):
        lone = ", and a single finger (A') only at either end of the units" if "'" in text else ""
        raise PatternError(
            f"pattern {text!r} is malformed: dummies 'd' may stand only at the ends, "
            f"around units named by capital letters{lone}"
        )
    left, head, units, tail, right = (group or "" for group in match.groups())
    if (head or tail) and not lone_ends:
        raise PatternError(
            f"pattern {text!r} has a single-finger end unit, which only routed rows draw"
        )
    if len(left) != len(right):
        raise PatternError(
            f"pattern {text!r} is odd: {len(left)} dummies on the left and {len(right)} on the right"
        )
    return Pattern(text, len(left), units, len(right), head, tail)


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
    bar: db.Box = None


@dataclass
class Column:
    """The contact column of a strip: its li1 from `bottom` to `top`, left edge at `x`."""
    x: int
    bottom: int
    top: int
    role: str

    @property
    def centre(self):
        return self.x + rule("licon.1") // 2


@dataclass
class RowShapes:
    diff: db.Box
    strips: list
    runs: list
    dummy_bars: list
    levels: object
    columns: list = field(default_factory=list)
    islands: list = field(default_factory=list)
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
    pads: dict = field(default_factory=dict)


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
    """Letter of the device whose drain each strip is, or `s` for a source strip. Strips
    beside dummies take the role of the strip that the dummies share."""
    roles = [None] * (len(pattern.fingers) + 1)
    index = pattern.left
    sides = [("d", "s")] * bool(pattern.head) + [("s", "d"), ("d", "s")] * len(pattern.units) \
        + [("s", "d")] * bool(pattern.tail)
    letters = list(pattern.head) + [u for u in pattern.units for _ in range(2)] + list(pattern.tail)
    for letter, (left, right) in zip(letters, sides):
        roles[index] = letter if left == "d" else "s"
        roles[index + 1] = letter if right == "d" else "s"
        index += 1
    for position in range(pattern.left):
        roles[position] = roles[pattern.left]
    for position in range(index + 1, len(roles)):
        roles[position] = roles[index]
    return roles


def _runs(fingers):
    """(first, last, letter) for each bar: runs of one device, and the dummies of each end."""
    runs = []
    start = 0
    for index in range(1, len(fingers) + 1):
        if index < len(fingers) and fingers[index] == fingers[start]:
            continue
        runs.append((start, index - 1, fingers[start]))
        start = index
    return runs


def _bar_growth(fingers, length):
    # a bar narrower than a contacted bar grows equally on both sides
    span = fingers * length + (fingers - 1) * INNER_STRIP
    return max(0, snap_up((BAR_MIN_WIDTH - span) / 2))


def finger_widths(pattern, width):
    """Width of every finger. Dummies take the width of the device beside them."""
    fingers = pattern.fingers
    if isinstance(width, int):
        return [width] * len(fingers)
    devices = [f for f in fingers if f != "d"]
    widths = []
    for index, finger in enumerate(fingers):
        if finger == "d":
            finger = devices[0] if index < pattern.left else devices[-1]
        widths.append(width[finger])
    return widths


def _layout_x(pattern, length, widths, step=False):
    """Contact columns (left edge and island), gate spans and diffusion islands along x. A
    strip between fingers of two widths is split into two end strips with a diffusion gap, or
    with `step` kept as one stepped strip whose islands touch, and a strip between two
    single-finger bars widens to keep their poly apart."""
    fingers = pattern.fingers
    count = len(fingers)
    owner = [0] * count
    growth = [0] * count
    for number, (first, last, _) in enumerate(_runs(fingers)):
        for index in range(first, last + 1):
            owner[index] = number
            growth[index] = _bar_growth(last - first + 1, length)

    contacts, gates, islands = [], [], []
    island_start = 0
    x = 0
    for index in range(count + 1):
        if index == 0:
            x += END_STRIP
            contacts.append([(x - rule("licon.11") - rule("licon.1"), 0)])
        elif index == count:
            contacts.append([(x + rule("licon.11"), len(islands))])
            x += END_STRIP
        elif widths[index - 1] != widths[index] and step:
            # The wide side keeps the contact and poly.7 past its gate, and the step stands
            # clear of the narrow finger's poly by poly.4.
            wide_left = widths[index - 1] > widths[index]
            strip = STEP_WIDE + STEP_GAP
            if owner[index - 1] != owner[index]:
                strip = max(strip, rule("poly.2") + growth[index - 1] + growth[index])
            edge = x + (strip - STEP_GAP if wide_left else STEP_GAP)
            islands.append((island_start, edge, widths[index - 1]))
            island_start = edge
            if wide_left:
                contacts.append([(x + rule("licon.11"), len(islands) - 1)])
            else:
                contacts.append([(x + strip - rule("licon.11") - rule("licon.1"), len(islands))])
            x += strip
        elif widths[index - 1] != widths[index]:
            contacts.append([(x + rule("licon.11"), len(islands))])
            x += END_STRIP
            islands.append((island_start, x, widths[index - 1]))
            x += rule("difftap.3")
            island_start = x
            x += END_STRIP
            contacts[-1].append((x - rule("licon.11") - rule("licon.1"), len(islands)))
        else:
            strip = INNER_STRIP
            if owner[index - 1] != owner[index]:
                strip = max(strip, rule("poly.2") + growth[index - 1] + growth[index])
            contacts.append([(x + snap_down((strip - rule("licon.1")) / 2), len(islands))])
            x += strip
        if index < count:
            gates.append((x, x + length))
            x += length
    islands.append((island_start, x, widths[-1]))
    return contacts, gates, islands


def draw_devices(canvas, y, pattern, device, width, length, gate_sides, buses=True,
                 step=False):
    """Diffusion, strip contacts, gate fingers and a contacted bar over each run of fingers
    of one device. `width` is one finger width or a width for each device letter. With
    `buses`, strips get mcons along their length and bars a met1 bus; without, wiring above
    li1 is left to the caller. With `step`, fingers of two widths share a stepped strip."""
    info = DEVICES[device]
    widths = finger_widths(pattern, width)
    contacts, gates, islands = _layout_x(pattern, length, widths, step)
    fingers = pattern.fingers
    count = len(fingers)
    row_length = islands[-1][1]
    widest = max(widths)
    levels = row_levels(widest, gate_sides)

    # diffusion islands under one implant
    for x0, x1, island_width in islands:
        canvas.rect("diff", x0, y, x1, y + island_width)
    diff = db.Box(0, y, row_length, y + widest)
    grow = rule(info["implant_enclosure"])
    canvas.rect(info["implant"], -grow, y - grow, row_length + grow, y + widest + grow)
    if "threshold_implant" in info:
        # over the diffusion, so over every gate, whose ends lie on the diffusion's edges
        grow = rule(info["threshold_enclosure"])
        canvas.rect(info["threshold_implant"], -grow, y - grow, row_length + grow,
                    y + widest + grow)

    # strip contacts
    roles = strip_roles(pattern)
    centres, columns = [], []
    for index in range(count + 1):
        for left, island in contacts[index]:
            island_width = islands[island][2]
            cuts = canvas.cuts("licon", db.Box(left, y, left + rule("licon.1"), y + island_width),
                               rule("licon.1"), rule("licon.2"), 0, rule("licon.5c"))
            li_bottom = min(y, cuts[0].bottom - rule("li.5"))
            li_top = max(y + island_width, cuts[-1].top + rule("li.5"))
            canvas.rect("li1", left, li_bottom, left + rule("licon.1"), li_top)
            if buses:
                canvas.cuts("mcon", db.Box(left, y, left + rule("ct.1"), y + island_width),
                            rule("ct.1"), rule("ct.2"), 0, 0)
            columns.append(Column(left, li_bottom, li_top, roles[index]))
        centres.append(contacts[index][0][0] + rule("licon.1") // 2)

    # gate fingers
    first = pattern.left
    last = count - pattern.right - 1
    bar_bottom, bar_top = y + levels.bar_bottom, y + levels.bar_top
    dummy_bottom = y - rule("poly.8")
    device_bottom = dummy_bottom if gate_sides == "top" else y + levels.low_bar_bottom
    for index, (x0, x1) in enumerate(gates):
        is_dummy = not first <= index <= last
        canvas.rect("poly", x0, dummy_bottom if is_dummy else device_bottom, x1, bar_top)

    # gate bars, one a run of fingers of one device, and the dummy bars
    runs, dummy_bars, top_licons = [], [], []
    for start, end, letter in _runs(fingers):
        bar, licons = _bar(canvas, gates[start][0], bar_bottom, gates[end][1], bar_top)
        top_licons += licons
        if letter == "d":
            dummy_bars.append(("left" if start < first else "right", bar))
            continue
        run_buses = [_gate_bus(canvas, bar)] if buses else []
        if gate_sides == "both":
            low_bar, low_licons = _bar(canvas, gates[start][0], y + levels.low_bar_bottom,
                                       gates[end][1], y + levels.low_bar_top)
            if buses:
                run_buses.append(_gate_bus(canvas, low_bar))
            _npc(canvas, low_licons)
        drains = [centres[index] for index in range(start, end + 2) if roles[index] == letter]
        runs.append(Run(letter, run_buses, drains, bar))
    _npc(canvas, top_licons)

    return RowShapes(diff=diff, strips=list(zip(centres, roles)), runs=runs,
                     dummy_bars=dummy_bars, levels=levels, columns=columns,
                     islands=[db.Box(x0, y, x1, y + w) for x0, x1, w in islands])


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


def junctions(pattern, width, length, step=False):
    """Drain and source area and perimeter of every finger, as (ad, as, pd, ps) in nm² and nm
    in the order of the fingers. Each diffusion region between two gates, or between a gate
    and the end of its island, is shared equally by the fingers beside it, and its perimeter
    counts its gate edges, as Magic extracts them."""
    widths = finger_widths(pattern, width)
    _, gates, islands = _layout_x(pattern, length, widths, step)
    fingers = pattern.fingers
    count = len(fingers)
    ends = [0] + [x1 for x0, x1 in gates] + [islands[-1][1]]
    starts = [x0 for x0, x1 in gates] + [islands[-1][1]]

    def pieces(left, right):
        # islands under one region: a stepped strip is one piece, a split strip two
        found = []
        for x0, x1, island_width in islands:
            low, high = max(left, x0), min(right, x1)
            if high > low:
                found.append((low, high, island_width))
        merged = []
        for piece in found:
            if merged and merged[-1][-1][1] == piece[0]:
                merged[-1].append(piece)
            else:
                merged.append([piece])
        return merged

    shares = [[] for _ in range(count)]
    for region in range(count + 1):
        left, right = ends[region], starts[region]
        sides = [index for index in (region - 1, region) if 0 <= index < count]
        groups = pieces(left, right)
        for group in groups:
            area = sum((high - low) * w for low, high, w in group)
            span = group[-1][1] - group[0][0]
            perimeter = 2 * span + 2 * max(w for _, _, w in group)
            owners = [index for index in sides
                      if (index == region - 1 and group[0][0] == left)
                      or (index == region and group[-1][1] == right)]
            if len(groups) == 1:
                owners = sides
            for index in owners:
                shares[index].append((region, area / len(owners), perimeter / len(owners)))
    roles = strip_roles(pattern)
    result = []
    for index, letter in enumerate(fingers):
        own = {region: (area, perimeter) for region, area, perimeter in shares[index]}
        drain = next(region for region in own if roles[region] == letter)
        source = next(region for region in own if region != drain)
        result.append((own[drain][0], own[source][0], own[drain][1], own[source][1]))
    return result
