#!/usr/bin/env python3
"""Long characterisation of the ring's extracted netlist, kept out of CI: spectral phase noise,
the tuning sweeps at a finer pitch, fmax between the locked corners, and the committed report of
the run."""

import argparse
import csv
import datetime
import json
import math
import os
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rosca.ring import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "characterise/ring5.toml"
REPORT = "doc/ring5-characterisation.md"

PNOISE_CORNER = "tt_1v80_27c"
PNOISE_FIGURE = "pn_1mhz_dbc_spectral"

# tt, the two corners that set the sizes, and the three where the tune bench misses a row
SWEEP_CORNERS = ["tt_1v80_27c", "ss_1v62_125c", "ff_1v98_m40c",
                 "fs_1v62_m40c", "fs_1v62_125c", "sf_1v62_m40c"]

TEMPERATURES = [-40, -20, 0, 20, 40, 60, 80, 100, 125]

# each locked transistor corner beside the same corner with the other parasitic corner
PARASITIC_PAIRS = [
    ("ss_1v62_m40c", "ss_1v62_m40c_rclow"), ("ss_1v62_125c", "ss_1v62_125c_rclow"),
    ("ss_1v98_m40c", "ss_1v98_m40c_rclow"), ("ss_1v98_125c", "ss_1v98_125c_rclow"),
    ("ff_1v62_m40c", "ff_1v62_m40c_rchigh"), ("ff_1v62_125c", "ff_1v62_125c_rchigh"),
    ("ff_1v98_m40c", "ff_1v98_m40c_rchigh"), ("ff_1v98_125c", "ff_1v98_125c_rchigh"),
    ("tt_1v80_27c", "tt_1v80_27c_rclow"), ("tt_1v80_27c", "tt_1v80_27c_rchigh"),
]

SWEEP_TITLES = {"coarse": "vctrl at vfine 0", "fine_hi": "vctrl at vfine_hi",
                "fine": "vfine at vctrl_lo"}
POINT_COLUMNS = ["index", "sweep", "vctrl", "vfine", "stalled", "freq_mhz", "duty_pct",
                 "iring_ua"]

MISS_ORDER = ["no_stall", "fmax_slow", "duty_low", "duty_high", "rising", "tuning_ratio",
              "rising_fine_hi (stretch)"]


class CharacteriseError(Exception):
    """A result is missing or cannot be read; never a pass."""


def temperature_name(process, temp):
    return f"{process}_1v62_{'m' if temp < 0 else ''}{abs(temp)}c"


def crossing_corners():
    names = [temperature_name(process, temp) for process in ("ss", "ff") for temp in TEMPERATURES]
    for pair in PARASITIC_PAIRS:
        names += [name for name in pair if name not in names]
    return names


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {text!r} is not a finite number")
    return value


def _text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharacteriseError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path} cannot be read: {error}") from None


# configuration and limits

def load_config(path):
    """Corners by name and the limits of the locked rows, from the configuration and what it
    includes."""
    def read(file):
        try:
            return tomllib.loads(_text(file))
        except tomllib.TOMLDecodeError as error:
            raise CharacteriseError(f"{file}: {error}") from None

    tables = [read(path)]
    if "include" in tables[0]:
        tables.append(read(ROOT / tables[0]["include"]))
    corners, rows = {}, {}
    for table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        for row in table.get("spec", []):
            rows[row["name"]] = row
    needed = ["fmax_slow", "no_stall", "tuning_ratio", "rising", "rising_fine_hi",
              "duty_low", "duty_high", "phase_noise"]
    missing = [name for name in needed if name not in rows]
    if missing:
        raise CharacteriseError(f"{path}: no row {', '.join(missing)}")
    return corners, rows


