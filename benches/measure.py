"""Figures of the integrator's transient benches."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from trowelsize import rawfile, transient  # noqa: E402

# Nodes that ride on an input by design: the bootstrapped switch's gate and boost plate
BOOSTED = {"xdut.btp": "vinp", "xdut.bgp": "vinp", "xdut.btn": "vinn", "xdut.bgn": "vinn"}

# Ports whose voltage the cell sets, which are bench nets as well
OUTPUTS = ("voutp", "voutn", "ibias")

# Length of the settled window at the end of the settle run, s
FINAL_WINDOW = 20e-9

# Band of the startup run's output common mode about VCM, V, the bound of the vcm_error_mv row
STARTUP_BAND = 25e-3

# Largest gap between the supply at the end of the startup run and the corner's, V
SUPPLY_TOLERANCE = 1e-3

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class PostError(RuntimeError):
    pass


def deck_figures(log, names):
    """Figures that the deck printed into its log, which set the windows here."""
    if not log.is_file():
        raise PostError(f"no deck log at {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError as error:
                raise PostError(f"{log}: {match[1]} is printed as {match[2]!r}") from error
            if not math.isfinite(value):
                raise PostError(f"{log}: {match[1]} is printed as {match[2]!r}, which is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PostError(f"{log} lacks {', '.join(missing)}")
    return found


def environment_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise PostError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError as error:
        raise PostError(f"SIGNOFF_VDD is {text!r}") from error


def scan_nodes(waves, vdd):
    """Range of every node of the cell, and the margins of the worst ones."""
    nodes = [name[2:-1] for name in waves.names if transient.is_cell_node(name) and name[2:-1] not in BOOSTED]
    nodes += [node for node in OUTPUTS if f"v({node})" in waves]
    ranges = transient.node_ranges(waves, nodes)
    margins = transient.range_margins(ranges, vdd)
    boosts = transient.boost_ranges(waves, BOOSTED)
    boost = transient.range_margins(boosts, vdd)

    # Print every node
    print(f"node ranges of {len(ranges)} nodes, V (lowest, highest)")
    for node in sorted(ranges):
        print(f"  node {node:28s} {ranges[node][0]:8.3f} {ranges[node][1]:8.3f}")
    print("boosted nodes, V (lowest, highest rise above their input)")
    for node in sorted(boosts):
        print(f"  boost {node:27s} {boosts[node][0]:8.3f} {boosts[node][1]:8.3f} above {BOOSTED[node]}")
    print(f"highest node {margins['high_node']}, lowest node {margins['low_node']}")
    print(f"highest boost {boost['high_node']}, lowest boost {boost['low_node']}")
    return {
        "node_high_margin_v": margins["high_margin_v"],
        "node_low_margin_v": margins["low_margin_v"],
        "boost_high_margin_v": boost["high_margin_v"],
        "boost_low_margin_v": boost["low_margin_v"],
    }


def read_run(folder, bench, names):
    """The deck's timing figures, its waveforms and their checked time axis."""
    timing = deck_figures(folder / "run.log", names)
    waves = rawfile.read(folder / f"{bench}.raw")
    transient.check_time(waves["time"])
    return timing, waves, waves["time"]


def integration(folder, vdd, bench, supply):
    """Figures of one measured integration whose phase 2 is then held, from BENCH.raw."""
    timing, waves, time = read_run(folder, bench, ("integrate_ns", "period_ns"))
    start, period = timing["integrate_ns"] * 1e-9, timing["period_ns"] * 1e-9
    difference = [p - n for p, n in zip(waves["v(voutp)"], waves["v(voutn)"])]

    # Step, slewing and settling of the measured integration
    figures = transient.settle(time, difference, start, start + period / 2, time[-1] - FINAL_WINDOW)
    print(f"integration from {start * 1e9:.3f} ns, error read at {(start + period / 2) * 1e9:.3f} ns, step {figures['step_v']:.6f} V")

    # Output common mode that the measured integration starts from, at the end of its phase 1
    common = [(p + n) / 2 - vcm for p, n, vcm in zip(waves["v(voutp)"], waves["v(voutn)"], waves["v(vcm)"])]
    figures["start_cm_mv"] = transient.average(time, common, start - 20e-9, start) * 1e3

    # Supply current over the period before the measured one, where the run has one
    if supply:
        current = [-value for value in waves["i(vdd)"]]
        figures["idd_ma"] = transient.average(time, current, start - period / 2 - period, start - period / 2) * 1e3

    # Peaks of the measured phase 2
    vcm = transient.interpolate(time, waves["v(vcm)"], start)
    end = start + period / 2
    figures["vg_peak_v"], _ = transient.peak_deviation(time, [waves["v(xdut.vgp)"], waves["v(xdut.vgn)"]], vcm, start, end)
    figures["out_peak_v"], _ = transient.peak_deviation(time, [waves["v(voutp)"], waves["v(voutn)"]], vcm, start, end)

    # Gate drive of the bootstrapped switches halfway through each phase 1
    figures["boost_v"] = min(
        transient.interpolate(time, waves[f"v(xdut.bg{side})"], moment) - transient.interpolate(time, waves[f"v(vin{side})"], moment)
        for side in "pn"
        for moment in (index * period + period / 4 for index in range(int(start / period) + 1))
    )
    figures.update(scan_nodes(waves, vdd))
    return figures, timing, waves, difference


