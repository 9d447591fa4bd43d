"""Second route for the swing bench's 6 dB points."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import swing  # noqa: E402
from trowelsize import limits, ngspice, pdk  # noqa: E402

DECK = Path("scripts/second/swing_range.sp")
BENCH_DECK = ngspice.BENCHES / "swing.sp"
RUNS = Path("build/runs/swing_range")

# Files the deck writes, one a side of the centre
UPPER = "upper.txt"
LOWER = "lower.txt"
HEADER = ("v-sweep", "v(voutp)", "v(voutn)")
SWEEP_LINE = re.compile(r"^dc vdiff\s")

# Coarse sweep, V. The gain near 1e6 maps the whole output range to a few microvolts of input.
COARSE_SPAN = 20e-6
COARSE_STEP = 0.1e-6

# Fine sweep: steps a side, out to where the coarse gain is this far down
FINE_STEPS = 1000
SPAN_DROP_DB = 20.0

# Agreement asked of the two routes. The bench draws a straight line in dB between points 0.2 V
# to 0.4 V apart and so reads its 6 dB point up to 73 mV low (ss_hot), while a factor of 2 moves
# the point by 0.89 V or more and a swapped edge by 3.5 V. Read at the bench's own points, the
# sweep shares the bench's line and only the gains at the points differ.
EDGE_TOLERANCE_V = 0.15
READING_TOLERANCE_V = 0.01
GAIN_TOLERANCE_DB = 0.1

# Rounding of the post command's six printed digits, V
PRINTED_V = 1e-5

# Common-mode reference of the deck, V
VCM = 1.65

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SIDES = {1: "positive", -1: "negative"}


class CheckError(RuntimeError):
    pass


def sweep_deck(text, start, span, step):
    """The deck with its two sweeps set to run from start outward by span in steps of step."""
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if SWEEP_LINE.match(line)]
    if len(places) != 2:
        raise CheckError(f"the deck has {len(places)} 'dc vdiff' lines, not 2")
    lines[places[0]] = f"dc vdiff {start:.15g} {start + span:.15g} {step:.15g}"
    lines[places[1]] = f"dc vdiff {start:.15g} {start - span:.15g} {-step:.15g}"
    return "\n".join(lines) + "\n"


def read_sweep(text, what):
    """[(input V, differential output V, CM V)] from one file the deck's wrdata wrote."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != HEADER:
        raise CheckError(f"{what}: the first line is not the header {' '.join(HEADER)}")
    points = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 3 or not all(NUMBER.fullmatch(word) for word in words):
            raise CheckError(f"{what}: unparsed line {line.strip()!r}")
        vin, vp, vn = (float(word) for word in words)
        if not all(map(math.isfinite, (vin, vp, vn))):
            raise CheckError(f"{what}: a value is not finite in {line.strip()!r}")
        points.append((vin, vp - vn, (vp + vn) / 2))
    if len(points) < 2:
        raise CheckError(f"{what}: {len(points)} point(s)")
    return points


def join_sides(upper, lower):
    """Both sides of a sweep from its centre, in rising input, the shared centre point once."""
    if lower[0][0] == upper[0][0]:
        lower = lower[1:]
    points = list(reversed(lower)) + list(upper)
    for (v0, _, _), (v1, _, _) in zip(points, points[1:]):
        if not v1 > v0:
            raise CheckError(f"the input does not rise through the sweep, {v0:.6g} V then {v1:.6g} V")
    return points


def slopes(points):
    """(input V, output V, gain) at the middle of each step, the gain by differences."""
    return [((x0 + x1) / 2, (y0 + y1) / 2, (y1 - y0) / (x1 - x0)) for (x0, y0, _), (x1, y1, _) in zip(points, points[1:])]


def zero_crossing(points):
    """Input at which the output first passes zero, interpolated, failing when it never does."""
    for (x0, y0, _), (x1, y1, _) in zip(points, points[1:]):
        if y0 <= 0 < y1 or y0 >= 0 > y1:
            return x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    raise CheckError(f"the output never passes zero, from {points[0][1]:.4g} V to {points[-1][1]:.4g} V")


def gain_at_zero(steps):
    """Gain where the output passes zero, interpolated between the steps on either side."""
    for (_, y0, g0), (_, y1, g1) in zip(steps, steps[1:]):
        if y0 <= 0 < y1:
            gain = g0 + (0 - y0) * (g1 - g0) / (y1 - y0)
            if not gain > 0:
                raise CheckError(f"the gain at zero output is {gain:.4g}; the output must rise with the input")
            return gain
    raise CheckError("the output does not rise through zero")


def side_steps(steps, sign):
    """Steps on one side of zero output, from zero outward."""
    side = [step for step in steps if sign * step[1] > 0]
    return side if sign > 0 else list(reversed(side))


