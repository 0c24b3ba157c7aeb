"""Sizes of the five-stage ring, and the data file that the netlist and the layout read."""

import argparse
import json
import sys
from importlib import resources
from pathlib import Path

from rosca.mos import SizeError, check_size

DATA = Path(__file__).resolve().parent / "ring5_sizes.json"

# device, finger width and length in nm, fingers
SIZES = {
    "header": ("pfet_01v8", 1500, 300, 2),
    "p1": ("pfet_01v8", 1000, 150, 2),
    "p2": ("pfet_01v8", 500, 150, 1),
    "n1": ("nfet_01v8", 500, 150, 1),
    "inverter_p": ("pfet_01v8", 420, 150, 4),
    "inverter_n": ("nfet_01v8", 420, 150, 2),
    "buffer_p": ("pfet_01v8", 420, 150, 2),
    "buffer_n": ("nfet_01v8", 420, 150, 1),
    "shifter_n": ("nfet_01v8", 1000, 150, 1),
    "shifter_p": ("pfet_01v8", 420, 150, 1),
    "chain1_p": ("pfet_01v8", 420, 150, 2),
    "chain1_n": ("nfet_01v8", 420, 150, 1),
    "chain2_p": ("pfet_01v8", 1000, 150, 3),
    "chain2_n": ("nfet_01v8", 1000, 150, 2),
}


class SizingError(ValueError):
    pass


def check(sizes):
    """Every finger drawable, and the inverter pfet in whole quarters (R7)."""
    for name, (device, width, length, fingers) in sizes.items():
        try:
            check_size(device, width, length)
        except SizeError as error:
            raise SizingError(f"{name}: {error}") from None
        if fingers < 1:
            raise SizingError(f"{name}: {fingers} fingers")
    if sizes["inverter_p"][3] % 4:
        raise SizingError(f"inverter_p: {sizes['inverter_p'][3]} fingers, not a multiple of "
                          "four, so a quarter of it cannot be drawn")


def write(sizes=SIZES, path=DATA):
    check(sizes)
    data = {"generated": "by rosca/ring/sizing.py; edit the sizes there, not here",
            "sizes": {name: {"device": device, "width": width, "length": length,
                             "fingers": fingers}
                      for name, (device, width, length, fingers) in sizes.items()}}
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def read(path=None):
    text = (Path(path) if path else resources.files("rosca.ring").joinpath("ring5_sizes.json")
            ).read_text(encoding="utf-8")
    sizes = json.loads(text)["sizes"]
    check({name: (s["device"], s["width"], s["length"], s["fingers"]) for name, s in sizes.items()})
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rosca.ring.sizing")
    parser.add_argument("--check", action="store_true", help="fail if the data file is stale")
    args = parser.parse_args(argv)
    if args.check:
        expected = {name: {"device": d, "width": w, "length": l, "fingers": f}
                    for name, (d, w, l, f) in SIZES.items()}
        if json.loads(DATA.read_text())["sizes"] != expected:
            print(f"{DATA}: stale, run python -m rosca.ring.sizing", file=sys.stderr)
            return 1
        return 0
    write()
    print(f"wrote {DATA}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
