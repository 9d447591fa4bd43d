"""Transient measurement tests."""

import math

import pytest

from compare import check, refuse
from trowelsize import transient

STEP = 0.4
TAU = 10e-9
START = 100e-9
HALF = 97.65625e-9


def exponential(step=STEP, tau=TAU, start=START, ringing=0.0, end=800e-9, points=8001):
    """A step of the given size settling from start with one time constant, and an optional ringing."""
    time = [end * index / (points - 1) for index in range(points)]
    values = []
    for moment in time:
        if moment < start:
            values.append(0.0)
            continue
        decay = math.exp(-(moment - start) / tau)
        values.append(step * (1 - decay * math.cos(ringing * (moment - start))))
    return time, values


# Interpolation and windows

def test_interpolates_between_and_on_points():
    time, values = [0.0, 1.0, 3.0], [0.0, 2.0, 6.0]
    check("between", transient.interpolate(time, values, 2.0), 4.0)
    check("on a point", transient.interpolate(time, values, 1.0), 2.0)
    refuse(transient.interpolate, time, values, 3.5)
    refuse(transient.interpolate, time, values[:2], 1.0)


def test_averages_a_ramp():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    check("mean of the ramp from 0.5 to 1.5", transient.average(time, values, 0.5, 1.5), 1.0)
    refuse(transient.average, time, values, 1.5, 0.5)
    refuse(transient.average, time, values, 0.5, 2.5)


def test_refuses_a_time_axis_that_does_not_rise():
    refuse(transient.check_time, [0.0, 1.0, 1.0])
    refuse(transient.check_time, [0.0])


# Settled-step reference

def test_settle_error_matches_the_exponential():
    time, values = exponential()
    figures = transient.settle(time, values, START, START + HALF, time[-1] - 20e-9)
    expected = math.exp(-HALF / TAU) * 100
    check("error_pct", figures["error_pct"], expected, rel=1e-3)
    check("step_v", figures["step_v"], STEP, rel=1e-6)
    check("slew_ns, 10 % band", figures["slew_ns"], TAU * math.log(10) * 1e9, rel=1e-3)
    check("settle_ns, 0.02 % band", figures["settle_ns"], TAU * math.log(5000) * 1e9, rel=1e-3)


@pytest.mark.parametrize("bound, side", [(0.0199, "below"), (0.0201, "above")])
def test_settle_error_just_either_side_of_the_row(bound, side):
    tau = HALF / math.log(100 / bound)
    time, values = exponential(tau=tau, end=START + 40 * tau, points=20001)
    figures = transient.settle(time, values, START, START + HALF, time[-1] - 20e-9)
    print(f"tau {tau * 1e9:.4f} ns gives {figures['error_pct']:.6f} %, meant {bound} %")
    assert figures["error_pct"] == pytest.approx(bound, rel=2e-3)
    assert (figures["error_pct"] > 0.02) == (side == "above")


def test_settle_error_has_no_sign_for_either_step_or_overshoot():
    time, rising = exponential(ringing=2 * math.pi / 40e-9)
    falling = [-value for value in rising]
    up = transient.settle(time, rising, START, START + 30e-9, time[-1] - 20e-9)
    down = transient.settle(time, falling, START, START + 30e-9, time[-1] - 20e-9)
    print(f"ringing step: {up['error_pct']:.5f} % up, {down['error_pct']:.5f} % down")
    assert up["error_pct"] > 0
    check("same error either way", down["error_pct"], up["error_pct"], rel=1e-9)
    assert down["step_v"] == pytest.approx(-up["step_v"])


def test_settle_refuses_no_step_and_a_run_that_has_not_settled():
    time, values = exponential(step=0.0)
    refuse(transient.settle, time, values, START, START + HALF, time[-1] - 20e-9)
    time, values = exponential(tau=200e-9)
    refuse(transient.settle, time, values, START, START + HALF, time[-1] - 20e-9)
    time, values = exponential()
    refuse(transient.settle, time, values, START, time[-1] - 10e-9, time[-1] - 20e-9)


def test_last_outside_finds_the_last_exit():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 1.0]
    check("last exit from 1 +- 0.5", transient.last_outside(time, values, 1.0, 0.5, 0.0), 3.5)
    check("never out", transient.last_outside(time, [1.0] * 5, 1.0, 0.5, 0.0), 0.0)
    refuse(transient.last_outside, time, values, 1.0, 0.0, 0.0)
    refuse(transient.last_outside, time, [1.0, 1.0, 1.0, 1.0, 3.0], 1.0, 0.5, 0.0)


