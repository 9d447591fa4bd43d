"""GDS cases for the layout check."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from trowelsize import design
from trowelsize import pdk

DBU = 0.001
DESIGN = Path(__file__).resolve().parents[2] / "designs" / "cp_integrator.toml"

# Unit capacitor and pitch of the real array
UNIT_UM = 18.26
PITCH_UM = 22.5
BOTTOM_MARGIN_UM = 0.6
TOP_INSET_UM = 0.31
VIA_INSET_UM = 0.73

# Input pair, 20 gates of 1 um at a 2 um pitch, 10 um wide
GATES = 20
GATE_PITCH_UM = 2.0
GATE_UM = 1.0
FINGER_UM = 10.0
RING_CLEARANCE_UM = 2.0
RING_UM = 1.0
CONTACT_UM = 0.16
CONTACT_PITCH_UM = 0.36

# Length of the ring's centre line, 46 um by 16 um round
ROW_UM = GATES * GATE_PITCH_UM + GATE_UM
CENTRE_LINE_UM = 2 * (ROW_UM + 2 * RING_CLEARANCE_UM + RING_UM) + 2 * (FINGER_UM + 1.0 + 2 * RING_CLEARANCE_UM + RING_UM)

DUMMY = "D"


@dataclass(frozen=True)
class Unit:
    column: int
    row: int
    top: str | None
    bottom: str | None
    shift: tuple = (0.0, 0.0)
    grow: float = 0.0


def point_with(units):
    """The project's design point with other unit counts per group."""
    point = design.load(DESIGN)
    return replace(point, cap_array=replace(point.cap_array, units=dict(units)))


def grid(rows, shifts=None):
    """Units from a picture of the array, top row first; D is a dummy on VCM."""
    shifts = shifts or {}
    units = []
    for index, line in enumerate(rows):
        row = len(rows) - 1 - index
        for column, name in enumerate(line.split()):
            shift = shifts.get((column, row), (0.0, 0.0))
            if name == DUMMY:
                units.append(Unit(column, row, "VCM", "VCM", shift))
            else:
                units.append(Unit(column, row, f"{name}_TOP", f"{name}_BOT", shift))
    return units


def ordered(units, groups):
    """The same units, drawn group by group in the order given, dummies last."""
    def rank(unit):
        name = unit.top.removesuffix("_TOP") if unit.top else ""
        return groups.index(name) if name in groups else len(groups)

    return sorted(units, key=rank)


def _um(value):
    return int(round(value / DBU))


def _box(cell, layout, name, left, bottom, right, top):
    number, datatype = pdk.LAYERS[name]
    cell.shapes(layout.layer(number, datatype)).insert(db.Box(_um(left), _um(bottom), _um(right), _um(top)))


def _text(cell, layout, metal, name, x, y):
    number, datatype = pdk.LAYERS[f"{metal}.text"]
    cell.shapes(layout.layer(number, datatype)).insert(db.Text(name, db.Trans(db.Point(_um(x), _um(y)))))


def _write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def draw_array(
    path, units, cell_name="cap_array", labels_in_top=True, with_mim=True, origin=(0.0, 0.0), pitch=(PITCH_UM, PITCH_UM)
):
    """Draw units as a subcell at their grid places, with their plates led down the via stack to labels.

    The top plate leaves on a TopMetal1 tab to the right and comes down to a
    Metal4 label, and the bottom plate leaves on a Metal5 tab below and
    comes down to a Metal1 label, so every label is reached through vias.
    The lower-left unit of the grid sits at the origin given, and the units
    repeat at the pitch given along x and along y.
    """
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell_name)
    labels = top if labels_in_top else layout.create_cell("labels")
    if not labels_in_top:
        top.insert(db.CellInstArray(labels.cell_index(), db.Trans()))

    # Draw one unit capacitor
    unit_cell = layout.create_cell("unit")
    if with_mim:
        _box(unit_cell, layout, "MIM", 0, 0, UNIT_UM, UNIT_UM)
    _box(unit_cell, layout, "Metal5", -BOTTOM_MARGIN_UM, -BOTTOM_MARGIN_UM, UNIT_UM + BOTTOM_MARGIN_UM, UNIT_UM + BOTTOM_MARGIN_UM)
    _box(unit_cell, layout, "Vmim", VIA_INSET_UM, VIA_INSET_UM, UNIT_UM - VIA_INSET_UM, UNIT_UM - VIA_INSET_UM)
    _box(unit_cell, layout, "TopMetal1", TOP_INSET_UM, TOP_INSET_UM, UNIT_UM - TOP_INSET_UM, UNIT_UM - TOP_INSET_UM)

    for unit in units:
        x = origin[0] + unit.column * pitch[0] + unit.shift[0]
        y = origin[1] + unit.row * pitch[1] + unit.shift[1]
        top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(db.Point(_um(x), _um(y)))))

        # Widen this unit's MIM, if asked, on its right side
        if unit.grow:
            _box(top, layout, "MIM", x + UNIT_UM, y, x + UNIT_UM + unit.grow, y + UNIT_UM)

        # Lead the top plate down to Metal4 in the channel on the right
        tab = x + UNIT_UM + 1.5
        middle = y + UNIT_UM / 2
        _box(top, layout, "TopMetal1", x + UNIT_UM - 1.0, middle - 0.5, tab + 0.5, middle + 0.5)
        for name in ("TopVia1", "Metal5", "Via4", "Metal4"):
            _box(top, layout, name, tab - 0.4, middle - 0.4, tab + 0.4, middle + 0.4)
        if unit.top:
            _text(labels, layout, "Metal4", unit.top, tab, middle)

        # Lead the bottom plate down to Metal1 in the channel below
        centre = x + UNIT_UM / 2
        drop = y - 1.8
        _box(top, layout, "Metal5", centre - 1.0, drop - 0.6, centre + 1.0, y)
        for name in ("Via4", "Metal4", "Via3", "Metal3", "Via2", "Metal2", "Via1", "Metal1"):
            _box(top, layout, name, centre - 0.4, drop - 0.4, centre + 0.4, drop + 0.4)
        if unit.bottom:
            _text(labels, layout, "Metal1", unit.bottom, centre, drop)

    return _write(layout, path)


