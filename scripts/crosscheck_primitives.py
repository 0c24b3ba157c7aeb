#!/usr/bin/env python3
"""Second methods for the pair's offset, the nfet mirror's spread and the MiM unit's
capacitance, in plain ngspice."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PARAMS = ".param vdd=1.8 iref=20u itail=40u vcm=1.0 vload=0.4"


def ngspice(deck, seed=None):
    """Run a deck in a folder of its own and return what it printed as name = value."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck)
        if seed is not None:
            Path(folder, ".spiceinit").write_text(f"set rndseed={seed}\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "HOME": folder})
    log = result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)}
    if result.returncode or not values:
        raise SystemExit(f"ngspice failed:\n{log[-2000:]}")
    return values


def offset(args):
    # the bench's own deck, then a sweep of the same sample for the null
    bench = (ROOT / "benches/primitives/pair_n.sp").read_text()
    title, body = bench.split("\n", 1)
    body = body.replace("print offset_mv tail_v\n", """print offset_mv tail_v
dc vdiff -5m 5m 1u
let sweep = voutp#branch - voutn#branch
meas dc null_v when sweep=0
let null_mv = 1000 * null_v
print null_mv
""")
    deck = f"{title}\n.lib {LIBRARY} tt_mm\n.include {args.netlist}\n{PARAMS}\n{body}"
    values = ngspice(deck, args.seed)
    ratio = values["offset_mv"] / values["null_mv"]
    print(f"netlist {args.netlist}, tt with mismatch, seed {args.seed}")
    print(f"offset_mv {values['offset_mv']:.5f} (two operating points), "
          f"null {values['null_mv']:.5f} mV (sweep in 1 uV steps), ratio {ratio:.4f}")
    return 0 if abs(ratio - 1) <= 0.02 else 1


def spread(args):
    # bias of the mirror's fingers at tt, from the nominal bench
    bench = (ROOT / "benches/primitives/mirror_n.sp").read_text()
    title, body = bench.split("\n", 1)
    body = body.replace("print copy_error_pct headroom_v", "let vin = v(in)\nprint vin")
    nominal = ngspice(f"{title}\n.lib {LIBRARY} tt\n.include {args.netlist}\n{PARAMS}\n{body}")
    gate = nominal["vin"]

    # independent single fingers at that gate and drain voltage
    fingers = "\n".join(f"X{i} d{i} g 0 0 sky130_fd_pr__nfet_01v8 W={args.width} L={args.length}\n"
                        f"V{i} g d{i} 0" for i in range(args.count))
    prints = "\n".join(f"print i(v{i})" for i in range(args.count))
    deck = (f"single fingers\n.lib {LIBRARY} tt_mm\nVg g 0 {gate}\n{fingers}\n"
            f".control\nop\n{prints}\n.endc\n.end\n")
    currents = [value for name, value in ngspice(deck, args.seed).items() if name.startswith("i(")]
    finger = statistics.stdev(currents) / statistics.mean(currents)
    estimate = 100 * finger * math.sqrt(1 / args.reference + 1 / args.output)
    print(f"{len(currents)} fingers of {args.width} um by {args.length} um at {gate:.4f} V, "
          f"tt with mismatch, seed {args.seed}")
    print(f"finger current spread {100 * finger:.3f} %, so a mirror of {args.reference} "
          f"reference and {args.output} output fingers spreads {estimate:.3f} %")
    if args.compare:
        ratio = args.compare / estimate
        print(f"against {args.compare} %: ratio {ratio:.3f}")
        return 0 if 1 / 1.5 <= ratio <= 1.5 else 1
    return 0


def unit(args):
    # the bench's method on one unit: its top plate driven, the current into the bottom plate
    deck = (f"one MiM unit\n.lib {LIBRARY} tt\n.include {args.netlist}\n"
            f"Vtop top 0 dc 0 ac 1\nVbot bot 0 0\nX1 top bot {args.cell}\n"
            f".control\nac lin 1 1meg 1meg\nlet unit_ff = 1e15 * abs(i(vbot)) / (2 * pi * 1meg)\n"
            f"print unit_ff\n.endc\n.end\n")
    measured = ngspice(deck)["unit_ff"]

    # the kit's cap_mim_m3_1: 2 fF/um2 over the plate grown by 0.15 um each way
    side = args.side + 0.15
    hand = 2.0 * side * side
    ratio = measured / hand
    print(f"netlist {args.netlist}, tt")
    print(f"unit {measured:.3f} fF from the bench's method, {hand:.3f} fF by hand for a "
          f"{args.side} um unit, ratio {ratio:.4f}")
    return 0 if abs(ratio - 1) <= 0.05 else 1


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    first = commands.add_parser("offset")
    first.add_argument("--netlist", default=str(ROOT / "build/spice/pair_n.spice"))
    first.add_argument("--seed", type=int, default=7)
    second = commands.add_parser("spread")
    second.add_argument("--netlist", default=str(ROOT / "build/spice/mirror_n_1to4.spice"))
    second.add_argument("--seed", type=int, default=7)
    second.add_argument("--count", type=int, default=200)
    second.add_argument("--width", type=float, default=2.0)
    second.add_argument("--length", type=float, default=3.0)
    second.add_argument("--reference", type=int, default=2)
    second.add_argument("--output", type=int, default=8)
    second.add_argument("--compare", type=float, help="the spread that signoff printed, in %")
    third = commands.add_parser("unit")
    third.add_argument("--netlist", default=str(ROOT / "build/signoff/primitives/netlists/mim_unit_1x1.spice"))
    third.add_argument("--cell", default="mim_unit_1x1")
    third.add_argument("--side", type=float, default=4.56)
    args = parser.parse_args(argv)
    args.netlist = Path(args.netlist).resolve()
    return {"offset": offset, "spread": spread, "unit": unit}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
