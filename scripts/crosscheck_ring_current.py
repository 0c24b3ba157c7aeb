#!/usr/bin/env python3
"""The ring's supply current at the fmax point against C·V·f, with C the stage nodes' device
capacitance from the sizing model plus their wiring from an extracted netlist, f and the
current as the tune bench printed them, and V the vring that the hand estimate settles to."""

import argparse
import sys
from pathlib import Path

from rosca.ring import hand, measure, pnoise, sizing

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ring5.limits.toml"
FIGURES = ("fmax_mhz", "iring_fmax_ua")
# the C·V·f share that the two currents must agree within
TOLERANCE = 0.3


def read_figures(path):
    """fmax_mhz and iring_fmax_ua from a tune bench's post step output."""
    try:
        figures = measure.read_printed(path, FIGURES)
    except measure.MeasureError as error:
        raise SystemExit(str(error)) from None
    for name, value in figures.items():
        if value <= 0:
            raise SystemExit(f"{path}: {name} = {value} is no positive figure")
    return figures


def cv_f(loads, volts, frequency):
    return sum(loads) * volts * frequency


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, required=True,
                        help="the ring's extracted netlist, for the wiring of its stage nodes")
    parser.add_argument("--post", type=Path, required=True,
                        help="the tune bench's post step output at the corner")
    parser.add_argument("--corner", default="tt_1v80_27c")
    args = parser.parse_args(argv)

    figures = read_figures(args.post)
    try:
        wiring = hand.read_netlist(args.netlist.read_text(encoding="utf-8"))
        corner = pnoise.read_corner(LIMITS, args.corner)
    except (OSError, UnicodeDecodeError, hand.HandError, pnoise.PnoiseError) as error:
        raise SystemExit(str(error)) from None
    sizes = sizing.as_tuples(sizing.read())
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    vctrl = corner["params"]["vctrl_hi"]

    settled = sizing.estimate(process, temp, vdd, vctrl, 0, sizes, wiring=wiring)
    if not settled["vring"] > 0:
        raise SystemExit(f"the hand estimate finds no operating point at {args.corner}")
    loads, fight = settled["loads"], settled["fight"]
    frequency = figures["fmax_mhz"] * 1e6
    switching = cv_f(loads, settled["vring"], frequency)
    measured = figures["iring_fmax_ua"] * 1e-6

    print(f"{args.corner}, fmax point, {figures['fmax_mhz']:.1f} MHz")
    print(f"stage loads {sum(loads) * 1e15:.2f} fF, of which wiring {sum(wiring) * 1e15:.2f} fF, "
          f"at vring {settled['vring']:.3f} V")
    print(f"C·V·f {switching * 1e6:.1f} uA, P2 fight {fight * 1e6:.1f} uA, "
          f"together {(switching + fight) * 1e6:.1f} uA")
    print(f"ring current {measured * 1e6:.1f} uA: C·V·f {100 * (switching / measured - 1):+.1f} %, "
          f"with the fight {100 * ((switching + fight) / measured - 1):+.1f} %")
    return 0 if abs(switching / measured - 1) <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