# Peaks and node ranges

def test_peak_deviation_picks_the_larger_in_either_order():
    time = [0.0, 1.0, 2.0]
    small, large = [1.6, 1.7, 1.65], [1.65, 0.9, 1.65]
    for curves, index in (([small, large], 1), ([large, small], 0)):
        peak, which = transient.peak_deviation(time, curves, 1.65, 0.0, 2.0)
        check(f"peak of curve {which}", peak, 0.75)
        assert which == index
    refuse(transient.peak_deviation, time, [], 1.65, 0.0, 2.0)


def test_cell_nodes_leave_out_bench_nets_and_model_nodes():
    names = ["time", "v(vinp)", "v(xdut.vgp)", "v(xdut.xota.cmfb)", "v(xdut.xcbp.1)", "v(n.xdut.xm1.nsg13_hv_nmos#bi)", "i(vdd)"]
    kept = [name for name in names if transient.is_cell_node(name)]
    print(f"kept {kept}")
    assert kept == ["v(xdut.vgp)", "v(xdut.xota.cmfb)"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_range_margins_pick_the_worst_node_in_either_order(order):
    values = {"a": [0.1, 3.2, 1.0], "b": [-0.2, 2.0, 1.0]}
    waves = dict({f"v({name})": values[name] for name in order})
    ranges = transient.node_ranges(waves, list(order))
    margins = transient.range_margins(ranges, 3.0)
    print(f"order {order}: {margins}")
    assert margins["high_node"] == "a" and margins["low_node"] == "b"
    check("high margin", margins["high_margin_v"], 0.1)
    check("low margin", margins["low_margin_v"], 0.1)


@pytest.mark.parametrize("peak, sign", [(3.31, -1), (3.29, 1)])
def test_range_margin_just_past_the_limit(peak, sign):
    margins = transient.range_margins({"n": (0.0, peak)}, 3.0)
    print(f"a node at {peak} V on 3.0 V: margin {margins['high_margin_v']:+.3f} V")
    assert math.copysign(1, margins["high_margin_v"]) == sign
    low = transient.range_margins({"n": (-0.31 if sign < 0 else -0.29, 1.0)}, 3.0)
    assert math.copysign(1, low["low_margin_v"]) == sign


def test_boost_ranges_ride_on_their_input():
    waves = dict({"v(g)": [0.0, 5.0, 4.0], "v(vin)": [1.0, 2.25, 1.05]})
    ranges = transient.boost_ranges(waves, {"g": "vin"})
    print(f"boosted: {ranges}")
    assert ranges["g"] == (0.0, pytest.approx(2.95))
    refuse(transient.node_ranges, waves, [])
    refuse(transient.boost_ranges, waves, {})


# Harmonic fit

def test_third_harmonic_of_a_known_cubic():
    c1, c3, amplitude = 1 / 6, 2e-5, 1.2
    levels = [-1.2 + 0.3 * index for index in range(9)]
    values = [0.001 + c1 * level + 3e-6 * level ** 2 + c3 * level ** 3 for level in levels]
    hd3, fitted = transient.third_harmonic_db(levels, values, amplitude)
    expected = 20 * math.log10(0.25 * c3 * amplitude ** 3 / (c1 * amplitude + 0.75 * c3 * amplitude ** 3))
    check("hd3_db", hd3, expected, abs=1e-6)
    check("c1", fitted[1], c1, rel=1e-9)
    reverse, _ = transient.third_harmonic_db(levels[::-1], values[::-1], amplitude)
    check("hd3_db, levels in the other order", reverse, expected, abs=1e-6)


def test_fit_refuses_too_few_levels_and_unequal_lists():
    refuse(transient.fit_polynomial, [0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 3)
    refuse(transient.fit_polynomial, [0.0, 1.0, 1.0, 1.0, 1.0], [0.0, 1.0, 2.0, 3.0, 4.0], 3)
    refuse(transient.fit_polynomial, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0], 3)
    refuse(transient.third_harmonic_db, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 1.2)


# Startup settle time

def test_settled_time_is_the_last_entry_into_the_band():
    time = [index * 1e-6 for index in range(8)]
    values = [0.0, 1.0, 1.7, 1.6, 1.68, 1.64, 1.65, 1.652]
    check("settled, 1.65 +- 0.025", transient.settled_time(time, values, 1.65, 0.025) * 1e6, 4.125)
    refuse(transient.settled_time, time, values[:-1] + [1.7], 1.65, 0.025)