@dataclass
class Limits:
    duty_min: float
    duty_max: float
    step_min: float
    step_fine_hi_min: float
    ratio_min: float
    fmax_min: float
    fmax_corners: list
    phase_noise_max: float

    @classmethod
    def from_rows(cls, rows):
        return cls(rows["duty_low"]["min"], rows["duty_high"]["max"], rows["rising"]["min"],
                   rows["rising_fine_hi"]["min"], rows["tuning_ratio"]["min"],
                   rows["fmax_slow"]["min"],
                   rows["fmax_slow"]["corners"], rows["phase_noise"]["max"])


def under_fmax_row(corner, corners, limits):
    """A corner at the process, supply and temperature of an fmax_slow corner, whatever its
    parasitic corner."""
    def conditions(name):
        entry = corners[name]
        return entry["process"], entry["vdd"], entry["temp"]
    return conditions(corner) in {conditions(name) for name in limits.fmax_corners}


# per-point results of the fine sweep

@dataclass
class SweepPoint:
    index: int
    sweep: str
    vctrl: float
    vfine: float
    stalled: bool
    freq_mhz: float
    duty_pct: float
    iring_ua: float

    @property
    def swept(self):
        return getattr(self, measure.AXES[self.sweep][0])


def measure_sweeps(folder, vdd_text):
    """The tune bench's measurement of every point of the run in `folder`."""
    vdd = _number(vdd_text, "supply")
    points = measure.read_points(folder)
    measure.group(points)
    results = []
    for point in points:
        measure.measure(point, measure.read_wave(folder / f"point_{point.index}.txt"), vdd)
        running = not point.stalled
        results.append(SweepPoint(point.index, point.sweep, point.vctrl, point.vfine,
                                  point.stalled, point.meas_hz / 1e6 if running else 0.0,
                                  point.duty_pct if running else 0.0,
                                  point.iring_ua if running else 0.0))
    return results


def write_points(path, points):
    with open(path, "w", newline="", encoding="utf-8") as file:
        writer = csv.writer(file)
        writer.writerow(POINT_COLUMNS)
        for point in points:
            writer.writerow([point.index, point.sweep, f"{point.vctrl:.6g}", f"{point.vfine:.6g}",
                             int(point.stalled), f"{point.freq_mhz:.6g}", f"{point.duty_pct:.6g}",
                             f"{point.iring_ua:.6g}"])


def read_points(path):
    lines = _text(path).splitlines()
    if not lines or lines[0].split(",") != POINT_COLUMNS:
        raise CharacteriseError(f"{path}: the header is not {','.join(POINT_COLUMNS)}")
    points = []
    for number, line in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        fields = line.split(",")
        if len(fields) != len(POINT_COLUMNS):
            raise CharacteriseError(f"{where}: {len(fields)} columns, expected "
                                    f"{len(POINT_COLUMNS)}")
        if fields[0] != str(len(points)):
            raise CharacteriseError(f"{where}: index {fields[0]!r}, expected {len(points)}")
        if fields[1] not in measure.SWEEPS:
            raise CharacteriseError(f"{where}: unknown sweep {fields[1]!r}")
        if fields[4] not in ("0", "1"):
            raise CharacteriseError(f"{where}: stalled is {fields[4]!r}, not 0 or 1")
        vctrl, vfine, freq, duty, iring = (_number(text, where) for text in fields[2:4] + fields[5:])
        stalled = fields[4] == "1"
        if not stalled and (freq <= 0 or not 0 < duty < 100):
            raise CharacteriseError(f"{where}: a running point at {freq} MHz and {duty} %")
        points.append(SweepPoint(len(points), fields[1], vctrl, vfine, stalled, freq, duty, iring))
    try:
        sweeps = group(points)
    except CharacteriseError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if not all(sweeps.values()):
        empty = [name for name, members in sweeps.items() if not members]
        raise CharacteriseError(f"{path}: no points in sweep {', '.join(empty)}")
    return points


def group(points):
    sweeps = {name: [point for point in points if point.sweep == name] for name in measure.SWEEPS}
    for name, members in sweeps.items():
        values = [point.swept for point in members]
        if any(b <= a for a, b in zip(values, values[1:])):
            raise CharacteriseError(f"sweep {name}: {measure.AXES[name][0]} does not rise")
    return sweeps


