"""Boxes on the manufacturing grid, and contact and via arrays."""

import math

import klayout.db as db

from rosca.tech import DBU_UM, GRID, LAYERS


class GeometryError(ValueError):
    pass


def to_nm(value_um):
    """Microns to nm, refusing a value off the manufacturing grid."""
    nm = value_um * 1000.0
    snapped = GRID * round(nm / GRID)
    if abs(nm - snapped) > 1e-6:
        raise GeometryError(f"{value_um} um is off the {GRID} nm grid")
    return int(snapped)


def snap_down(nm):
    return GRID * math.floor(nm / GRID)


def snap_up(nm):
    return GRID * math.ceil(nm / GRID)


def fit(length, size, space, enclosure):
    """Number of cuts of a given size and spacing that fit in a length, and the offset of
    the first cut that centres them. None fitting gives (0, 0)."""
    room = length - 2 * enclosure
    if room < size:
        return 0, 0
    count = (room + space) // (size + space)
    extent = count * size + (count - 1) * space
    return count, enclosure + snap_down((room - extent) // 2)


class Canvas:
    """A klayout.db layout with one top cell, drawn in nm on the 5 nm grid."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def rect(self, name, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise GeometryError(f"{name} edge at {value} nm is off the {GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise GeometryError(f"empty {name} box ({x0}, {y0}, {x1}, {y1})")
        box = db.Box(x0, y0, x1, y1)
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, name, box, size, space, enclose_x, enclose_y):
        """Fill a box with square cuts, centred, keeping the enclosures, and return them. A
        box too small for one cut raises."""
        x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
        columns, x_offset = fit(x1 - x0, size, space, enclose_x)
        rows, y_offset = fit(y1 - y0, size, space, enclose_y)
        if not columns or not rows:
            raise GeometryError(f"no {name} cut fits in ({x0}, {y0}, {x1}, {y1})")
        placed = []
        for i in range(columns):
            for j in range(rows):
                left = x0 + x_offset + i * (size + space)
                bottom = y0 + y_offset + j * (size + space)
                placed.append(self.rect(name, left, bottom, left + size, bottom + size))
        return placed

    def label(self, layer_base, text, box):
        """A port: a pin shape and a text on the drawing layer's label purpose."""
        self.rect(f"{layer_base}.pin", box.left, box.bottom, box.right, box.top)
        x = snap_down((box.left + box.right) // 2)
        y = snap_down((box.bottom + box.top) // 2)
        self.cell.shapes(self.layer(f"{layer_base}.label")).insert(db.Text(text, db.Trans(x, y)))

    def bbox(self):
        return self.cell.bbox()

    def write(self, path):
        self.layout.write(str(path))