def settle(folder, vdd):
    figures, _, _, _ = integration(folder, vdd, "settle", supply=True)
    return figures


def settle_limit(folder, vdd):
    """The settle figures of one reversing packet from the first state's limit."""
    state = deck_figures(folder / "run.log", ("state_v",))["state_v"]
    figures, timing, waves, difference = integration(folder, vdd, "settle_limit", supply=False)
    time = waves["time"]
    start, period = timing["integrate_ns"] * 1e-9, timing["period_ns"] * 1e-9

    # State the packet starts from, against the deck's, over the 20 ns before it
    initial = transient.average(time, difference, start - 20e-9, start)
    figures["start_dm_mv"] = (initial - state) * 1e3
    print(f"state {initial:+.6f} V at the start of the packet against the deck's {state:+.6f} V")

    # Where each output starts and how far out it goes in the measured phase 2
    vcm = transient.interpolate(time, waves["v(vcm)"], start)
    starts = {side: transient.interpolate(time, waves[f"v(vout{side})"], start) - vcm for side in "pn"}
    figures["out_start_v"] = max(abs(value) for value in starts.values())
    for side, value in starts.items():
        times, points = transient.window(time, waves[f"v(vout{side})"], start, start + period / 2)
        moment, peak = max(zip(times, points), key=lambda pair: abs(pair[1] - vcm))
        print(f"VOUT{side.upper()} starts {value:+.4f} V from VCM and goes furthest to {peak - vcm:+.4f} V at {moment * 1e9:.3f} ns")

    # Check that the packet reverses: its settled step points back toward zero
    if figures["step_v"] * initial >= 0:
        raise PostError(f"the step of {figures['step_v']:+.4f} V from a state of {initial:+.4f} V does not point back toward zero, so the packet is no reversing one")
    return figures


def startup(folder, vdd):
    timing, waves, time = read_run(folder, "startup", ("ramp_us", "period_ns"))
    ramp, period = timing["ramp_us"] * 1e-6, timing["period_ns"] * 1e-9

    # Check that the supply reached the corner's before the last period
    supply = waves["v(vdd)"][-1]
    if abs(supply - vdd) > SUPPLY_TOLERANCE:
        raise PostError(f"the supply ends at {supply:.4f} V, not at the corner's {vdd:g} V")
    if time[-1] - period < ramp:
        raise PostError(f"the last clock period starts at {(time[-1] - period) * 1e6:.3f} us, before the ramp ends at {ramp * 1e6:.3f} us")

    # Output common mode against VCM, point by point
    common = [(p + n) / 2 for p, n in zip(waves["v(voutp)"], waves["v(voutn)"])]
    deviation = [value - reference for value, reference in zip(common, waves["v(vcm)"])]
    ground = [(p + n) / 2 for p, n in zip(waves["v(xdut.vgp)"], waves["v(xdut.vgn)"])]
    control, reference = waves["v(xdut.xota.cmfb)"], waves["v(xdut.xota.vcmref)"]

    # Print the end state, which a failed run needs most
    last = time[-1] - period
    end = {
        name: transient.average(time, values, last, time[-1])
        for name, values in (("end_cm_v", common), ("end_cmfb_v", control), ("end_vcmref_v", reference), ("end_vg_v", ground))
    }
    # Common mode at the end of the last phase 1, where the settle bench starts its integration
    integrate = last + period / 2
    end["phase1_cm_mv"] = transient.average(time, deviation, integrate - 20e-9, integrate) * 1e3
    print(f"ramp of {ramp * 1e6:g} us, last clock period from {last * 1e6:.4f} us to {time[-1] * 1e6:.4f} us")
    print(
        f"means over the last period: output common mode {end['end_cm_v']:.4f} V, CMFB {end['end_cmfb_v']:.4f} V, "
        f"VCMREF {end['end_vcmref_v']:.4f} V, virtual-ground common mode {end['end_vg_v']:.4f} V"
    )
    print(f"output common mode minus VCM at the end {deviation[-1] * 1e3:+.3f} mV, band {STARTUP_BAND * 1e3:g} mV")

    # Settled moment and the last period's largest error
    found = transient.startup(time, deviation, STARTUP_BAND, period)
    print(f"largest error in the last period {found['error'] * 1e3:+.3f} mV at {found['error_time'] * 1e6:.4f} us")
    settled = found["settled"]
    if settled is None:
        settled = time[-1]
        print(f"the output common mode has not settled within {STARTUP_BAND * 1e3:g} mV by the end of the run; settled_us is the run's length, a lower bound")
    else:
        print(f"settled from {settled * 1e6:.4f} us")
    return {"settled_us": settled * 1e6, "vcm_error_mv": found["error"] * 1e3, **end}


