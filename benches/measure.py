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


def settle(folder, vdd):
    timing = deck_figures(folder / "run.log", ("integrate_ns", "period_ns"))
    start, period = timing["integrate_ns"] * 1e-9, timing["period_ns"] * 1e-9
    waves = rawfile.read(folder / "settle.raw")
    time = waves["time"]
    transient.check_time(time)
    difference = [p - n for p, n in zip(waves["v(voutp)"], waves["v(voutn)"])]

    # Step, slewing and settling of the measured integration
    figures = transient.settle(time, difference, start, start + period / 2, time[-1] - FINAL_WINDOW)
    print(f"integration from {start * 1e9:.3f} ns, error read at {(start + period / 2) * 1e9:.3f} ns, step {figures['step_v']:.6f} V")

    # Output common mode that the measured integration starts from, at the end of its phase 1
    common = [(p + n) / 2 - vcm for p, n, vcm in zip(waves["v(voutp)"], waves["v(voutn)"], waves["v(vcm)"])]
    figures["start_cm_mv"] = transient.average(time, common, start - 20e-9, start) * 1e3

    # Supply current over the period before the measured one
    supply = [-current for current in waves["i(vdd)"]]
    figures["idd_ma"] = transient.average(time, supply, start - period / 2 - period, start - period / 2) * 1e3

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
    return figures


def startup(folder, vdd):
    timing = deck_figures(folder / "run.log", ("ramp_us", "period_ns"))
    ramp, period = timing["ramp_us"] * 1e-6, timing["period_ns"] * 1e-9
    waves = rawfile.read(folder / "startup.raw")
    time = waves["time"]
    transient.check_time(time)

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


BENCHES = {"settle": settle, "startup": startup}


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
