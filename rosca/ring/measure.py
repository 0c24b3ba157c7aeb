"""Figures of the ring's tune bench, from the points and waveforms that its deck wrote."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# rising crossings in each point's .meas window, which the decks' rise=12 must match
CROSSINGS = 12
SWEEPS = ("coarse", "fine_hi", "fine")

# swept and held voltage of each sweep
AXES = {"coarse": ("vctrl", "vfine"), "fine_hi": ("vctrl", "vfine"), "fine": ("vfine", "vctrl")}

# A sweep with a stalled point prints this step, so that the row fails whatever its limit.
STALLED_STEP_MHZ = -1000.0


class MeasureError(Exception):
    """The figures cannot be measured; never a pass."""


@dataclass
class Point:
    index: int
    sweep: str
    vctrl: float
    vfine: float
    meas_hz: float
    t_first: float
    t_last: float
    stalled: bool = True
    fit_hz: float = 0.0
    duty_pct: float = 0.0
    iring_ua: float = 0.0
    iddo_ua: float = None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def _lines(path):
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None


def read_printed(path, names):
    """Exactly one finite value for each name, from the `name = value` lines of a log."""
    found = {}
    for line in _lines(Path(path)):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{path}: {match.group(1)} printed twice")
            found[match.group(1)] = _number(match.group(2), f"{path} {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def read_points(folder):
    path = folder / "points.txt"
    points = []
    for number, line in enumerate(_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path.name} line {number}"
        if len(fields) != 7:
            raise MeasureError(f"{where}: expected 7 columns, found {len(fields)}")
        if fields[0] != str(len(points)):
            raise MeasureError(f"{where}: index {fields[0]!r}, expected {len(points)}")
        if fields[1] not in SWEEPS:
            raise MeasureError(f"{where}: unknown sweep {fields[1]!r}")
        vctrl, vfine, meas_hz, t_first, t_last = (_number(text, where) for text in fields[2:])
        if meas_hz < 0 or (meas_hz > 0 and not 0 <= t_first < t_last):
            raise MeasureError(f"{where}: {meas_hz} Hz from {t_first} to {t_last} s is no .meas")
        points.append(Point(len(points), fields[1], vctrl, vfine, meas_hz, t_first, t_last))
    return points


def group(points):
    sweeps = {name: [point for point in points if point.sweep == name] for name in SWEEPS}
    for name, members in sweeps.items():
        swept, held = AXES[name]
        if len(members) < 2:
            raise MeasureError(f"sweep {name} has {len(members)} points, expected two or more")
        values = [getattr(point, swept) for point in members]
        if any(b <= a for a, b in zip(values, values[1:])):
            raise MeasureError(f"sweep {name}: {swept} does not rise from point to point")
        if len({getattr(point, held) for point in members}) != 1:
            raise MeasureError(f"sweep {name}: {held} is not held")
        if name == "coarse" and members[0].vfine != 0:
            raise MeasureError("sweep coarse: vfine is not 0")
    return sweeps


def read_wave(path):
    """Time, v(out) and i(vring), and i(vddo) where the deck wrote it, as columns."""
    rows = []
    for number, line in enumerate(_lines(path), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path.name} line {number}"
        if len(fields) not in (4, 6) or (rows and len(fields) != 2 * (len(rows[0]) - 1)):
            raise MeasureError(f"{where}: expected 4 columns (time v(out) time i(vring)) or 6 "
                               f"(and time i(vddo)) on every line, found {len(fields)}")
        values = [_number(text, where) for text in fields]
        if any(time != values[0] for time in values[2::2]):
            raise MeasureError(f"{where}: the time columns differ")
        if rows and values[0] < rows[-1][0]:
            raise MeasureError(f"{where}: time goes back")
        rows.append(tuple(values[0:2] + values[3::2]))
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} rows, expected two or more")
    return [list(column) for column in zip(*rows)]


def crossings(times, volts, threshold):
    rising, falling = [], []
    for t0, t1, v0, v1 in zip(times, times[1:], volts, volts[1:]):
        if (v0 < threshold) != (v1 < threshold):
            time = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
            (rising if v1 >= threshold else falling).append(time)
    return rising, falling


def time_average(times, values, start, end, magnitude=False):
    """Time average of a sampled waveform between two instants, of its size with
    `magnitude`."""
    size = abs if magnitude else (lambda value: value)
    area = 0.0
    for t0, t1, a0, a1 in zip(times, times[1:], values, values[1:]):
        low, high = max(t0, start), min(t1, end)
        if high > low:
            at = [a0 + (a1 - a0) * (time - t0) / (t1 - t0) for time in (low, high)]
            area += (size(at[0]) + size(at[1])) / 2 * (high - low)
    return area / (end - start)


def measure(point, wave, vdd):
    times, volts, amps, *others = wave
    if point.meas_hz == 0:
        return
    if point.t_first < times[0] or point.t_last > times[-1]:
        raise MeasureError(f"point {point.index}: the .meas window {point.t_first:.6g} to "
                           f"{point.t_last:.6g} s is outside the waveform")

    # rising crossings of the .meas window
    rising, falling = crossings(times, volts, vdd / 2)
    tolerance = (point.t_last - point.t_first) / (CROSSINGS - 1) * 1e-3
    start, end = point.t_first - tolerance, point.t_last + tolerance
    used = [time for time in rising if start <= time <= end]
    if len(used) < CROSSINGS:
        return
    if len(used) > CROSSINGS:
        raise MeasureError(f"point {point.index}: {len(used)} rising crossings of {vdd / 2:g} V "
                           f"in the .meas window, which counts {CROSSINGS}")
    point.stalled = False

    # line fit of time against crossing number
    middle = (CROSSINGS - 1) / 2
    mean = sum(used) / CROSSINGS
    slope = (sum((n - middle) * (time - mean) for n, time in enumerate(used))
             / sum((n - middle) ** 2 for n in range(CROSSINGS)))
    point.fit_hz = 1 / slope

    # duty cycle
    high = 0.0
    for rise, next_rise in zip(used, used[1:]):
        inside = [time for time in falling if rise <= time < next_rise]
        if len(inside) != 1:
            raise MeasureError(f"point {point.index}: {len(inside)} falling crossings between "
                               f"the rising ones at {rise:.6g} and {next_rise:.6g} s")
        high += inside[0] - rise
    point.duty_pct = 100 * high / (used[-1] - used[0])

    point.iring_ua = 1e6 * time_average(times, amps, point.t_first, point.t_last, magnitude=True)
    # A source's current is negative while it delivers, and the output stage's supply current
    # can reverse for a moment on an edge, so it is averaged with its sign.
    if others:
        point.iddo_ua = -1e6 * time_average(times, others[0], point.t_first, point.t_last)


def figures(points, sweeps):
    fmax = sweeps["coarse"][-1]
    running = [point for point in points if not point.stalled]
    stalled = len(points) - len(running)
    if not fmax.stalled and fmax.iddo_ua is None:
        raise MeasureError(f"point {fmax.index}, the fmax point, has no i(vddo) column")

    def min_step(members):
        if any(point.stalled for point in members):
            return STALLED_STEP_MHZ
        return min(b.meas_hz - a.meas_hz for a, b in zip(members, members[1:])) / 1e6

    # Every point stalled gives 0 and 100, which fail the duty rows rather than skip them.
    duties = [point.duty_pct for point in running]
    return {
        "fmax_mhz": 0.0 if fmax.stalled else fmax.meas_hz / 1e6,
        "stalled_points": stalled,
        "ratio": 0.0 if stalled else fmax.meas_hz / min(point.meas_hz for point in points),
        "min_step_mhz": min_step(sweeps["coarse"]),
        "min_step_fine_hi_mhz": min_step(sweeps["fine_hi"]),
        "iring_fmax_ua": fmax.iring_ua,
        "iddo_fmax_ua": 0.0 if fmax.stalled else fmax.iddo_ua,
        "duty_min_pct": min(duties, default=0.0),
        "duty_max_pct": max(duties, default=100.0),
        "fit_error_pct": max((100 * abs(point.fit_hz / point.meas_hz - 1) for point in running),
                             default=0.0),
    }


def run_single(folder, vdd):
    """The fmax point alone, for the mismatch samples. A stall prints 0 for both, which fails
    the duty_low row."""
    points = read_points(folder)
    if len(points) != 1:
        raise MeasureError(f"{len(points)} points in points.txt, and a single run holds one")
    point, = points
    measure(point, read_wave(folder / f"point_{point.index}.txt"), vdd)
    if point.stalled:
        return {"fmax_mhz": 0.0, "duty_pct": 0.0}
    return {"fmax_mhz": point.meas_hz / 1e6, "duty_pct": point.duty_pct}


def run(folder, vdd_text, single=False):
    if folder is None or vdd_text is None:
        raise MeasureError("no run folder or supply: set SIGNOFF_DIR and SIGNOFF_VDD, "
                           "or give --dir and --vdd")
    vdd = _number(vdd_text, "supply")
    if vdd <= 0:
        raise MeasureError(f"supply {vdd_text!r} is not a positive voltage")

    if single:
        return run_single(folder, vdd)
    points = read_points(folder)
    sweeps = group(points)
    for point in points:
        measure(point, read_wave(folder / f"point_{point.index}.txt"), vdd)
    return figures(points, sweeps)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosca.ring.measure")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--single", action="store_true",
                        help="one point, the fmax point: print fmax_mhz and duty_pct")
    args = parser.parse_args(argv)

    try:
        values = run(args.dir, args.vdd, args.single)
    except MeasureError as error:
        print(f"measure: ERROR {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