def draw_pair(
    path,
    cell_name="input_pair",
    ring=True,
    ring_gap=None,
    contacts=True,
    contact_pitch=CONTACT_PITCH_UM,
    metal=True,
    metal_gap=False,
    ring_label="VSS",
    device_outside=False,
    devices=True,
):
    """Draw a row of gates inside a ptap ring with contacts and Metal1 along its centre line.

    The centre line is CENTRE_LINE_UM round, and contacts at a pitch that
    divides it sit exactly that far apart all the way round.
    """
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell_name)

    # Draw the gates over one Activ strip
    width = ROW_UM
    if devices:
        _box(top, layout, "Activ", 0, 0, width, FINGER_UM)
        for index in range(GATES):
            left = GATE_UM + index * GATE_PITCH_UM - GATE_UM / 2
            _box(top, layout, "GatPoly", left, -0.5, left + GATE_UM, FINGER_UM + 0.5)
    if device_outside:
        _box(top, layout, "Activ", -20.0, 0, -10.0, FINGER_UM)
        _box(top, layout, "GatPoly", -15.5, -0.5, -14.5, FINGER_UM + 0.5)

    # Place the ring around them, its centre line a rectangle
    left, bottom = -RING_CLEARANCE_UM - RING_UM / 2, -RING_CLEARANCE_UM - 0.5 - RING_UM / 2
    right, top_line = width + RING_CLEARANCE_UM + RING_UM / 2, FINGER_UM + 0.5 + RING_CLEARANCE_UM + RING_UM / 2
    half = RING_UM / 2
    sides = [
        (left - half, bottom - half, right + half, bottom + half),
        (left - half, top_line - half, right + half, top_line + half),
        (left - half, bottom - half, left + half, top_line + half),
        (right - half, bottom - half, right + half, top_line + half),
    ]
    if ring:
        for index, side in enumerate(sides):
            implant = (side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
            for name, shape in (("Activ", side), ("pSD", implant)):
                if ring_gap == name and index == 3:
                    middle = (bottom + top_line) / 2
                    _box(top, layout, name, shape[0], shape[1], shape[2], middle - 0.5)
                    _box(top, layout, name, shape[0], middle + 0.5, shape[2], shape[3])
                else:
                    _box(top, layout, name, *shape)
    if metal:
        for index, side in enumerate(sides):
            if metal_gap and index == 2:
                middle = (bottom + top_line) / 2
                _box(top, layout, "Metal1", side[0], side[1], side[2], middle - 0.5)
                _box(top, layout, "Metal1", side[0], middle + 0.5, side[2], side[3])
            else:
                _box(top, layout, "Metal1", *side)

    # Walk the centre line and drop contacts evenly, no farther apart than the pitch
    if contacts:
        corners = [(left, bottom), (right, bottom), (right, top_line), (left, top_line), (left, bottom)]
        lengths = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(corners, corners[1:])]
        perimeter = sum(lengths)
        steps = math.ceil(round(perimeter / contact_pitch, 6))
        for step in range(steps):
            along = step * perimeter / steps
            for (a, b), length in zip(zip(corners, corners[1:]), lengths):
                if along <= length:
                    fraction = along / length
                    x = a[0] + (b[0] - a[0]) * fraction
                    y = a[1] + (b[1] - a[1]) * fraction
                    break
                along -= length
            c = CONTACT_UM / 2
            _box(top, layout, "Cont", x - c, y - c, x + c, y + c)

    # Tie the ring to its label through Via1 and a Metal2 tab
    if ring_label:
        x = width / 2
        _box(top, layout, "Via1", x - 0.1, bottom - 0.1, x + 0.1, bottom + 0.1)
        _box(top, layout, "Metal2", x - 0.5, bottom - 3.0, x + 0.5, bottom + 0.4)
        _text(top, layout, "Metal2", ring_label, x, bottom - 2.5)

    return _write(layout, path)