def fine_span(points):
    """Input offset and the span a side out to where the coarse gain is SPAN_DROP_DB down."""
    offset = zero_crossing(points)
    steps = slopes(points)
    centre = gain_at_zero(steps)
    floor = centre * 10 ** (-SPAN_DROP_DB / 20)
    spans = []
    for sign in SIDES:
        far = next((x for x, _, gain in side_steps(steps, sign) if gain < floor), None)
        if far is None:
            raise CheckError(f"the coarse gain never falls {SPAN_DROP_DB:g} dB on the {SIDES[sign]} side within the sweep")
        spans.append(abs(far - offset) + COARSE_STEP)
    return offset, max(spans), centre


def first_crossing(side, limit):
    """Output where the drop first reaches limit, interpolated, or None; side is [(|V|, drop dB)] from zero."""
    for (v0, d0), (v1, d1) in zip(side, side[1:]):
        if d1 >= limit:
            return v1 if math.isinf(d1) else v0 + (limit - d0) * (v1 - v0) / (d1 - d0)
    return None


def edges(points):
    """Gain at zero output and the signed outputs where it has fallen by 6 dB, None where it never does."""
    steps = slopes(points)
    centre = gain_at_zero(steps)
    found = {}
    for sign in SIDES:
        side = [(0.0, 0.0)] + [(abs(y), drop(centre, gain)) for _, y, gain in side_steps(steps, sign)]
        crossing = first_crossing(side, swing.DROP_DB)
        found[sign] = None if crossing is None else sign * crossing
    return centre, found


def drop(centre, gain):
    """Fall of a gain below the centre's, dB; a step whose output does not rise has fallen for good."""
    return 20 * math.log10(centre / gain) if gain > 0 else math.inf


def drop_at(steps, centre, output):
    """Fall of the gain at one output, interpolated between the steps on either side."""
    for (_, y0, g0), (_, y1, g1) in zip(steps, steps[1:]):
        if y0 <= output <= y1:
            return drop(centre, g0 + (output - y0) * (g1 - g0) / (y1 - y0))
    raise CheckError(f"the sweep does not reach {output:g} V")


def bench_reading(points):
    """The 6 dB points of the swept curve read as the bench reads its own: at its points, straight in dB between."""
    steps = slopes(points)
    centre = gain_at_zero(steps)
    found = {}
    for sign in SIDES:
        side = [(0.0, 0.0)]

        # Read outward only as far as the first point past 6 dB, which the sweep reaches
        for target in sorted((target for target in swing.TARGETS if sign * target > 0), key=abs):
            side.append((abs(target), drop_at(steps, centre, target)))
            if side[-1][1] >= swing.DROP_DB:
                break
        crossing = swing.crossing(side)
        found[sign] = None if crossing is None else sign * crossing
    return found


def bench_edges(points):
    """The bench's signed 6 dB points from its log's points, None on a side that never falls 6 dB."""
    gain0 = points[0.0][1]
    found = {}
    for sign in SIDES:
        side = sorted((abs(held), gain0 - gain) for target, (held, gain, _, _) in points.items() if sign * target > 0)
        crossing = swing.crossing([(0.0, 0.0)] + side)
        found[sign] = None if crossing is None else sign * crossing
    return found


def check_cm(points, found):
    """Fail when the output common mode strays past the rule between the two 6 dB points."""
    inside = [(y, cm) for _, y, cm in points if found[-1] <= y <= found[1]]
    worst = max(inside, key=lambda point: abs(point[1] - VCM))
    error = 1000 * (worst[1] - VCM)
    if abs(error) > swing.CM_LIMIT_MV:
        raise CheckError(f"the sweep is void: the CM error is {error:.2f} mV at {worst[0]:.3f} V (Design review findings, row R3)")
    return error


def compare(sweep, bench, tolerance, what):
    """Gaps of the sweep's signed 6 dB points from the bench's, failing on a missing point or a gap past the tolerance."""
    gaps = {}
    for sign, name in SIDES.items():
        if sweep.get(sign) is None:
            raise CheckError(f"{what}: the gain never falls {swing.DROP_DB:g} dB on the {name} side of the sweep")
        if bench.get(sign) is None:
            raise CheckError(f"the swing bench's gain never falls {swing.DROP_DB:g} dB on the {name} side, so its figure is only the largest point")
        gap = sweep[sign] - bench[sign]
        if abs(gap) > tolerance:
            raise CheckError(f"{what}: the {name} 6 dB point is {sweep[sign]:+.3f} V against the bench's {bench[sign]:+.3f} V, {gap:+.3f} V apart, over {tolerance:g} V")
        gaps[sign] = gap
    return gaps


