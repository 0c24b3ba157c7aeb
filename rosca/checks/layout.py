"""Reading a GDS cell for the layout checks."""

from pathlib import Path

import klayout.db as db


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
