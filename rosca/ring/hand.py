"""The ring's hand bench: the sizing estimate, with the wiring of the netlist that signoff hands
over, against the simulated frequency of that netlist at the fmax point."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from rosca.ring import measure, sizing

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([fpn]?)F?\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
STAGE_NODES = ("n1", "n2", "n3", "n4", "n5")
FMAX_DECK = Path(__file__).resolve().parents[2] / "benches/ring5/fmax.sp"


class HandError(Exception):
    """The bench cannot give a figure; never a pass."""


def _subckt(text, name="ring5"):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside and not line.startswith("*"):
            lines.append(line.strip())
    raise HandError(f"no complete .subckt {name} in the netlist")


def net_name(end):
    """The net of a node, since an extracted net's other pieces are NET__*."""
    return end.split("__", 1)[0]


def read_netlist(text):
    """The capacitance on each stage output, from every capacitor of the ring's subcircuit
    with an end on it. Devices and wire resistors are passed over, because the sizes come
    from the sizing data and extraction renames the devices. Any other line fails."""
    wiring = [0.0] * len(STAGE_NODES)
    devices = 0
    for line in _subckt(text):
        kind = line[0].upper()
        if kind == "X" and "sky130_fd_pr__" in line:
            devices += 1
            continue
        if kind == "R" and len(line.split()) == 4:
            continue
        capacitor = CAPACITOR.match(line)
        if not capacitor:
            raise HandError(f"unparsed netlist line {line!r}")
        ends = {net_name(capacitor.group(1)), net_name(capacitor.group(2))}
        value = float(capacitor.group(3)) * SCALE[capacitor.group(4).lower()]
        for index, node in enumerate(STAGE_NODES):
            # a capacitor between two pieces of one net loads nothing
            if node in ends and len(ends) == 2:
                wiring[index] += value
    if not devices:
        raise HandError("the ring's subcircuit has no transistor")
    return wiring


def sizes_of(path=None):
    """The sizes that the netlist and the layout were drawn from."""
    return sizing.as_tuples(sizing.read(path))


def simulate(header, netlist, vdd, folder):
    """Frequency of the netlist at the fmax point, from the fmax bench's own transient."""
    body = FMAX_DECK.read_text().split("\n", 1)[1]
    deck = f"* hand bench: the fmax bench on this netlist\n.include {header}\n.include {netlist}\n{body}"
    Path(folder, "hand.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "HOME": str(folder)})
    Path(folder, "hand_sim.log").write_text(result.stdout + result.stderr)
    return measured(Path(folder), vdd, result.returncode)


def measured(folder, vdd, returncode=0):
    """The .meas frequency of the one point that the fmax deck wrote."""
    if returncode:
        raise HandError(f"ngspice exited {returncode}")
    try:
        points = measure.read_points(folder)
        if len(points) != 1:
            raise HandError(f"the fmax deck wrote {len(points)} points, not one")
        point, = points
        measure.measure(point, measure.read_wave(folder / f"point_{point.index}.txt"), vdd)
    except measure.MeasureError as error:
        raise HandError(f"the fmax deck's output cannot be measured: {error}") from None
    if point.stalled:
        raise HandError("the ring stalls at the fmax point")
    return point.meas_hz


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m rosca.ring.hand").parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS",
                 "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VCTRL_HI")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise HandError(f"not set: {', '.join(missing)}")
        env = {name: os.environ[name] for name in names}
        vdd, vctrl = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCTRL_HI"])
        wiring = read_netlist(Path(env["SIGNOFF_NETLIST"]).read_text())
        sizes = sizes_of()
        hand = sizing.estimate(env["SIGNOFF_PROCESS"], float(env["SIGNOFF_TEMP"]), vdd, vctrl, 0,
                               sizes, header=env["SIGNOFF_HEADER"], wiring=wiring)
        if hand["frequency"] <= 0:
            raise HandError("the estimate finds no vring at which every stage can switch")
        simulated = simulate(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, env["SIGNOFF_DIR"])
    except (HandError, sizing.SizingError, OSError, KeyError, ValueError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    print(f"estimate_mhz = {hand['frequency'] / 1e6:.2f}")
    print(f"simulated_mhz = {simulated / 1e6:.2f}")
    print(f"vring_estimate_v = {hand['vring']:.3f}")
    print(f"wiring_ff = {sum(wiring) * 1e15:.3f}")
    print(f"estimate_ratio = {hand['frequency'] / simulated:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
