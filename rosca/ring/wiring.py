"""Wiring capacitance of a layout's named nets, estimated from the kit's Magic coefficients."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rosca.checks.layout import CheckError, connect, read_layout

RING_NODES = ("n1", "n2", "n3", "n4", "n5")
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"
ATTOFARAD = 1e-18

# Magic type groups of each layer, as a wire and as the plate under another wire
WIRE_TYPES = {"poly": "*poly", "li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3"}
PLATE_TYPES = {
    "active": ("allactivenonfet", "allactive"),
    "poly": ("allpolynonres",),
    "li1": ("allli",),
    "met1": ("allm1",),
    "met2": ("allm2",),
}

# Each wire layer looks down through these planes in turn, and a plane's shapes of any net
# shield the wire from the planes and the substrate below. Poly and active share a plane.
PLANES_BELOW = {
    "poly": [],
    "li1": [("poly", "active")],
    "met1": [("li1",), ("poly", "active")],
    "met2": [("met1",), ("li1",), ("poly", "active")],
    "met3": [("met2",), ("met1",), ("li1",), ("poly", "active")],
}

LABELLED = ("li1", "met1", "met2", "met3")


class WiringError(Exception):
    """The estimate cannot be made; never a zero."""


@dataclass
class Coefficients:
    """Magic's nominal figures, with areas and lengths in um. Area and overlap caps are in
    aF/um², perimeter caps in aF/um. Facing edges on one layer couple by
    value × length / (spacing + offset) aF, with (value, offset) from the sidewall entry."""
    area: dict
    perimeter: dict
    overlap: dict
    sidewall: dict
    halo: float


@dataclass
class NetWiring:
    """A net's capacitance to the substrate, and its coupling to each other net, in farads."""
    ground: float = 0.0
    coupling: dict = field(default_factory=dict)

    @property
    def total(self):
        return self.ground + sum(self.coupling.values())

    def add(self, other, value):
        self.coupling[other] = self.coupling.get(other, 0.0) + value


def tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is unset, so the kit's Magic tech file cannot be found")
    return Path(root) / MAGIC_TECH


def _variants(words):
    if words[1:] == ["*"]:
        return None
    return {name.strip("()") for name in "".join(words[1:]).split(",")}


