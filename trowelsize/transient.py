"""Transient bench measurements."""

import bisect
import math


class MeasureError(ValueError):
    pass


def check_time(time):
    """Fail unless the time axis rises strictly from its first point."""
    if len(time) < 2:
        raise MeasureError(f"a run of {len(time)} time points")
    for before, after in zip(time, time[1:]):
        if not after > before:
            raise MeasureError(f"time does not rise at {after:g} s")


def _check_pair(time, values):
    if len(time) != len(values):
        raise MeasureError(f"{len(values)} values for {len(time)} time points")


def _inside(time, moment, what):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{what} at {moment * 1e9:.3f} ns lies outside the run, {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")


def interpolate(time, values, moment):
    """The value at one moment, linear between points."""
    _check_pair(time, values)
    _inside(time, moment, "the point")
    place = bisect.bisect_left(time, moment)
    if time[place] == moment:
        return values[place]
    left, right = place - 1, place
    share = (moment - time[left]) / (time[right] - time[left])
    return values[left] + share * (values[right] - values[left])


def window(time, values, start, end):
    """Time and values from start to end, with both ends interpolated."""
    _check_pair(time, values)
    if not end > start:
        raise MeasureError(f"a window from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    _inside(time, start, "the window's start")
    _inside(time, end, "the window's end")
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, end)
    times = [start] + list(time[first:last]) + [end]
    points = [interpolate(time, values, start)] + list(values[first:last]) + [interpolate(time, values, end)]
    return times, points


def average(time, values, start, end):
    """Mean from start to end by the trapezoid rule."""
    times, points = window(time, values, start, end)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], points, points[1:]))
    return area / (end - start)


def last_outside(time, values, target, band, start):
    """The moment after start when the values last come back within target +- band; start if never out."""
    if not band > 0:
        raise MeasureError(f"a band of {band:g}")
    times, points = window(time, values, start, time[-1])
    if abs(points[-1] - target) > band:
        raise MeasureError(f"the run ends {abs(points[-1] - target):g} from its target, outside the band of {band:g}")
    for index in range(len(points) - 1, 0, -1):
        before = points[index - 1] - target
        if abs(before) > band:
            after = points[index] - target
            edge = band if before > 0 else -band
            share = (before - edge) / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return start


def settle(time, difference, start, measure, final_start):
    """Step figures of one integration: error at measure against the mean from final_start to the end."""
    check_time(time)
    initial = interpolate(time, difference, start)
    final = average(time, difference, final_start, time[-1])
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError(f"a step of {step:g} V, so there is nothing to settle")
    if not start < measure < final_start:
        raise MeasureError("the measured moment must lie after the start and before the final window")
    error = (interpolate(time, difference, measure) - final) / step
    return {
        "step_v": step,
        "error_pct": abs(error) * 100,
        "slew_ns": (last_outside(time, difference, final, 0.1 * abs(step), start) - start) * 1e9,
        "settle_ns": (last_outside(time, difference, final, 2e-4 * abs(step), start) - start) * 1e9,
    }


def peak_deviation(time, curves, reference, start, end):
    """The largest |v - reference| of any curve from start to end, and the curve's index."""
    if not curves:
        raise MeasureError("no curves to take a peak from")
    best, which = -1.0, None
    for index, values in enumerate(curves):
        _, points = window(time, values, start, end)
        peak = max(abs(point - reference) for point in points)
        if peak > best:
            best, which = peak, index
    return best, which


def is_cell_node(name, prefix="xdut."):
    """True for a voltage of a net of the cell, not of a bench net or a node inside a kit model."""
    if not (name.startswith("v(") and name.endswith(")")):
        return False
    node = name[2:-1]
    if "#" in node or not node.startswith(prefix):
        return False
    return not node.rsplit(".", 1)[-1].isdigit()


def node_ranges(waveforms, nodes):
    """Lowest and highest voltage of each node over the whole run."""
    ranges = {}
    for node in nodes:
        values = waveforms[f"v({node})"]
        ranges[node] = (min(values), max(values))
    if not ranges:
        raise MeasureError("no node to scan")
    return ranges


