"""Grid router for primitives and small blocks, with its own metal and via rules."""

import heapq
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field

import klayout.db as db

from rosca.geometry import GRID, snap_up
from rosca.tech import rule

# metal: direction, width, spacing, minimum area (nm, nm2)
STACK = ("li1", "met1", "met2", "met3", "met4")
DIRECTION = {"li1": "v", "met1": "h", "met2": "v", "met3": "h", "met4": "v"}
METALS = {
    "li1": (rule("li.1"), rule("li.3"), rule("li.6")),
    "met1": (rule("m1.1"), rule("m1.2"), rule("m1.6")),
    "met2": (rule("m2.1"), rule("m2.2"), rule("m2.6")),
    "met3": (rule("m3.1"), rule("m3.2"), rule("m3.6")),
    "met4": (rule("m4.1"), rule("m4.2"), rule("m4.4a")),
}


@dataclass(frozen=True)
class Via:
    name: str
    size: int
    spacing: int
    # enclosures on the metal below and above: on all sides, and on two opposite sides
    lower: tuple
    upper: tuple


VIAS = {
    "li1": Via("mcon", rule("ct.1"), rule("ct.2"), (rule("ct.4"), rule("ct.4")),
               (rule("m1.4"), rule("m1.5"))),
    "met1": Via("via", rule("via.1a"), rule("via.2"), (rule("via.4a"), rule("via.5a")),
                (rule("m2.4"), rule("m2.5"))),
    "met2": Via("via2", rule("via2.1a"), rule("via2.2"), (rule("via2.4"), rule("via2.5")),
                (rule("m3.4"), rule("m3.4"))),
    "met3": Via("via3", rule("via3.1"), rule("via3.2"), (rule("via3.4"), rule("via3.5")),
                (rule("m4.3"), rule("m4.3"))),
}

VIA_COST = 1000
RETRIES = 8
FREE, BLOCKED = None, ""


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    layer: str
    x: int
    y: int

    def __str__(self):
        return f"{self.layer} ({self.x / 1000:g}, {self.y / 1000:g})"


@dataclass
class Net:
    name: str
    pins: list


@dataclass
class Route:
    net: str
    nodes: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)
    cost: int = 0

    def report(self, grid):
        length = sum(grid.distance(a, b) for a, b in self.segments)
        layers = sorted({grid.layers[node[0]] for node in self.nodes}, key=STACK.index)
        return {"net": self.net, "length_um": length / 1000, "vias": len(self.vias),
                "layers": layers}


def landing_pad(name, layers):
    """Across and along sizes of the widest via pad on a layer, grown to its minimum area."""
    width, _, area = METALS[name]
    across, along = width, width
    position = STACK.index(name)
    landings = []
    if position and STACK[position - 1] in layers:
        landings.append((VIAS[STACK[position - 1]], VIAS[STACK[position - 1]].upper))
    if name in VIAS and STACK[position + 1] in layers:
        landings.append((VIAS[name], VIAS[name].lower))
    for via, (enclose, enclose_end) in landings:
        across = max(across, via.size + 2 * enclose)
        along = max(along, via.size + 2 * enclose_end)
    across = _even(across)
    return across, _even(max(along, area / across))


def _even(value):
    # pads are centred on a track, so their sizes stay on a 10 nm step
    return 2 * snap_up(value / 2)


