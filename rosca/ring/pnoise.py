"""Phase noise of the ring at its fmax point, from random current sources sized against .noise."""

import argparse
import bisect
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

OFFSET_HZ = 1e6
STEPS_PER_PERIOD = 75
SETTLE_PERIODS = 10
JITTER_CYCLES = 200
SAMPLE_PERIODS = 14
SPECTRAL_STOP = 10e-6
SPECTRAL_SETTLE = 20e-9
CARRIER_BAND_HZ = 0.5e6

# Sideband offsets of the spectral figure. With white noise alone the sidebands fall as 1/f^2
# from about 5 kHz, and the lower and upper bins carry the same phase, so we average five
# octaves to keep the scatter near 0.5 dB.
SIDEBAND_HZ = (0.5e6, 16e6)

DENSITY_HZ = (1e9, 1e10)
SEED = 1

# Lags of the k-cycle variance fit. Five lags over 200 cycles scatter by 1 dB (one sigma) on
# synthetic edges, and more lags scatter more.
LAGS = 5

PORTS = ("vdd", "vddo", "vss", "vctrl", "vfine", "out")

# top-level nets of each port in every testbench below
TOP = {"vdd": "vdd", "vddo": "vddo", "vss": "0", "vctrl": "vctrl", "vfine": "vfine", "out": "out"}

KIT = "sky130A/libs.tech/combined"
RESCAP = {None: "typical", "typ": "typical", "low": "low", "high": "high"}
NOMINAL = {None: "nom", "typ": "nom", "low": "low", "high": "high"}

HELP = """\
Each transistor of a copy of the ring gets a white Gaussian trrandom current source from drain to
source,
of the density that .noise gives for that device at the two moments its drain crosses mid-swing
(averaged), or over a period for a drain that does not swing. Flicker noise is left out. A
transient of 200 cycles after 10 settling ones, at a step and source interval of a 75th of the
probed period, gives the variance of the k-cycle time for k = 1 to 5, whose slope c against k
times the period gives L(1 MHz) = 10 log10(f0^2 c / (1 MHz)^2).

Without --corner the command runs as signoff's pnoise bench. It reads SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER and SIGNOFF_SEED, takes
vctrl_hi and cload from the header's .params, and prints pn_1mhz_dbc, period_jitter_fs,
fmax_mhz and the figure of merit PN - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with P the
power into vdd (fom_ring_dbc) and with the output stage's power into vddo added (fom_dbc).

With --corner NAME it runs on its own in --out. The corner's conditions come from --limits, and
the header is written from the kit under $PDK_ROOT as signoff writes it (models of the corner's
process, res and cap files, temperature and .params), unless --header names one, which must set
vdd, vctrl_hi and cload.

--spectral runs the same noisy ring for 10 us and prints pn_1mhz_dbc_spectral, from a Hann
window over v(out) after the first 20 ns. The carrier power is the density integrated within
0.5 MHz of the peak, and the sideband bins from 0.5 MHz to 16 MHz on both sides, each scaled
to 1 MHz by its offset squared, are averaged. It also prints pn_1mhz_dbc_long (the jitter figure of
the same record) and sideband_slope (about -2 for white noise). This mode needs numpy.

The seed goes to the noisy deck as .option seed, under which ngspice-45 repeats its trrandom
draws, so a seed gives one figure. Its trnoise draws differ from run to run whatever seed is
set, which is why the sources are trrandom ones of the same density and interval.
"""


class PnoiseError(Exception):
    """The phase noise cannot be measured; never a pass."""


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    rest: str
    density: float = 0.0
    points: list = field(default_factory=list)


@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    seed: int
    corner: str


# netlist

def read_subckt(path, name="ring5"):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PnoiseError(f"{path} cannot be read: {error}") from None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines, inside, found = [], False, False
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if fields[2:] != list(PORTS):
                raise PnoiseError(f"{path}: subckt {name} has ports {fields[2:]}, expected {PORTS}")
            inside, found = True, True
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise PnoiseError(f"{path}: no subckt {name}")
    if inside:
        raise PnoiseError(f"{path}: subckt {name} has no .ends")
    return lines


