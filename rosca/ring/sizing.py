"""Sizes of the five-stage ring, and the data file that the netlist and the layout read."""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from importlib import resources
from pathlib import Path

from rosca.cells.column import ColumnError
from rosca.geometry import GeometryError
from rosca.mos import SizeError, check_size
from rosca.ring import layout
from rosca.ring.rows import RowError, check_rows
from rosca.router import RouteError

DATA = Path(__file__).resolve().parent / "ring5_sizes.json"

# device, finger width and length in nm, fingers
SIZES = {
    "header": ("pfet_01v8_lvt", 2000, 1000, 2),
    "p1": ("pfet_01v8", 2000, 150, 2),
    "p2": ("pfet_01v8", 1200, 150, 1),
    "n1": ("nfet_01v8", 2400, 150, 1),
    "inverter_p": ("pfet_01v8", 840, 150, 4),
    "inverter_n": ("nfet_01v8", 840, 150, 2),
    "pair_n": ("nfet_01v8", 1000, 150, 1),
    "mirror_in_p": ("pfet_01v8", 420, 150, 2),
    "mirror_out_p": ("pfet_01v8", 420, 150, 5),
    "keeper_p": ("pfet_01v8", 420, 1000, 1),
    "chain1_p": ("pfet_01v8", 420, 150, 2),
    "chain1_n": ("nfet_01v8", 420, 150, 1),
    "chain2_p": ("pfet_01v8", 1000, 150, 3),
    "chain2_n": ("nfet_01v8", 1000, 150, 2),
}


class SizingError(ValueError):
    pass


def check(sizes):
    """Every finger drawable."""
    for name, (device, width, length, fingers) in sizes.items():
        try:
            check_size(device, width, length)
        except SizeError as error:
            raise SizingError(f"{name}: {error}") from None
        if fingers < 1:
            raise SizingError(f"{name}: {fingers} fingers")


def check_design(sizes):
    """The chosen sizes also keep the inverter pfet in whole quarters (R7), so that the planted
    quartered pfet is still a legal device, and the whole ring must draw and route.
    Data files are read without these checks, because that fault edits them."""
    check(sizes)
    if sizes["inverter_p"][3] % 4:
        raise SizingError(f"inverter_p: {sizes['inverter_p'][3]} fingers, not a multiple of "
                          "four, so a quarter of it cannot be drawn")
    try:
        check_rows(sizes)
        layout.build(sizes)
    except RowError as error:
        raise SizingError(str(error)) from None
    except (layout.LayoutError, ColumnError, RouteError, GeometryError) as error:
        raise SizingError(f"ring5 layout: {error}") from None


def write(sizes=SIZES, path=DATA):
    check_design(sizes)
    data = {"generated": "by rosca/ring/sizing.py; edit the sizes there, not here",
            "sizes": {name: {"device": device, "width": width, "length": length,
                             "fingers": fingers}
                      for name, (device, width, length, fingers) in sizes.items()}}
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def read(path=None):
    text = (Path(path) if path else resources.files("rosca.ring").joinpath("ring5_sizes.json")
            ).read_text(encoding="utf-8")
    sizes = json.loads(text)["sizes"]
    check(as_tuples(sizes))
    return sizes


