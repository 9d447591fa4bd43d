"""Noise bench with a DC asymmetry at INP."""

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from trowelsize import limits, ngspice  # noqa: E402

BENCH = ROOT / "benches" / "noise.sp"
CASES = ROOT / "tests" / "cases" / "noise"
CONFIG = ROOT / "signoff" / "cp_integrator.toml"
LIMITS = ROOT / limits.DEFAULT
NETLIST = ROOT / "cells" / "ota_fd.spice"
RUNS = ROOT / "build" / "noise_asymmetry"

# Asymmetries in uV, each a patch of the bench
ASYMMETRIES = (10, 100)

# Largest change of vn_uvrms against the symmetric run
TOLERANCE_PCT = 2.0

FIGURES = ("vn_uvrms", "dm_error_mv", "cm_error_mv", "dm_servo_gain")


class AsymmetryError(RuntimeError):
    pass


def patch_of(microvolts):
    return CASES / f"inp_asymmetry_{microvolts}u.patch"


def write_deck(microvolts, folder):
    """The bench as noise.sp in folder, with the asymmetry's patch applied when it has one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise.sp"
    if not microvolts:
        shutil.copyfile(BENCH, deck)
        return deck

    # Apply the patch without fuzz, so that a changed bench fails here rather than running unpatched
    patch = patch_of(microvolts)
    if not patch.is_file():
        raise AsymmetryError(f"no patch at {patch}")
    if shutil.which("patch") is None:
        raise AsymmetryError("the patch program is not on PATH")
    done = subprocess.run(
        ["patch", "--fuzz=0", "--output", str(deck), str(BENCH), str(patch)],
        capture_output=True, text=True, check=False,
    )
    if done.returncode != 0:
        raise AsymmetryError(f"{patch.name} does not apply to {BENCH.name}: {(done.stdout + done.stderr).strip()}")
    if f"dc {microvolts}u" not in deck.read_text():
        raise AsymmetryError(f"{patch.name} applied, but the deck holds no {microvolts} uV source")
    return deck


def run_case(microvolts, corners, jobs, runs, report=print):
    """{corner: figures} of the bench with one asymmetry, 0 for the symmetric bench."""
    name = f"{microvolts}u" if microvolts else "symmetric"
    report(f"running the noise bench, {name}, at {', '.join(corners)}")
    with tempfile.TemporaryDirectory() as folder:
        deck = write_deck(microvolts, folder)
        found = ngspice.run_bench(
            deck, corners=corners, jobs=jobs, cell="ota_fd", netlist=NETLIST,
            runs=Path(runs) / name, limits=LIMITS, config=CONFIG, report=report,
        )
    return {run.corner.name: run.figures for run in found}


def change_pct(figures, symmetric):
    return 100 * (figures["vn_uvrms"] / symmetric["vn_uvrms"] - 1)


def table(results):
    """Lines of the figures of each corner and asymmetry."""
    lines = [f"{'corner':10} {'asymmetry':>10} {'vn_uvrms':>9} {'change %':>9} {'dm_error_mv':>12} {'cm_error_mv':>12} {'dm_servo_gain':>14}"]
    for corner, cases in results.items():
        symmetric = cases[0]
        for microvolts, figures in cases.items():
            label = f"{microvolts} uV" if microvolts else "none"
            lines.append(
                f"{corner:10} {label:>10} {figures['vn_uvrms']:9.4f} {change_pct(figures, symmetric):9.4f} "
                f"{figures['dm_error_mv']:12.4g} {figures['cm_error_mv']:12.4g} {figures['dm_servo_gain']:14.3g}"
            )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: tt)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)
    corners = args.corner or ["tt"]

    # Run the symmetric bench and each asymmetry
    results = {corner: {} for corner in corners}
    try:
        for microvolts in (0, *ASYMMETRIES):
            for corner, figures in run_case(microvolts, corners, args.jobs, args.runs).items():
                results[corner][microvolts] = figures
    except (AsymmetryError, ngspice.RunError, limits.LimitsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(results)))

    # Judge each asymmetry against the symmetric run of its corner
    failed = [
        f"{corner} {microvolts} uV"
        for corner, cases in results.items()
        for microvolts, figures in cases.items()
        if microvolts and abs(change_pct(figures, cases[0])) > TOLERANCE_PCT
    ]
    if failed:
        print(f"FAIL: vn_uvrms moves more than {TOLERANCE_PCT:g} % at {', '.join(failed)}")
        return 1
    print(f"PASS: every asymmetry keeps vn_uvrms within {TOLERANCE_PCT:g} % of the symmetric run, and every run kept the operating-point rule")
    return 0


if __name__ == "__main__":
    sys.exit(main())