def devices_of(lines):
    """The transistors of the ring; capacitors and resistors of an extracted netlist stay quiet."""
    devices = []
    for line in lines:
        text = line.strip()
        if text.startswith("*") or text[0].lower() in "cr":
            continue
        fields = text.split()
        if fields[0][0].lower() not in "xm":
            raise PnoiseError(f"unexpected element {fields[0]!r} in the ring")
        model = fields[5].lower() if len(fields) > 5 else ""
        if not re.fullmatch(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|pfet_01v8_lvt)", model):
            raise PnoiseError(f"{fields[0]}: model {model!r} is not a core fet")
        devices.append(Device(fields[0], *(name.lower() for name in fields[1:5]), model,
                              " ".join(fields[6:])))
    if not devices:
        raise PnoiseError("the ring has no transistors")
    return devices


def noisy_subckt(lines, devices, step):
    body = [f".subckt ring5_noisy {' '.join(PORTS)}"] + list(lines)
    body.append("* white drain current noise, one source a transistor")
    for device in devices:
        amplitude = noise_amplitude(device.density, step)
        body.append(f"Inoise_{device.name} {device.drain} {device.source} "
                    f"dc 0 trrandom(2 {step:.6e} 0 {amplitude:.6e} 0)")
    body.append(".ends ring5_noisy")
    return "\n".join(body) + "\n"


def noise_amplitude(density, step):
    # trrandom holds one Gaussian sample of rms NA for each NT (trnoise joins them linearly),
    # and either gives a one-sided density of 2 NA^2 NT well below 1/NT.
    if not density > 0 or not step > 0:
        raise PnoiseError(f"density {density} and step {step} must be positive")
    return math.sqrt(density / (2 * step))


# ngspice

def spiceinit(folder, seed):
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        f"set rndseed={seed}\n", encoding="utf-8")


def run_spice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck, encoding="utf-8")
    log = folder / f"{name}.log"
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0:
        raise PnoiseError(f"ngspice stopped with code {result.returncode} on {path}, see {log}")
    for line in text.splitlines():
        # A probe .meas that misses is handled by the deck, and probe.txt is checked.
        if line.startswith(("Error: incomplete or empty netlist", "Error: measure")):
            continue
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise PnoiseError(f"{log}: {line.strip()}")
        if "simulation(s) aborted" in line or "timestep too small" in line.lower():
            raise PnoiseError(f"{log}: {line.strip()}")
    return text


def bench(setup, cell="ring5"):
    return f"""\
.include {setup.header}
.include {setup.netlist}
Vdd supply 0 {{vdd}}
Vring supply vdd 0
Vddo vddo 0 {{vdd}}
Vctrl vctrl 0 {{vctrl_hi}}
Vfine vfine 0 0
X1 vdd vddo 0 vctrl vfine out {cell}
Cload out 0 {{cload}}
.ic v(x1.n1)=0
"""


def probe_deck(setup, nodes):
    vectors = " ".join(f"v({node})" for node in nodes)
    return f"""\
Rosca ring5 phase noise: period probe and operating points at the fmax point
{bench(setup)}
.control
set wr_singlescale
set wr_vecnames
let half = {setup.vdd / 2}
tran 10p 30n 0 10p
let probe_a = 0
let probe_b = 0
meas tran probe_a when v(out)=$&half rise=2
meas tran probe_b when v(out)=$&half rise=6
let cycles = 4
if probe_b <= 0
  tran 50p 200n 0 50p
  meas tran probe_a when v(out)=$&half rise=2
  meas tran probe_b when v(out)=$&half rise=5
  let cycles = 3
end
if probe_b > probe_a
  let period = (probe_b - probe_a) / cycles
  let step = period / {STEPS_PER_PERIOD}
  let stop = {SAMPLE_PERIODS} * period
  echo "period = $&period" > probe.txt
  tran $&step $&stop 0 $&step
  wrdata samples.txt {vectors} i(vring) i(vddo)
else
  echo "period = 0" > probe.txt
end
.endc
.end
"""