def _nominal_lines(path):
    """The extract section's lines that Magic reads in the default variant."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"cannot read the Magic tech file: {error}") from None
    lines, inside, variants = [], False, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            return lines
        if words[0] == "variants":
            variants = _variants(words)
        elif variants is None or "" in variants:
            lines.append((number, words))
    raise WiringError(f"{path}: no complete extract section")


def read_coefficients(path=None):
    path = Path(path) if path else tech_path()
    found = {}
    for number, words in _nominal_lines(path):
        if words[0] == "defaultoverlap" and len(words) > 3:
            key = (words[0], words[1], words[3])
        elif words[0].startswith("default") and len(words) > 1:
            key = (words[0], words[1])
        else:
            key = (words[0],)
        found.setdefault(key, []).append((number, words))

    def line(*key):
        entries = found.get(key, [])
        if len(entries) != 1:
            raise WiringError(f"{path}: expected one '{' '.join(key)}' line in the nominal "
                              f"extract style, found {len(entries)}")
        return entries[0]

    def number(entry, index, optional=False):
        where, words = entry
        if optional and index >= len(words):
            return 0.0
        try:
            value = float(words[index])
        except (ValueError, IndexError):
            value = math.nan

        # an offset may be zero, a capacitance may not
        if not math.isfinite(value) or value < 0 or (value == 0 and not optional):
            raise WiringError(f"{path} line {where}: unparsed {' '.join(words)!r}")
        return value

    def overlap(upper, lower):
        keys = [("defaultoverlap", WIRE_TYPES[upper], types) for types in PLATE_TYPES[lower]]
        present = [key for key in keys if key in found]
        if len(present) != 1:
            raise WiringError(f"{path}: expected one defaultoverlap line for {upper} over "
                              f"{lower}, found {len(present)}")
        return number(line(*present[0]), -1)

    return Coefficients(
        area={layer: number(line("defaultareacap", types), -1)
              for layer, types in WIRE_TYPES.items()},
        perimeter={layer: number(line("defaultperimeter", types), -1)
                   for layer, types in WIRE_TYPES.items()},
        overlap={(upper, lower): overlap(upper, lower)
                 for upper, planes in PLANES_BELOW.items() for plane in planes for lower in plane},
        sidewall={layer: (number(line("defaultsidewall", types), 3),
                          number(line("defaultsidewall", types), 4, optional=True))
                  for layer, types in WIRE_TYPES.items()},
        halo=number(line("sidehalo"), 1))


def _read_layout(path):
    try:
        layout, top = read_layout(path)
    except CheckError as error:
        raise WiringError(str(error)) from None

    # Flatten the copy in memory, so that every net and its shapes sit in the top circuit.
    top.flatten(True)
    return layout, top


def _copy(region):
    return db.Region(list(region.each()))


def _extract(path):
    """Each net's shapes by layer, and every net's shapes of each layer together."""
    layout, top = _read_layout(path)
    l2n, layers, source_drain = connect(layout, top, LABELLED)

    # Plain copies, since the extractor's deep regions die with it. Gate area is left to the
    # device models, so poly wire is the poly off the diffusion.
    sources = {"active": [source_drain, layers["tap"]], "poly": [layers["poly"]]}
    sources.update({name: [layers[name]] for name in ("li1", "met1", "met2", "met3")})
    diff = _copy(layers["diff"])
    shapes = {}
    for net in l2n.netlist().circuit_by_name(top.name).each_net():
        name = net.expanded_name()
        if name in shapes:
            raise WiringError(f"{path}: net {name} is drawn in unconnected pieces")
        shapes[name] = {layer: _copy(sum((l2n.shapes_of_net(net, source, True)
                                          for source in found), db.Region()))
                        for layer, found in sources.items()}
        shapes[name]["poly wire"] = shapes[name]["poly"] - diff
    planes = {layer: _copy(sum(found, db.Region())) for layer, found in sources.items()}
    return shapes, planes, layout.dbu


def _overlaps(shapes, planes, coefficients, dbu, result):
    """Area and fringe to the substrate, and area coupling to the nets below."""
    for name, layers in shapes.items():
        for wire, planes_below in PLANES_BELOW.items():
            region = layers["poly wire" if wire == "poly" else wire]
            if region.is_empty():
                continue
            result[name].ground += (region.perimeter() * dbu * coefficients.perimeter[wire]
                                    * ATTOFARAD)

            # Each plane below takes what it covers, then shields it from what lies lower.
            uncovered = region
            for plane in planes_below:
                for lower in plane:
                    for other, other_layers in shapes.items():
                        if other == name:
                            continue
                        overlap = (uncovered & other_layers[lower]).area()
                        if overlap:
                            value = (overlap * dbu * dbu * coefficients.overlap[(wire, lower)]
                                     * ATTOFARAD)
                            result[name].add(other, value)
                            result[other].add(name, value)
                for lower in plane:
                    uncovered = uncovered - planes[lower]
            result[name].ground += (uncovered.area() * dbu * dbu * coefficients.area[wire]
                                    * ATTOFARAD)


def _open_length(pair, blockers):
    """The length of the pair's first edge that faces the second across an empty gap."""
    edge = pair.first
    length = edge.length()
    inside = db.Region(pair.polygon(0)) & blockers
    spans = []
    for polygon in inside.each():
        along = [((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / length
                 for point in polygon.each_point_hull()]
        spans.append((max(min(along), 0), min(max(along), length)))

    covered, reach = 0.0, 0.0
    for start, end in sorted(spans):
        start = max(start, reach)
        if end > start:
            covered += end - start
            reach = end
    return length - covered


def _sidewalls(shapes, planes, coefficients, dbu, result):
    """Coupling between facing edges of two nets on one layer, over the length that no
    third shape stands between them."""
    halo = round(coefficients.halo / dbu)
    blockers = dict(planes, poly=planes["poly"] + planes["active"])
    for wire, (value, offset) in coefficients.sidewall.items():
        layer = "poly wire" if wire == "poly" else wire
        drawn = [(name, layers[layer], layers[layer].bbox().enlarged(halo, halo))
                 for name, layers in shapes.items() if not layers[layer].is_empty()]
        for index, (name, region, reach) in enumerate(drawn):
            for other, other_region, _ in drawn[index + 1:]:
                if not reach.overlaps(other_region.bbox()):
                    continue
                pairs = region.separation_check(other_region, halo, False, db.Metrics.Projection)
                for pair in pairs.each():
                    spacing = pair.distance()
                    if spacing <= 0:
                        continue
                    length = _open_length(pair, blockers[wire]) * dbu
                    coupling = value * length / (spacing * dbu + offset) * ATTOFARAD
                    result[name].add(other, coupling)
                    result[other].add(name, coupling)


def net_wiring(gds_path, nets, tech=None):
    """Each requested net's capacitance to the substrate and its coupling to every other net,
    in farads. All fringe is taken to the substrate, also where a neighbour shields it."""
    coefficients = read_coefficients(tech)
    shapes, planes, dbu = _extract(gds_path)
    for name in nets:
        if name in shapes:
            continue
        joined = [net for net in shapes if name in net.split(",")]
        if joined:
            raise WiringError(f"{gds_path}: net {name} is shorted to other labels, as {joined[0]}")
        raise WiringError(f"{gds_path}: no net named {name} in the layout")

    result = {name: NetWiring() for name in shapes}
    _overlaps(shapes, planes, coefficients, dbu, result)
    _sidewalls(shapes, planes, coefficients, dbu, result)
    return {name: result[name] for name in nets}


def split(wiring, ring_nodes=RING_NODES):
    """A net's capacitance to everything but the ring nodes, and its coupling to them."""
    ring = sum(value for net, value in wiring.coupling.items() if net in ring_nodes)
    return wiring.total - ring, ring


def design_figure(wiring, ring_nodes=RING_NODES):
    """The figure for the design goal, with coupling to a ring node counted twice because
    neighbouring nodes swing in opposite senses."""
    rest, ring = split(wiring, ring_nodes)
    return rest + 2 * ring


def design_wiring(result, ring_nodes=RING_NODES):
    """Each ring node's design figure."""
    missing = [node for node in ring_nodes if node not in result]
    if missing:
        raise WiringError(f"no wiring for ring node {', '.join(missing)}")
    return {node: design_figure(result[node], ring_nodes) for node in ring_nodes}


def spread(figures):
    """Largest minus least of the figures."""
    values = list(figures.values() if isinstance(figures, dict) else figures)
    if not values:
        raise WiringError("no figure to take a spread of")
    return max(values) - min(values)


def report(result, nodes=RING_NODES + ("vring",), ring_nodes=RING_NODES):
    """Each node's wiring in fF, and the spread of the ring nodes' design figures."""
    lines = [f"{'node':<6} {'rest':>8} {'ring':>8} {'once':>8} {'design':>8}"]
    for node in nodes:
        if node not in result:
            raise WiringError(f"no wiring for node {node}")
        rest, ring = split(result[node], ring_nodes)
        lines.append(f"{node:<6} {rest * 1e15:8.3f} {ring * 1e15:8.3f} "
                     f"{(rest + ring) * 1e15:8.3f} {(rest + 2 * ring) * 1e15:8.3f}")
    figures = design_wiring(result, ring_nodes)
    lines.append(f"design spread over {', '.join(ring_nodes)}: {spread(figures) * 1e15:.3f} fF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosca.ring.wiring")
    parser.add_argument("gds", type=Path, help="the layout")
    parser.add_argument("--tech", type=Path, help="Magic tech file (default: the kit's)")
    args = parser.parse_args(argv)
    nodes = RING_NODES + ("vring",)
    try:
        for line in report(net_wiring(args.gds, nodes, args.tech), nodes):
            print(line)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