def range_margins(ranges, vdd, reach=0.3):
    """Margins to -reach and vdd + reach of the lowest and the highest node, with their names."""
    if not ranges:
        raise MeasureError("no node ranges")
    low = min(ranges, key=lambda node: ranges[node][0])
    high = max(ranges, key=lambda node: ranges[node][1])
    return {
        "low_margin_v": ranges[low][0] + reach,
        "low_node": low,
        "high_margin_v": vdd + reach - ranges[high][1],
        "high_node": high,
    }


def boost_ranges(waveforms, boosted):
    """Each boosted node's lowest voltage and its highest rise above the input it rides on."""
    ranges = {}
    for node, input_node in boosted.items():
        values, inputs = waveforms[f"v({node})"], waveforms[f"v({input_node})"]
        _check_pair(values, inputs)
        ranges[node] = (min(values), max(value - vin for value, vin in zip(values, inputs)))
    if not ranges:
        raise MeasureError("no boosted node to scan")
    return ranges


def fit_polynomial(levels, values, degree):
    """Least-squares coefficients c0 .. c_degree of values against levels."""
    if len(levels) != len(values):
        raise MeasureError(f"{len(values)} values for {len(levels)} levels")
    if len(set(levels)) <= degree:
        raise MeasureError(f"{len(set(levels))} distinct levels cannot fix a polynomial of degree {degree}")
    size = degree + 1
    matrix = [[sum(level ** (row + column) for level in levels) for column in range(size)] for row in range(size)]
    right = [sum(value * level ** row for level, value in zip(levels, values)) for row in range(size)]

    # Solve the normal equations by elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise MeasureError("the fit's equations are singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        right[column], right[pivot] = right[pivot], right[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for place in range(column, size):
                matrix[row][place] -= factor * matrix[column][place]
            right[row] -= factor * right[column]
    coefficients = [0.0] * size
    for row in range(size - 1, -1, -1):
        known = sum(matrix[row][place] * coefficients[place] for place in range(row + 1, size))
        coefficients[row] = (right[row] - known) / matrix[row][row]
    return coefficients


def third_harmonic_db(levels, values, amplitude):
    """HD3 of a sine of the given amplitude through the cubic fitted to the transfer curve."""
    c0, c1, c2, c3 = fit_polynomial(levels, values, 3)
    fundamental = c1 * amplitude + 0.75 * c3 * amplitude ** 3
    third = 0.25 * c3 * amplitude ** 3
    if fundamental == 0:
        raise MeasureError("the fitted curve has no fundamental")
    if third == 0:
        raise MeasureError("the fitted cubic term is exactly zero")
    return 20 * math.log10(abs(third / fundamental)), (c0, c1, c2, c3)


def settled_time(time, values, target, band):
    """The moment from which the values stay within target +- band to the end of the run."""
    check_time(time)
    return last_outside(time, values, target, band, time[0])


def largest_deviation(time, values, start, end):
    """The value of largest magnitude from start to end, with its sign and moment; ties go to the earlier."""
    times, points = window(time, values, start, end)
    place = max(range(len(points)), key=lambda index: (abs(points[index]), -index))
    return points[place], times[place]


def startup(time, deviation, band, period):
    """Settled moment and the last period's largest deviation of a deviation that must end near zero.

    The deviation settles at the moment from which it stays within +-band to the end of the run.
    Where it leaves the band in the last period, the run has not settled and the moment is None;
    the last period's largest deviation is measured either way.
    """
    check_time(time)
    _check_pair(time, deviation)
    if not band > 0:
        raise MeasureError(f"a band of {band:g}")
    if not period > 0:
        raise MeasureError(f"a period of {period:g} s")
    end = time[-1]
    if end - period < time[0]:
        raise MeasureError(f"a run of {(end - time[0]) * 1e9:.3f} ns holds no whole period of {period * 1e9:.3f} ns")

    # Measure the last period, then the settled moment where there is one
    error, moment = largest_deviation(time, deviation, end - period, end)
    settled = settled_time(time, deviation, 0.0, band) if abs(error) <= band and abs(deviation[-1]) <= band else None
    return {"settled": settled, "error": error, "error_time": moment}
