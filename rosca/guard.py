"""Substrate and n-well guard rings."""

from dataclasses import dataclass

import klayout.db as db

from rosca.tech import DEVICES, rule

# wide enough for an mcon with its met1 enclosure on both sides
TAP_WIDTH = rule("ct.1") + 2 * rule("m1.5")


@dataclass
class Ring:
    net: str
    inner: db.Box
    outer: db.Box
    segments: list


def _segments(inner, width):
    outer = inner.enlarged(width, width)
    return outer, [
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom)),
        ("top", db.Box(outer.left, inner.top, outer.right, outer.top)),
        ("left", db.Box(outer.left, outer.bottom, inner.left, outer.top)),
        ("right", db.Box(inner.right, outer.bottom, outer.right, outer.top)),
    ]


def draw_ring(canvas, inner, device, net):
    """Draw a closed tap ring around `inner`. An nfet gets p+ tap in psdm and a pfet n+ tap
    in nsdm inside an n-well. The tap, its li1 and its met1 are each four segments that
    overlap at the corners."""
    info = DEVICES[device]
    outer, segments = _segments(inner, TAP_WIDTH)
    implant_grow = rule(info["tap_implant_enclosure"])
    licon_across = (TAP_WIDTH - rule("licon.1")) // 2
    mcon_across = (TAP_WIDTH - rule("ct.1")) // 2

    for side, box in segments:
        coords = (box.left, box.bottom, box.right, box.top)
        canvas.rect("tap", *coords)
        grown = box.enlarged(implant_grow, implant_grow)
        canvas.rect(info["tap_implant"], grown.left, grown.bottom, grown.right, grown.top)
        canvas.rect("li1", *coords)
        canvas.rect("met1", *coords)

        # A left or right segment leaves the corner squares to the cuts of the bottom and
        # top segments, so that the two rows of cuts keep their spacing.
        for cut, size, space, end_enclosure, across in (
            ("licon", rule("licon.1"), rule("licon.2"), rule("licon.7"), licon_across),
            ("mcon", rule("ct.1"), rule("ct.2"), rule("m1.5"), mcon_across),
        ):
            if side in ("bottom", "top"):
                canvas.cuts(cut, box, size, space, end_enclosure, across)
            else:
                gap = space - across
                region = db.Box(box.left, inner.bottom + gap, box.right, inner.top - gap)
                canvas.cuts(cut, region, size, space, across, 0)

    if info["well"]:
        well = outer.enlarged(rule("difftap.10"), rule("difftap.10"))
        canvas.rect(info["well"], well.left, well.bottom, well.right, well.top)

    bottom = segments[0][1]
    canvas.label("met1", net, bottom)
    return Ring(net=net, inner=inner, outer=outer, segments=[box for _, box in segments])
