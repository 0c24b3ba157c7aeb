"""Substrate and n-well guard rings."""

from dataclasses import dataclass

import klayout.db as db

from rosca.tech import DEVICES, rule

# wide enough for an mcon with its met1 enclosure on both sides
TAP_WIDTH = rule("ct.1") + 2 * rule("m1.5")

# licon and mcon rows are centred across the tap
LICON_INSET = (TAP_WIDTH - rule("licon.1")) // 2
MCON_INSET = (TAP_WIDTH - rule("ct.1")) // 2


@dataclass
class Ring:
    net: str
    inner: db.Box
    outer: db.Box
    segments: list


def contact_line(inner):
    """Box through the centres of the ring's licons. Magic's LU.2 and LU.3 measure the
    latch-up distance from these centres, not from the tap's inner edge."""
    inset = LICON_INSET + rule("licon.1") // 2
    return inner.enlarged(inset, inset)


def _segments(inner, width):
    outer = inner.enlarged(width, width)
    return outer, [
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom)),
        ("top", db.Box(outer.left, inner.top, outer.right, outer.top)),
        ("left", db.Box(outer.left, outer.bottom, inner.left, outer.top)),
        ("right", db.Box(inner.right, outer.bottom, outer.right, outer.top)),
    ]


def draw_ring(canvas, inner, device, net, label=True):
    """Closed tap ring around `inner`: p+ tap for an nfet, n+ tap in an n-well for a pfet.
    Tap, li1 and met1 are each four segments that overlap at the corners."""
    info = DEVICES[device]
    outer, segments = _segments(inner, TAP_WIDTH)
    implant_grow = rule(info["tap_implant_enclosure"])

    for side, box in segments:
        coords = (box.left, box.bottom, box.right, box.top)
        canvas.rect("tap", *coords)
        grown = box.enlarged(implant_grow, implant_grow)
        canvas.rect(info["tap_implant"], grown.left, grown.bottom, grown.right, grown.top)
        canvas.rect("li1", *coords)
        canvas.rect("met1", *coords)

        # Side segments leave the corner squares to the cuts of the bottom and top
        # segments, so that the two rows of cuts keep their spacing.
        for cut, size, space, end_enclosure, across in (
            ("licon", rule("licon.1"), rule("licon.2"), rule("licon.7"), LICON_INSET),
            ("mcon", rule("ct.1"), rule("ct.2"), rule("m1.5"), MCON_INSET),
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

    if label:
        canvas.label("met1", net, segments[0][1])
    return Ring(net=net, inner=inner, outer=outer, segments=[box for _, box in segments])