class Grid:
    """Tracks in x for the vertical layers and in y for the horizontal ones, nm."""

    def __init__(self, xs, ys, layers):
        for name in layers:
            if name not in METALS:
                raise RouteError(f"unknown routing layer {name!r}")
        if list(layers) != [n for n in STACK if n in layers]:
            raise RouteError(f"routing layers {list(layers)} are not a contiguous stack")
        indexes = [STACK.index(n) for n in layers]
        if indexes != list(range(indexes[0], indexes[0] + len(indexes))):
            raise RouteError(f"routing layers {list(layers)} are not a contiguous stack")
        self.layers = list(layers)
        self.xs = sorted(xs)
        self.ys = sorted(ys)
        self.pads = {name: landing_pad(name, self.layers) for name in self.layers}
        for axis, values, direction in (("x", self.xs, "v"), ("y", self.ys, "h")):
            if not values or any(v % GRID for v in values):
                raise RouteError(f"{axis} tracks must be given on the {GRID} nm grid")
            need = max((self.pitch(n) for n in self.layers if DIRECTION[n] == direction),
                       default=0)
            gaps = [b - a for a, b in zip(values, values[1:])]
            if gaps and min(gaps) < need:
                raise RouteError(f"{axis} tracks {min(gaps)} nm apart, under the {need} nm pitch")

    @classmethod
    def uniform(cls, columns, rows, layers, origin=(0, 0)):
        pitch = max(cls.pitches(layers).values())
        return cls([origin[0] + i * pitch for i in range(columns)],
                   [origin[1] + j * pitch for j in range(rows)], layers)

    @staticmethod
    def pitches(layers):
        return {name: landing_pad(name, layers)[0] + METALS[name][1] for name in layers}

    def pitch(self, name):
        return self.pads[name][0] + METALS[name][1]

    def point(self, node):
        _, i, j = node
        return self.xs[i], self.ys[j]

    def distance(self, a, b):
        (xa, ya), (xb, yb) = self.point(a), self.point(b)
        return abs(xa - xb) + abs(ya - yb)

    def pad_box(self, node):
        x, y = self.point(node)
        across, along = self.pads[self.layers[node[0]]]
        if DIRECTION[self.layers[node[0]]] == "h":
            return db.Box(x - along // 2, y - across // 2, x + along // 2, y + across // 2)
        return db.Box(x - across // 2, y - along // 2, x + across // 2, y + along // 2)

    def segment_box(self, a, b):
        return self.pad_box(a) + self.pad_box(b)

    def cut_box(self, node):
        x, y = self.point(node)
        half = VIAS[self.layers[node[0]]].size // 2
        return db.Box(x - half, y - half, x + half, y + half)

    def node(self, net, pin):
        if pin.layer not in self.layers:
            raise RouteError(f"net {net}: pin {pin} is on {pin.layer!r}, not a routing layer "
                             f"({', '.join(self.layers)})")
        i, j = bisect_left(self.xs, pin.x), bisect_left(self.ys, pin.y)
        if i == len(self.xs) or self.xs[i] != pin.x or j == len(self.ys) or self.ys[j] != pin.y:
            raise RouteError(f"net {net}: pin {pin} is off the grid")
        return self.layers.index(pin.layer), i, j

    def neighbours(self, node):
        layer, i, j = node
        if DIRECTION[self.layers[layer]] == "h":
            steps = [(layer, i - 1, j), (layer, i + 1, j)]
        else:
            steps = [(layer, i, j - 1), (layer, i, j + 1)]
        for step in steps:
            if 0 <= step[1] < len(self.xs) and 0 <= step[2] < len(self.ys):
                yield step, False
        for other in (layer - 1, layer + 1):
            if 0 <= other < len(self.layers):
                yield (other, i, j), True

    def same_track(self, node):
        """Nodes on the node's own track too close for another net's pad."""
        layer, i, j = node
        name = self.layers[layer]
        reach = self.pads[name][1] + METALS[name][1]
        if DIRECTION[name] == "h":
            low, high = bisect_right(self.xs, self.xs[i] - reach), bisect_left(self.xs, self.xs[i] + reach)
            return [(layer, k, j) for k in range(low, high) if k != i]
        low, high = bisect_right(self.ys, self.ys[j] - reach), bisect_left(self.ys, self.ys[j] + reach)
        return [(layer, i, k) for k in range(low, high) if k != j]


class Router:
    def __init__(self, grid, via_cost=VIA_COST, retries=RETRIES):
        self.grid = grid
        self.via_cost = via_cost
        self.retries = retries
        self.node_owner = {}
        self.edge_owner = {}
        self.cut_blocked = set()

    def block_cell(self, cell, layer_index, nets):
        """Mark the grid against every shape drawn in `cell`, grown by its layer's spacing.
        A shape that holds a pin of a net blocks every net but that one."""
        layout = cell.layout()
        pins = [(self.grid.node(net.name, pin), net.name, pin) for net in nets for pin in net.pins]
        for position, name in enumerate(self.grid.layers):
            shapes = db.Region(cell.begin_shapes_rec(layer_index(name)))
            if shapes.is_empty():
                continue
            owners = []
            for polygon in shapes.merged().each():
                held = {net for node, net, pin in pins if node[0] == position and
                        polygon.inside(db.Point(pin.x, pin.y))}
                if len(held) > 1:
                    raise RouteError(f"nets {', '.join(sorted(held))} have pins on one {name} shape")
                owners.append((polygon, held.pop() if held else BLOCKED))
            spacing = METALS[name][1]
            for box in (shape.bbox() for shape in shapes.each()):
                owner = next((net for polygon, net in owners if polygon.inside(box.center())),
                             BLOCKED)
                self._block(position, box.enlarged(spacing, spacing), owner)
        for position, name in enumerate(self.grid.layers[:-1]):
            via = VIAS[name]
            cuts = db.Region(cell.begin_shapes_rec(layer_index(via.name)))
            for box in (shape.bbox() for shape in cuts.each()):
                self._block_cuts(position, box.enlarged(via.spacing, via.spacing))

    def reserve(self, layer, box, net=BLOCKED):
        """Keep the nodes and wires of `layer` that overlap `box` for `net` alone, or for no
        net at all."""
        self._block(self.grid.layers.index(layer), box, net)

    def _span(self, values, low, high, reach):
        return range(bisect_right(values, low - reach), bisect_left(values, high + reach))

    def _block(self, layer, grown, owner):
        grid = self.grid
        across, along = grid.pads[grid.layers[layer]]
        reach = max(across, along)
        for i in self._span(grid.xs, grown.left, grown.right, reach):
            for j in self._span(grid.ys, grown.bottom, grown.top, reach):
                node = (layer, i, j)
                if _overlaps(grid.pad_box(node), grown):
                    self.node_owner[node] = _merge(self.node_owner.get(node, FREE), owner)
                for step, is_via in grid.neighbours(node):
                    if not is_via and step > node and _overlaps(grid.segment_box(node, step), grown):
                        key = (node, step)
                        self.edge_owner[key] = _merge(self.edge_owner.get(key, FREE), owner)

    def _block_cuts(self, layer, grown):
        grid = self.grid
        half = VIAS[grid.layers[layer]].size
        for i in self._span(grid.xs, grown.left, grown.right, half):
            for j in self._span(grid.ys, grown.bottom, grown.top, half):
                if _overlaps(grid.cut_box((layer, i, j)), grown):
                    self.cut_blocked.add((layer, i, j))

    def route(self, nets):
        """Route every net as a tree, in the order given. A net that fails moves to the
        front and all nets are routed again, at most `retries` times."""
        names = [net.name for net in nets]
        if len(set(names)) != len(names):
            raise RouteError(f"net names repeat in {names}")
        pins = {}
        for net in nets:
            if not net.pins:
                raise RouteError(f"net {net.name} has no pin")
            for pin in net.pins:
                node = self.grid.node(net.name, pin)
                if pins.get(node, net.name) != net.name:
                    raise RouteError(f"nets {pins[node]} and {net.name} share the grid point of "
                                     f"pin {pin}")
                pins[node] = net.name
        for node, name in pins.items():
            for other in self.grid.same_track(node):
                if pins.get(other, name) != name:
                    raise RouteError(f"net {name}: pin {self._pin(node)} is too close to a pin "
                                     f"of net {pins[other]} on the same {self.grid.layers[node[0]]} "
                                     "track")
        order = list(nets)
        for attempt in range(self.retries + 1):
            try:
                return self._route_all(order, pins)
            except _Unrouted as failure:
                if attempt == self.retries:
                    raise RouteError(
                        f"net {failure.net}: pin {failure.pin} cannot be reached, after "
                        f"{self.retries} rip-ups") from None
                order = [n for n in order if n.name == failure.net] + \
                        [n for n in order if n.name != failure.net]

    def _pin(self, node):
        x, y = self.grid.point(node)
        return Pin(self.grid.layers[node[0]], x, y)

    def _route_all(self, order, pins):
        claims = dict(pins)
        routes = {}
        for net in order:
            route = Route(net.name)
            nodes = [self.grid.node(net.name, pin) for pin in net.pins]
            for node, pin in zip(nodes, net.pins):
                if not self._usable(node, net.name, claims):
                    raise _Unrouted(net.name, pin)
            tree = {nodes[0]}
            for node, pin in zip(nodes[1:], net.pins[1:]):
                if node in tree:
                    continue
                found = self._search(tree, node, net.name, claims)
                if found is None:
                    raise _Unrouted(net.name, pin)
                path, cost = found
                route.cost += cost
                for a, b in zip(path, path[1:]):
                    if a[0] == b[0]:
                        route.segments.append((a, b))
                    else:
                        route.vias.append(min(a, b))
                tree.update(path)
                for step in path:
                    claims[step] = net.name
            route.nodes = sorted(tree)
            routes[net.name] = route
        return [routes[net.name] for net in order if net.name in routes]

    def _usable(self, node, net, claims):
        if claims.get(node, net) != net:
            return False
        if self.node_owner.get(node, FREE) not in (FREE, net):
            return False
        return all(claims.get(other, net) == net for other in self.grid.same_track(node))

    def _search(self, tree, target, net, claims):
        """A* from any node of the tree to the target, over usable nodes."""
        grid = self.grid
        tx, ty = grid.point(target)

        def estimate(node):
            x, y = grid.point(node)
            return abs(x - tx) + abs(y - ty) + self.via_cost * abs(node[0] - target[0])

        cost = {node: 0 for node in tree}
        came = {}
        queue = [(estimate(node), 0, node) for node in tree]
        heapq.heapify(queue)
        while queue:
            _, spent, node = heapq.heappop(queue)
            if node == target:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1], spent
            if spent > cost[node]:
                continue
            for step, is_via in grid.neighbours(node):
                if not self._usable(step, net, claims):
                    continue
                if is_via:
                    if min(node, step) in self.cut_blocked:
                        continue
                    added = self.via_cost
                else:
                    key = (min(node, step), max(node, step))
                    if self.edge_owner.get(key, FREE) not in (FREE, net):
                        continue
                    added = grid.distance(node, step)
                total = spent + added
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total + estimate(step), total, step))
        return None

    def draw(self, canvas, routes):
        """Draw every route: pads and wires merged a net and a layer, then the cuts."""
        grid = self.grid
        for route in routes:
            for position, name in enumerate(grid.layers):
                metal = db.Region()
                for node in route.nodes:
                    if node[0] == position:
                        metal.insert(grid.pad_box(node))
                        route.pads[node] = grid.pad_box(node)
                for a, b in route.segments:
                    if a[0] == position:
                        metal.insert(grid.segment_box(a, b))
                for polygon in metal.merged().each():
                    canvas.cell.shapes(canvas.layer(name)).insert(polygon)
            for node in route.vias:
                box = grid.cut_box(node)
                canvas.rect(VIAS[grid.layers[node[0]]].name, box.left, box.bottom,
                            box.right, box.top)


class _Unrouted(Exception):
    def __init__(self, net, pin):
        super().__init__(net)
        self.net = net
        self.pin = pin


def _overlaps(a, b):
    return a.left < b.right and b.left < a.right and a.bottom < b.top and b.bottom < a.top


def _merge(current, owner):
    if current is FREE:
        return owner
    return current if current == owner else BLOCKED
