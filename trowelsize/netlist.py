"""Schematic netlists from a design point."""

from pathlib import Path

import jinja2

from . import design as design_module

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = ("cap_array", "input_pair")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def cap_array_context(point):
    array = point.cap_array
    rings = array.dummy_rings
    dummies = (array.rows + 2 * rings) * (array.columns + 2 * rings) - array.rows * array.columns
    return {
        "units": array.units,
        "dummies": dummies,
        "w": point.unit_cap.w_um,
        "l": point.unit_cap.l_um,
        "unit_ff": point.unit_cap.farads * 1e15,
    }


def input_pair_context(point):
    pair = point.input_pair
    return {
        "order": pair.finger_order(),
        "dummies": 2 * pair.dummy_gates_per_end,
        "w": pair.finger_w_um,
        "l": pair.l_um,
    }


CONTEXTS = {"cap_array": cap_array_context, "input_pair": input_pair_context}


def render(cell, point, source):
    template = environment().get_template(f"{cell}.spice.j2")
    context = CONTEXTS[cell](point)
    context.update(cell=cell, source=source, status=point.status)
    return template.render(**context)


def write_all(design_path, out_dir):
    point = design_module.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        target = out_dir / f"{cell}.spice"
        target.write_text(render(cell, point, Path(design_path).as_posix()))
        written.append(target)
    return written
