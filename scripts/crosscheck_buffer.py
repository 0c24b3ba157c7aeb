#!/usr/bin/env python3
"""The output stage's vddo current at the fmax point against the mirror ratio times the pair's
average current, with the share of each branch, from one transient of the ring's netlist,
schematic or extracted."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from rosca.ring import hand, pnoise, sizing

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ring5.limits.toml"

# each branch by its device type, gate net and the nets of its two diffusion ends
BRANCHES = {"nda": ("nfet", "n5", {"da", "vss"}), "ndb": ("nfet", "n4", {"lb", "vss"}),
            "pma": ("pfet", "da", {"da", "vddo"}), "pmb": ("pfet", "da", {"lb", "vddo"}),
            "pk": ("pfet", "vring", {"lb", "vddo"}), "po1": ("pfet", "lb", {"o1", "vddo"}),
            "po2": ("pfet", "o1", {"out", "vddo"})}


def branches_of(lines):
    """The instances of each branch, from the ring's subcircuit lines, schematic or extracted,
    since extraction renumbers the devices but keeps the nets."""
    found = {name: [] for name in BRANCHES}
    for device in pnoise.devices_of(lines):
        kind = "nfet" if "nfet" in device.model else "pfet"
        ends = {hand.net_name(device.drain), hand.net_name(device.source)}
        for name, (wanted, gate, diffusion) in BRANCHES.items():
            if kind == wanted and hand.net_name(device.gate) == gate and ends == diffusion:
                found[name].append((device.name.lower(), device.model))
    empty = [name for name, members in found.items() if not members]
    if empty:
        raise SystemExit(f"no device of branch {', '.join(empty)} in the netlist")
    return found


def deck(header, netlist, branches, vdd):
    saves, measures = [], []
    for name, members in branches.items():
        for index, (instance, model) in enumerate(members):
            vector = f"@m.x1.{instance}.m{model}[id]"
            saves.append(vector)
            measures.append(f"meas tran {name}_{index} avg {vector} from=t_first to=t_last")
    return f"""\
Rosca ring5: vddo current by branch at the fmax point
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vddo vddo 0 {{vdd}}
Vss vss 0 0
Vctrl vctrl 0 {{vctrl_hi}}
Vfine vfine 0 0
X1 vdd vddo vss vctrl vfine out ring5
Cload out 0 {{cload}}
.ic v(x1.n1)=0
.control
set num_threads=1
save v(out) i(vddo) {' '.join(saves)}
tran 5p 50n 0 5p
let half = {vdd / 2}
meas tran t_first when v(out)=$&half rise=10
meas tran t_last when v(out)=$&half rise=30
meas tran vddo avg i(vddo) from=t_first to=t_last
{chr(10).join(measures)}
.endc
.end
"""


def run(corner, netlist, branches):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        settings = pnoise.read_corner(LIMITS, corner)
        pnoise.write_header(settings, folder / "header.spice", os.environ["PDK_ROOT"])
        (folder / "deck.sp").write_text(deck(folder / "header.spice", netlist, branches,
                                             float(settings["vdd"])))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True)
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}
    wanted = ["t_first", "t_last", "vddo"] + [f"{name}_{index}" for name, members in
                                              branches.items() for index in range(len(members))]
    missing = [name for name in wanted if name not in values]
    if result.returncode or missing:
        raise SystemExit(f"ngspice failed or measured no {', '.join(missing)}:\n"
                         f"{(result.stdout + result.stderr)[-1500:]}")
    currents = {name: sum(abs(values[f"{name}_{index}"]) for index in range(len(members)))
                for name, members in branches.items()}
    return -values["vddo"], currents, 20 / (values["t_last"] - values["t_first"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1v80_27c")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/spice/ring5.spice")
    parser.add_argument("--compare", type=float, help="iddo_fmax_ua that the tune bench printed")
    args = parser.parse_args(argv)

    sizes = sizing.as_tuples(sizing.read())
    try:
        lines = pnoise.read_subckt(args.netlist)
        found = branches_of(lines)
    except pnoise.PnoiseError as error:
        raise SystemExit(str(error)) from None
    vddo, branches, frequency = run(args.corner, args.netlist.resolve(), found)
    ratio = sizes["mirror_out_p"][3] * sizes["mirror_out_p"][1] / \
        (sizes["mirror_in_p"][3] * sizes["mirror_in_p"][1])
    pair = (branches["nda"] + branches["ndb"]) / 2
    mirror = ratio * pair
    print(f"{args.corner}, fmax point, {frequency / 1e6:.0f} MHz over 20 periods")
    for name, current in branches.items():
        print(f"  {name}: {1e6 * current:.1f} uA")
    print(f"vddo current {1e6 * vddo:.1f} uA")
    print(f"mirror ratio {ratio:g} times the pair's average current {1e6 * pair:.1f} uA: "
          f"{1e6 * mirror:.1f} uA, {100 * (mirror / vddo - 1):+.1f} % from the vddo current")
    sources = sum(branches[name] for name in ("pma", "pmb", "pk", "po1", "po2"))
    print(f"sum of the pfet currents from vddo {1e6 * sources:.1f} uA, "
          f"{100 * (sources / vddo - 1):+.2f} % from the vddo current")
    rest = vddo - branches["pma"] - branches["pmb"] - branches["pk"]
    print(f"mirror branch {1e6 * (branches['pma'] + branches['pmb']):.1f} uA, keeper "
          f"{1e6 * branches['pk']:.3f} uA, inverters and load {1e6 * rest:.1f} uA")
    status = 0 if abs(mirror / vddo - 1) <= 0.10 else 1
    if args.compare is not None:
        agree = abs(args.compare / (1e6 * vddo) - 1)
        print(f"against the tune bench's {args.compare:g} uA: {100 * agree:.2f} % apart")
        status |= 0 if agree <= 0.01 else 1
    return status


if __name__ == "__main__":
    sys.exit(main())