def as_tuples(sizes):
    """Sizes read from the data file, as (device, width, length, fingers) by name."""
    return {name: (s["device"], s["width"], s["length"], s["fingers"]) for name, s in sizes.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rosca.ring.sizing")
    parser.add_argument("--check", action="store_true", help="fail if the data file is stale")
    parser.add_argument("--report", type=Path, metavar="LIMITS",
                        help="estimate and budgets at every corner of a limits file")
    args = parser.parse_args(argv)
    if args.report:
        return report(args.report)
    if args.check:
        check_design(SIZES)
        expected = {name: {"device": d, "width": w, "length": l, "fingers": f}
                    for name, (d, w, l, f) in SIZES.items()}
        if json.loads(DATA.read_text())["sizes"] != expected:
            print(f"{DATA}: stale, run python -m rosca.ring.sizing", file=sys.stderr)
            return 1
        return 0
    write()
    print(f"wrote {DATA}")
    return 0



# Hand estimate, after the reference paper's t_d = C·V/(2·I) for each edge and
# f = 1/(2·N·t_d), from single devices at their operating points in ngspice.

STAGES = 5
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"
QUANTITIES = ("id", "cgg", "cdd", "cgd", "vth")

# device groups biased as the ring uses them: (group, state, drain, gate, source) against
# vring "r", mid-swing "h" and vctrl "c". "on" devices have a full gate and half the swing
# across them, "low" ones half a gate and the full swing, and "off" ones only load a gate.
PROBES = [
    ("p1", "on", "h", "0", "r"), ("p2", "on", "h", "c", "r"), ("n1", "on", "h", "r", "0"),
    ("inverter_p", "on", "h", "0", "r"), ("inverter_n", "on", "h", "r", "0"),
    ("p1", "off", "h", "r", "r"), ("n1", "off", "h", "0", "0"),
    ("inverter_p", "off", "h", "r", "r"), ("inverter_n", "off", "h", "0", "0"),
    ("pair_n", "on", "h", "r", "0"),
    ("p1", "low", "0", "h", "r"), ("n1", "low", "r", "h", "0"),
    ("inverter_p", "low", "0", "h", "r"), ("inverter_n", "low", "r", "h", "0"),
]


def _model(device):
    return f"sky130_fd_pr__{device}"


def _ngspice(deck):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "HOME": folder})
        out = Path(folder, "out.txt")
        if result.returncode or not out.exists():
            raise SizingError(f"ngspice failed:\n{(result.stdout + result.stderr)[-1500:]}")
        rows = [[float(v) for v in line.split()] for line in out.read_text().splitlines() if line.strip()]
    return rows


def device_sweep(process, temp, vdd, vctrl, vfine, sizes, header=None):
    """Per finger, each probe's current and capacitances against vring, and the header's
    current into vring, from one DC sweep of vring. A header file (signoff's) replaces the
    kit library and temperature lines."""
    lines, names = [], []
    for index, (group, state, drain, gate, source) in enumerate(PROBES):
        device, width, length, _ = sizes[group]
        bulk = "r" if device.startswith("pfet") else "0"
        if group == "p2":
            gate = "c"
        lines.append(f"X{index} {drain} {gate} {source} {bulk} {_model(device)} "
                     f"W={width / 1000} L={length / 1000}")
        names += [f"@m.x{index}.m{_model(device)}[{q}]" for q in QUANTITIES]
    device, width, length, fingers = sizes["header"]
    lines.append(f"XH r f v v {_model(device)} W={width / 1000} L={length / 1000}")
    names += [f"@m.xh.m{_model(device)}[{q}]" for q in ("id", "vth")]
    models = f".include {header}\n" if header else f".lib {LIBRARY} {process}\n.temp {temp}\n"
    deck = (f"* hand estimate\n{models}"
            f"Vr r 0 {vdd}\nEh h 0 r 0 0.5\nVc c 0 {vctrl}\nVf f 0 {vfine}\nVv v 0 {vdd}\n"
            + "\n".join(lines) +
            f"\n.control\nsave {' '.join(names)}\ndc vr 0.3 {vdd} 0.01\n"
            f"wrdata out.txt {' '.join(names)}\n.endc\n.end\n")
    rows = _ngspice(deck)
    sweep = []
    for row in rows:
        values = row[1::2]
        point = {"vring": row[0], "header": abs(values[-2]) * fingers,
                 "header_vth": abs(values[-1])}
        for index, probe in enumerate(PROBES):
            width = len(QUANTITIES)
            for q, value in zip(QUANTITIES, values[width * index:width * (index + 1)]):
                point[(probe[0], probe[1], q)] = abs(value)
        sweep.append(point)
    return sweep