# Linearity: the deck's figures, and the tolerances on the waveforms it writes
LINEARITY_LOG = ("runs", "period_ns", "read_ns", "vref_v", "cs1_units", "cs2_units", "ci2_units")
STEADY_INPUT_V = 1e-6
ZERO_INPUT_V = 1e-9
SPAN_V = 1e-6
FEWEST_LEVELS = 5


def held_step(waves, start, end, vdd):
    """Input, DAC level and the step of VOUTP - VOUTN from start to end of one linearity run."""
    time = waves["time"]
    transient.check_time(time)
    difference = [p - n for p, n in zip(waves["v(voutp)"], waves["v(voutn)"])]
    step = transient.interpolate(time, difference, end) - transient.interpolate(time, difference, start)

    # Check that the input holds still through the run
    inputs = [p - n for p, n in zip(waves["v(vinp)"], waves["v(vinn)"])]
    if max(inputs) - min(inputs) > STEADY_INPUT_V:
        raise PostError(f"the differential input moves by {(max(inputs) - min(inputs)) * 1e6:.3g} uV in the run")
    level = transient.interpolate(time, inputs, end)

    # Read the decision at the end
    high = [transient.interpolate(time, waves[name], end) > vdd / 2 for name in ("v(dp)", "v(dn)")]
    if all(high):
        raise PostError("DP and DN are both high, which is no DAC level")
    dac = 1 if high[0] else -1 if high[1] else 0
    return level, dac, step


def transfer_figures(levels, steps, plus_step, minus_step, ratio, full_scale):
    """Gain and DAC-gain errors in %, and HD3 at full scale, from the charge-per-cycle steps."""
    if len(levels) != len(steps):
        raise PostError(f"{len(steps)} steps for {len(levels)} levels")
    if len(set(levels)) < FEWEST_LEVELS:
        raise PostError(f"{len(set(levels))} distinct input levels, fewer than the {FEWEST_LEVELS} a cubic fit with a residual needs")
    if not ratio > 0 or not full_scale > 0:
        raise PostError(f"design ratio {ratio!r} and full scale {full_scale!r} must be positive")
    if min(levels) > -full_scale + SPAN_V or max(levels) < full_scale - SPAN_V:
        raise PostError(f"the levels {min(levels):g} V to {max(levels):g} V do not span +-{full_scale:g} V")

    # Fit a straight line for the gain and a cubic for HD3
    slope = transient.fit_polynomial(levels, steps, 1)[1]
    hd3, cubic = transient.third_harmonic_db(levels, steps, full_scale)
    residuals = [step - sum(c * level ** power for power, c in enumerate(cubic)) for level, step in zip(levels, steps)]
    return {
        "gain_error_pct": (slope / ratio - 1) * 100,
        "dac_gain_error_pct": ((minus_step - plus_step) / (2 * full_scale * ratio) - 1) * 100,
        "hd3_db": hd3,
        "offset_uv": cubic[0] * 1e6,
        "dac_plus_step_v": plus_step,
        "dac_minus_step_v": minus_step,
        "fit_residual_uv": (sum(value ** 2 for value in residuals) / len(residuals)) ** 0.5 * 1e6,
    }, residuals


def linearity(folder, vdd):
    found = deck_figures(folder / "run.log", LINEARITY_LOG)
    runs = found["runs"]
    if runs != int(runs) or runs < 1:
        raise PostError(f"the deck reports {runs:g} runs")
    period, read = found["period_ns"] * 1e-9, found["read_ns"] * 1e-9
    ratio = (found["cs1_units"] + found["cs2_units"]) / (2 * found["ci2_units"])
    print(f"design ratio {ratio:.6f}, outputs read {found['read_ns']:.3f} ns into the second and third period")

    # Read each run's step over its second integration
    levels, steps, dac_steps = [], [], {}
    for index in range(1, int(runs) + 1):
        waves = rawfile.read(folder / f"linearity_{index}.raw")
        level, dac, step = held_step(waves, period + read, 2 * period + read, vdd)
        print(f"run {index}: DAC level {dac:+d}, input {level:+.4f} V, step {step:+.9f} V")
        if dac == 0:
            levels.append(level)
            steps.append(step)
            continue
        if abs(level) > ZERO_INPUT_V:
            raise PostError(f"run {index} at DAC level {dac:+d} has an input of {level:g} V, not zero")
        if dac in dac_steps:
            raise PostError(f"two runs at DAC level {dac:+d}")
        dac_steps[dac] = step
    for dac in (1, -1):
        if dac not in dac_steps:
            raise PostError(f"no run at DAC level {dac:+d}")

    # Work out the figures and print the fit's residuals
    figures, residuals = transfer_figures(levels, steps, dac_steps[1], dac_steps[-1], ratio, found["vref_v"])
    for level, residual in sorted(zip(levels, residuals)):
        print(f"cubic fit at {level:+.4f} V: residual {residual * 1e6:+.3f} uV")
    return figures


BENCHES = {"settle": settle, "settle_limit": settle_limit, "startup": startup, "linearity": linearity}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        figures = BENCHES[argv[0]](Path(folder), environment_vdd())
    except (PostError, rawfile.RawError, transient.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
