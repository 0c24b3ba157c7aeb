"""Centroid check: each device's finger centroid in a GDS file against the placement that
its case file claims."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rosca.build import CaseError, read_toml
from rosca.checks.layout import CheckError, connect, read_layout
from rosca.mos import PatternError, parse_pattern
from rosca.placement import STYLES
from rosca.tech import LAYERS

LIMIT_NM = 5
CASES = Path("tests/cases/primitives")


@dataclass
class Finger:
    x: float
    y: float
    left: str
    right: str


@dataclass
class Verdict:
    lines: list
    failures: list
    centre: tuple
    centroids: dict


@dataclass
class Claim:
    placement: str
    rows: list
    drains: dict
    per_unit: int = 2

    def fingers(self, letter):
        return sum(self.per_unit * row.count(letter) for row in self.rows)


def read_claim(path):
    try:
        data = read_toml(path)
    except CaseError as error:
        raise CheckError(str(error)) from None
    claim = data.get("claim")
    style = data.get("placement")
    if style not in STYLES:
        raise CheckError(f"{path}: placement {style!r} is not one of {', '.join(STYLES)}")
    if not isinstance(claim, dict) or not isinstance(claim.get("rows"), list) or \
            not isinstance(claim.get("drains"), dict):
        raise CheckError(f"{path}: no [claim] table with rows and drains")
    capacitors = data.get("cell") == "mim"
    try:
        if capacitors:
            letters = {u for row in claim["rows"] for u in _mim_units(row)}
        else:
            letters = {u for row in claim["rows"] for u in parse_pattern(row).units}
    except PatternError as error:
        raise CheckError(f"{path}: claim: {error}") from None
    if len(letters) < 2:
        named = f"only device {min(letters)}" if letters else "no device"
        raise CheckError(f"{path}: claim: the rows name {named}, and a centroid claim "
                         "compares two or more devices")
    drains = claim["drains"]
    if set(drains) != letters or not all(isinstance(n, str) and n for n in drains.values()):
        raise CheckError(f"{path}: claim: drains {sorted(drains)} do not name the devices "
                         f"{sorted(letters)} of the rows")
    if len(set(drains.values())) != len(drains):
        raise CheckError(f"{path}: claim: two devices share a drain net")
    return Claim(style, claim["rows"], drains, 1 if capacitors else 2)


def _mim_units(row):
    if not isinstance(row, str) or not re.fullmatch(r"[A-Zd]+", row):
        raise PatternError(f"row {row!r} is not capital letters and d")
    return row.replace("d", "")


def read_fingers(path, cell=None):
    """Every gate finger of a GDS cell, with the nets of the diffusion on its two sides."""
    layout, top = read_layout(path, cell)

    l2n, layers, strips = connect(layout, top, ("li1", "met1", "met2"))
    gates = (layers["poly"] & layers["diff"]).merged()

    if gates.is_empty():
        return _read_units(path, layout, top)
    fingers = []
    for gate in gates.each():
        box = gate.bbox()
        middle = (box.bottom + box.top) // 2
        sides = []
        for x in (box.left - 1, box.right + 1):
            net = l2n.probe_net(strips, db.Point(x, middle))
            if net is None:
                raise CheckError(f"{path}: finger at ({box.center().x / 1000:g}, "
                                 f"{box.center().y / 1000:g}) um has no diffusion beside it")
            sides.append(net.expanded_name())
        fingers.append(Finger(box.center().x, box.center().y, *sides))
    if not fingers:
        raise CheckError(f"{path}: no gate finger (poly over diffusion) in cell {top.name}")
    return fingers


def _read_units(path, layout, top):
    """Every MiM unit (capm) of a cell, with the nets of its top plate and its bottom plate."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
             for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")}
    # via3 over capm contacts the top plate, elsewhere met3
    on_top = layer["via3"] & layer["capm"]
    off_top = layer["via3"] - layer["capm"]
    l2n.register(on_top, "via3_on_capm")
    l2n.register(off_top, "via3_on_met3")
    for name in layer:
        l2n.connect(layer[name])
    for lower, upper in (("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")):
        l2n.connect(layer[lower], layer[upper])
    for region in (on_top, off_top):
        l2n.connect(region)
        l2n.connect(region, layer["met4"])
    l2n.connect(layer["capm"], on_top)
    l2n.connect(layer["met3"], off_top)
    for metal in ("met1", "met2", "met3", "met4"):
        l2n.connect(layer[metal], l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}.label"]),
                                                      f"{metal}.label"))
    l2n.extract_netlist()

    units = []
    for plate in layer["capm"].merged().each():
        box = plate.bbox()
        centre = box.center()
        nets = [l2n.probe_net(layer[name], centre) for name in ("capm", "met3")]
        if None in nets:
            raise CheckError(f"{path}: capm at ({centre.x / 1000:g}, {centre.y / 1000:g}) um "
                             "has no met3 plate under it")
        units.append(Finger(centre.x, centre.y, *(net.expanded_name() for net in nets)))
    if not units:
        raise CheckError(f"{path}: no gate finger (poly over diffusion) and no MiM unit (capm) "
                         f"in cell {top.name}")
    return units


