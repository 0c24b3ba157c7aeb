"""Start-up time of the ring, from the four waveforms that its startup deck wrote."""

import argparse
import os
import sys
from pathlib import Path

from rosca.ring.measure import MeasureError, _lines, _number

STARTS = ("ramp_lo", "ramp_hi", "ramp_fine", "release")
CYCLES = 5
LOW, HIGH = 0.1, 0.9


class StartupError(MeasureError):
    """The start-up time cannot be measured; never a pass."""


def read_starts(folder):
    """Each start's stimulus time and window length in seconds, by name, in deck order."""
    path = folder / "starts.txt"
    starts = {}
    for number, line in enumerate(_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path.name} line {number}"
        if len(fields) != 4:
            raise StartupError(f"{where}: expected 4 columns, found {len(fields)}")
        index, name = fields[:2]
        if len(starts) >= len(STARTS) or name != STARTS[len(starts)]:
            raise StartupError(f"{where}: start {name!r} out of place, expected "
                               f"{' '.join(STARTS)} in that order")
        if index != str(len(starts)):
            raise StartupError(f"{where}: index {index!r}, expected {len(starts)}")
        begin, window = (_number(text, where) for text in fields[2:])
        if begin < 0 or window <= 0:
            raise StartupError(f"{where}: window of {window} s from {begin} s")
        starts[name] = (begin, window)
    if len(starts) != len(STARTS):
        missing = " ".join(STARTS[len(starts):])
        raise StartupError(f"{path.name}: start {missing} missing")
    return starts


def read_wave(path):
    times, volts = [], []
    lines = _lines(path)
    if not lines or lines[0].split() != ["time", "v(out)"]:
        raise StartupError(f"{path.name}: the first line is not the header 'time v(out)'")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        where = f"{path.name} line {number}"
        if len(fields) != 2:
            raise StartupError(f"{where}: expected 2 columns (time v(out)), found {len(fields)}")
        time, volt = (_number(text, where) for text in fields)
        if times and time <= times[-1]:
            raise StartupError(f"{where}: time does not advance")
        times.append(time)
        volts.append(volt)
    if len(times) < 2:
        raise StartupError(f"{path.name}: {len(times)} rows, expected two or more")
    return times, volts


def _crossing(t0, t1, v0, v1, level):
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def first_cycle(times, volts, vddo):
    """Time of the first full-swing cycle that is followed by four more, or None.

    The crossings of vddo/2 cut the waveform into phases. A low phase (after a falling
    crossing) is full if it reaches 10 % of vddo or lower, and a high phase if it reaches 90 %
    or higher. A cycle is a full low phase and the full high phase after it, and both must be
    closed by the next crossing. The cycle is timed at its rise through 90 %.
    """
    middle = vddo / 2
    cuts = [index for index in range(1, len(times))
            if (volts[index - 1] < middle) != (volts[index] < middle)]

    # fullness of every closed phase, and the rise through 90 % of each full high phase
    phases = []
    for first, last in zip(cuts, cuts[1:]):
        rising = volts[first] >= middle
        inside = range(first, last)
        if rising:
            above = next((index for index in inside if volts[index] >= HIGH * vddo), None)
            if above is None:
                phases.append((rising, False, None))
                continue
            time = times[above]
            if volts[above - 1] < HIGH * vddo:
                time = _crossing(times[above - 1], times[above], volts[above - 1],
                                 volts[above], HIGH * vddo)
            phases.append((rising, True, time))
        else:
            phases.append((rising, min(volts[index] for index in inside) <= LOW * vddo, None))

    # first run of five cycles, starting on a low phase
    for start in range(len(phases) - 2 * CYCLES + 1):
        run = phases[start:start + 2 * CYCLES]
        if not run[0][0] and all(full for _, full, _ in run):
            return run[1][2]
    return None


def start_time(times, volts, vddo, begin, window):
    """Seconds from the stimulus to the first of five cycles, or the window length."""
    if times[0] > begin or times[-1] < (begin + window) * (1 - 1e-9):
        raise StartupError(f"the waveform from {times[0]:.6g} to {times[-1]:.6g} s does not "
                           f"cover the window of {window:.6g} s from {begin:.6g} s")
    keep = [index for index, time in enumerate(times) if begin <= time <= begin + window]
    found = first_cycle([times[index] for index in keep], [volts[index] for index in keep],
                        vddo)
    if found is None:
        return window
    return found - begin


def run(folder, vdd_text):
    if folder is None or vdd_text is None:
        raise StartupError("no run folder or supply: set SIGNOFF_DIR and SIGNOFF_VDD, "
                           "or give --dir and --vdd")
    vddo = _number(vdd_text, "supply")
    if vddo <= 0:
        raise StartupError(f"supply {vdd_text!r} is not a positive voltage")

    starts = read_starts(folder)
    values = {}
    for name, (begin, window) in starts.items():
        path = folder / f"startup_{name}.txt"
        try:
            values[name] = start_time(*read_wave(path), vddo, begin, window)
        except MeasureError as error:
            raise StartupError(f"start {name}: {error}") from None

    figures = {"startup_ns": max(values.values()) * 1e9}
    figures.update({f"startup_{name}_ns": value * 1e9 for name, value in values.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosca.ring.startup")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="output supply vddo in volts (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        values = run(args.dir, args.vdd)
    except MeasureError as error:
        print(f"startup: ERROR {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