def density_deck(setup, points):
    lines = [f"Rosca ring5 phase noise: drain current noise of the ring's devices",
             f".include {setup.header}"]
    for index, (device, volts) in enumerate(points):
        drain, gate, source, bulk = volts
        lines += [f"Vg{index} g{index} 0 {gate:.6f} ac 1",
                  f"Vs{index} s{index} 0 {source:.6f}",
                  f"Vb{index} b{index} 0 {bulk:.6f}",
                  f"Vd{index} e{index} 0 {drain:.6f}",
                  f"Vm{index} e{index} d{index} 0",
                  f"H{index} h{index} 0 Vm{index} 1",
                  f"X{index} d{index} g{index} s{index} b{index} {device.model} {device.rest}"]
    lines += [".control", "set sqrnoise", "op", "echo \"# index drain current\" > current.txt"]
    for index, _ in enumerate(points):
        lines += [f"let current = vm{index}#branch",
                  f"echo \"{index} $&current\" >> current.txt"]
    lines.append("echo \"# index low high\" > density.txt")
    low, high = DENSITY_HZ
    for index, _ in enumerate(points):
        lines += [f"noise v(h{index}) Vg{index} dec 1 {low:g} {high:g}",
                  f"setplot noise{2 * index + 1}",
                  "let low = onoise_spectrum[0]",
                  "let high = onoise_spectrum[1]",
                  f"echo \"{index} $&low $&high\" >> density.txt"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noisy_deck(setup, subckt_path, step, stop):
    return f"""\
Rosca ring5 phase noise: the ring with random current sources
* The first seed option that ngspice reads sets the draws, so this one stands above the header.
.option seed={setup.seed}
.include {subckt_path}
{bench(setup, "ring5_noisy")}
.control
save v(out) i(vring)
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata noisy.txt v(out) i(vring)
.endc
.end
"""


# readers

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PnoiseError(f"{where}: {text!r} is not a finite number")
    return value


def read_period(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError):
        raise PnoiseError(f"{path} is missing or unreadable") from None
    match = re.fullmatch(r"\s*period = (\S+)\s*", text)
    if not match:
        raise PnoiseError(f"{path}: no period line")
    period = number(match.group(1), path)
    if period <= 0:
        raise PnoiseError(f"{path}: the ring does not oscillate at the fmax point")
    return period


def read_table(path, columns):
    """Columns of a wrdata file, with its vector names when it has them."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError):
        raise PnoiseError(f"{path} is missing or unreadable") from None
    names = None
    if lines and lines[0].split() and not re.match(r"[-+0-9.]", lines[0].split()[0]):
        names = lines.pop(0).split()
    if names is not None and len(names) != columns:
        raise PnoiseError(f"{path}: {len(names)} names for {columns} columns")
    data = [[] for _ in range(columns)]
    for number_, line in enumerate(lines, 1 + (names is not None)):
        fields = line.split()
        if not fields:
            continue
        where = f"{Path(path).name} line {number_}"
        if len(fields) != columns:
            raise PnoiseError(f"{where}: expected {columns} columns, found {len(fields)}")
        for column, text in zip(data, fields):
            column.append(number(text, where))
        if len(data[0]) > 1 and data[0][-1] < data[0][-2]:
            raise PnoiseError(f"{where}: time goes back")
    if len(data[0]) < 2:
        raise PnoiseError(f"{path}: {len(data[0])} rows, expected two or more")
    return names, data


def read_long_wave(path):
    """Time and v(out) of the spectral run's wrdata file, read with numpy for its size."""
    import numpy as np

    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PnoiseError(f"{path} cannot be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise PnoiseError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                          "expected two or more of 4")
    if not np.all(np.isfinite(data)):
        raise PnoiseError(f"{path}: a value is not finite")
    if np.any(data[:, 2] != data[:, 0]) or np.any(np.diff(data[:, 0]) < 0):
        raise PnoiseError(f"{path}: the time columns differ or go back")
    return data[:, 0], data[:, 1]


def rising_edges(times, volts, threshold):
    import numpy as np

    above = volts >= threshold
    where = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = times[where], times[where + 1], volts[where], volts[where + 1]
    return (t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)).tolist()


def read_indexed(path, count, columns):
    rows = {}
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError):
        raise PnoiseError(f"{path} is missing or unreadable") from None
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{Path(path).name} line {number_}"
        if len(fields) != columns + 1:
            raise PnoiseError(f"{where}: expected {columns + 1} columns, found {len(fields)}")
        rows[int(number(fields[0], where))] = [number(text, where) for text in fields[1:]]
    if sorted(rows) != list(range(count)):
        raise PnoiseError(f"{path}: {len(rows)} rows, expected {count}")
    return [rows[index] for index in range(count)]


# measurement

def crossings(times, volts, threshold, rising=True):
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], volts, volts[1:]):
        if (v0 < threshold <= v1) if rising else (v1 < threshold <= v0):
            found.append(t0 + (threshold - v0) / (v1 - v0) * (t1 - t0))
    return found