def stage_delays(point, sizes, wiring=None):
    """Rise and fall delays of the five stages at one vring, t = C·V/(2·I); None where a
    NAND cell's pull-down cannot beat P2. wiring holds each stage output's own capacitance
    from an extracted netlist."""
    wiring = wiring or [0.0] * STAGES
    fingers = {name: size[3] for name, size in sizes.items()}
    v = point["vring"]
    # The switching device's input is itself mid-edge, so it drives the effective current
    # (I_H + I_L) / 2. P2 sits on vctrl and drives its full current.
    current = {g: fingers[g] * (point[(g, "on", "id")] + point[(g, "low", "id")]) / 2
               for g in ("p1", "n1", "inverter_p", "inverter_n")}
    current["p2"] = fingers["p2"] * point[("p2", "on", "id")]

    # A gate-drain capacitance sees its two ends swing apart, so it counts twice: once more
    # on the driven stage's input and once more on the switching devices' output.
    def gate(group):
        on, off = point[(group, "on", "cgg")], point[(group, "off", "cgg")]
        return fingers[group] * ((on + off) / 2 + point[(group, "on", "cgd")])

    def drains(*groups):
        return sum(fingers[g] * (point[(g, "on", "cdd")] + point[(g, "on", "cgd")] * (g != "p2"))
                   for g in groups)

    nand_load = gate("p1") + gate("n1")
    inverter_load = gate("inverter_p") + gate("inverter_n")
    # the output pair's gates hang on n4 and n5
    pair_load = fingers["pair_n"] * point[("pair_n", "on", "cgg")]
    delays = []
    for stage in range(1, STAGES + 1):
        if stage < STAGES:
            load = (nand_load if stage < STAGES - 1 else inverter_load + pair_load) + \
                drains("p1", "p2", "n1")
            rise, fall = current["p1"] + current["p2"], current["n1"] - current["p2"]
        else:
            load = nand_load + pair_load + drains("inverter_p", "inverter_n")
            rise, fall = current["inverter_p"], current["inverter_n"]
        load += wiring[stage - 1]
        if fall <= 0:
            return None
        delays.append((load * v / (2 * rise), load * v / (2 * fall), load))
    return delays


# velocity saturation index of the alpha-power law for short channels
ALPHA = 1.3


def slow_input_period(point, delays):
    """The period with each edge slowed by its input ramp, after Sakurai and Newton
    ("Alpha-power law MOSFET model and its applications to CMOS inverter and other formulas",
    section IV): t = t_step + (1/2 - (1 - v_T)/(1 + alpha))·t_in, where the input ramp t_in
    is the previous stage's opposite edge taken over the full swing, 2·t_step."""
    v = point["vring"]
    share = {edge: 0.5 - (1 - abs(point[(group, "on", "vth")]) / v) / (1 + ALPHA)
             for edge, group in (("rise", "p1"), ("fall", "n1"))}
    period = 0.0
    for stage, (rise, fall, _) in enumerate(delays):
        before_rise, before_fall, _ = delays[stage - 1]
        period += rise + share["rise"] * 2 * before_fall
        period += fall + share["fall"] * 2 * before_rise
    return period


def fight_current(point, sizes):
    """The current that P2 of each NAND cell feeds into N1 for the half period that the cell's
    output is low, which at the fmax point is more than the switching current itself."""
    return (STAGES - 1) * 0.5 * sizes["p2"][3] * point[("p2", "on", "id")]