def run_sweep(text, corner, folder):
    """One run of the deck, both sides joined."""
    ngspice.solve(text, DECK, corner, folder, outputs=(UPPER, LOWER))
    upper = read_sweep((folder / UPPER).read_text(), f"{folder / UPPER}")
    lower = read_sweep((folder / LOWER).read_text(), f"{folder / LOWER}")
    return join_sides(upper, lower)


def sweep_route(corner, runs):
    """The open-loop route: a coarse sweep for the offset and span, a fine one for the gain."""
    text = DECK.read_text()

    # Find the offset and the span
    print(f"coarse sweep at {corner.name}: +-{COARSE_SPAN * 1e6:g} uV in {COARSE_STEP * 1e9:g} nV steps")
    coarse = run_sweep(sweep_deck(text, 0.0, COARSE_SPAN, COARSE_STEP), corner, runs / "coarse" / corner.name)
    offset, span, centre = fine_span(coarse)
    step = span / FINE_STEPS
    print(f"  output passes zero at {offset * 1e9:+.4g} nV, coarse gain {20 * math.log10(centre):.2f} dB, down {SPAN_DROP_DB:g} dB within {span * 1e6:.3g} uV")

    # Sweep finely about the offset
    print(f"fine sweep: {FINE_STEPS} steps of {step * 1e9:.4g} nV a side of {offset * 1e9:+.4g} nV")
    fine = run_sweep(sweep_deck(text, offset, span, step), corner, runs / "fine" / corner.name)
    if len(fine) < 2 * FINE_STEPS:
        raise CheckError(f"the fine sweep gave {len(fine)} points, fewer than {2 * FINE_STEPS}")
    centre, found = edges(fine)
    reading = bench_reading(fine)
    print(f"  gain at zero output {20 * math.log10(centre):.3f} dB")
    if None not in found.values():
        print(f"  CM error within the 6 dB points at worst {check_cm(fine, found):+.2f} mV")
    return 20 * math.log10(centre), found, reading


def bench_route(corner, runs):
    """The swing bench's gain at zero output and its 6 dB points, as the runner and its post command read them."""
    print(f"swing bench at {corner.name}")
    run = ngspice.run_bench(BENCH_DECK, corners=[corner.name], jobs=1, cell="ota_fd", runs=runs)[0]
    points = swing.parse_points((run.folder / "run.log").read_text(errors="replace"))
    swing.check_points(points)
    found = bench_edges(points)

    # Check the log's points give the figures the post command printed to six digits
    printed = {1: run.figures["range_6db_pos_v"], -1: run.figures["range_6db_neg_v"]}
    for sign, value in found.items():
        if value is not None and abs(value - printed[sign]) > PRINTED_V:
            raise CheckError(f"the bench's {SIDES[sign]} 6 dB point is {value:.6g} V from its log but {printed[sign]:.6g} V as printed")
    return run.figures["gain0_db"], found


def shown(value):
    return "not reached" if value is None else f"{value:+.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)

    # Work from the project root, where the runner expects to start
    os.chdir(ROOT)
    runs = Path(args.runs)
    errors = (CheckError, swing.SwingError, ngspice.RunError, ngspice.ConfigError, limits.LimitsError, pdk.KitError, OSError)
    try:
        corner = limits.load(limits.DEFAULT).corner(args.corner)
        sweep_db, sweep, reading = sweep_route(corner, runs)
        bench_db, bench = bench_route(corner, runs)

        # Print both routes
        print(f"6 dB points at {corner.name}, V")
        print(f"  {'route':<38} {'gain0_db':>9} {'positive':>12} {'negative':>12}")
        print(f"  {'open-loop sweep':<38} {sweep_db:>9.3f} {shown(sweep[1]):>12} {shown(sweep[-1]):>12}")
        print(f"  {'open-loop sweep at the bench points':<38} {'':>9} {shown(reading[1]):>12} {shown(reading[-1]):>12}")
        print(f"  {'swing bench':<38} {bench_db:>9.3f} {shown(bench[1]):>12} {shown(bench[-1]):>12}")

        # Compare
        if abs(sweep_db - bench_db) > GAIN_TOLERANCE_DB:
            raise CheckError(f"the gain at zero output is {sweep_db:.3f} dB by the sweep and {bench_db:.3f} dB by the bench, over {GAIN_TOLERANCE_DB:g} dB apart")
        gaps = compare(sweep, bench, EDGE_TOLERANCE_V, "open-loop sweep")
        readings = compare(reading, bench, READING_TOLERANCE_V, "open-loop sweep at the bench points")
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"the routes agree: the sweep's 6 dB points lie {gaps[1] * 1000:+.0f} mV and {gaps[-1] * 1000:+.0f} mV from the bench's (tolerance {EDGE_TOLERANCE_V * 1000:.0f} mV),")
    print(f"and read at the bench's points {readings[1] * 1000:+.2f} mV and {readings[-1] * 1000:+.2f} mV (tolerance {READING_TOLERANCE_V * 1000:.0f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
