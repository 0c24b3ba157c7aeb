import math
import os
import random
import stat
import subprocess

import pytest

from rosca.ring import pnoise
from rosca.ring.netlist import ring5

BOLTZMANN = 1.380649e-23


# the bench's noise sources against 4kTR

def _resistor_deck(step, samples, amplitude, temp, resistance, seed):
    return f"""\
trrandom on a resistor against its own thermal noise
.option seed={seed}
.temp {temp}
Inoise 0 a dc 0 trrandom(2 {step:.6e} 0 {amplitude:.6e} 0)
R1 a 0 {resistance}
Vin b 0 dc 0 ac 1
R2 b c {resistance}
.control
set num_threads=1
set sqrnoise
noise v(c) Vin dec 1 1e8 1e9
setplot noise1
let level = onoise_spectrum[0]
echo "noise = $&level" > noise.txt
tran {step:.6e} {samples * step:.6e} 0 {step:.6e}
linearize v(a)
wrdata wave.txt v(a)
.endc
.end
"""


def _run_resistor(folder, seed, step=5.2e-12, samples=1 << 16, temp=27.0, resistance=1e3):
    folder.mkdir(parents=True, exist_ok=True)
    kelvin = temp + 273.15
    amplitude = pnoise.noise_amplitude(4 * BOLTZMANN * kelvin / resistance, step)
    (folder / "r.sp").write_text(_resistor_deck(step, samples, amplitude, temp, resistance, seed))
    subprocess.run(["ngspice", "-b", "r.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def test_noise_source_on_a_resistor_gives_4ktr(tmp_path):
    import numpy as np

    resistance, temp, step = 1e3, 27.0, 5.2e-12
    kelvin = temp + 273.15
    _run_resistor(tmp_path, 1, step)

    target = 4 * BOLTZMANN * kelvin * resistance
    noise_line = (tmp_path / "noise.txt").read_text().split()
    assert noise_line[:2] == ["noise", "="]
    assert float(noise_line[2]) == pytest.approx(target, rel=0.01)

    data = np.loadtxt(tmp_path / "wave.txt")
    times, volts = data[:, 0], data[:, 1]
    spacing = np.median(np.diff(times))
    segment = 4096
    window = np.hanning(segment)
    spectra = [np.abs(np.fft.rfft(window * (volts[start:start + segment]
                                            - volts[start:start + segment].mean()))) ** 2
               for start in range(0, len(volts) - segment + 1, segment // 2)]
    density_v = 2 * np.mean(spectra, axis=0) * spacing / np.sum(window ** 2)
    bins = np.fft.rfftfreq(segment, spacing)

    # the band from below the ring's fundamental to beyond its third harmonic
    for low, high in ((0.001 / step, 0.01 / step), (0.01 / step, 0.05 / step)):
        band = (bins >= low) & (bins < high)
        assert density_v[band].mean() == pytest.approx(target, rel=0.10)


def test_noise_source_repeats_with_its_seed(tmp_path):
    waves = [(_run_resistor(tmp_path / f"run{index}", seed, samples=2000) / "wave.txt").read_text()
             for index, seed in enumerate([3, 3, 4])]
    assert waves[0] == waves[1]
    assert waves[0] != waves[2]


def test_noisy_deck_sets_its_seed_before_the_header(tmp_path):
    setup = pnoise.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "ring.spice", 1.8, 27.0,
                         11, "tt_1v80_27c")
    deck = pnoise.noisy_deck(setup, "ring5_noisy.spice", 1e-12, 1e-9)
    lines = deck.splitlines()
    seed = lines.index(".option seed=11")
    assert seed < min(index for index, line in enumerate(lines) if line.startswith(".include"))


def test_noise_amplitude_against_hand_value():
    assert pnoise.noise_amplitude(2e-24, 5e-12) == pytest.approx(4.4721e-7, rel=1e-4)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.noise_amplitude(0.0, 5e-12)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.noise_amplitude(2e-24, -1.0)


def test_white_density_takes_off_flicker():
    white, flicker = 3e-24, 2e-15
    low, high = (white + flicker / frequency for frequency in pnoise.DENSITY_HZ)
    assert pnoise.white_density(low, high) == pytest.approx(white, rel=1e-9)
    assert pnoise.white_density(3.0e-24, 3.1e-24) == 3.1e-24
    assert pnoise.white_density(1e-26, 1e-28) == 0.0
    with pytest.raises(pnoise.PnoiseError):
        pnoise.white_density(0.0, 3e-24)


# jitter to phase noise

def test_phase_noise_against_hand_value():
    # 2.5 GHz and c = 3.2e-16 s give f0^2 c / df^2 = 2e-9 at 1 MHz
    assert pnoise.phase_noise_dbc(2.5e9, 3.2e-16) == pytest.approx(-86.9897, abs=1e-4)
    assert pnoise.phase_noise_dbc(2.5e9, 3.2e-16, 1e7) == pytest.approx(-106.9897, abs=1e-4)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.phase_noise_dbc(2.5e9, 0.0)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.phase_noise_dbc(-2.5e9, 3.2e-16)


def synthetic_edges(slope, period, cycles, white=0.0, seed=3):
    generator = random.Random(seed)
    edges = [1e-9]
    for _ in range(cycles):
        edges.append(edges[-1] + period + generator.gauss(0, math.sqrt(slope * period)))
    return [edge + generator.gauss(0, white) for edge in edges] if white else edges


@pytest.mark.parametrize("slope", [3.4e-16, 1.1e-15])
def test_accumulated_jitter_finds_known_slope(slope):
    edges = synthetic_edges(slope, 3.94e-10, 20000, white=150e-15)
    found, period = pnoise.accumulated_jitter(edges)
    assert found == pytest.approx(slope, rel=0.05)
    assert period == pytest.approx(3.94e-10, rel=1e-4)


def test_accumulated_jitter_over_the_bench_length():
    # 200 cycles scatter by about 1 dB, so one seed is held to 3 dB
    edges = synthetic_edges(3.4e-16, 3.94e-10, 200, white=150e-15)
    found, _ = pnoise.accumulated_jitter(edges)
    assert abs(10 * math.log10(found / 3.4e-16)) < 3


def test_accumulated_jitter_refuses_bad_edges():
    period = 3.94e-10
    with pytest.raises(pnoise.PnoiseError, match="does not grow"):
        pnoise.accumulated_jitter([index * period for index in range(201)])
    with pytest.raises(pnoise.PnoiseError, match="cycles"):
        pnoise.accumulated_jitter(synthetic_edges(3.4e-16, period, 19))
    edges = synthetic_edges(3.4e-16, period, 200)
    edges[50] = edges[49]
    with pytest.raises(pnoise.PnoiseError, match="do not rise"):
        pnoise.accumulated_jitter(edges)


def test_spectral_phase_noise_of_a_diffusing_sine():
    import numpy as np

    frequency, slope = 1e9, 1e-14
    spacing, stop = 1 / 16e9, 10e-6
    generator = np.random.default_rng(5)
    times = np.arange(0, stop, spacing)
    jumps = generator.normal(0, math.sqrt(slope * spacing), len(times))
    phase = 2 * math.pi * frequency * (times + np.cumsum(jumps))
    volts = 0.9 + 0.9 * np.sin(phase)
    level, peak, exponent = pnoise.spectral_phase_noise(times, volts, frequency, 20e-9)
    assert level == pytest.approx(pnoise.phase_noise_dbc(frequency, slope), abs=1.0)
    assert peak == pytest.approx(frequency, abs=0.2e6)
    assert exponent == pytest.approx(-2, abs=0.4)


def test_spectral_phase_noise_refuses_a_short_record():
    import numpy as np

    times = np.arange(0, 200e-9, 1 / 16e9)
    volts = np.sin(2 * math.pi * 1e9 * times)
    with pytest.raises(pnoise.PnoiseError, match="too short"):
        pnoise.spectral_phase_noise(times, volts, 1e9, 0.0)


# netlist

def test_every_transistor_gets_one_source(tmp_path):
    path = tmp_path / "ring5.spice"
    path.write_text(ring5())
    lines = pnoise.read_subckt(path)
    devices = pnoise.devices_of(lines)
    for device in devices:
        device.density = 2e-24
    text = pnoise.noisy_subckt(lines, devices, 5e-12)
    sources = [line for line in text.splitlines() if line.startswith("Inoise_")]
    transistors = [line for line in ring5().splitlines() if "sky130_fd_pr__" in line]
    assert len(sources) == len(devices) == len(transistors)
    first = devices[0]
    assert (f"Inoise_{first.name} {first.drain} {first.source} "
            "dc 0 trrandom(2 5.000000e-12 0 4.472136e-07 0)") in text


def test_extracted_netlist_lines_are_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ring5 vdd vddo vss vctrl vfine\n+ out\n"
                    "X0 n1 n5 vss vss sky130_fd_pr__nfet_01v8\n+ w=0.5 l=0.15\n"
                    "C0 n1 vss 1.2f\nR0 n1 n1__1 3.4\n.ends ring5\n")
    lines = pnoise.read_subckt(path)
    devices = pnoise.devices_of(lines)
    assert [(device.name, device.drain, device.rest) for device in devices] == [
        ("X0", "n1", "w=0.5 l=0.15")]
    devices[0].density = 2e-24
    text = pnoise.noisy_subckt(lines, devices, 5e-12)
    assert "C0 n1 vss 1.2f" in text and "R0 n1 n1__1 3.4" in text
    assert text.count("trrandom(") == 1


def test_netlist_faults_are_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(pnoise.PnoiseError, match="no subckt"):
        pnoise.read_subckt(path)
    path.write_text(".subckt ring5 vdd vss out\n.ends ring5\n")
    with pytest.raises(pnoise.PnoiseError, match="ports"):
        pnoise.read_subckt(path)
    with pytest.raises(pnoise.PnoiseError, match="cannot be read"):
        pnoise.read_subckt(tmp_path / "missing.spice")
    with pytest.raises(pnoise.PnoiseError, match="element"):
        pnoise.devices_of(["L1 a b 1n"])
    with pytest.raises(pnoise.PnoiseError, match="no transistors"):
        pnoise.devices_of(["R1 a b 1k"])
    with pytest.raises(pnoise.PnoiseError, match="core fet"):
        pnoise.devices_of(["X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"])
    with pytest.raises(pnoise.PnoiseError, match="core fet"):
        pnoise.devices_of(["X1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5"])


# missing or garbled simulator output

@pytest.mark.parametrize("text", ["", "period = 0\n", "period = nan\n", "period 3.9e-10\n",
                                  "period = 3.9e-10 extra\n"])
def test_bad_probe_is_refused(tmp_path, text):
    path = tmp_path / "probe.txt"
    path.write_text(text)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_period(path)


def test_missing_probe_is_refused(tmp_path):
    with pytest.raises(pnoise.PnoiseError, match="missing"):
        pnoise.read_period(tmp_path / "probe.txt")


@pytest.mark.parametrize("text", ["0 1.8 0 1e-4\n1e-12 1.7\n", "0 1.8 0 1e-4\n1e-12 nan 1e-12 1e-4\n",
                                  "1e-12 1.8 0 1e-4\n0 1.7 0 1e-4\n", "0 1.8 0 1e-4\n",
                                  "0 1.8 0 1e-4\n1e-12 1.7 0 x\n"])
def test_bad_wave_is_refused(tmp_path, text):
    path = tmp_path / "noisy.txt"
    path.write_text(text)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_table(path, 4)


@pytest.mark.parametrize("text", ["0 1.8 0 1e-4\n1e-12 1.7\n", "0 1.8 0 1e-4\n1e-12 nan 1e-12 1e-4\n",
                                  "1e-12 1.8 1e-12 1e-4\n0 1.7 0 1e-4\n", "0 1.8 0 1e-4\n",
                                  "0 1.8 0 1e-4\n1e-12 1.7 2e-12 1e-4\n"])
def test_bad_long_wave_is_refused(tmp_path, text):
    path = tmp_path / "noisy.txt"
    path.write_text(text)
    with pytest.raises(pnoise.PnoiseError):
        pnoise.read_long_wave(path)


def test_both_edge_finders_agree():
    import numpy as np

    times = [index * 1e-12 for index in range(2000)]
    volts = [0.9 + 0.9 * math.sin(2 * math.pi * 1e10 * time) for time in times]
    slow = pnoise.crossings(times, volts, 0.9, True)
    fast = pnoise.rising_edges(np.array(times), np.array(volts), 0.9)
    assert len(slow) == len(fast) == 19
    assert fast == pytest.approx(slow, abs=1e-18)


def test_bad_densities_are_refused(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text("# index low high\n0 3e-24 3e-24\n2 3e-24 3e-24\n")
    with pytest.raises(pnoise.PnoiseError, match="expected 3"):
        pnoise.read_indexed(path, 3, 2)
    path.write_text("# index low high\n0 3e-24\n")
    with pytest.raises(pnoise.PnoiseError, match="columns"):
        pnoise.read_indexed(path, 1, 2)
    path.write_text("0 3e-24 garbage\n")
    with pytest.raises(pnoise.PnoiseError, match="finite"):
        pnoise.read_indexed(path, 1, 2)


FAKE_SPICE = """#!/bin/sh
# stands in for ngspice: {action}
{body}
"""


def run_with_fake_spice(tmp_path, body, code=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_SPICE.format(action="writes what the test asks", body=body)
                    + f"exit {code}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ring5())
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    work = tmp_path / "run"
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}",
                       SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_CORNER="tt_1v80_27c", SIGNOFF_SEED="")
    work.mkdir()
    return subprocess.run(["python3", "-m", "rosca.ring.pnoise"], env=environment,
                          capture_output=True, text=True,
                          cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


@pytest.mark.parametrize("body, code", [
    ("true", 0),
    ("echo 'period = 3.9e-10' > probe.txt", 0),
    ("echo 'period = 3.9e-10' > probe.txt; echo 'time v(out)' > samples.txt", 0),
    ("echo 'period = 3.9e-10' > probe.txt", 1),
    ("echo 'Error: unknown subckt' ; echo 'period = 3.9e-10' > probe.txt", 0),
])
def test_missing_or_garbled_output_exits_non_zero(tmp_path, body, code):
    result = run_with_fake_spice(tmp_path, body, code)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "pnoise:" in result.stderr


def test_outside_signoff_without_corner_exits_non_zero(tmp_path):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "rosca.ring.pnoise"], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# the cross-check script

def load_crosscheck():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "scripts" / "crosscheck_pnoise.py"
    spec = importlib.util.spec_from_file_location("crosscheck_pnoise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_hajimiri_closed_form_against_hand_value():
    # 8/(3 x 0.75) x 4.1440e-21 J / 200 uW x 1.5 V / 0.6 V x (2.5 GHz / 1 MHz)^2 = 1.1511e-9
    crosscheck = load_crosscheck()
    assert crosscheck.hajimiri_dbc(2.5e9, 200e-6, 1.5, 0.6, 27.0) == pytest.approx(-89.389,
                                                                                    abs=1e-3)


def test_driving_vchar_takes_the_conducting_point():
    crosscheck = load_crosscheck()
    quiet = {"current_a": 1e-12, "density": 4e-28}
    run = {"points": {"XN1S1_0": [quiet, {"current_a": 1e-4, "density": 4e-24}],
                      "XP1S1_0": [{"current_a": 5e-5, "density": 4e-24}, quiet]}}
    found = crosscheck.transition_vchar(run, 27.0)
    assert found["n1"] == pytest.approx(8 * 4.1440e-21 * 1e-4 / 4e-24, rel=1e-4)
    assert found["p1"] == pytest.approx(8 * 4.1440e-21 * 5e-5 / 4e-24, rel=1e-4)
    with pytest.raises(pnoise.PnoiseError, match="XP1S1_0"):
        crosscheck.transition_vchar({"points": {"XN1S1_0": run["points"]["XN1S1_0"]}}, 27.0)


def test_crosscheck_refuses_garbled_device_output(tmp_path):
    crosscheck = load_crosscheck()
    path = tmp_path / "current.txt"
    path.write_text("n1 2.7e-6\n")
    with pytest.raises(pnoise.PnoiseError, match="expected"):
        crosscheck.read_named(path, 1)
    path.write_text("n1 2.7e-6\np1 $&current_p1\n")
    with pytest.raises(pnoise.PnoiseError, match="finite"):
        crosscheck.read_named(path, 1)
    with pytest.raises(pnoise.PnoiseError, match="missing"):
        crosscheck.read_named(tmp_path / "none.txt", 1)


# figure of merit

def test_figure_of_merit_against_a_hand_calculation():
    # -96 - 20 log10(800) + 10 log10(0.25) = -96 - 58.0618 - 6.0206
    assert pnoise.figure_of_merit(-96.0, 800e6, 0.25e-3) == pytest.approx(-160.0824, abs=1e-4)
    # at the offset itself and at 1 mW the figure is the phase noise
    assert pnoise.figure_of_merit(-96.0, 1e6, 1e-3) == pytest.approx(-96.0)
    # more power at the same phase noise is a worse (higher) figure
    assert pnoise.figure_of_merit(-96.0, 800e6, 0.5e-3) > pnoise.figure_of_merit(
        -96.0, 800e6, 0.25e-3)


@pytest.mark.parametrize("pn, frequency, power", [
    (-96.0, 800e6, 0.0), (-96.0, 0.0, 1e-3), (math.nan, 800e6, 1e-3), (-96.0, 800e6, -1e-3)])
def test_figure_of_merit_refuses_what_it_cannot_judge(pn, frequency, power):
    with pytest.raises(pnoise.PnoiseError, match="figure of merit"):
        pnoise.figure_of_merit(pn, frequency, power)
