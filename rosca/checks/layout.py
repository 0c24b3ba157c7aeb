"""Reading a GDS cell for the layout checks."""

from pathlib import Path

import klayout.db as db

from rosca.tech import LAYERS

CONDUCTORS = ["nwell", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
STACK = [("tap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("nwell", "tap")]


class CheckError(Exception):
    """The check could not run; never a pass."""


def read_layout(path, cell=None):
    """The layout of a GDS file and the named cell, or its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: no cell {cell!r}")
        return layout, top
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def connect(layout, top, labelled):
    """A netlist extractor of the cell's conductors, joined up the contact stack, with the
    labels of the `labelled` metals naming the nets, and the diffusion strips beside the
    gates. Diffusion under a gate stays out, or source and drain would join."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
              for name in CONDUCTORS + ["diff"]}
    strips = layers["diff"] - layers["poly"]
    l2n.register(strips, "strips")
    for layer in [strips] + [layers[name] for name in CONDUCTORS]:
        l2n.connect(layer)
    l2n.connect(strips, layers["licon"])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    for metal in labelled:
        text = l2n.make_text_layer(layout.layer(*LAYERS[f"{metal}.label"]), f"{metal}.label")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers, strips
