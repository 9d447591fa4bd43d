"""Schematic netlists from a design point."""

from pathlib import Path

import jinja2

from . import design as design_module

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
CELLS = ("cap_array", "input_pair", "ota_fd", "cp_integrator")

# Devices drawn once a side; both sides take the same size
PER_SIDE = ("MP1A", "MP1B", "MP2", "MN2", "MN1", "MFN", "MFP", "MPO", "MNO", "RZP", "RZN")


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


def ota_fd_context(point, stage=None):
    stage = stage or point.ota.output_stage
    devices, capacitors = point.ota.sizes(stage)
    size = {}
    for name, device in devices.items():
        for key in ([name + "P", name + "N"] if name in PER_SIDE else [name]):
            size[key] = device
    return {"size": size, "caps": capacitors, "stage": stage}


def cp_integrator_context(point):
    integrator = point.integrator
    kind = {name: kind.removeprefix("sg13_hv_").removesuffix("mos")
            for kind, names in design_module.INTEGRATOR_DEVICES.items() for name in names}

    # Wire each side's input, virtual ground and DAC selects
    sides = [
        {"name": "P", "input": "VINP", "ground": "VGP", "refp_gate": "SELPB", "refn_gate": "SELN"},
        {"name": "N", "input": "VINN", "ground": "VGN", "refp_gate": "SELNB", "refn_gate": "SELP"},
    ]
    return {"size": integrator.devices, "kind": kind, "caps": integrator.capacitors, "sides": sides}


CONTEXTS = {
    "cap_array": cap_array_context,
    "input_pair": input_pair_context,
    "ota_fd": ota_fd_context,
    "cp_integrator": cp_integrator_context,
}


def render(cell, point, source, stage=None):
    template = environment().get_template(f"{cell}.spice.j2")
    context = ota_fd_context(point, stage) if cell == "ota_fd" else CONTEXTS[cell](point)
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