def interpolate(time, times, values):
    index = min(max(bisect.bisect_right(times, time), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line."""
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def white_density(low, high):
    # .noise gives white plus flicker, so we take off a 1/f part fitted through the two
    # frequencies. A density that rises with frequency has no flicker left to remove, and an
    # off device whose flicker slope is steeper than 1/f counts as quiet.
    f_low, f_high = DENSITY_HZ
    if not (low > 0 and high > 0):
        raise PnoiseError(f"noise densities {low}, {high} must be positive")
    if low <= high:
        return high
    return max((f_high * high - f_low * low) / (f_high - f_low), 0.0)


def operating_points(devices, names, data, period, vdd):
    times = data[0]
    column = dict(zip(names, data))
    window = (times[-1] - period, times[-1])
    first = bisect.bisect_left(times, window[0] - period / 10)

    def voltage(net, time):
        if net in ("0", "vss"):
            return 0.0
        key = f"v({net})" if net in TOP.values() else f"v(x1.{net})"
        if key not in column:
            raise PnoiseError(f"the probe wrote no {key}")
        return interpolate(time, times, column[key])

    def top(net):
        return TOP.get(net, net)

    points = []
    for device in devices:
        drain = top(device.drain)
        key = f"v({drain})" if drain in TOP.values() else f"v(x1.{drain})"
        wave = column.get(key)
        if wave is None and drain != "0":
            raise PnoiseError(f"the probe wrote no {key}")
        moments = []
        if wave is not None:
            low, high = min(wave[first:]), max(wave[first:])
            if high - low > 0.3 * vdd:
                middle = (low + high) / 2
                sample = times[first:], wave[first:]
                rise = crossings(*sample, middle, True)
                fall = crossings(*sample, middle, False)
                if len(rise) and len(fall):
                    moments = [rise[-1], fall[-1]]
        if not moments:
            moments = [window[0] + period * part / 8 for part in range(8)]
        device.points = [tuple(voltage(top(net), time) for net in
                               (device.drain, device.gate, device.source, device.bulk))
                         for time in moments]
        points += [(device, volts) for volts in device.points]
    return points


def ring_figures(names, data, period, vdd):
    """Supply power, mean swing of the five stages and mean vring over the last four periods."""
    times = data[0]
    column = dict(zip(names, data))
    first = bisect.bisect_left(times, times[-1] - 4 * period)
    span = times[-1] - times[first]

    def mean(values):
        area = sum((abs(a) + abs(b)) / 2 * (t1 - t0) for t0, t1, a, b in
                   zip(times[first:], times[first + 1:], values[first:], values[first + 1:]))
        return area / span

    figures = {"power_w": vdd * mean(column["i(vring)"])}
    if "i(vddo)" in column:
        figures["power_out_w"] = vdd * mean(column["i(vddo)"])
    stages = [column.get(f"v(x1.n{stage})") for stage in range(1, 6)]
    if all(wave is not None for wave in stages):
        figures["swing_v"] = statistics.fmean(max(wave[first:]) - min(wave[first:])
                                              for wave in stages)
    if "v(x1.vring)" in column:
        figures["vring_v"] = mean(column["v(x1.vring)"])
    return figures


def accumulated_jitter(edges, lags=LAGS):
    """Slope c of the k-cycle time variance against k times the mean period, and that period."""
    edges = list(edges)
    count = len(edges) - 1
    if count < 4 * lags:
        raise PnoiseError(f"{count} cycles, expected {4 * lags} or more")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise PnoiseError("the edge times do not rise")
    period, _ = line_fit(range(len(edges)), edges)
    spans, variances = [], []
    for lag in range(1, lags + 1):
        variances.append(statistics.variance([later - earlier for earlier, later
                                              in zip(edges, edges[lag:])]))
        spans.append(lag * period)
    slope, _ = line_fit(spans, variances)
    if not slope > 0:
        raise PnoiseError(f"the k-cycle variance does not grow with k (slope {slope:.3g})")
    return slope, period


def phase_noise_dbc(frequency, slope, offset=OFFSET_HZ):
    if not (frequency > 0 and slope > 0 and offset > 0):
        raise PnoiseError("frequency, jitter slope and offset must be positive")
    return 10 * math.log10(frequency ** 2 * slope / offset ** 2)


def figure_of_merit(pn_dbc, frequency, power_w, offset=OFFSET_HZ):
    """The oscillator figure of merit in dBc/Hz, lower being better."""
    if not (frequency > 0 and power_w > 0 and offset > 0) or not math.isfinite(pn_dbc):
        raise PnoiseError(f"no figure of merit from {pn_dbc} dBc/Hz at {frequency} Hz and "
                          f"{power_w} W")
    return pn_dbc - 20 * math.log10(frequency / offset) + 10 * math.log10(power_w / 1e-3)


def spectral_phase_noise(times, volts, frequency, start):
    """L(1 MHz) from a Hann-windowed spectrum of the whole record after start.

    The carrier power is the integrated density within 0.5 MHz of the peak, so that the window's
    gain cancels, and each sideband bin from 0.5 MHz to 16 MHz is scaled to 1 MHz by its offset
    squared before the bins of both sides are averaged. The slope of the sideband density over
    the five octaves comes back as well, and is -2 where white noise dominates.
    """
    import numpy as np

    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    keep = times >= start
    times, volts = times[keep], volts[keep]
    step = np.median(np.diff(times))
    grid = np.arange(times[0], times[-1], step)
    values = np.interp(grid, times, volts)
    values = values - values.mean()
    window = np.hanning(len(values))
    spectrum = np.fft.rfft(values * window)
    rate = 1 / step
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    bins = np.fft.rfftfreq(len(values), step)
    width = bins[1]
    near = np.abs(bins - frequency) < 0.2 * frequency
    peak = bins[near][np.argmax(density[near])]
    carrier = density[np.abs(bins - peak) <= CARRIER_BAND_HZ].sum() * width
    offsets = np.abs(bins - peak)
    side = (offsets >= SIDEBAND_HZ[0]) & (offsets <= SIDEBAND_HZ[1])
    if side.sum() < 8 or not carrier > 0:
        raise PnoiseError("the record is too short for the sidebands at 1 MHz")
    scaled = density[side] / carrier * (offsets[side] / OFFSET_HZ) ** 2
    octaves = [SIDEBAND_HZ[0] * 2 ** octave for octave in range(5)]
    levels = [density[(offsets >= low) & (offsets < 2 * low)].mean() for low in octaves]
    slope, _ = line_fit([math.log10(low * math.sqrt(2)) for low in octaves],
                        [math.log10(level) for level in levels])
    return 10 * math.log10(scaled.mean()), float(peak), slope


# the run

def measure(setup, spectral=False):
    folder = setup.folder
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, setup.seed)
    lines = read_subckt(setup.netlist)
    devices = devices_of(lines)
    internal = sorted({net for device in devices
                       for net in (device.drain, device.gate, device.source, device.bulk)}
                      - set(PORTS) - {"0"})
    nodes = ["out", "vdd", "vctrl", "vfine", "vddo"] + [f"x1.{net}" for net in internal]

    run_spice(folder, "probe", probe_deck(setup, nodes))
    period = read_period(folder / "probe.txt")
    names, samples = read_table(folder / "samples.txt", len(nodes) + 3)
    if names is None:
        raise PnoiseError("samples.txt has no vector names")
    names = [name.lower() for name in names]
    names[0] = "time"

    points = operating_points(devices, names, samples, period, setup.vdd)
    run_spice(folder, "density", density_deck(setup, points))
    densities = read_indexed(folder / "density.txt", len(points), 2)
    currents = read_indexed(folder / "current.txt", len(points), 1)
    position, moments = 0, {}
    for device in devices:
        share = [white_density(*row) for row in densities[position:position + len(device.points)]]
        device.density = statistics.fmean(share)
        moments[device.name] = [{"volts": volts, "current_a": abs(current[0]), "density": value}
                                for volts, current, value in
                                zip(device.points, currents[position:], share)]
        position += len(device.points)

    step = period / STEPS_PER_PERIOD
    subckt = folder / "ring5_noisy.spice"
    subckt.write_text(noisy_subckt(lines, devices, step), encoding="utf-8")
    settle = SPECTRAL_SETTLE if spectral else SETTLE_PERIODS * period
    stop = SPECTRAL_STOP if spectral else (SETTLE_PERIODS + JITTER_CYCLES + 5) * period
    run_spice(folder, "noisy", noisy_deck(setup, subckt.name, step, stop))

    # rising edges of out after settling
    if spectral:
        times, volts = read_long_wave(folder / "noisy.txt")
        edges = [time for time in rising_edges(times, volts, setup.vdd / 2) if time >= settle]
    else:
        _, wave = read_table(folder / "noisy.txt", 4)
        times, volts = wave[0], wave[1]
        if wave[2] != times:
            raise PnoiseError("noisy.txt: the two time columns differ")
        edges = [time for time in crossings(times, volts, setup.vdd / 2, True) if time >= settle]
        if len(edges) < JITTER_CYCLES + 1:
            raise PnoiseError(f"{len(edges)} rising edges after settling, expected "
                              f"{JITTER_CYCLES + 1}")
        edges = edges[:JITTER_CYCLES + 1]

    slope, mean_period = accumulated_jitter(edges)
    figures = {"fmax_mhz": 1e-6 / mean_period,
               "period_jitter_fs": 1e15 * statistics.stdev(
                   later - earlier for earlier, later in zip(edges, edges[1:]))}
    if spectral:
        level, peak, exponent = spectral_phase_noise(times, volts, 1 / mean_period, settle)
        figures["pn_1mhz_dbc_spectral"] = level
        figures["pn_1mhz_dbc_long"] = phase_noise_dbc(1 / mean_period, slope)
        figures["sideband_slope"] = exponent
    else:
        figures["pn_1mhz_dbc"] = phase_noise_dbc(1 / mean_period, slope)

    record = dict(ring_figures(names, samples, period, setup.vdd))
    if not spectral:
        figures["fom_ring_dbc"] = figure_of_merit(figures["pn_1mhz_dbc"], 1 / mean_period,
                                                  record["power_w"])
        figures["fom_dbc"] = figure_of_merit(
            figures["pn_1mhz_dbc"], 1 / mean_period,
            record["power_w"] + record.get("power_out_w", math.nan))
    record.update(figures, jitter_slope_s=slope, corner=setup.corner, temp=setup.temp,
                  vdd=setup.vdd, cycles=len(edges) - 1, step_s=step,
                  devices={device.name: device.density for device in devices}, points=moments)
    (folder / ("spectral.json" if spectral else "pnoise.json")).write_text(
        json.dumps(record, indent=1), encoding="utf-8")
    return figures


# setup

def environment_setup():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PnoiseError(f"not run by signoff: {', '.join(missing)} unset (or give --corner)")
    seed = os.environ.get("SIGNOFF_SEED") or str(SEED)
    return Setup(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                 Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                 number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                 number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                 int(number(seed, "SIGNOFF_SEED")), os.environ["SIGNOFF_CORNER"])


def read_corner(limits, name):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PnoiseError(f"{limits} cannot be read: {error}") from None
    for corner in table.get("corner", []):
        if corner.get("name") == name:
            return corner
    raise PnoiseError(f"{limits} has no corner {name}")


def write_header(corner, path, kit_root):
    kit = Path(kit_root) / KIT
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{NOMINAL[res]}.spice",
             f"continuous/parameters_cap_{NOMINAL[cap]}.spice"]
    files += [f"continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* {corner['name']}, written by rosca.ring.pnoise"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for name in files:
        if not (kit / name).is_file():
            raise PnoiseError(f"the kit has no {kit / name}")
        lines.append(f".include {kit / name}")
    lines += [f".option seed={SEED}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def standalone_setup(arguments):
    corner = read_corner(arguments.limits, arguments.corner)
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.header:
        header = Path(arguments.header).resolve()
        if not header.is_file():
            raise PnoiseError(f"{header} is missing")
    else:
        kit_root = os.environ.get("PDK_ROOT")
        if not kit_root:
            raise PnoiseError("PDK_ROOT is unset and no --header was given")
        header = folder / "header.spice"
        write_header(corner, header, kit_root)
    netlist = Path(arguments.netlist).resolve()
    return Setup(folder, header, netlist, float(corner["vdd"]), float(corner["temp"]),
                 arguments.seed, corner["name"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rosca.ring.pnoise", description=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="run on its own at this corner of --limits")
    parser.add_argument("--limits", default="signoff/ring5.limits.toml")
    parser.add_argument("--header", help="a header file to include in place of a written one")
    parser.add_argument("--netlist", default="build/spice/ring5.spice")
    parser.add_argument("--out", help="work folder of a run on its own")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--spectral", action="store_true",
                        help="10 us transient and L(1 MHz) from the spectrum of out")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            if not arguments.out:
                raise PnoiseError("--corner needs --out")
            setup = standalone_setup(arguments)
        else:
            setup = environment_setup()
        figures = measure(setup, arguments.spectral)
    except PnoiseError as error:
        print(f"pnoise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
