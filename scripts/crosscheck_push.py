#!/usr/bin/env python3
"""Supply pushing from the push bench against two separate fmax runs at vdd and vdd - 0.1 V."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from rosca.ring import measure, push

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ring5.toml"
LIMITS = ROOT / "signoff/ring5.limits.toml"


class CrossCheckError(Exception):
    pass


def corner_supply(name):
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossCheckError(f"{LIMITS} gives no corners: {error}") from None
    for corner in corners:
        if corner.get("name") == name:
            return float(corner["vdd"])
    raise CrossCheckError(f"no corner {name} in {LIMITS}")


def simulate(bench, corner, out, *extra):
    # --samples 0 runs the fmax deck at the nominal models, as the push bench runs, instead
    # of its 30 mismatch samples.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
               "--samples", "0", "--out", str(out), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    log = result.stdout + result.stderr
    if result.returncode:
        raise CrossCheckError(f"{' '.join(command)} exited with {result.returncode}:\n{log}")
    folders = [path.parent for path in (out / "spec" / bench).glob("*/points.txt")]
    if len(folders) != 1:
        raise CrossCheckError(f"{' '.join(command)} left {len(folders)} run folders:\n{log}")
    return folders[0]


def printed(folder, name):
    try:
        text = (folder / "post.log").read_text()
    except OSError as error:
        raise CrossCheckError(f"no post step log in {folder}: {error}") from None
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise CrossCheckError(f"{folder}/post.log prints {name} {len(found)} times")
    return float(found[0])


def fmax_run(corner, supply, out):
    folder = simulate("fmax", corner, out, "--at", f"vdd={supply:.6g}")
    point, = measure.read_points(folder)
    measure.measure(point, measure.read_wave(folder / "point_0.txt"), supply)
    if point.stalled:
        raise CrossCheckError(f"the fmax run at {supply:.6g} V stalled")
    return {"meas": printed(folder, "fmax_mhz") * 1e6, "fit": point.fit_hz}


def push_run(corner, supply, out):
    folder = simulate("push", corner, out)
    runs = push.read_runs(folder)
    push.check_conditions(runs, supply)
    high, low = (point for _, point in runs)
    return folder, {"meas": (high.meas_hz, low.meas_hz),
                    "printed": (printed(folder, "f_vdd_mhz") * 1e6,
                                printed(folder, "f_vdd_minus_100mv_mhz") * 1e6)}


def kvdd(high_hz, low_hz):
    return 100 * (high_hz - low_hz) / high_hz / push.STEP_V


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1v80_27c")
    parser.add_argument("--tolerance-pct", type=float, default=0.1,
                        help="largest relative difference of the two kvdd figures")
    parser.add_argument("--keep", type=Path, help="folder to keep the three runs in")
    args = parser.parse_args(argv)

    try:
        supply = corner_supply(args.corner)
        with tempfile.TemporaryDirectory(prefix="crosscheck_push_") as scratch:
            base = args.keep or Path(scratch)
            high = fmax_run(args.corner, supply, base / "fmax_vdd")
            low = fmax_run(args.corner, supply - push.STEP_V, base / "fmax_vdd_minus_100mv")
            folder, bench = push_run(args.corner, supply, base / "push")
            bench_kvdd = printed(folder, "kvdd_signed_pct_per_v")
    except (CrossCheckError, measure.MeasureError) as error:
        print(f"crosscheck_push: ERROR {error}", file=sys.stderr)
        return 2

    # the fit against the push bench's printed figure, .meas against .meas
    rows = [
        ("two fmax runs, fit", high["fit"], low["fit"]),
        ("push bench, printed", *bench["printed"]),
        ("two fmax runs, .meas", high["meas"], low["meas"]),
        ("push bench, .meas", *bench["meas"]),
    ]
    print(f"corner {args.corner}, vdd {supply:g} V and {supply - push.STEP_V:g} V")
    print(f"{'':24} {'f(vdd) MHz':>12} {'f(vdd-0.1) MHz':>15} {'kvdd %/V':>10}")
    for label, high_hz, low_hz in rows:
        print(f"{label:24} {high_hz / 1e6:12.6f} {low_hz / 1e6:15.6f} "
              f"{kvdd(high_hz, low_hz):10.5f}")
    print(f"{'push bench, kvdd_signed':24} {'':12} {'':15} {bench_kvdd:10.5f}")

    failed = False
    for label, reference, other in [
            ("fit", kvdd(high["fit"], low["fit"]), bench_kvdd),
            (".meas", kvdd(high["meas"], low["meas"]), kvdd(*bench["meas"]))]:
        difference = 100 * abs(other / reference - 1)
        verdict = "agree" if difference <= args.tolerance_pct else "DIFFER"
        failed |= difference > args.tolerance_pct
        print(f"kvdd by {label}: push {other:.5f} %/V, fmax runs {reference:.5f} %/V, "
              f"relative difference {difference:.4f} % (limit {args.tolerance_pct:g} %): "
              f"{verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
