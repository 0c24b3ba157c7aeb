"""Rows of several devices with a common source, wired to their ports by the grid router."""

import re
from dataclasses import dataclass, field

import klayout.db as db

from rosca import mos
from rosca.geometry import Canvas, snap_down, snap_up
from rosca.guard import contact_line, draw_ring
from rosca.router import Grid, Net, Pin, Router, landing_pad
from rosca.tech import DEVICES, rule

LAYERS = ["met1", "met2"]
SIDES = ("left", "bottom", "right", "top")
NET_NAME = re.compile(r"[a-z][a-z0-9_]*")

PITCH = max(Grid.pitches(LAYERS).values())
CUT_HALF = rule("ct.1") // 2
# A strap is as tall as a routed met1 pad, so a via1 dropped on it keeps its enclosure.
STRAP_HALF = landing_pad("met1", LAYERS)[0] // 2
PAD_HALF = landing_pad("met1", LAYERS)[1] // 2
# free tracks between stacked rows, and the widest spacing of the layers that a row draws
CHANNEL = 1
SPACING = max(rule("poly.2"), rule("li.3"), rule("m1.2"))


class NetError(ValueError):
    def __init__(self, parameter, message):
        super().__init__(message)
        self.parameter = parameter


@dataclass
class Strap:
    net: str
    y: int
    contacts: list
    pin: bool = True
    left: int = 0
    right: int = 0
    pin_x: int = None

    def span(self):
        self.left = min(x0 for x0, _ in self.contacts) - rule("m1.5")
        self.right = max(x1 for _, x1 in self.contacts) + rule("m1.5")
        # a strap over one contact grows on both sides to the minimum area
        short = snap_up(rule("m1.6") / (2 * STRAP_HALF)) - (self.right - self.left)
        if short > 0:
            self.left -= snap_up(short / 2)
            self.right += snap_up(short / 2)


@dataclass
class RowPlan:
    """Strap tracks of one row, relative to the bottom of its diffusion."""
    lower: list = field(default_factory=list)
    upper: list = field(default_factory=list)

    @property
    def low(self):
        return min(y for _, y, _ in self.lower + self.upper)

    @property
    def high(self):
        return max(y for _, y, _ in self.lower + self.upper)


def place_ports(sides, xs, ys, across, upward):
    """Port pins at the outermost tracks: on the horizontal layer `across` at the left and
    right, counted up from the second track, and on the vertical layer `upward` at the bottom
    and top, counted from the second track on the left."""
    pins = {}
    for side in SIDES:
        for index, net in enumerate(sides.get(side, [])):
            position = index + 1
            if side in ("left", "right"):
                if position >= len(ys):
                    raise NetError("ports", f"too many on the {side} side")
                pins[net] = Pin(across, xs[0] if side == "left" else xs[-1], ys[position])
            else:
                if position >= len(xs):
                    raise NetError("ports", f"too many on the {side} side")
                pins[net] = Pin(upward, xs[position], ys[0] if side == "bottom" else ys[-1])
    return pins


def check_sides(ports, names):
    """Every net has exactly one port, on a known side; the nets in port order."""
    unknown = sorted(set(ports) - set(SIDES))
    if unknown:
        raise NetError("ports", f"unknown side {unknown[0]!r}")
    listed = [name for side in SIDES for name in ports.get(side, [])]
    if sorted(listed) != sorted(names):
        raise NetError("ports", f"ports list {sorted(listed)}, and the nets are {sorted(names)}: "
                               "each net needs exactly one port")
    return listed