def judge(fingers, claim):
    """Each device's centroid, and a failure line for each way the layout misses the claim."""
    owner = {net: letter for letter, net in claim.drains.items()}
    devices = {letter: [] for letter in sorted(claim.drains)}
    for finger in fingers:
        nets = {finger.left, finger.right}
        if len(nets) == 1:
            continue
        drains = sorted(owner[net] for net in nets if net in owner)
        where = f"finger at ({finger.x / 1000:g}, {finger.y / 1000:g}) um"
        if len(drains) != 1:
            raise CheckError(f"{where} on nets {' and '.join(sorted(nets))} belongs to "
                             f"{'two claimed devices' if drains else 'no claimed device'}")
        devices[drains[0]].append(finger)

    failures = []
    for letter, members in devices.items():
        want = claim.fingers(letter)
        if not members:
            raise CheckError(f"device {letter} (drain {claim.drains[letter]}) has no finger in "
                             "the layout")
        if len(members) != want:
            failures.append(f"device {letter} has {len(members)} fingers, and the claim gives "
                            f"{want}")

    # centroids against the middle of all fingers, dummies included
    xs = [finger.x for finger in fingers]
    ys = [finger.y for finger in fingers]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    lines = [f"array centre ({centre[0] / 1000:.4f}, {centre[1] / 1000:.4f}) um, "
             f"{len(fingers)} fingers, claimed {claim.placement}"]
    centroids, offsets = {}, {}
    for letter, members in devices.items():
        cx = sum(f.x for f in members) / len(members)
        cy = sum(f.y for f in members) / len(members)
        centroids[letter] = (cx, cy)
        # in thousandths of a nm, so that a centroid on a limit is not tipped by float noise
        offsets[letter] = round(math.hypot(cx - centre[0], cy - centre[1]), 3)
        lines.append(f"device {letter} (drain {claim.drains[letter]}): {len(members)} fingers, "
                     f"centroid ({cx / 1000:.4f}, {cy / 1000:.4f}) um, {offsets[letter]:.1f} nm "
                     "from the array centre")

    if claim.placement.startswith("common_centroid"):
        worst = max(sorted(offsets), key=lambda letter: offsets[letter])
        if offsets[worst] > LIMIT_NM:
            failures.append(f"device {worst} (drain {claim.drains[worst]}) is "
                            f"{offsets[worst]:.1f} nm from the array centre, over the "
                            f"{LIMIT_NM} nm limit")
    else:
        pitch = 2 * _finger_pitch(fingers)
        spans = sorted((-round(abs(centroids[a][0] - centroids[b][0]), 3), a, b)
                       for a in centroids for b in centroids if a < b)
        span, first, second = -spans[0][0], spans[0][1], spans[0][2]
        if span > pitch:
            failures.append(f"devices {first} and {second} (drains {claim.drains[first]} and "
                            f"{claim.drains[second]}) are {span / 1000:.4f} um apart along the "
                            f"row, over one unit pitch ({pitch / 1000:.4f} um)")
    return Verdict(lines, failures, centre, centroids)


def _finger_pitch(fingers):
    rows = {}
    for finger in fingers:
        rows.setdefault(finger.y, []).append(finger.x)
    gaps = [b - a for xs in rows.values() for a, b in zip(sorted(xs), sorted(xs)[1:])]
    if not gaps:
        raise CheckError("one finger a row gives no finger pitch")
    return min(gaps)


def check(case, gds, cell=None):
    return judge(read_fingers(gds, cell), read_claim(case))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rosca.checks.centroid")
    parser.add_argument("pairs", nargs="*", help="a case file and its GDS file, repeated")
    parser.add_argument("--all", action="store_true",
                        help=f"every case with a claim in {CASES}, against build/gds")
    args = parser.parse_args(argv)

    pairs = list(zip(args.pairs[::2], args.pairs[1::2]))
    if len(args.pairs) % 2:
        parser.error("give each case file with its GDS file")
    if args.all:
        if not CASES.is_dir():
            parser.error(f"--all reads {CASES}, which is not under the current folder")
        status = 0
        for case in sorted(CASES.glob("*.toml")):
            try:
                data = read_toml(case)
            except CaseError as error:
                print(f"centroid: ERROR {case.stem}: {error}")
                status = 2
                continue
            if "claim" in data:
                pairs.append((case, Path("build/gds") / f"{case.stem}.gds"))
        if status:
            return status
    if not pairs:
        parser.error("name a case file and its GDS file, or give --all")

    status = 0
    for case, gds in pairs:
        name = Path(case).stem
        try:
            verdict = check(case, gds, name)
        except CheckError as error:
            print(f"centroid: ERROR {name}: {error}")
            status = max(status, 2)
            continue
        for line in verdict.lines:
            print(f"  {name}: {line}")
        for failure in verdict.failures:
            print(f"centroid: FAIL {name}: {failure}")
        if verdict.failures:
            status = max(status, 1)
        else:
            print(f"centroid: PASS {name}")
    return status


if __name__ == "__main__":
    sys.exit(main())
