#!/usr/bin/env python3
"""Wiring capacitance of each stage node of an extracted ring, and fmax at one corner with the
extracted wire resistors as they are and with every one of them shorted."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from rosca.ring import hand, pnoise

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ring5.limits.toml"
RESISTOR = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)(\S+)\s*$", re.IGNORECASE)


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
        wiring = hand.read_netlist(text)
    except hand.HandError as error:
        raise SystemExit(f"{args.netlist}: {error}") from None
    for node, value in zip(hand.STAGE_NODES, wiring):
        print(f"{node}: {value * 1e15:.2f} fF")
    with_r = fmax(text, args.corner)
    without_r = fmax(shorted(text), args.corner)
    print(f"{args.corner} fmax with wire resistance {with_r / 1e6:.1f} MHz, with it shorted "
          f"{without_r / 1e6:.1f} MHz ({100 * (with_r / without_r - 1):+.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
