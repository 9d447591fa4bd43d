"""Layout helpers shared by the generators."""

import math

import klayout.db as db

from .. import pdk
from ..design import DesignError

DBU = 0.001

# Manufacturing grid of the kit, um
GRID = 0.005


def new_layout():
    """Return an empty layout in the kit's database unit, PCells loaded."""
    pdk.pcell_library()
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = pdk.LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    """Convert um to database units."""
    return int(round(value / DBU))


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(value / GRID) * GRID


def cut_count(span, size, space, margin):
    """Square cuts of this size and space that fit in a span less a margin at both ends."""
    return math.floor((span - 2 * margin + space) / (size + space) + 1e-9)


def cut_array(name, size, space, margin, left, bottom, right, top):
    """Lower-left corners of a centred array of square cuts filling a rectangle less a margin."""
    pitch = size + space
    columns = cut_count(right - left, size, space, margin)
    rows = cut_count(top - bottom, size, space, margin)
    if columns < 1 or rows < 1:
        raise DesignError(f"no room for {name} in {right - left:.3f} x {top - bottom:.3f} um")

    x0 = snap((left + right - (columns * pitch - space)) / 2)
    y0 = snap((bottom + top - (rows * pitch - space)) / 2)
    return [(x0 + column * pitch, y0 + row * pitch) for column in range(columns) for row in range(rows)]


def pcell(layout, name, params):
    """Place-ready variant of an SG13_dev PCell, sizes given as strings such as '2u'."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def box(cell, layout, name, left, bottom, right, top):
    """Draw a rectangle, coordinates in um."""
    cell.shapes(layer(layout, name)).insert(db.Box(um(left), um(bottom), um(right), um(top)))


def label(cell, layout, metal, text, x, y):
    """Put a pin label on a metal's text layer, at a point in um."""
    cell.shapes(layer(layout, f"{metal}.text")).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))


def write(layout, target):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(target), options)
