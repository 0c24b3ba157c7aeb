"""Supply pushing of the ring at the fmax point, from the two runs that the push deck wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

from rosca.ring.measure import (CROSSINGS, MeasureError, Point, _lines, _number, measure,
                                read_wave)

STEP_V = 0.1

# The deck echoes its supplies to six digits.
SUPPLY_TOLERANCE_V = 1e-5


def read_runs(folder):
    path = folder / "points.txt"
    runs = []
    for number, line in enumerate(_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path.name} line {number}"
        if len(fields) != 7:
            raise MeasureError(f"{where}: expected 7 columns, found {len(fields)}")
        if fields[0] != str(len(runs)):
            raise MeasureError(f"{where}: index {fields[0]!r}, expected {len(runs)}")
        supply, vctrl, vfine, meas_hz, t_first, t_last = (_number(text, where)
                                                          for text in fields[1:])
        if supply <= 0:
            raise MeasureError(f"{where}: supply {supply} V is not a positive voltage")
        if meas_hz < 0 or (meas_hz > 0 and not 0 <= t_first < t_last):
            raise MeasureError(f"{where}: {meas_hz} Hz from {t_first} to {t_last} s is no .meas")
        runs.append((supply, Point(len(runs), "coarse", vctrl, vfine, meas_hz, t_first, t_last)))
    if len(runs) != 2:
        raise MeasureError(f"{path.name} holds {len(runs)} runs, expected 2")
    return runs


def check_conditions(runs, vdd):
    (high, first), (low, second) = runs
    if abs(high - vdd) > SUPPLY_TOLERANCE_V:
        raise MeasureError(f"run 0 is at {high:g} V and the corner's supply is {vdd:g} V")
    if abs(high - low - STEP_V) > SUPPLY_TOLERANCE_V:
        raise MeasureError(f"runs at {high:g} V and {low:g} V are not {STEP_V:g} V apart")
    if first.vctrl != second.vctrl or first.vfine != 0 or second.vfine != 0:
        raise MeasureError(f"runs at vctrl {first.vctrl:g} and {second.vctrl:g} V, vfine "
                           f"{first.vfine:g} and {second.vfine:g} V, and the fmax point "
                           f"holds vctrl and has vfine at 0")


def frequencies(folder, runs):
    values = []
    for supply, point in runs:
        measure(point, read_wave(folder / f"point_{point.index}.txt"), supply)
        if point.stalled:
            raise MeasureError(f"run {point.index} at {supply:g} V stalled: fewer than {CROSSINGS} "
                               f"rising crossings of {supply / 2:g} V after settling")
        values.append(point.fit_hz)
    return values


def pushing(runs, high_hz, low_hz):
    step = runs[0][0] - runs[1][0]
    signed = 100 * (high_hz - low_hz) / high_hz / step
    return {
        "kvdd_pct_per_v": abs(signed),
        "kvdd_signed_pct_per_v": signed,
        "f_vdd_mhz": high_hz / 1e6,
        "f_vdd_minus_100mv_mhz": low_hz / 1e6,
    }


def run(folder, vdd_text):
    if folder is None or vdd_text is None:
        raise MeasureError("no run folder or supply: set SIGNOFF_DIR and SIGNOFF_VDD, "
                           "or give --dir and --vdd")
    vdd = _number(vdd_text, "supply")
    runs = read_runs(folder)
    check_conditions(runs, vdd)
    return pushing(runs, *frequencies(folder, runs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosca.ring.push")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="the corner's supply in volts, which the first run must be at "
                             "(default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        values = run(args.dir, args.vdd)
    except MeasureError as error:
        print(f"push: ERROR {error}", file=sys.stderr)
        return 2
    if not all(math.isfinite(value) for value in values.values()):
        print(f"push: ERROR a figure is not finite: {values}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
