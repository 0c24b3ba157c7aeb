"""The transistor rows that the ring is drawn from, and a check that each can be drawn."""

from rosca.cells import routed
from rosca.geometry import GeometryError
from rosca.router import RouteError

# row: its devices by size name with their drain and gate nets, and the source. P1 and P2 of a
# NAND cell share source and drain, so they share a row, and so do the two sides of the pair
# and of the mirror.
ROWS = {
    "header": ([("header", "vring", "vfine")], "vdd"),
    "nand_p": ([("p1", "n1", "n5"), ("p2", "n1", "vctrl")], "vring"),
    "nand_n": ([("n1", "n1", "n5")], "vss"),
    "inverter_p": ([("inverter_p", "n5", "n4")], "vring"),
    "inverter_n": ([("inverter_n", "n5", "n4")], "vss"),
    "pair": ([("pair_n", "da", "n5"), ("pair_n", "lb", "n4")], "vss"),
    "mirror": ([("mirror_in_p", "da", "da"), ("mirror_out_p", "lb", "da")], "vddo"),
    "keeper": ([("keeper_p", "lb", "vring")], "vddo"),
    "chain1_p": ([("chain1_p", "o1", "lb")], "vddo"),
    "chain1_n": ([("chain1_n", "o1", "lb")], "vss"),
    "chain2_p": ([("chain2_p", "out", "o1")], "vddo"),
    "chain2_n": ([("chain2_n", "out", "o1")], "vss"),
}


# The ring's rows carry no dummy fingers, so that the schematic, which has none, and the layout
# hold the same devices, and no dummy adds drain capacitance where a row ends on a drain.
DUMMIES = 0


class RowError(ValueError):
    pass


def pattern(fingers, dummies=1):
    """A row pattern for devices lettered from A with these finger counts. A device with an
    odd count ends the row on a single finger whose drain is the outer strip, so at most two
    can be odd."""
    letters = [chr(ord("A") + index) for index in range(len(fingers))]
    odd = [letter for letter, count in zip(letters, fingers) if count % 2]
    if len(odd) > 2:
        raise RowError(f"{len(odd)} devices have odd finger counts, and only the two row ends "
                       "can take a single finger")
    if len(odd) == 2:
        head, tail = odd
    elif odd and odd[0] != letters[-1]:
        head, tail = odd[0], None
    else:
        head, tail = None, (odd[0] if odd else None)
    middle = [letter for letter in letters if letter not in (head, tail)]
    count = dict(zip(letters, fingers))
    text = ""
    if head:
        text += head + "'" + head * (count[head] // 2)
    text += "".join(letter * (count[letter] // 2) for letter in middle)
    if tail:
        text += tail * (count[tail] // 2) + tail + "'"
    return "d" * dummies + text + "d" * dummies


def describe(name, sizes, dummies=DUMMIES):
    """Device type, finger width, length, pattern, nets, ports, source and widths of a row,
    from sizes given as (device, width, length, fingers) by size name."""
    devices, source = ROWS[name]
    chosen = [sizes[size] for size, _, _ in devices]
    kinds = {size[0] for size in chosen}
    lengths = {size[2] for size in chosen}
    names = " and ".join(dict.fromkeys(size for size, _, _ in devices))
    if len(kinds) != 1:
        raise RowError(f"{names} share one row, so they need one device type")
    if len(lengths) != 1:
        raise RowError(f"{names} share one row, so they need one length, not "
                       f"{' and '.join(f'{l / 1000:g} um' for l in sorted(lengths))}")
    letters = [chr(ord("A") + index) for index in range(len(devices))]
    nets = {letter: {"drain": drain, "gate": gate}
            for letter, (_, drain, gate) in zip(letters, devices)}
    gates = list(dict.fromkeys(gate for _, _, gate in devices))
    drains = list(dict.fromkeys(drain for _, drain, _ in devices if drain not in gates))
    ports = {"left": gates, "right": [source] + drains}
    widths = {letter: size[1] for letter, size in zip(letters, chosen)}
    return {"device": chosen[0][0], "width": chosen[0][1], "length": chosen[0][2],
            "rows": [pattern([size[3] for size in chosen], dummies)], "nets": nets, "ports": ports,
            "source": source, "widths": widths}


def check_drawable(sizes):
    """Draw and route the ring, every one of its rows included, from these sizes, so that the
    netlist never lists a device that the layout cannot hold."""
    for name in ROWS:
        try:
            describe(name, sizes)
        except RowError as error:
            raise RowError(f"row {name}: {error}") from None

    from rosca.ring import layout
    try:
        layout.build(sizes)
    except (layout.LayoutError, RouteError, GeometryError, routed.NetError) as error:
        raise RowError(f"ring5 layout: {error}") from None