def step(sweep, lower, upper):
    """Rise of the frequency from one point to the next. The vfine sweep falls as it
    starves the ring, so its step is the fall."""
    change = upper.freq_mhz - lower.freq_mhz
    return -change if sweep == "fine" else change


@dataclass
class SweepSummary:
    points: int
    stalled: int
    freq_min_mhz: float
    freq_max_mhz: float
    duty_min_pct: float
    duty_max_pct: float
    step_min_mhz: float
    step_at_v: float


def summarise(members):
    """Extremes of one sweep over its running points. The least step is taken between
    neighbouring points that both run, and is nan when no such pair exists."""
    sweep = members[0].sweep
    running = [point for point in members if not point.stalled]
    steps = [(step(sweep, a, b), b.swept) for a, b in zip(members, members[1:])
             if not a.stalled and not b.stalled]
    least = min(steps, default=(math.nan, math.nan))
    return SweepSummary(
        len(members), len(members) - len(running),
        min((point.freq_mhz for point in running), default=0.0),
        max((point.freq_mhz for point in running), default=0.0),
        min((point.duty_pct for point in running), default=math.nan),
        max((point.duty_pct for point in running), default=math.nan),
        least[0], least[1])


def ratio(points):
    if any(point.stalled for point in points):
        return 0.0
    top = group(points)["coarse"][-1].freq_mhz
    return top / min(point.freq_mhz for point in points)


# misses

@dataclass
class Miss:
    row: str
    corner: str
    sweep: str
    where: str
    figure: str
    limit: str


def _volts(point, upper=None):
    volts = {"vctrl": f"{point.vctrl:.2f}", "vfine": f"{point.vfine:.2f}"}
    if upper:
        swept = measure.AXES[point.sweep][0]
        volts[swept] += f" to {getattr(upper, swept):.2f}"
    return f"vctrl {volts['vctrl']} V, vfine {volts['vfine']} V"


def sweep_misses(corner, points, limits, fmax_row=False):
    misses = []
    for point in points:
        where = SWEEP_TITLES[point.sweep], _volts(point)
        if point.stalled:
            misses.append(Miss("no_stall", corner, *where, "stalls", "oscillates"))
            continue
        if point.duty_pct < limits.duty_min:
            misses.append(Miss("duty_low", corner, *where, f"{point.duty_pct:.2f} %",
                               f"at least {limits.duty_min:g} %"))
        if point.duty_pct > limits.duty_max:
            misses.append(Miss("duty_high", corner, *where, f"{point.duty_pct:.2f} %",
                               f"at most {limits.duty_max:g} %"))

    sweeps = group(points)
    for sweep, row, least in (("coarse", "rising", limits.step_min),
                              ("fine_hi", "rising_fine_hi (stretch)", limits.step_fine_hi_min)):
        members = sweeps[sweep]
        for a, b in zip(members, members[1:]):
            if a.stalled or b.stalled:
                continue
            change = step(sweep, a, b)
            if change < least:
                misses.append(Miss(row, corner, SWEEP_TITLES[sweep], _volts(a, b),
                                   f"{change:.2f} MHz", f"at least {least:g} MHz"))

    if points and not any(point.stalled for point in points):
        value = ratio(points)
        if value < limits.ratio_min:
            misses.append(Miss("tuning_ratio", corner, "all three", "", f"{value:.3f}",
                               f"at least {limits.ratio_min:g}"))
    top = sweeps["coarse"][-1] if sweeps["coarse"] else None
    if fmax_row and top is not None and not top.stalled and top.freq_mhz < limits.fmax_min:
        misses.append(Miss("fmax_slow", corner, SWEEP_TITLES["coarse"], _volts(top),
                           f"{top.freq_mhz:.1f} MHz",
                           f"at least {limits.fmax_min:g} MHz"))
    return misses


