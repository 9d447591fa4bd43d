"""Operating points of the OTA benches' servos beyond the locked corners."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "scripts"))

import op_report  # noqa: E402
from trowelsize import limits, ngspice  # noqa: E402

BENCHES = ("ac", "noise", "offset")
CONFIG = ROOT / "signoff" / "cp_integrator.toml"
LIMITS = ROOT / limits.DEFAULT
NETLIST = ROOT / "cells" / "ota_fd.spice"
RUNS = ROOT / "build" / "servo_corners"

SHOWN = ("dc_gain_db", "vn_uvrms", "vos_mv", "cm_error_mv", "dm_error_mv", "dm_servo_gain")


def chosen_corners(names, crossings):
    """(label, locked corners, crossings) for each run of a bench, one corner each.

    With neither names nor crossings, every locked corner and every crossing of the OTA's list.
    """
    table = limits.load(LIMITS)
    if not names and not crossings:
        names, crossings = list(table.corners), list(op_report.CROSSINGS)
    chosen = [(table.corner(name).name, [name], []) for name in names or ()]
    chosen += [(limits.crossing(text).name, [], [text]) for text in crossings or ()]
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="bench (default: all three)")
    parser.add_argument("--corner", action="append", help="locked corner (default: the locked corners and the OTA's crossings)")
    parser.add_argument("--crossing", action="append", help="PROCESS,TEMP,VDD,PASSIVES, such as ff,125,3.0,wcs")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)

    try:
        corners = chosen_corners(args.corner, args.crossing)
    except limits.LimitsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = []
    for bench in args.bench or BENCHES:
        for corner in corners:

            # Run one corner at a time, so that a void run leaves the other corners' figures
            label, locked, crossing = corner
            try:
                runs = ngspice.run_bench(
                    ROOT / "benches" / f"{bench}.sp", corners=locked, crossings=crossing, samples=args.samples,
                    jobs=args.jobs, cell="ota_fd", netlist=NETLIST, runs=args.runs, limits=LIMITS, config=CONFIG,
                    report=lambda line: None,
                )
            except ngspice.RunError as error:
                failed.append(f"{bench} {error.corner} sample {error.sample or 0}")
                print(f"{bench:7} {label:16} FAIL {error.problem.splitlines()[0]}", flush=True)
                continue
            for run in runs:
                values = " ".join(f"{name}={run.figures[name]:.4g}" for name in SHOWN if name in run.figures)
                print(f"{bench:7} {label:16} {run.sample or 0:3d} {values}", flush=True)

    if failed:
        print(f"FAIL: {len(failed)} bench and corner runs stopped, at {', '.join(failed)}")
        return 1
    print("PASS: every run reached its operating point and kept the operating-point rule")
    return 0


if __name__ == "__main__":
    sys.exit(main())
