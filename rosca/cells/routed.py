"""Rows of several devices with a common source, wired to their ports by the grid router."""

import re

import klayout.db as db

from rosca import mos
from rosca.geometry import Canvas, snap_down
from rosca.guard import contact_line, draw_ring
from rosca.router import Grid, Net, Pin, Router
from rosca.tech import DEVICES, rule

LAYERS = ["met1", "met2"]
SIDES = ("left", "bottom", "right", "top")
NET_NAME = re.compile(r"[a-z][a-z0-9_]*")


class NetError(ValueError):
    def __init__(self, parameter, message):
        super().__init__(message)
        self.parameter = parameter


def tracks(required, low, high, pitch):
    """Required tracks, and fill tracks a pitch apart out to `low` and `high`."""
    tracks = []
    for index, track in enumerate(required):
        tracks.append(track)
        step = track + pitch
        following = required[index + 1] if index + 1 < len(required) else high + pitch
        while step <= following - pitch and step <= high:
            tracks.append(step)
            step += pitch
    step = required[0] - pitch
    while step >= low:
        tracks.insert(0, step)
        step -= pitch
    return tracks


def _source_bus(canvas, row, y, width, middle, tap):
    """A met3 bus over the row, joined to every source strip by columns of via1 and via2
    along the strip and fed through one more via2 at `tap`, right of the row. Routed met1
    and met2 alone leave the sources of a mirror a few hundred ohms apart, which skews its
    copy by 0.2 %, and a feed on one strip favours that strip's fingers."""
    cut = rule("via2.1a") // 2
    across = cut + rule("via2.4")
    along = cut + rule("via2.5")
    sources = [center for center, role in row.strips if role == "s"]
    for center in sources:
        strip = db.Box(center - cut, y, center + cut, y + width)
        vias = canvas.cuts("via", strip, rule("via.1a"), rule("via.2"), 0, 0)
        tops = canvas.cuts("via2", strip, rule("via2.1a"), rule("via2.2"), 0, rule("m3.4"))
        low = min(min(v.bottom for v in vias) - rule("m2.5"), tops[0].bottom - rule("via2.5"))
        high = max(max(v.top for v in vias) + rule("m2.5"), tops[-1].top + rule("via2.5"))
        canvas.rect("met2", center - across, low, center + across, high)
    canvas.rect("met2", tap - across, middle - along, tap + across, middle + along)
    canvas.rect("via2", tap - cut, middle - cut, tap + cut, middle + cut)
    reach = cut + rule("m3.4")
    canvas.rect("met3", sources[0] - reach, y, tap + reach, y + width)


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


def build_routed(name, device, width, length, rows, nets, ports, source="s"):
    """Stacked rows of several devices, sizes in nm. `nets` maps each device letter to its
    drain and gate net, and `ports` each side to the nets whose ports stand there. A source
    named after the ring's rail is tied to the ring."""
    if device not in DEVICES:
        raise mos.PatternError(f"unknown device {device!r}")
    info = DEVICES[device]
    bulk = info["bulk"]
    mos.check_size(device, width, length)
    patterns = [mos.parse_pattern(text) for text in rows]
    if len({len(p.fingers) for p in patterns}) != 1 or len({p.left for p in patterns}) != 1:
        raise mos.PatternError(f"rows {rows!r} differ in length or dummies, and stacked rows must match")
    letters = sorted({u for p in patterns for u in p.units})
    order = check_nets(letters, nets, ports, bulk, source)

    # rows, each with its source bus fed two tracks right of its last strip
    pitch = max(Grid.pitches(LAYERS).values())
    levels = mos.row_levels(width, "top")
    floor = min(levels.column_bottom, -rule("poly.8"))
    channel = len(order) + 1
    row_pitch = levels.bar_top - floor + (channel + 1) * pitch
    canvas = Canvas(name)
    placed = []
    for index, pattern in enumerate(patterns):
        y = index * row_pitch
        row = mos.draw_devices(canvas, y, pattern, device, width, length, "top")
        middle = y + snap_down(width // 2)
        for center, role in row.strips:
            half = mos.COLUMN_WIDTH // 2
            canvas.rect("met1", center - half, y + levels.column_bottom,
                        center + half, y + levels.column_top)
            if role != "s":
                cut = rule("via.1a") // 2
                canvas.rect("via", center - cut, middle - cut, center + cut, middle + cut)
        _source_bus(canvas, row, y, width, middle, row.strips[-1][0] + 2 * pitch)
        placed.append((row, middle, y + (levels.bar_bottom + levels.bar_top) // 2))

    # tracks
    sides = {side: ports.get(side, []) for side in SIDES}
    below = max(len(sides["left"]), len(sides["right"])) + 2
    above = len(order) + 1
    beside = max(len(sides["bottom"]), len(sides["top"])) + 2
    required_y = sorted(y for _, middle, bar in placed for y in (middle, bar))
    ys = tracks(required_y, floor - below * pitch, required_y[-1] + above * pitch, pitch)
    columns = [center for center, _ in placed[0][0].strips]
    xs = tracks(columns, columns[0] - beside * pitch, columns[-1] + 3 * pitch, pitch)
    grid = Grid(xs, ys, LAYERS)

    # pins of the devices and the ports
    pins = {net: [] for net in order}
    for row, middle, bar in placed:
        for center, role in row.strips:
            if role != "s":
                pins[nets[role]["drain"]].append(Pin("met2", center, middle))
        pins[source].append(Pin("met2", row.strips[-1][0] + 2 * pitch, middle))
        for run in row.runs:
            pins[nets[run.letter]["gate"]].append(Pin("met1", run.drains[0], bar))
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
    inner = canvas.bbox().enlarged(mos.CLEARANCE, mos.CLEARANCE)
    farthest = mos.latchup_distance(contact_line(inner), [row.diff for row, _, _ in placed])
    if farthest >= rule(info["latchup"]):
        raise mos.PatternError(
            f"rows {rows!r} put diffusion {farthest / 1000:.3f} um from the guard ring's "
            f"contacts, and {info['latchup']} allows less than "
            f"{rule(info['latchup']) / 1000:g} um, so stack fewer rows"
        )
    ring = draw_ring(canvas, inner, device, bulk, label=source != bulk)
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
    for net, pin in port_pins.items():
        pad = pads[grid.node(net, pin)]
        if net != bulk:
            canvas.label(pin.layer, net, pad)
            continue
        if pin.x == xs[0]:
            strap = canvas.rect("met1", ring.outer.left, pad.bottom, pad.left, pad.top)
        else:
            strap = canvas.rect("met1", pad.right, pad.bottom, ring.outer.right, pad.top)
        canvas.label("met1", net, strap)

    # devices
    devices = []
    for letter in letters:
        fingers = sum(2 * p.units.count(letter) for p in patterns)
        devices.append(mos.Device(letter, info["model"], width, length, fingers,
                                  nets[letter]["drain"], nets[letter]["gate"], source, bulk))
    for pattern in patterns:
        for _ in range(pattern.left + pattern.right):
            devices.append(mos.Device(f"D{len(devices)}", info["model"], width, length, 1,
                                      source, bulk, source, bulk, dummy=True))
    ports = order + ([] if bulk in order else [bulk])
    return mos.Array(canvas=canvas, devices=devices, ports=ports, ring=ring,
                     routes=reports)
