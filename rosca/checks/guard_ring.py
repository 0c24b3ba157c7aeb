"""Guard-ring check: every ring in a GDS file is closed in tap, li1 and met1, surrounds every
transistor of its type, and has no stretch longer than 2 um without a contact."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rosca.build import CaseError, read_toml
from rosca.checks.layout import CheckError, read_layout
from rosca.tech import LAYERS

GAP_LIMIT_NM = 2000
CASES = Path("tests/cases/primitives")


@dataclass
class Ring:
    kind: str
    outer: db.Box
    inner: db.Box
    region: db.Region


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def find_rings(layout, cell):
    """Closed loops of tap, as a substrate ring (p+ tap) or an n-well ring (n+ tap)."""
    taps = _region(layout, cell, "tap")
    psdm, nsdm = _region(layout, cell, "psdm"), _region(layout, cell, "nsdm")
    rings = []
    for polygon in taps.each():
        if polygon.holes() != 1:
            continue
        region = db.Region(polygon)
        if (region - psdm).is_empty():
            kind = "substrate"
        elif (region - nsdm).is_empty():
            kind = "n-well"
        else:
            raise CheckError(f"tap loop at {polygon.bbox()} is neither all p+ nor all n+")
        inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        rings.append(Ring(kind, polygon.bbox(), inner, region))
    return sorted(rings, key=lambda ring: (ring.outer.left, ring.outer.bottom, ring.kind))


def _gates(layout, cell):
    """Gates of nfets (n+ diffusion out of an n-well) and of pfets (p+ diffusion in one)."""
    gates = (_region(layout, cell, "poly") & _region(layout, cell, "diff")).merged()
    wells = _region(layout, cell, "nwell")
    nfets = gates.interacting(_region(layout, cell, "nsdm")).not_interacting(wells)
    pfets = gates.interacting(_region(layout, cell, "psdm")).interacting(wells)
    return {"substrate": nfets, "n-well": pfets}


def _loop(region, cover):
    pieces = (region & cover).merged()
    return pieces.count() == 1 and next(pieces.each()).holes() == 1


def _stretches(ring, cuts):
    """Lengths along the ring's centre line between neighbouring contacts, in nm."""
    middle = db.Box((ring.outer.left + ring.inner.left) // 2, (ring.outer.bottom + ring.inner.bottom) // 2,
                    (ring.outer.right + ring.inner.right) // 2, (ring.outer.top + ring.inner.top) // 2)
    width, height = middle.width(), middle.height()
    length = 2 * (width + height)

    def along(x, y):
        # distance along the centre line, anticlockwise from its lower left corner
        sides = [(abs(y - middle.bottom), x - middle.left),
                 (abs(x - middle.right), width + y - middle.bottom),
                 (abs(y - middle.top), width + height + middle.right - x),
                 (abs(x - middle.left), 2 * width + height + middle.top - y)]
        return min(sides)[1]

    spans = []
    for cut in (ring.region & cuts).each():
        box = cut.bbox()
        centre = along(box.center().x, box.center().y)
        half = max(box.width(), box.height()) / 2
        spans.append((centre - half, centre + half))
    if not spans:
        return [length]
    spans.sort()
    gaps = [later[0] - earlier[1] for earlier, later in zip(spans, spans[1:])]
    gaps.append(spans[0][0] + length - spans[-1][1])
    return gaps


def judge(layout, cell):
    """Lines to print and failure lines."""
    rings = find_rings(layout, cell)
    gates = _gates(layout, cell)
    lines, failures = [], []
    if not rings:
        failures.append("no guard ring: no tap forms a closed loop")
    cover = {name: _region(layout, cell, name) for name in ("li1", "met1", "licon", "mcon")}
    for number, ring in enumerate(rings, 1):
        name = f"ring {number} ({ring.kind}, {ring.outer.width() / 1000:g} by "
        name += f"{ring.outer.height() / 1000:g} um at ({ring.outer.left / 1000:g}, "
        name += f"{ring.outer.bottom / 1000:g}))"
        surrounded = gates[ring.kind].inside(db.Region(ring.inner)).count()
        lines.append(f"{name}: tap loop closed, {surrounded} gates of its type inside")
        layers, contacts = ["li1", "met1"], ["licon", "mcon"]

        # Rings from other generators often stop at li1. Report the missing strap once,
        # rather than as an open met1 loop and an mcon gap all the way round.
        if (ring.region & cover["met1"]).is_empty():
            failures.append(f"{name}: no met1 strap over the ring, which must carry met1 "
                            "along its whole length")
            layers.remove("met1")
            if (ring.region & cover["mcon"]).is_empty():
                contacts.remove("mcon")

        for layer in layers:
            if not _loop(ring.region, cover[layer]):
                failures.append(f"{name}: its {layer} cover is not one closed loop")
        for contact in contacts:
            longest = max(_stretches(ring, cover[contact]))
            lines.append(f"{name}: longest stretch without {contact} {longest / 1000:.3f} um")
            if longest > GAP_LIMIT_NM:
                failures.append(f"{name}: {longest / 1000:.3f} um without {contact}, over the "
                                f"{GAP_LIMIT_NM / 1000:g} um limit")
    for kind, region in gates.items():
        if region.is_empty():
            continue
        inside = db.Region()
        for ring in rings:
            if ring.kind == kind:
                inside += region.inside(db.Region(ring.inner))
        outside = region - inside
        if not outside.is_empty():
            box = outside.bbox()
            failures.append(f"{outside.count()} {'nfet' if kind == 'substrate' else 'pfet'} "
                            f"gates lie outside every {kind} ring, within ({box.left / 1000:g}, "
                            f"{box.bottom / 1000:g}, {box.right / 1000:g}, {box.top / 1000:g}) um")
    return lines, failures


def check(gds, cell=None):
    return judge(*read_layout(gds, cell))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rosca.checks.guard_ring")
    parser.add_argument("layouts", nargs="*", help="GDS files")
    parser.add_argument("--all", action="store_true",
                        help=f"every transistor case in {CASES}, against build/gds")
    args = parser.parse_args(argv)

    targets = [(Path(path), None) for path in args.layouts]
    if args.all:
        if not CASES.is_dir():
            parser.error(f"--all reads {CASES}, which is not under the current folder")
        for case in sorted(CASES.glob("*.toml")):
            try:
                kind = read_toml(case).get("cell")
            except CaseError as error:
                print(f"guard_ring: ERROR {case.stem}: {error}")
                return 2
            if kind == "mim":
                print(f"guard_ring: N/A {case.stem}: a MiM array has no transistor to guard")
                continue
            if kind == "column":
                print(f"guard_ring: N/A {case.stem}: columns stand between tap strips, whose "
                      "latch-up distance DRC judges, and have no guard ring")
                continue
            targets.append((Path("build/gds") / f"{case.stem}.gds", case.stem))
    if not targets:
        parser.error("name a GDS file or give --all")

    status = 0
    for path, cell in targets:
        name = cell or path.stem
        try:
            lines, failures = check(path, cell)
        except CheckError as error:
            print(f"guard_ring: ERROR {name}: {error}")
            status = max(status, 2)
            continue
        for line in lines:
            print(f"  {name}: {line}")
        for failure in failures:
            print(f"guard_ring: FAIL {name}: {failure}")
        if failures:
            status = max(status, 1)
        else:
            print(f"guard_ring: PASS {name}")
    return status


if __name__ == "__main__":
    sys.exit(main())
