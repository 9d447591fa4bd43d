"""trowelsize command line."""

import argparse
import sys
from pathlib import Path

from . import design as design_module
from . import pdk

DEFAULT_DESIGN = "designs/cp_integrator.toml"
LAYOUT_CELLS = ("cap_array", "input_pair")


def command_netlist(args):
    from . import netlist

    for path in netlist.write_all(args.design, args.out):
        print(f"wrote {path}")
    return 0


def command_layout(args):
    from . import layout

    point = design_module.load(args.design)
    cells = args.cells or list(LAYOUT_CELLS)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        if cell not in LAYOUT_CELLS:
            print(f"error: no layout generator for {cell}", file=sys.stderr)
            return 2
        target = out / f"{cell}.gds"
        print(f"building {cell} from {args.design}")
        layout.generate(cell, point, target)
        print(f"wrote {target}")
    return 0


def command_check_layout(args):
    from . import layoutcheck

    point = design_module.load(args.design)
    return layoutcheck.main(point, Path(args.gds_dir))


def parser():
    top = argparse.ArgumentParser(prog="trowelsize", description=__doc__)
    sub = top.add_subparsers(dest="command", required=True)

    netlist = sub.add_parser("netlist", help="render cells/*.spice from the design point")
    netlist.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    netlist.add_argument("--out", default="cells")
    netlist.set_defaults(run=command_netlist)

    layout = sub.add_parser("layout", help="build GDS of the laid-out cells")
    layout.add_argument("cells", nargs="*", help=f"cells to build (default: {' '.join(LAYOUT_CELLS)})")
    layout.add_argument("--design", default=DEFAULT_DESIGN)
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=command_layout)

    check = sub.add_parser("check-layout", help="prove the array centroid and the input-pair guard ring")
    check.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    check.add_argument("--gds-dir", default="build/gds")
    check.set_defaults(run=command_check_layout)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (design_module.DesignError, pdk.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
