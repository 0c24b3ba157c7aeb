"""Compare the ring's jitter-based L(1 MHz) with the spectral run and with Hajimiri's closed form."""

import argparse
import json
import math
import statistics
import sys
from pathlib import Path

from rosca.ring import pnoise

BOLTZMANN = 1.380649e-23
LIMIT_DB = 3.0

# Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", section on
# single-ended CMOS rings: L = 8/(3 eta) kT/P Vdd/Vchar (f0/df)^2 with eta close to 0.75.
ETA = 0.75

# the switching devices of a NAND stage; I/S and so Vchar do not depend on the finger count
DEVICES = {"n1": ("sky130_fd_pr__nfet_01v8", "W=0.5 L=0.15", 1),
           "p1": ("sky130_fd_pr__pfet_01v8", "W=1 L=0.15", 2)}


def load(folder, name):
    path = Path(folder) / name
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, ValueError) as error:
        raise pnoise.PnoiseError(f"{path} cannot be read: {error}") from None
    return record


def characteristic_voltage(folder, header, vring, temp):
    """Vchar = 8 kT I / S of N1 and P1 with gate and drain at half of vring, from .noise.

    For a square-law device the drain noise over the drain current is 8 kT gamma / (Vgs - Vt),
    so this is the paper's (Vgs - Vt) / gamma with the kit's own noise model in it.
    """
    middle = vring / 2
    lines = ["Rosca ring5: drain current and noise of N1 and P1 at mid-swing", f".include {header}"]
    bias = {"n1": (middle, middle, 0.0, 0.0), "p1": (middle, middle, vring, vring)}
    for name, (model, size, fingers) in DEVICES.items():
        drain, gate, source, bulk = bias[name]
        lines += [f"Vg_{name} g_{name} 0 {gate} ac 1", f"Vs_{name} s_{name} 0 {source}",
                  f"Vb_{name} b_{name} 0 {bulk}", f"Vd_{name} e_{name} 0 {drain}",
                  f"Vm_{name} e_{name} d_{name} 0", f"H_{name} h_{name} 0 Vm_{name} 1"]
        lines += [f"X{name}_{finger} d_{name} g_{name} s_{name} b_{name} {model} {size}"
                  for finger in range(fingers)]
    lines += [".control", "set sqrnoise", "op"]
    lines += [f"let current_{name} = abs(vm_{name}#branch)" for name in DEVICES]
    lines.append("echo \"n1 $&current_n1\" > current.txt")
    lines.append("echo \"p1 $&current_p1\" >> current.txt")
    for index, name in enumerate(DEVICES):
        lines += [f"noise v(h_{name}) Vg_{name} dec 1 1e9 1e10",
                  f"setplot noise{2 * index + 1}",
                  "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]",
                  f"echo \"{name} $&low $&high\" >> noise.txt"]
    lines += [".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    pnoise.spiceinit(folder, pnoise.SEED)
    pnoise.run_spice(folder, "vchar", "\n".join(lines))
    currents = read_named(folder / "current.txt", 1)
    densities = read_named(folder / "noise.txt", 2)
    kelvin = temp + 273.15
    return {name: 8 * BOLTZMANN * kelvin * currents[name][0] / pnoise.white_density(*densities[name])
            for name in DEVICES}


def read_named(path, columns):
    values = {}
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError:
        raise pnoise.PnoiseError(f"{path} is missing") from None
    for line in lines:
        fields = line.split()
        if len(fields) != columns + 1 or fields[0] not in DEVICES:
            raise pnoise.PnoiseError(f"{path}: unparsed line {line!r}")
        values[fields[0]] = [pnoise.number(text, path) for text in fields[1:]]
    if set(values) != set(DEVICES):
        raise pnoise.PnoiseError(f"{path}: {sorted(values)}, expected {sorted(DEVICES)}")
    return values


def hajimiri_dbc(frequency, power, supply, vchar, temp, offset=pnoise.OFFSET_HZ):
    kelvin = temp + 273.15
    level = 8 / (3 * ETA) * BOLTZMANN * kelvin / power * supply / vchar * (frequency / offset) ** 2
    return 10 * math.log10(level)


def transition_vchar(run, temp):
    """Vchar = 8 kT I / S of N1 and P1 of stage 1 where each drives its node through mid-swing."""
    kelvin = temp + 273.15
    found = {}
    for name, device in (("n1", "XN1S1_0"), ("p1", "XP1S1_0")):
        points = run.get("points", {}).get(device)
        if not points:
            raise pnoise.PnoiseError(f"the bench run has no operating points of {device}")
        driving = max(points, key=lambda point: point["current_a"])
        found[name] = 8 * BOLTZMANN * kelvin * driving["current_a"] / driving["density"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spectral", required=True,
                        help="work folder of `python3 -m rosca.ring.pnoise --spectral`")
    parser.add_argument("--jitter", nargs="+", required=True,
                        help="work folders of bench runs at the same corner (pnoise.json)")
    arguments = parser.parse_args(argv)
    try:
        spectral = load(arguments.spectral, "spectral.json")
        runs = [load(folder, "pnoise.json") for folder in arguments.jitter]
        corners = {run["corner"] for run in runs} | {spectral["corner"]}
        if len(corners) != 1:
            raise pnoise.PnoiseError(f"the runs are at several corners: {sorted(corners)}")
        folder = Path(arguments.spectral)
        middle = characteristic_voltage(folder / "vchar", (folder / "header.spice").resolve(),
                                        spectral["vring_v"], spectral["temp"])
        driving = transition_vchar(runs[0], spectral["temp"])
    except pnoise.PnoiseError as error:
        print(f"crosscheck_pnoise: {error}", file=sys.stderr)
        return 1

    frequency, power, swing = spectral["fmax_mhz"] * 1e6, spectral["power_w"], spectral["swing_v"]
    closed = {name: hajimiri_dbc(frequency, power, swing, statistics.fmean(vchar.values()),
                                 spectral["temp"])
              for name, vchar in (("mid-swing", middle), ("driving", driving))}
    jitter = [run["pn_1mhz_dbc"] for run in runs]
    jitter_mean = statistics.fmean(jitter)
    spectrum = spectral["pn_1mhz_dbc_spectral"]

    print(f"corner {spectral['corner']}, fmax {spectral['fmax_mhz']:.1f} MHz, "
          f"power {power * 1e6:.1f} uW, swing {swing:.3f} V, vring {spectral['vring_v']:.3f} V")
    for name, vchar in (("mid-swing", middle), ("driving", driving)):
        print(f"Vchar {name}: N1 {vchar['n1']:.3f} V, P1 {vchar['p1']:.3f} V, "
              f"closed form {closed[name]:.2f} dBc/Hz")
    print(f"spectral {spectrum:.2f} dBc/Hz, sideband slope {spectral['sideband_slope']:.2f}")
    print(f"jitter over the spectral record {spectral['pn_1mhz_dbc_long']:.2f} dBc/Hz")
    spread = f", sigma {statistics.stdev(jitter):.2f} dB" if len(jitter) > 1 else ""
    print(f"jitter over 200 cycles, {len(jitter)} runs: mean {jitter_mean:.2f} dBc/Hz{spread}")

    checks = [("200-cycle jitter against the spectrum", jitter_mean, spectrum),
              ("record jitter against the spectrum", spectral["pn_1mhz_dbc_long"], spectrum),
              ("200-cycle jitter against the closed form (driving Vchar)", jitter_mean,
               closed["driving"]),
              ("spectrum against the closed form (driving Vchar)", spectrum, closed["driving"])]
    missed = 0
    for name, value, reference in checks:
        difference = value - reference
        within = abs(difference) <= LIMIT_DB
        missed += not within
        print(f"{name}: {difference:+.2f} dB, {'within' if within else 'outside'} "
              f"{LIMIT_DB:g} dB")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
