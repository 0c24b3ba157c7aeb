#!/usr/bin/env python3
"""Stage-node wiring of an extracted ring, and its fmax with and without wire resistance."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from rosca.ring import hand, pnoise, wiring

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ring5.limits.toml"
RESISTOR = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)(\S+)\s*$", re.IGNORECASE)
NODES = wiring.RING_NODES + ("vring",)


def read_wiring(text, nodes=NODES):
    """Each node's capacitors, summed by the net at their other end."""
    # hand's reader fails on any line that it cannot place, so what is left here is sound
    hand.read_netlist(text)
    found = {node: wiring.NetWiring() for node in nodes}
    for line in hand._subckt(text):
        capacitor = hand.CAPACITOR.match(line)
        if not capacitor:
            continue
        ends = [hand.net_name(capacitor.group(index)) for index in (1, 2)]
        if ends[0] == ends[1]:
            continue
        value = float(capacitor.group(3)) * hand.SCALE[capacitor.group(4).lower()]
        for one, other in (ends, ends[::-1]):
            if one in found:
                found[one].add(other, value)
    empty = [node for node, each in found.items() if not each.total]
    if empty:
        raise hand.HandError(f"no capacitor on {', '.join(empty)}")
    return found


def shorted(text, value="1e-3"):
    """The netlist with every wire resistor set to `value` ohms."""
    lines, count = [], 0
    for line in text.splitlines():
        match = RESISTOR.match(line)
        if match:
            line = match.group(1) + value
            count += 1
        lines.append(line)
    if not count:
        raise SystemExit("the netlist has no wire resistor to short")
    return "\n".join(lines) + "\n"


def fmax(netlist, corner):
    with tempfile.TemporaryDirectory() as folder:
        settings = pnoise.read_corner(LIMITS, corner)
        header = Path(folder, "header.spice")
        pnoise.write_header(settings, header, os.environ["PDK_ROOT"])
        Path(folder, "ring5.spice").write_text(netlist)
        try:
            return hand.simulate(header, Path(folder, "ring5.spice"), float(settings["vdd"]),
                                 folder)
        except hand.HandError as error:
            raise SystemExit(f"fmax run failed: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path, help="the ring's extracted netlist")
    parser.add_argument("--corner", default="tt_1v80_27c")
    args = parser.parse_args(argv)
    text = args.netlist.read_text()
    try:
        for line in wiring.report(read_wiring(text), NODES):
            print(line)
    except (hand.HandError, wiring.WiringError) as error:
        raise SystemExit(f"{args.netlist}: {error}") from None

    with_r = fmax(text, args.corner)
    without_r = fmax(shorted(text), args.corner)
    print(f"{args.corner} fmax with wire resistance {with_r / 1e6:.1f} MHz, with it shorted "
          f"{without_r / 1e6:.1f} MHz ({100 * (with_r / without_r - 1):+.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
