#!/usr/bin/env python3
"""A Pelgrom estimate of the ring's fmax spread, from single-device mismatch runs of its own
sizes, against the spread that signoff printed."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

from rosca.ring import sizing

GROUPS = ("p1", "p2", "n1", "inverter_p", "inverter_n")


def finger_spreads(vring, vctrl, count, seed):
    """Mean current and its spread over `count` independent fingers of each group, at the
    bias the ring gives them at mid-edge, at tt with mismatch."""
    lines = []
    for group in GROUPS:
        device, width, length, _ = sizing.SIZES[group]
        for index in range(count):
            name = f"{group}_{index}"
            if device.startswith("pfet"):
                gate = "c" if group == "p2" else "0"
                lines.append(f"X{name} d{name} {gate} r r sky130_fd_pr__{device} "
                             f"W={width / 1000} L={length / 1000}\nV{name} h d{name} 0")
            else:
                lines.append(f"X{name} d{name} r 0 0 sky130_fd_pr__{device} "
                             f"W={width / 1000} L={length / 1000}\nV{name} d{name} h 0")
    prints = "\n".join(f"print i(v{group}_{index})" for group in GROUPS for index in range(count))
    deck = (f"single fingers\n.lib {sizing.LIBRARY} tt_mm\nVr r 0 {vring}\nVh h 0 {vring / 2}\n"
            f"Vc c 0 {vctrl}\n" + "\n".join(lines) + f"\n.control\nop\n{prints}\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck)
        Path(folder, ".spiceinit").write_text(f"set rndseed={seed}\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "HOME": folder})
    values = {}
    for name, value in re.findall(r"^i\(v(\w+?)_\d+\) = (\S+)$", result.stdout, re.M):
        values.setdefault(name, []).append(abs(float(value)))
    if result.returncode or set(values) != set(GROUPS):
        raise SystemExit(f"ngspice failed:\n{(result.stdout + result.stderr)[-1500:]}")
    return {g: (statistics.mean(v), statistics.stdev(v) / statistics.mean(v)) for g, v in values.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--compare", type=float, help="signoff's sigma over mean of fmax")
    args = parser.parse_args(argv)

    # the fmax point at tt, where the mismatch rows run
    hand = sizing.estimate("tt", 27, 1.8, 0.6, 0)
    spreads = finger_spreads(hand["vring"], 0.6, args.count, args.seed)
    fingers = {g: sizing.SIZES[g][3] for g in GROUPS}

    def spread(*terms):
        # each term: (group, sign); absolute variances of independent fingers add
        total = sum(sign * fingers[g] * spreads[g][0] for g, sign in terms)
        variance = sum(fingers[g] * (spreads[g][0] * spreads[g][1]) ** 2 for g, _ in terms)
        return math.sqrt(variance) / total

    rise_nand, fall_nand = spread(("p1", 1), ("p2", 1)), spread(("n1", 1), ("p2", -1))
    rise_inverter, fall_inverter = spread(("inverter_p", 1)), spread(("inverter_n", 1))

    # each edge's delay moves as 1/I, weighted by its share of the period
    sweep = sizing.device_sweep("tt", 27, 1.8, 0.6, 0, sizing.SIZES)
    point = min(sweep, key=lambda p: abs(p["vring"] - hand["vring"]))
    delays = sizing.stage_delays(point, sizing.SIZES)
    period = sum(rise + fall for rise, fall, _ in delays)
    variance = 0.0
    for stage, (rise, fall, _) in enumerate(delays, 1):
        up, down = (rise_nand, fall_nand) if stage < sizing.STAGES else (rise_inverter, fall_inverter)
        variance += (rise * up) ** 2 + (fall * down) ** 2
    estimate = math.sqrt(variance) / period

    for group in GROUPS:
        print(f"{group}: {fingers[group]} fingers, {1e6 * spreads[group][0]:.2f} uA a finger, "
              f"spread {100 * spreads[group][1]:.2f} %")
    print(f"tt, fmax point, vring {hand['vring']:.2f} V from the hand estimate, seed {args.seed}")
    print(f"Pelgrom estimate of fmax sigma over mean: {100 * estimate:.2f} %")
    if args.compare:
        ratio = args.compare / estimate
        print(f"against {100 * args.compare:.2f} %: ratio {ratio:.2f}")
        return 0 if args.compare > 0 and 0.5 <= ratio <= 2 else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