def check_nets(letters, nets, ports, bulk, source):
    """Every device names its drain and gate nets, and every net has exactly one port."""
    missing = [letter for letter in letters if letter not in nets]
    if missing:
        raise NetError("nets", f"device {missing[0]} has no drain and gate nets")
    extra = sorted(set(nets) - set(letters))
    if extra:
        raise NetError("nets", f"device {extra[0]} is in no row")
    if not isinstance(source, str) or not NET_NAME.fullmatch(source):
        raise NetError("source", f"{source!r} is not a net name")
    names = {source}
    for letter in letters:
        for terminal in ("drain", "gate"):
            name = nets[letter].get(terminal)
            if not isinstance(name, str) or not NET_NAME.fullmatch(name) or name in (bulk, source):
                raise NetError("nets", f"device {letter}: {terminal} net {name!r} is not a net "
                                       f"name other than {bulk} and the source {source}")
            names.add(name)
    listed = check_sides(ports, names)
    if source == bulk and source not in ports.get("left", []) + ports.get("right", []):
        raise NetError("ports", f"the source on the ring's rail {bulk} needs its port on the "
                                "left or the right, where it is tied to the ring")
    return listed


def _net(role, nets, source):
    return source if role == "s" else nets[role]["drain"]


def plan_row(row, y, nets, source):
    """Tracks for the straps of a row drawn at `y`. The source takes the top track over the
    diffusion and the drains the tracks under it, and the gates take tracks over their bars.
    Tracks over the diffusion that no net needs carry more source straps."""
    lower = []
    for role in ["s"] + sorted({c.role for c in row.columns} - {"s"}):
        net = _net(role, nets, source)
        if net not in lower:
            lower.append(net)
    upper = []
    for run in sorted(row.runs, key=lambda run: run.letter):
        if nets[run.letter]["gate"] not in upper:
            upper.append(nets[run.letter]["gate"])

    top = snap_down(min(c.top for c in row.columns) - CUT_HALF) - y
    inside = max(c.bottom for c in row.columns) + CUT_HALF - y
    plan = RowPlan()
    for index, net in enumerate(lower):
        plan.lower.append((net, top - index * PITCH, True))
    index = len(lower)
    while top - index * PITCH >= inside:
        plan.lower.append((source, top - index * PITCH, False))
        index += 1
    first = 1
    while top + first * PITCH - CUT_HALF < row.levels.bar_bottom:
        first += 1
    for index, net in enumerate(upper):
        plan.upper.append((net, top + (first + index) * PITCH, True))
    return plan


def _extent(row, plan):
    """Lowest and highest drawn edge of a row's devices, straps and li1, from its origin."""
    bottom = min(-rule("poly.8"), plan.low - STRAP_HALF)
    top = max(row.levels.bar_top, plan.high + STRAP_HALF)
    return bottom, top


def draw_straps(canvas, row, y, plan, nets, source):
    """Straps of one row on met1, each joined to the li1 of its strips or bars by mcons."""
    straps = []
    for net, offset, pin in plan.lower:
        level = y + offset
        strap = Strap(net, level, [], pin)
        for column in row.columns:
            if _net(column.role, nets, source) != net:
                continue
            x1 = column.x + rule("licon.1")
            if level - CUT_HALF < column.bottom:
                canvas.rect("li1", column.x, level - CUT_HALF, x1, column.bottom)
                column.bottom = level - CUT_HALF
            canvas.rect("mcon", column.x, level - CUT_HALF, column.x + rule("ct.1"),
                        level + CUT_HALF)
            strap.contacts.append((column.x, x1))
        straps.append(strap)
    for net, offset, pin in plan.upper:
        level = y + offset
        strap = Strap(net, level, [], pin)
        for run in row.runs:
            if nets[run.letter]["gate"] != net:
                continue
            bar = run.bar
            if level + CUT_HALF > bar.top:
                canvas.rect("li1", bar.left, bar.top, bar.right, level + CUT_HALF)
            cuts = canvas.cuts("mcon", db.Box(bar.left, level - CUT_HALF, bar.right,
                                              level + CUT_HALF),
                               rule("ct.1"), rule("ct.2"), 0, 0)
            strap.contacts += [(cut.left, cut.right) for cut in cuts]
        straps.append(strap)
    for strap in straps:
        strap.span()
    return straps


