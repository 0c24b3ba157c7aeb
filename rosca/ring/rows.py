"""The transistor rows that the ring is drawn from, and a check that each can be drawn."""

# row: its devices by size name with their drain and gate nets, and the source. P1 and P2 of a
# NAND cell share source and drain, so they share a row. The output stage's devices stand one
# to a row, in the columns of OUTPUT.
ROWS = {
    "header": ([("header", "vring", "vfine")], "vdd"),
    "nand_p": ([("p1", "n1", "n5"), ("p2", "n1", "vctrl")], "vring"),
    "nand_n": ([("n1", "n1", "n5")], "vss"),
    "inverter_p": ([("inverter_p", "n5", "n4")], "vring"),
    "inverter_n": ([("inverter_n", "n5", "n4")], "vss"),
    "mirror_in": ([("mirror_in_p", "da", "da")], "vddo"),
    "pair_in": ([("pair_n", "da", "n5")], "vss"),
    "mirror_out": ([("mirror_out_p", "lb", "da")], "vddo"),
    "pair_out": ([("pair_n", "lb", "n4")], "vss"),
    "keeper": ([("keeper_p", "lb", "vring")], "vddo"),
    "chain1_p": ([("chain1_p", "o1", "lb")], "vddo"),
    "chain1_n": ([("chain1_n", "o1", "lb")], "vss"),
    "chain2_p": ([("chain2_p", "out", "o1")], "vddo"),
    "chain2_n": ([("chain2_n", "out", "o1")], "vss"),
}

# The output stage's columns, each its pfet row over its nfet row: one side of the pair under
# its mirror device, the keeper alone, and the two inverters. The last drops out under the
# cell to the port.
OUTPUT = [("pair_in", "mirror_in", "pair_in"), ("pair_out", "mirror_out", "pair_out"),
          ("keeper", "keeper", None), ("chain1", "chain1_p", "chain1_n"),
          ("chain2", "chain2_p", "chain2_n")]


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


def check_rows(sizes):
    """Every row of the ring can be described from these sizes."""
    for name in ROWS:
        try:
            describe(name, sizes)
        except RowError as error:
            raise RowError(f"row {name}: {error}") from None
