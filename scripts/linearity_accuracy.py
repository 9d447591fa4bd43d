"""Solver accuracy and clock-rate variants of the linearity bench."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from trowelsize import ngspice, pdk  # noqa: E402

DECK = Path("benches/linearity.sp")
CONFIG = Path("signoff/cp_integrator.toml")
RUNS = Path("build/accuracy")
FIGURES = ("gain_error_pct", "dac_gain_error_pct", "hd3_db", "fit_residual_uv")

OPTION = re.compile(r"(?m)^(\s*option sparse )(.*)$")
TRAN = re.compile(r"(?m)^\.tran (\S+) (\S+) (\S+) (\S+)$")
INCLUDE = re.compile(r"(?m)^\.include (\.\./\S+)$")
CLOCK = ".param tper=195.3125n thalf=97.65625n tedge=0.5n"
SLOW_CLOCK = ".param tper=390.625n thalf=195.3125n tedge=0.5n"
STEP = re.compile(r"^run (\d+): DAC level ([-+]\d), input (\S+) V, step (\S+) V$")

# Solver options, largest time step and clock of each variant. The reference is the last solver
# variant; half_rate doubles the clock period, which shows what settling costs.
VARIANTS = {
    "reltol_1e-3": ("rshunt=1e12 abstol=1e-14 reltol=1e-3", "0.5n", False),
    "bench": (None, None, False),
    "reltol_2e-4": ("rshunt=1e12 abstol=1e-14 reltol=2e-4", "0.5n", False),
    "reltol_1e-4_abstol_1e-12": ("rshunt=1e12 abstol=1e-12 reltol=1e-4", "0.5n", False),
    "reltol_1e-4_step_2n": ("rshunt=1e12 abstol=1e-14 reltol=1e-4", "2n", False),
    "reltol_1e-5": ("rshunt=1e12 abstol=1e-14 reltol=1e-5", "0.5n", False),
    "reltol_1e-6": ("rshunt=1e12 abstol=1e-14 reltol=1e-6", "0.5n", False),
    "reltol_1e-5_step_0.2n": ("rshunt=1e12 abstol=1e-14 reltol=1e-5", "0.2n", False),
    "half_rate": (None, None, True),
}
DEFAULT = [name for name in VARIANTS if name not in ("reltol_1e-6", "half_rate")]
REFERENCE = "reltol_1e-5_step_0.2n"


class AccuracyError(RuntimeError):
    pass


def variant_deck(text, options, step, cells, slow=False):
    """The deck with other solver options, largest step or clock, and its cell include made absolute."""
    if len(OPTION.findall(text)) != 1:
        raise AccuracyError(f"the deck has {len(OPTION.findall(text))} 'option sparse' lines, not one")
    if len(TRAN.findall(text)) != 1:
        raise AccuracyError(f"the deck has {len(TRAN.findall(text))} '.tran' lines with a largest step, not one")
    if len(INCLUDE.findall(text)) != 1:
        raise AccuracyError("the deck has no single relative .include of the cells")
    if slow:
        if text.count(CLOCK) != 1:
            raise AccuracyError(f"the deck has no single line {CLOCK!r}")
        text = text.replace(CLOCK, SLOW_CLOCK)
    if options:
        text = OPTION.sub(lambda match: match[1] + options, text)
    if step:
        text = TRAN.sub(lambda match: f".tran {match[1]} {match[2]} {match[3]} {step}", text)
    return INCLUDE.sub(lambda match: f".include {(cells / match[1]).resolve()}", text)


def read_steps(post_log):
    """Each run's step in V from the post's log, by run number."""
    if not post_log.is_file():
        raise AccuracyError(f"no post log at {post_log}")
    steps = {}
    for line in post_log.read_text().splitlines():
        match = STEP.match(line)
        if match:
            steps[int(match[1])] = float(match[4])
    if not steps:
        raise AccuracyError(f"{post_log} holds no step lines")
    return steps


def largest_difference(steps, reference):
    """The largest |step - reference step| in uV over the runs both hold."""
    if set(steps) != set(reference):
        raise AccuracyError(f"runs {sorted(steps)} against reference runs {sorted(reference)}")
    return max(abs(steps[run] - reference[run]) for run in steps) * 1e6


def run_variant(name, corner):
    options, step, slow = VARIANTS[name]
    folder = RUNS / corner / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "linearity.sp"
    deck.write_text(variant_deck(DECK.read_text(), options, step, DECK.parent, slow))
    start = time.perf_counter()
    run = ngspice.run_bench(deck, corners=[corner], jobs=1, runs=folder / "runs", config=CONFIG, report=lambda line: print(f"{name}: {line}"))[0]
    return run, time.perf_counter() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--variant", choices=list(VARIANTS), action="append", help="repeatable (default: all but reltol_1e-6 and half_rate)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="variants at once, each on one ngspice process")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    chosen = args.variant or DEFAULT
    for name in chosen:
        options, step, slow = VARIANTS[name]
        clock = "half the clock rate" if slow else "the bench's clock"
        print(f"{name}: options {options or 'of the bench'}, largest step {step or 'of the bench'}, {clock}")

    # Run the variants, each on one ngspice process
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_variant, name, args.corner): name for name in chosen}
        for future in as_completed(futures):
            name = futures[future]
            try:
                run, seconds = future.result()
                results[name] = (run, seconds, read_steps(run.folder / "post.log"))
                print(f"{name}: done in {seconds:.1f} s")
            except (AccuracyError, ngspice.RunError, pdk.KitError, OSError, ValueError) as error:
                print(f"{name}: failed: {error}")
                failed.append(name)

    # Compare each figure and step with the reference
    reference = results.get(REFERENCE)
    print(f"\n{'variant':26} {'seconds':>8} " + " ".join(f"{figure:>19}" for figure in FIGURES) + f" {'step vs ref uV':>15}")
    for name in [name for name in chosen if name in results]:
        run, seconds, steps = results[name]
        values = " ".join(f"{run.figures[figure]:19.6g}" for figure in FIGURES)
        difference = f"{largest_difference(steps, reference[2]):15.3f}" if reference else f"{'-':>15}"
        print(f"{name:26} {seconds:8.1f} {values} {difference}")
    if reference is None:
        print(f"no reference run ({REFERENCE}), so no step is compared")
    print(f"linearity accuracy at {args.corner}: {'FAIL ' + ', '.join(failed) if failed else 'done'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
