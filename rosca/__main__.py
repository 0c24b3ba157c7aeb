"""Command-line entry point."""

import argparse
import sys
from pathlib import Path

from rosca.build import CaseError, build_case
from rosca.ring import layout
from rosca.ring.layout import LayoutError
from rosca.ring.netlist import ring5
from rosca.ring.sizing import as_tuples, read
from rosca.router import RouteError

CASES = Path("tests/cases/primitives")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rosca")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="build cases into GDS and SPICE")
    build.add_argument("cases", nargs="*", type=Path)
    build.add_argument("--all", action="store_true",
                       help=f"every case of the primitive sweep, in {CASES} under the current folder")
    build.add_argument("--out", type=Path, default=Path("build"))
    ring = commands.add_parser("ring", help="write the ring oscillator's netlist")
    ring.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    if args.command == "ring":
        target = args.out / "spice" / "ring5.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(ring5())
        print(f"wrote {target}")
        try:
            canvas = layout.build(as_tuples(read())).canvas
        except (LayoutError, RouteError, ValueError) as error:
            print(f"error: ring5 layout: {error}", file=sys.stderr)
            return 1
        gds = args.out / "gds" / "ring5.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        canvas.write(gds)
        print(f"wrote {gds}")
        return 0

    cases = list(args.cases)
    if args.all:
        if not CASES.is_dir():
            parser.error(f"--all reads {CASES}, which is not under the current folder")
        cases += sorted(CASES.glob("*.toml"))
    if not cases:
        parser.error("name a case file or give --all")

    failed = 0
    for case in cases:
        try:
            targets = build_case(case, args.out)
        except CaseError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"built {targets['gds']} {targets['spice']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
