#!/usr/bin/env python3
"""Draws built layouts to PNG files with KLayout, for the primitives' guide."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["pair_n", "mirror_p_1to4", "ring_columns_abut", "mim_bank_124", "ring5"]

# (layer, datatype): fill colour, and whether it is hatched
STYLE = {
    (64, 20): (0xb0b0ff, True),    # nwell
    (65, 20): (0x30b030, False),   # diff
    (65, 44): (0x808080, False),   # tap
    (66, 20): (0xd04040, False),   # poly
    (67, 20): (0x9060d0, True),    # li1
    (68, 20): (0x3060ff, True),    # met1
    (69, 20): (0xff40a0, True),    # met2
    (70, 20): (0x30c0c0, True),    # met3
    (89, 44): (0xe0c020, False),   # capm
    (71, 20): (0xff8000, True),    # met4
}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        style = STYLE.get((props.source_layer, props.source_datatype))
        props.visible = style is not None
        if style:
            props.fill_color = props.frame_color = style[0]
            props.dither_pattern = 5 if style[1] else 1
        view.set_layer_properties(entry, props)
        entry.next()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/images")
    parser.add_argument("--size", type=int, nargs=2, default=[900, 600])
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        gds = args.gds / f"{cell}.gds"
        if not gds.is_file():
            print(f"render: {gds} not found; run make first", file=sys.stderr)
            return 1
        render(gds, args.out / f"{cell}.png", *args.size)
        print(f"drew {args.out / f'{cell}.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
