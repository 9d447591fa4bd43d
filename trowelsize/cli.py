"""trowelsize command line."""

import argparse
import sys
from pathlib import Path

from . import design as design_module
from . import pdk

DEFAULT_DESIGN = "designs/cp_integrator.toml"

# Cells drawn beside the array, whose area the area row also holds
AREA_CELLS = ("ota_fd", "input_pair", "cp_integrator")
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


def command_budget(args):
    from . import budget, limits

    point = design_module.load(args.design)
    print(f"budget of {args.design} against {args.limits}")
    table_of_limits = limits.load(args.limits)
    try:
        measured = budget.Measured.load(args.measured_corner, args.measured, args.swing, args.virtual_ground)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    result = budget.design_budget(table_of_limits, point.unit_cap.farads, measured)

    # Build the chosen array for its floor-plan area
    area = budget.floor_plan_area(budget.design_text(result, point), args.work)
    budget.print_budget(result, area)

    # Check the loop with the measured OTA
    check = budget.measured_check(result)
    budget.print_measured(result, check)

    # Find the capacitance that the area row leaves
    chosen = result.chosen
    units = sum(budget.group_units(chosen.half_units, chosen.ci2_halves).values())
    try:
        other = budget.other_area_um2([Path(args.cells) / f"{cell}.spice" for cell in AREA_CELLS], result.assumptions)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    allowance = budget.area_check(result, other, area / units)
    budget.print_area(result, allowance)
    text = budget.design_text(result, point, budget.budget_table(result, area, check, allowance))

    if args.check:
        found = budget.differences(point.path.read_text(), text)
        for line in found:
            print(f"  differs: {line}")
        print(f"budget check {'FAIL' if found else 'PASS'}: {args.design} {'does not match' if found else 'matches'} the budget")
        return 1 if found else 0
    point.path.write_text(text)
    print(f"wrote {point.path}")
    return 0


def command_bench(args):
    from . import limits, ngspice

    deck = Path(args.benches) / f"{args.bench}.sp"
    try:
        runs = ngspice.run_bench(
            deck,
            corners=args.corner,
            crossings=args.crossing or (),
            samples=args.samples,
            jobs=args.jobs,
            cell=args.cell,
            netlist=args.netlist,
            runs=args.runs,
            limits=args.limits,
            config=args.config,
        )
    except (ngspice.RunError, limits.LimitsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(ngspice.summary_text(ngspice.summary(runs)))
    return 0


def budget_results():
    from . import budget

    return budget.MEASURED, budget.SWING, budget.VIRTUAL_GROUND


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

    budget = sub.add_parser("budget", help="size Cs, Ci2 and the OTA targets and write them into the design point")
    budget.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    budget.add_argument("--limits", default="signoff/cp_integrator.limits.toml")
    budget.add_argument("--work", default="build/budget", help="folder for the array built for its area")
    noise, swing, virtual_ground = budget_results()
    budget.add_argument("--measured", default=str(noise), help="measured OTA noise, loop and current results")
    budget.add_argument("--swing", default=str(swing), help="measured OTA swing results")
    budget.add_argument("--virtual-ground", default=str(virtual_ground), help="measured virtual-ground capacitance results")
    budget.add_argument("--cells", default="cells", help="folder of the netlists whose area the array shares")
    budget.add_argument("--measured-corner", default="ss_hot", help="corner of the measured OTA that the loop takes")
    budget.add_argument("--check", action="store_true", help="compare with the design point instead of writing it")
    budget.set_defaults(run=command_budget)

    bench = sub.add_parser("bench", help="run a bench deck at the corners in a pool of ngspice processes")
    bench.add_argument("cell", help="cell whose netlist the deck includes as CELL.spice")
    bench.add_argument("bench", help="deck name, run from BENCHES/BENCH.sp")
    bench.add_argument("--corner", action="append", help="corner of the limits file, repeatable (default: all)")
    bench.add_argument("--crossing", action="append", help="PROCESS,TEMP,VDD,PASSIVES outside the locked corners, such as ff,125,3.0,wcs; repeatable")
    bench.add_argument("--samples", type=int, default=0, help="mismatch samples a corner, seeds 1 to N (default: nominal)")
    bench.add_argument("-j", "--jobs", type=int, help="ngspice processes at once (default: one a CPU)")
    bench.add_argument("--netlist", help="file to include in place of CELL.spice")
    bench.add_argument("--benches", default="benches")
    bench.add_argument("--runs", default="build/runs", help="root of the run folders")
    bench.add_argument("--limits", default="signoff/cp_integrator.limits.toml")
    bench.add_argument("--config", default="signoff/cp_integrator.toml", help="configuration with the operating-point rows")
    bench.set_defaults(run=command_bench)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (design_module.DesignError, pdk.KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
