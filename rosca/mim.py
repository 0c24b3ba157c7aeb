"""MiM unit capacitors and arrays of them, inside a ring of dummy units, wired by the router."""

import re
from dataclasses import dataclass

import klayout.db as db

from rosca.cells.routed import NET_NAME, NetError, check_sides, place_ports
from rosca.geometry import Canvas
from rosca.router import Grid, Net, Pin, Router, landing_pad
from rosca.tech import rule

MODEL = "sky130_fd_pr__cap_mim_m3_1"
LAYERS = ["met3", "met4"]
UNDER = ["met1", "met2"]
BOTTOM = "bot"
TRACK = max(Grid.pitches(LAYERS).values())

# met3 under capm, and the bottom plate's tab for its via3, which keeps capm.5 to capm
RIM = rule("capm.3")
TAB = rule("capm.5") + rule("via3.1") + rule("via3.5") - RIM
TAB_VIA = rule("capm.5") + rule("via3.1") // 2

# Units on whole tracks, with three met4 tracks in each column gap and three met3 tracks
# in each row gap kept capm.2b_a clear of every plate.
COLUMN_GAP = 2430
ROW_GAP = 5240
MARGIN_TRACKS = 6

# top plate contacts in the middle of the unit
TOP_VIAS = 3


class MimError(ValueError):
    pass


@dataclass
class Capacitor:
    name: str
    model: str
    width: int
    length: int
    fingers: int
    top: str
    bottom: str
    dummy: bool = False
    kind: str = "cap"

    def as_dict(self):
        return {"name": self.name, "model": self.model, "w_um": self.width / 1000,
                "l_um": self.length / 1000, "units": self.fingers, "top": self.top,
                "bottom": self.bottom, "dummy": self.dummy}


@dataclass
class MimArray:
    canvas: Canvas
    devices: list
    ports: list
    routes: list