def estimate(process, temp, vdd, vctrl, vfine, sizes=None, header=None, wiring=None):
    """Frequency at one point of the control plane, with vring where the header carries the
    ring's average current, C·V·f and P2's fight current. It also gives the stage loads and
    the fight current at that vring."""
    sizes = sizes or SIZES
    best = None
    for point in device_sweep(process, temp, vdd, vctrl, vfine, sizes, header):
        delays = stage_delays(point, sizes, wiring)
        if delays is None:
            continue
        period = slow_input_period(point, delays)
        frequency = 1 / period
        loads = [load for *_, load in delays]
        fight = fight_current(point, sizes)
        demand = sum(loads) * point["vring"] * frequency + fight
        # vring settles where the header's current meets the ring's demand
        gap = point["header"] - demand
        if best is None or abs(gap) < abs(best[0]):
            best = (gap, {"frequency": frequency, "vring": point["vring"], "current": demand,
                          "header_vth": point["header_vth"], "loads": loads, "fight": fight})
    if best is None:
        return {"frequency": 0.0, "vring": 0.0, "current": 0.0, "header_vth": 0.0, "loads": [],
                "fight": 0.0}
    return best[1]


RATIO_BUDGET = 1.5 * 1.1
STALL_BUDGET = 0.2


def stall_margin(process, temp, vdd, vctrl, vfine, sizes=None):
    """How far a NAND cell's pull-down current exceeds P2's, as a share of it, at the vring
    that the header settles to (R4); at or under zero the cell's low level cannot fall."""
    sizes = sizes or SIZES
    vring = estimate(process, temp, vdd, vctrl, vfine, sizes)["vring"] or vdd
    sweep = device_sweep(process, temp, vdd, vctrl, vfine, sizes)
    point = min(sweep, key=lambda p: abs(p["vring"] - vring))
    pull_down = sizes["n1"][3] * (point[("n1", "on", "id")] + point[("n1", "low", "id")]) / 2
    fight = sizes["p2"][3] * point[("p2", "on", "id")]
    return (pull_down - fight) / pull_down


def header_saturated(vring, vfine, threshold):
    """Headroom of the header's saturation at vfine: its drain, vring, must stay under its
    gate plus its threshold for it to act as a current source. Positive when it does."""
    return vfine + abs(threshold) - vring


def budgets(process, temp, vdd, params, sizes=None):
    """The estimate at the fmax point, the coarse-times-fine ratio, the stall margin, and the
    header's saturation headroom at the lowest point."""
    low, high, fine = params["vctrl_lo"], params["vctrl_hi"], params["vfine_hi"]
    top = estimate(process, temp, vdd, high, 0, sizes)["frequency"]
    points = {vfine: estimate(process, temp, vdd, low, vfine, sizes) for vfine in (0, fine)}
    bottom = min(point["frequency"] for point in points.values())
    starved = points[fine]
    return {"fmax_mhz": top / 1e6, "ratio": top / bottom if bottom else 0.0,
            "stall_margin": stall_margin(process, temp, vdd, low, fine, sizes),
            "vring_fine_hi": starved["vring"], "header_vth": starved["header_vth"],
            "saturation_v": header_saturated(starved["vring"], fine, starved["header_vth"])}


def report(limits):
    import tomllib
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    status = 0
    print("corner          fmax estimate  ratio  stall margin  vring at vfine_hi  header vth  "
          "saturation")
    for corner in corners:
        values = budgets(corner["process"], corner["temp"], corner["vdd"], corner["params"])
        short = [name for name, ok in (("ratio", values["ratio"] >= RATIO_BUDGET),
                                       ("stall", values["stall_margin"] >= STALL_BUDGET)) if not ok]
        print(f"{corner['name']:15s} {values['fmax_mhz']:8.0f} MHz  {values['ratio']:5.2f}  "
              f"{values['stall_margin']:6.2f}  {values['vring_fine_hi']:8.2f} V  "
              f"{values['header_vth']:8.3f} V  {values['saturation_v']:+7.3f} V  "
              f"{'short of ' + ' and '.join(short) if short else ''}")
        status |= bool(short)
    return status


if __name__ == "__main__":
    sys.exit(main())