def choose_pins(straps, xs):
    """A track for each strap's pin. Pins of one net share a track where they can, and pins of
    different nets never do, so that each can leave its strap on met2."""
    taken = {}
    inner = xs[1:-1]
    for strap in straps:
        if not strap.pin:
            continue
        centre = (strap.left + strap.right) / 2
        fits = [x for x in inner if strap.left + PAD_HALF <= x <= strap.right - PAD_HALF]
        own = [x for x in fits if taken.get(x) == strap.net]
        free = [x for x in sorted(fits, key=lambda x: (abs(x - centre), x)) if x not in taken]
        if own:
            strap.pin_x = own[0]
        elif free:
            strap.pin_x = free[0]
        else:
            spare = [x for x in inner if x not in taken]
            if not spare:
                raise NetError("ports", f"no track is left for a pin of net {strap.net}")
            strap.pin_x = min(spare, key=lambda x: (abs(x - centre), x))
            strap.left = min(strap.left, strap.pin_x - PAD_HALF)
            strap.right = max(strap.right, strap.pin_x + PAD_HALF)
        taken[strap.pin_x] = strap.net


def build_routed(name, device, width, length, rows, nets, ports, source="s", widths=None,
                 bulk=None, labels=True):
    """Stacked rows of several devices, sizes in nm. `nets` maps each device letter to its
    drain and gate net, and `ports` each side to the nets whose ports stand there. `widths`
    gives a device its own finger width. The guard ring is on `bulk`, the type's rail unless
    given, and a source named after it is tied to the ring. Without `labels` the cell has no
    label, for a cell placed in a larger one, and the port pads are handed back instead."""
    if device not in DEVICES:
        raise mos.PatternError(f"unknown device {device!r}")
    info = DEVICES[device]
    bulk = bulk or info["bulk"]
    if not isinstance(bulk, str) or not NET_NAME.fullmatch(bulk):
        raise NetError("bulk", f"{bulk!r} is not a net name")
    patterns = [mos.parse_pattern(text, lone_ends=True) for text in rows]
    if len({len(p.fingers) for p in patterns}) != 1 or len({p.left for p in patterns}) != 1:
        raise mos.PatternError(f"rows {rows!r} differ in length or dummies, and stacked rows must match")
    letters = sorted({u for p in patterns for u in p.letters})
    order = check_nets(letters, nets, ports, bulk, source)
    widths = dict(widths or {})
    unknown = sorted(set(widths) - set(letters))
    if unknown:
        raise NetError("widths", f"device {unknown[0]} is in no row")
    widths = {letter: widths.get(letter, width) for letter in letters}
    for letter in letters:
        mos.check_size(device, widths[letter], length)

    # rows, each with its straps on the one track grid
    canvas = Canvas(name)
    placed, straps = [], []
    y = 0
    for index, pattern in enumerate(patterns):
        scratch = mos.draw_devices(Canvas("scratch"), 0, pattern, device, widths, length, "top",
                                   buses=False)
        plan = plan_row(scratch, 0, nets, source)
        if placed:
            # a channel of free tracks, and poly, li1 and met1 of the two rows kept apart
            below, last_y, last_plan = placed[-1]
            y = last_y + last_plan.high + (CHANNEL + 1) * PITCH - plan.low
            apart = last_y + _extent(below, last_plan)[1] + SPACING - _extent(scratch, plan)[0]
            if y < apart:
                y += -(-(apart - y) // PITCH) * PITCH
        row = mos.draw_devices(canvas, y, pattern, device, widths, length, "top", buses=False)
        straps += draw_straps(canvas, row, y, plan, nets, source)
        placed.append((row, y, plan))

    # tracks
    sides = {side: ports.get(side, []) for side in SIDES}
    below = max(len(sides["left"]), len(sides["right"])) + 2
    above = 2
    beside = max(len(sides["bottom"]), len(sides["top"])) + 2
    levels = sorted({strap.y for strap in straps})
    ys = [levels[0] + step * PITCH
          for step in range(-below, (levels[-1] - levels[0]) // PITCH + above + 1)]
    centres = [column.centre for row, _, _ in placed for column in row.columns]
    start = snap_down(min(centres))
    columns = (max(centres) - start) // PITCH + 1
    xs = [start + step * PITCH for step in range(-beside, columns + beside)]
    grid = Grid(xs, ys, LAYERS)

    # pins of the straps and the ports
    choose_pins(straps, xs)
    for strap in straps:
        canvas.rect("met1", strap.left, strap.y - STRAP_HALF, strap.right, strap.y + STRAP_HALF)
    pins = {net: [] for net in order}
    for strap in straps:
        if strap.pin:
            pins[strap.net].append(Pin("met1", strap.pin_x, strap.y))
    port_pins = place_ports(sides, xs, ys, "met1", "met2")
    for net, pin in port_pins.items():
        pins[net].append(pin)

    # routing, all nets or none
    router = Router(grid)
    routed = [Net(net, pins[net]) for net in order]
    router.block_cell(canvas.cell, canvas.layer, routed)
    routes = router.route(routed)
    router.draw(canvas, routes)
    reports = [route.report(grid) for route in routes]

    # ring
    islands = [island for row, _, _ in placed for island in row.islands]
    inner = canvas.bbox().enlarged(mos.CLEARANCE, mos.CLEARANCE)
    farthest = mos.latchup_distance(contact_line(inner), islands)
    if farthest >= rule(info["latchup"]):
        raise mos.PatternError(
            f"rows {rows!r} put diffusion {farthest / 1000:.3f} um from the guard ring's "
            f"contacts, and {info['latchup']} allows less than "
            f"{rule(info['latchup']) / 1000:g} um, so stack fewer rows"
        )
    ring = draw_ring(canvas, inner, device, bulk, label=labels and source != bulk)
    for row, _, _ in placed:
        for side, bar in row.dummy_bars:
            if side == "left":
                canvas.rect("li1", inner.left, bar.bottom, bar.right, bar.top)
            else:
                canvas.rect("li1", bar.left, bar.bottom, inner.right, bar.top)

    # Port labels on the routed pads. A source on the rail is strapped into the ring and
    # labelled where the strap meets it, so that no source current flows along the ring and
    # shifts the bulk of one finger against another.
    pads = {}
    for route in routes:
        pads.update(route.pads)
    port_pads = {}
    for net, pin in port_pins.items():
        pad = pads[grid.node(net, pin)]
        port_pads[net] = (pin.layer, pad)
        if net != bulk:
            if labels:
                canvas.label(pin.layer, net, pad)
            continue
        if pin.x == xs[0]:
            strap = canvas.rect("met1", ring.outer.left, pad.bottom, pad.left, pad.top)
        else:
            strap = canvas.rect("met1", pad.right, pad.bottom, ring.outer.right, pad.top)
        if labels:
            canvas.label("met1", net, strap)

    # devices, and the dummies on the net of the strip they share
    devices = []
    for letter in letters:
        fingers = sum(p.count(letter) for p in patterns)
        devices.append(mos.Device(letter, info["model"], widths[letter], length, fingers,
                                  nets[letter]["drain"], nets[letter]["gate"], source, bulk))
    for pattern in patterns:
        roles = mos.strip_roles(pattern)
        dummy_widths = mos.finger_widths(pattern, widths)
        count = len(pattern.fingers)
        for index in list(range(pattern.left)) + list(range(count - pattern.right, count)):
            net = _net(roles[index], nets, source)
            devices.append(mos.Device(f"D{len(devices)}", info["model"], dummy_widths[index],
                                      length, 1, net, bulk, net, bulk, dummy=True))
    ports = order + ([] if bulk in order else [bulk])
    return mos.Array(canvas=canvas, devices=devices, ports=ports, ring=ring,
                     routes=reports, pads=port_pads)
