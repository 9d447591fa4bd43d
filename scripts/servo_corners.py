"""Operating points of the OTA benches' servos beyond the locked corners."""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from trowelsize import limits, ngspice  # noqa: E402

BENCHES = ("ac", "noise", "offset")
CONFIG = ROOT / "signoff" / "cp_integrator.toml"
LIMITS = ROOT / limits.DEFAULT
NETLIST = ROOT / "cells" / "ota_fd.spice"
RUNS = ROOT / "build" / "servo_corners"

# Corners that the locked limits leave out but the servos must still solve: process, supply,
# temperature and passives
EXTRA_CORNERS = {
    "ff_hot_wcs": ("ff", 3.0, 125, "wcs"),
    "ss_hot_bcs": ("ss", 3.0, 125, "bcs"),
    "ss_cold_typ": ("ss", 3.0, -40, "typ"),
    "ss_cold_bcs": ("ss", 3.0, -40, "bcs"),
    "ff_cold_wcs": ("ff", 3.6, -40, "wcs"),
}

SHOWN = ("dc_gain_db", "vn_uvrms", "vos_mv", "cm_error_mv", "dm_error_mv", "dm_servo_gain")


def corners_file(folder):
    """A limits file with the locked corners and the extra ones."""
    text = LIMITS.read_text()
    for name, (process, vdd, temp, passives) in EXTRA_CORNERS.items():
        text += (
            f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\n'
        )
    path = Path(folder) / "corners.toml"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="bench (default: all three)")
    parser.add_argument("--corner", action="append", help="corner (default: the locked and the extra corners)")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)

    failed = []
    with tempfile.TemporaryDirectory() as folder:
        table = corners_file(folder)
        corners = args.corner or list(limits.load(table).corners)
        for bench in args.bench or BENCHES:
            for corner in corners:

                # Run one corner at a time, so that a void run leaves the other corners' figures
                try:
                    runs = ngspice.run_bench(
                        ROOT / "benches" / f"{bench}.sp", corners=[corner], samples=args.samples, jobs=args.jobs,
                        cell="ota_fd", netlist=NETLIST, runs=args.runs, limits=table, config=CONFIG, report=lambda line: None,
                    )
                except ngspice.RunError as error:
                    failed.append(f"{bench} {error.corner} sample {error.sample or 0}")
                    print(f"{bench:7} {corner:12} FAIL {error.problem.splitlines()[0]}", flush=True)
                    continue
                except limits.LimitsError as error:
                    print(f"error: {error}", file=sys.stderr)
                    return 1
                for run in runs:
                    values = " ".join(f"{name}={run.figures[name]:.4g}" for name in SHOWN if name in run.figures)
                    print(f"{bench:7} {corner:12} {run.sample or 0:3d} {values}", flush=True)

    if failed:
        print(f"FAIL: {len(failed)} bench and corner runs stopped, at {', '.join(failed)}")
        return 1
    print("PASS: every run reached its operating point and kept the operating-point rule")
    return 0


if __name__ == "__main__":
    sys.exit(main())