def crossing_misses(corner, fmax_mhz, duty_pct, limits, fmax_row=False):
    where = "fmax point", "vctrl_hi, vfine 0"
    if fmax_mhz <= 0:
        return [Miss("no_stall", corner, *where, "stalls", "oscillates")]
    misses = []
    if duty_pct < limits.duty_min:
        misses.append(Miss("duty_low", corner, *where, f"{duty_pct:.2f} %",
                           f"at least {limits.duty_min:g} %"))
    if duty_pct > limits.duty_max:
        misses.append(Miss("duty_high", corner, *where, f"{duty_pct:.2f} %",
                           f"at most {limits.duty_max:g} %"))
    if fmax_row and fmax_mhz < limits.fmax_min:
        misses.append(Miss("fmax_slow", corner, *where, f"{fmax_mhz:.1f} MHz",
                           f"at least {limits.fmax_min:g} MHz"))
    return misses


# results of the runs

def read_figures(path, names):
    """Exactly one finite value for each name, from the `name = value` lines of a log."""
    try:
        return measure.read_printed(path, names)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


def read_crossing(folder):
    figures = read_figures(folder / "post.log", ["fmax_mhz", "duty_pct"])
    if figures["fmax_mhz"] < 0 or not 0 <= figures["duty_pct"] <= 100:
        raise CharacteriseError(f"{folder}: fmax {figures['fmax_mhz']} MHz and duty "
                                f"{figures['duty_pct']} % are no measurement")
    return figures["fmax_mhz"], figures["duty_pct"]


def read_pnoise(log, returncode):
    if returncode != 0:
        tail = [line for line in _text(log).splitlines() if line.strip()][-3:]
        raise CharacteriseError(f"exit {returncode}: " + (" / ".join(tail) or "no output"))
    return read_figures(log, [PNOISE_FIGURE])[PNOISE_FIGURE]


# the runs

