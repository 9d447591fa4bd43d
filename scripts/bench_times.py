"""Bench run times of a signoff run."""

import argparse
import sys
from pathlib import Path

# Run budget of each bench on CI's two cores, in minutes (design review row R4)
BUDGETS = {"ac": 2.0, "noise": 2.0, "offset": 6.0, "swing": 1.0, "ratio": 2.0, "settle": 4.0, "settle_limit": 2.0, "startup": 4.0, "linearity": 5.0}


class TimesError(RuntimeError):
    pass


def run_seconds(folder):
    """Wall seconds of one run: from its deck to the end of its log."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise TimesError(f"{folder}: no run.sp and run.log")
    return log.stat().st_mtime - deck.stat().st_mtime


def bench_times(spec_folder, benches):
    """For each bench: runs, summed run seconds, longest run, and the wall span of all its runs."""
    rows = {}
    for bench in benches:
        folders = sorted(path for path in (spec_folder / bench).glob("*") if path.is_dir())
        if not folders:
            raise TimesError(f"{spec_folder / bench}: no runs")
        seconds = [run_seconds(folder) for folder in folders]
        starts = [(folder / "run.sp").stat().st_mtime for folder in folders]
        ends = [(folder / "run.log").stat().st_mtime for folder in folders]
        rows[bench] = {
            "runs": len(folders),
            "run_seconds": sum(seconds),
            "longest": max(seconds),
            "wall": max(ends) - min(starts),
        }
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="cp_integrator")
    parser.add_argument("--root", default="build/signoff")
    parser.add_argument("--bench", action="append", choices=sorted(BUDGETS), help="bench to time, repeatable (default: every bench)")
    args = parser.parse_args(argv)
    benches = args.bench or list(BUDGETS)

    spec = Path(args.root) / args.config / "spec"
    print(f"bench run times of {spec}")
    try:
        rows = bench_times(spec, benches)
    except TimesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each bench against its budget
    print(f"  {'bench':12} {'runs':>5} {'run s':>8} {'longest s':>10} {'wall s':>8} {'budget min':>11}")
    for bench, row in rows.items():
        print(f"  {bench:12} {row['runs']:5d} {row['run_seconds']:8.1f} {row['longest']:10.1f} {row['wall']:8.1f} {BUDGETS[bench]:11.1f}")
    print("  run s is the sum over runs, which on two cores takes about half of it in wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