def check_side(side):
    """The tab's via3 must land on a track, so half the side plus the tab's via offset is a
    whole number of tracks."""
    if (side // 2 + TAB_VIA) % TRACK or side % 10:
        steps = [2 * (k * TRACK - TAB_VIA) for k in range(2, 7)]
        raise MimError(f"unit side {side / 1000:g} um does not put the bottom plate's via3 on "
                       f"a {TRACK / 1000:g} um track; sides that do: "
                       f"{', '.join(f'{s / 1000:g}' for s in steps)} um")
    if side < rule("capm.1"):
        raise MimError(f"unit side {side / 1000:g} um is under the capm.1 width")


def _unit(canvas, x, y, side, dummy):
    """One unit centred at (x, y): capm on its met3 plate, a via3 array to a met4 pad in the
    middle, and a via2 under the plate's tab to a met2 pad for the bottom plate. A dummy's top
    plate is tied to its tab in met4."""
    half = side // 2
    plate = canvas.rect("met3", x - half - RIM, y - half - RIM, x + half + RIM + TAB, y + half + RIM)
    canvas.rect("capm", x - half, y - half, x + half, y + half)
    size, space = rule("via3.1"), rule("via3.2")
    span = TOP_VIAS * size + (TOP_VIAS - 1) * space
    vias = canvas.cuts("via3", db.Box(x - span // 2, y - span // 2, x + span // 2, y + span // 2),
                       size, space, 0, 0)
    grow = rule("m4.3")
    top = canvas.rect("met4", vias[0].left - grow, vias[0].bottom - grow,
                      vias[-1].right + grow, vias[-1].top + grow)

    tab_x = x + half + TAB_VIA
    cut = rule("via2.1a") // 2
    canvas.rect("via2", tab_x - cut, y - cut, tab_x + cut, y + cut)
    across, along = cut + rule("via2.4"), cut + rule("via2.5")
    canvas.rect("met2", tab_x - across, y - along, tab_x + across, y + along)
    if dummy:
        canvas.rect("via3", tab_x - size // 2, y - size // 2, tab_x + size // 2, y + size // 2)
        across, along = landing_pad("met4", LAYERS)
        canvas.rect("met4", top.right, y - across // 2, tab_x + across // 2, y + across // 2)
    return plate, tab_x


def build_mim(name, side, rows, nets, ports):
    """Units of `side` nm on a fixed pitch, assigned to capacitors by pattern rows of letters
    and dummies `d`, inside one more ring of dummy units. `nets` names each letter's top plate;
    every bottom plate and every dummy sits on `bot`."""
    check_side(side)
    if not isinstance(rows, list) or not rows or not all(
            isinstance(r, str) and re.fullmatch(r"[A-Zd]+", r) for r in rows):
        raise MimError(f"rows {rows!r} are not pattern strings of capital letters and d")
    if len({len(r) for r in rows}) != 1:
        raise MimError(f"rows {rows!r} differ in length")
    letters = sorted({c for r in rows for c in r if c != "d"})
    if not letters:
        raise MimError(f"rows {rows!r} hold no capacitor")
    if sorted(nets) != letters:
        raise NetError("nets", f"nets name {sorted(nets)}, and the rows hold {letters}")
    for letter, net in nets.items():
        if not isinstance(net, str) or not NET_NAME.fullmatch(net) or net == BOTTOM:
            raise NetError("nets", f"capacitor {letter}: {net!r} is not a net name other than "
                                   f"{BOTTOM}")
    names = sorted(set(nets.values()))
    if len(names) != len(letters):
        raise NetError("nets", "two capacitors share a top plate net")
    order = check_sides(ports, names + [BOTTOM])

    # units, with the ring of dummies
    width = len(rows[0]) + 2
    grid_rows = ["d" * width] + [f"d{r}d" for r in rows] + ["d" * width]
    canvas = Canvas(name)
    pitch_x = -(-(side + 2 * RIM + TAB + COLUMN_GAP) // TRACK) * TRACK
    pitch_y = -(-(side + 2 * RIM + ROW_GAP) // TRACK) * TRACK
    pins = {net: [] for net in order}
    units = []
    for j, row in enumerate(reversed(grid_rows)):
        for i, letter in enumerate(row):
            x, y = i * pitch_x, j * pitch_y
            plate, tab_x = _unit(canvas, x, y, side, letter == "d")
            pins[BOTTOM].append(Pin("met2", tab_x, y))
            if letter != "d":
                pins[nets[letter]].append(Pin("met4", x, y))
            units.append((letter, x, y, plate, tab_x))
    plates = canvas.bbox()
    margin = MARGIN_TRACKS * TRACK

    # Top plates are routed on met3 and met4, and the bottom plates under the array on met1
    # and met2, so that the two meet only where they cross.
    xs = range((plates.left - margin) // TRACK * TRACK, plates.right + margin, TRACK)
    ys = range((plates.bottom - margin) // TRACK * TRACK, plates.top + margin, TRACK)
    top_grid = Grid(list(xs), list(ys), LAYERS)
    top_ports = place_ports(_subset(ports, names), top_grid.xs, top_grid.ys, "met3", "met4")
    top_router = Router(top_grid)
    top_nets = [Net(net, pins[net] + [top_ports[net]]) for net in order if net != BOTTOM]
    top_router.block_cell(canvas.cell, canvas.layer, top_nets)
    for letter, x, y, plate, tab_x in units:
        # a unit's footprint on met4 is its own top plate's, and met3 keeps capm.2b_a
        top_router.reserve("met4", plate, nets[letter] if letter != "d" else "")
        top_router.reserve("met3", plate.enlarged(rule("capm.2b"), rule("capm.2b")))
    top_routes = top_router.route(top_nets)

    # The bottom plates' tracks run only down the tab columns and along the unit rows, under
    # the plates, so that they cross the top plates' channels and never run along them.
    bottom_grid = Grid(sorted({u[4] for u in units}), sorted({u[2] for u in units}), UNDER)
    bottom_port = place_ports(_subset(ports, [BOTTOM]), bottom_grid.xs, bottom_grid.ys,
                              "met1", "met2")[BOTTOM]
    bottom_router = Router(bottom_grid)
    bottom_net = [Net(BOTTOM, pins[BOTTOM] + [bottom_port])]
    bottom_router.block_cell(canvas.cell, canvas.layer, bottom_net)
    bottom_routes = bottom_router.route(bottom_net)

    # draw once both have routed, and label the ports
    top_router.draw(canvas, top_routes)
    bottom_router.draw(canvas, bottom_routes)
    for router, routes, port_pins in ((top_router, top_routes, top_ports),
                                      (bottom_router, bottom_routes, {BOTTOM: bottom_port})):
        pads = {}
        for route in routes:
            pads.update(route.pads)
        for net, pin in port_pins.items():
            canvas.label(pin.layer, net, pads[router.grid.node(net, pin)])
    reports = [route.report(top_grid) for route in top_routes] + \
              [route.report(bottom_grid) for route in bottom_routes]

    devices = []
    for letter in letters:
        count = sum(r.count(letter) for r in rows)
        devices.append(Capacitor(letter, MODEL, side, side, count, nets[letter], BOTTOM))
    dummies = sum(r.count("d") for r in grid_rows)
    devices.append(Capacitor("D", MODEL, side, side, dummies, BOTTOM, BOTTOM, dummy=True))
    return MimArray(canvas=canvas, devices=devices, ports=names + [BOTTOM], routes=reports)


def _subset(ports, names):
    return {side: [net for net in listed if net in names] for side, listed in ports.items()}