def _relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def signoff_sim(bench, corners, folder, jobs, log, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", _relative(folder)]
    if at:
        command += ["--at", ",".join(f"{name}={value:g}" for name, value in at.items())]
    started = time.monotonic()
    with open(log, "w", encoding="utf-8") as file:
        code = subprocess.run(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT).returncode
    return command, code, time.monotonic() - started


def run(out, jobs, pitch):
    out.mkdir(parents=True, exist_ok=True)
    record = {"started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "jobs": jobs, "step": pitch, "parts": {}}
    # the commit as the run starts, because the tree may move on during a half-hour run
    record["describe"] = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                        capture_output=True, text=True).stdout.strip() or "unknown"
    begun = time.monotonic()

    # one short run extracts the layout, whose netlist the spectral run then reads
    command, code, wall = signoff_sim("fmax", [PNOISE_CORNER], out / "extract", jobs,
                                      out / "extract.log")
    record["parts"]["extract"] = {"command": " ".join(command), "returncode": code,
                                  "wall_s": round(wall)}
    netlist = out / "extract/netlists/ring5.spice"
    if code or not netlist.is_file():
        raise CharacteriseError(f"the extraction run exited with {code} and left no "
                                f"{_relative(netlist)}; see {_relative(out / 'extract.log')}")

    # The spectral run holds one ngspice process throughout, so the sims get one core less.
    pnoise = ["python3", "-m", "rosca.ring.pnoise", "--spectral", "--corner", PNOISE_CORNER,
              "--netlist", _relative(netlist), "--out", _relative(out / "pnoise")]

    def spectral():
        started = time.monotonic()
        with open(out / "pnoise.log", "w", encoding="utf-8") as file:
            code = subprocess.run(pnoise, cwd=ROOT, stdout=file,
                                  stderr=subprocess.STDOUT).returncode
        record["parts"]["pnoise"] = {"command": " ".join(pnoise), "returncode": code,
                                     "wall_s": round(time.monotonic() - started)}

    thread = threading.Thread(target=spectral)
    thread.start()
    if jobs == 1:
        thread.join()
    sim_jobs = max(1, jobs - 1)

    for part, bench, corners, at in (("tune_fine", "tune_fine", SWEEP_CORNERS,
                                      {"sweep_step": pitch}),
                                     ("crossing", "fmax", crossing_corners(), None)):
        command, code, wall = signoff_sim(bench, corners, out / part, sim_jobs,
                                          out / f"{part}.log", at)
        record["parts"][part] = {"command": " ".join(command), "returncode": code,
                                 "wall_s": round(wall)}

    thread.join()
    record["wall_s"] = round(time.monotonic() - begun)
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n", encoding="utf-8")
    return record


# the report

def sweep_folder(corner, record):
    """signoff names a run that --at sets after the corner and the setting. Runs recorded
    before the pitch became a setting have the corner alone."""
    if "step" not in record:
        return corner
    return f"{corner}_sweep_step_{record['step']:g}"


def collect(out, record, corners, limits):
    """Every result of the run, the misses among them, and what failed to give a result."""
    failures, misses = [], []
    parts = record["parts"]
    for part in ("tune_fine", "crossing"):
        if parts[part]["returncode"] != 0:
            failures.append((part, f"signoff sim exited {parts[part]['returncode']}, "
                                   f"see {part}.log"))

    try:
        pnoise = read_pnoise(out / "pnoise.log", parts["pnoise"]["returncode"])
    except CharacteriseError as error:
        pnoise = None
        failures.append(("pnoise", str(error)))

    sweeps = {}
    for corner in SWEEP_CORNERS:
        try:
            points = read_points(out / "tune_fine/spec/tune_fine" / sweep_folder(corner, record)
                                 / "points.csv")
        except CharacteriseError as error:
            failures.append((f"tune_fine {corner}", str(error)))
            continue
        sweeps[corner] = points
        misses += sweep_misses(corner, points, limits, under_fmax_row(corner, corners, limits))

    crossings = {}
    for corner in crossing_corners():
        try:
            crossings[corner] = read_crossing(out / "crossing/spec/fmax" / corner)
        except CharacteriseError as error:
            failures.append((f"fmax {corner}", str(error)))
            continue
        misses += crossing_misses(corner, *crossings[corner], limits,
                                  under_fmax_row(corner, corners, limits))
    misses.sort(key=lambda miss: MISS_ORDER.index(miss.row))
    return pnoise, sweeps, crossings, misses, failures


def _cell(value, digits=1):
    return "n/a" if value is None or math.isnan(value) else f"{value:.{digits}f}"


def render(record, corners, limits, pnoise, sweeps, crossings, misses, failures, command):
    parts = record["parts"]
    # runs recorded before the pitch became a setting used 0.02 V
    pitch = record.get("step", 0.02)
    lines = [
        f"<!-- Generated by scripts/characterise_ring.py from `{command}`, run of "
        f"{record['started']} at {record['describe']}; fine sweeps at "
        f"{', '.join(SWEEP_CORNERS)}; fmax at {len(crossing_corners())} crossing corners of "
        f"{CONFIG}; phase noise at {PNOISE_CORNER}. -->",
        "# Ring oscillator characterisation",
        "",
        "This is the long characterisation of the ring on its netlist extracted with wire "
        "resistance, which stays out of CI. It holds the spectral phase noise at the typical "
        f"corner, the three tuning sweeps at {pitch:g} V steps, and the fmax point between the "
        f"locked corners. The figures below come from one run of `{command}`, started "
        f"{record['started']} at {record['describe']}.",
        "",
        "| Part | Command | Wall time (s) | Exit |",
        "|---|---|---|---|",
    ]
    for part in ("extract", "pnoise", "tune_fine", "crossing"):
        if part not in parts:
            continue
        entry = parts[part]
        lines.append(f"| {part} | `{entry['command']}` | {entry['wall_s']} | "
                     f"{entry['returncode']} |")
    lines += ["", f"The whole run took {record['wall_s']} s ({record['wall_s'] / 60:.1f} min) of "
              f"wall time with at most "
              f"{record['jobs']} ngspice processes at once, each on one thread.", ""]

    lines += ["## Phase noise", ""]
    if pnoise is None:
        reason = next(text for part, text in failures if part == "pnoise")
        lines.append(f"The spectral run failed, so there is no figure: {reason}")
    else:
        verdict = "meets" if pnoise <= limits.phase_noise_max else "misses"
        lines.append(f"The spectrum of a 10 us transient at {PNOISE_CORNER} gives "
                     f"{PNOISE_FIGURE} = {pnoise:.2f} dBc/Hz at 1 MHz offset, which {verdict} "
                     f"the stretch row's {limits.phase_noise_max:g} dBc/Hz.")

    lines += ["", f"## Tuning sweeps at {pitch:g} V", "",
              "Each sweep runs the tune bench's measurement at every point. The least step is "
              "the smallest rise between neighbouring running points, and for the vfine sweep "
              f"the smallest fall. The rising row's {limits.step_min:g} MHz a step is applied "
              f"here at {pitch:g} V, {0.1 / pitch:g} times finer than the tune bench's pitch. The ratio is the "
              "highest frequency of the vctrl sweep at vfine 0 over the lowest of all three, and "
              "0 when a point stalls.", "",
              "| Corner | Sweep | Points | Stalled | Frequency (MHz) | Duty (%) | "
              "Least step (MHz) | At (V) | Ratio |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, points in sweeps.items():
        for name, members in group(points).items():
            summary = summarise(members)
            shown = ""
            if name == "coarse":
                shown = "0 (stalls)" if ratio(points) == 0 else f"{ratio(points):.3f}"
            lines.append(
                f"| {corner} | {SWEEP_TITLES[name]} | {summary.points} | {summary.stalled} | "
                f"{summary.freq_min_mhz:.0f} to {summary.freq_max_mhz:.0f} | "
                f"{_cell(summary.duty_min_pct)} to {_cell(summary.duty_max_pct)} | "
                f"{_cell(summary.step_min_mhz, 2)} | {_cell(summary.step_at_v, 2)} | {shown} |")

    lines += ["", "## fmax over temperature", "",
              "The fmax bench (vctrl at vctrl_hi, vfine at 0) at 1.62 V, with each process at its "
              "locked parasitic corner. The ends of each column are locked corners, and the "
              "points between them show whether the block fails somewhere in between.", "",
              "| Temperature (°C) | ss fmax (MHz) | ss duty (%) | ff fmax (MHz) | ff duty (%) |",
              "|---|---|---|---|---|"]
    for temp in TEMPERATURES:
        row = [f"{temp}"]
        for process in ("ss", "ff"):
            found = crossings.get(temperature_name(process, temp))
            row += [f"{found[0]:.1f}", f"{found[1]:.2f}"] if found else ["failed", "failed"]
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## fmax against the parasitic corner", ""]
    compared = [(a, b) for a, b in PARASITIC_PAIRS if a in crossings and b in crossings]
    differ = [b for a, b in compared if crossings[a] != crossings[b]]
    if differ:
        lines.append(f"The figures move with the parasitic corner at {', '.join(differ)}, so the "
                     "res and cap corners reach some device of the netlist.")
    elif compared:
        lines.append(f"All {len(compared)} pairs that ran gave identical figures, so the res and "
                     "cap corners moved no device of the netlist.")
    lines += ["", "| Corner | res/cap | fmax (MHz) | Duty (%) | Crossing | res/cap | fmax (MHz) | "
              "Duty (%) |", "|---|---|---|---|---|---|---|---|"]
    for locked, crossing in PARASITIC_PAIRS:
        row = []
        for name in (locked, crossing):
            found = crossings.get(name)
            rc = corners[name].get("res", "nom")
            row += [name, rc] + ([f"{found[0]:.1f}", f"{found[1]:.2f}"] if found
                                 else ["failed", "failed"])
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Points that miss", ""]
    if misses:
        lines += ["Each point that misses a row of the specification is listed below, after a "
                  "count by row and corner. The stretch row rising_fine_hi is listed too, and "
                  "gates nothing.", "", "| Row | Corner | Points |", "|---|---|---|"]
        counted = {}
        for miss in misses:
            counted[miss.row, miss.corner] = counted.get((miss.row, miss.corner), 0) + 1
        lines += [f"| {row} | {corner} | {count} |" for (row, corner), count in counted.items()]
        lines += ["", "| Row | Corner | Sweep | Point | Figure | Limit |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {miss.row} | {miss.corner} | {miss.sweep} | {miss.where} | {miss.figure} | "
                  f"{miss.limit} |" for miss in misses]
    else:
        lines.append("No point of the run misses a row.")

    if failures:
        lines += ["", "## Parts that failed", "",
                  "These gave no result, so the run is incomplete and `make characterise` "
                  "exited non-zero.", "", "| Part | Failure |", "|---|---|"]
        lines += [f"| {part} | {text.replace('|', '/')} |" for part, text in failures]
    return "\n".join(lines) + "\n"


def report(out, path, command):
    try:
        record = json.loads(_text(out / "run.json"))
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{out / 'run.json'}: {error}") from None
    if command is None:
        command = "make characterise" + ("" if record["jobs"] == 3 else f" JOBS={record['jobs']}")
    corners, rows = load_config(ROOT / CONFIG)
    limits = Limits.from_rows(rows)
    pnoise, sweeps, crossings, misses, failures = collect(out, record, corners, limits)
    Path(path).write_text(render(record, corners, limits, pnoise, sweeps, crossings, misses,
                                 failures, command), encoding="utf-8")
    for miss in misses:
        print(f"miss: {miss.row} at {miss.corner}, {miss.where}: {miss.figure} ({miss.limit})")
    for part, text in failures:
        print(f"characterise: FAILED {part}: {text}", file=sys.stderr)
    print(f"characterise: {len(misses)} points miss, {len(failures)} parts failed; "
          f"wrote {path}")
    return 1 if failures else 0


def post_sweeps():
    """Post step of the tune_fine bench: every point to points.csv, and each sweep's figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    points = measure_sweeps(folder, os.environ.get("SIGNOFF_VDD"))
    write_points(folder / "points.csv", points)
    for name, members in group(points).items():
        summary = summarise(members)
        for key, value in vars(summary).items():
            print(f"{name}_{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/characterise_ring.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweeps", help="post step of the tune_fine bench")
    for name in ("run", "report"):
        sub = commands.add_parser(name, help={"run": "run every part, then write the report",
                                              "report": "write the report of an earlier run"}[name])
        sub.add_argument("--out", type=Path, default=ROOT / "build/characterise")
        sub.add_argument("--report", type=Path, default=ROOT / REPORT)
        if name == "run":
            sub.add_argument("--jobs", type=int, default=3)
            sub.add_argument("--step", type=float, default=0.02,
                             help="pitch of the tuning sweeps in volts")
    args = parser.parse_args(argv)

    try:
        if args.command == "sweeps":
            return post_sweeps()
        if args.command == "run":
            if args.jobs < 1:
                parser.error("--jobs must be at least 1")
            if not 0 < args.step <= 0.1:
                parser.error("--step must lie above 0 V and at most the tune bench's 0.1 V")
            run(args.out, args.jobs, args.step)
        command = None if os.environ.get("MAKELEVEL") else \
            "scripts/characterise_ring.py " + " ".join(argv or sys.argv[1:])
        return report(args.out, args.report, command)
    except (CharacteriseError, measure.MeasureError) as error:
        print(f"characterise: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
