"""Vectorised behavioural loop of the third-order CRFB modulator."""

from dataclasses import dataclass, field

import numpy as np

# A state beyond this many reference voltages marks an unstable run
UNSTABLE_STATE = 50.0

# Samples of state history kept between peak updates
HISTORY = 256


@dataclass(frozen=True)
class Integrator:
    """Non-idealities of one integrator, each a number or one value per modulator.

    An infinite gain, bandwidth, slew rate or saturation leaves that property
    ideal. capacitor_ratio is C1/C2 of the finite-gain pole; NaN takes the
    integrator's own input coefficient.
    """

    dc_gain: object = np.inf
    gbw_hz: object = np.inf
    slew_v_per_s: object = np.inf
    beta: object = 1.0
    saturation_v: object = np.inf
    capacitor_ratio: object = np.nan


@dataclass(frozen=True)
class Nonideal:
    """Non-idealities of the loop, each a number or one value per modulator.

    Noise terms are input-referred in-band powers in V^2, drawn as white noise
    over 0 to fs/2. Gain errors are fractions of the first integrator's input
    and DAC coefficients. first_jump_ratio is the first integrator's wrong-way
    jump at the DAC edge over its settled step; the run keeps the peak of the
    state less that jump, the excursion the OTA output sees before it settles.
    """

    integrators: tuple = field(default_factory=lambda: (Integrator(), Integrator(), Integrator()))
    ktc_v2: object = 0.0
    ota_inband_v2: object = 0.0
    ota_sampled_v2: object = 0.0
    jitter_s: object = 0.0
    input_gain_error: object = 0.0
    dac_gain_error: object = 0.0
    first_jump_ratio: object = 0.0


@dataclass
class Run:
    """Result of one vectorised run; rows are modulators, columns samples."""

    levels: np.ndarray
    vref: float
    state_peaks: np.ndarray
    stable: np.ndarray
    excursion_peaks: np.ndarray = None

    @property
    def output_v(self):
        return self.levels * self.vref


def per_row(value, rows, name, low=None, high=None, low_open=False, unset_allowed=False):
    """One float per modulator, failing on values out of range; NaN means unset where allowed."""
    try:
        array = np.broadcast_to(np.asarray(value, dtype=float), (rows,)).copy()
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number or one per modulator, got {value!r}") from error
    checked = array[~np.isnan(array)] if unset_allowed else array
    if np.any(np.isnan(checked)):
        raise ValueError(f"{name} holds NaN")
    if low is not None and np.any(checked <= low if low_open else checked < low):
        raise ValueError(f"{name} must be {'above' if low_open else 'at least'} {low}, got {value!r}")
    if high is not None and np.any(checked > high):
        raise ValueError(f"{name} must be at most {high}, got {value!r}")
    return array


class Stage:
    """An integrator's per-modulator settings, ready for the sample loop."""

    def __init__(self, integrator, rows, index, coefficient):
        where = f"integrator {index + 1}"
        self.gain = per_row(integrator.dc_gain, rows, f"{where} dc_gain", 0.0, low_open=True)
        self.gbw = per_row(integrator.gbw_hz, rows, f"{where} gbw_hz", 0.0, low_open=True)
        self.slew = per_row(integrator.slew_v_per_s, rows, f"{where} slew_v_per_s", 0.0, low_open=True)
        self.beta = per_row(integrator.beta, rows, f"{where} beta", 0.0, 1.0, low_open=True)
        self.saturation = per_row(integrator.saturation_v, rows, f"{where} saturation_v", 0.0, low_open=True)
        ratio = per_row(
            integrator.capacitor_ratio, rows, f"{where} capacitor_ratio", 0.0, low_open=True, unset_allowed=True
        )
        ratio = np.where(np.isnan(ratio), abs(coefficient), ratio)

        # Set the finite-gain pole and gain factor
        finite = np.isfinite(self.gain)
        gain = np.where(finite, self.gain, 1.0)
        self.pole = np.where(finite, (1 + gain) / (1 + gain + ratio), 1.0)
        self.factor = np.where(finite, gain / (1 + gain + ratio), 1.0)

        # Set the settling time constant and the slew-to-linear boundary
        self.ideal = bool(np.all(np.isinf(self.gbw)) and np.all(np.isinf(self.slew)))
        with np.errstate(divide="ignore", invalid="ignore"):
            self.tau = np.where(np.isfinite(self.gbw), 1.0 / (2 * np.pi * self.beta * self.gbw), 0.0)
            self.linear = np.where(np.isinf(self.slew), np.inf, self.slew * self.tau)
        self.divisor = np.where(self.tau > 0, self.tau, 1.0)
        self.linear_step = np.where(np.isinf(self.linear), 0.0, self.linear)
        self.clipped = bool(np.any(np.isfinite(self.saturation)))
        self.leaky = bool(np.any(finite))

    def leak(self, state, increment):
        """Integrator output before settling: pole x state + factor x increment."""
        if not self.leaky:
            return state + increment
        return self.pole * state + self.factor * increment


def settle(previous, target, stage, half):
    """Output at the end of the integration phase, with GBW and slew-rate limits.

    A single-pole loop slews while the remaining step exceeds SR x tau, then
    settles exponentially for what is left of the half period.
    """
    if stage.ideal:
        return target
    step = target - previous
    size = np.abs(step)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        # Slew down to the linear boundary, then decay for the rest of the half period
        slewing = np.where(np.isinf(stage.slew), 0.0, np.maximum(size - stage.linear, 0.0) / stage.slew)
        decay = np.where(stage.tau > 0, np.exp(-np.maximum(half - slewing, 0.0) / stage.divisor), 0.0)
        slewed = size - stage.slew * half
        left = np.where(size <= stage.linear, size * decay, np.where(slewing >= half, slewed, stage.linear_step * decay))
    return target - np.sign(step) * left


def quantize(y, vref):
    """Three-level midtread quantizer: levels -1, 0, +1 with thresholds at +-vref/2 of y.

    Rounding sends a value exactly on a threshold to 0, as the sample loop does.
    """
    return np.clip(np.rint(np.asarray(y, dtype=float) / vref), -1.0, 1.0)


def simulate(coefficients, inputs, vref, fs, osr, nonideal=None, slopes=None, seed=1):
    """Run the loop for every row of inputs (volts, differential) at once.

    slopes holds du/dt of each input sample, which clock jitter turns into an
    input error; it is needed only when jitter is set.
    """
    nonideal = nonideal or Nonideal()
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    if inputs.ndim != 2 or inputs.shape[1] < 1 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a finite array of samples, one row per modulator")
    if not (vref > 0 and fs > 0 and osr >= 1):
        raise ValueError(f"vref {vref}, fs {fs} and osr {osr} must be positive")
    if len(nonideal.integrators) != 3:
        raise ValueError(f"three integrators are needed, got {len(nonideal.integrators)}")
    if any(coefficients.b[1:]):
        raise ValueError("the loop feeds the input to the first integrator only")
    rows, samples = inputs.shape
    a1, a2, a3 = coefficients.a
    b1 = coefficients.b[0]
    c1, c2, c3 = coefficients.c
    g = coefficients.g

    # Read the per-modulator settings
    noise_v2 = sum(
        per_row(getattr(nonideal, name), rows, name, 0.0) for name in ("ktc_v2", "ota_inband_v2", "ota_sampled_v2")
    )
    jitter = per_row(nonideal.jitter_s, rows, "jitter_s", 0.0)
    input_error = per_row(nonideal.input_gain_error, rows, "input_gain_error", -1.0, 1.0, low_open=True)
    dac_error = per_row(nonideal.dac_gain_error, rows, "dac_gain_error", -1.0, 1.0, low_open=True)
    jump_ratio = per_row(nonideal.first_jump_ratio, rows, "first_jump_ratio", 0.0)
    stages = [
        Stage(integrator, rows, index, coefficient)
        for index, (integrator, coefficient) in enumerate(zip(nonideal.integrators, (b1, c1, c2)))
    ]
    if np.any(jitter > 0) and slopes is None:
        raise ValueError("clock jitter needs the input slopes")

    # Draw the input-referred noise; white over 0..fs/2 puts 1/osr of it in band
    generator = np.random.default_rng(seed)
    sampled = inputs.copy()
    if np.any(noise_v2 > 0):
        sampled += generator.standard_normal(inputs.shape) * np.sqrt(noise_v2 * osr)[:, None]
    if np.any(jitter > 0):
        slopes = np.broadcast_to(np.asarray(slopes, dtype=float), inputs.shape)
        sampled += generator.standard_normal(inputs.shape) * jitter[:, None] * slopes

    # Scale the input and the DAC levels once
    driven = sampled * (b1 * (1 + input_error))[:, None]
    dac1 = a1 * (1 + dac_error) * vref
    dac2, dac3 = a2 * vref, a3 * vref
    half = 0.5 / fs
    first, second, third = stages

    # The loop filter's poles sit on or inside the unit circle and the
    # quantizer bounds the feedback, so a runaway state grows no faster than
    # the cube of the sample count and cannot overflow.
    x1 = np.zeros(rows)
    x2 = np.zeros(rows)
    x3 = np.zeros(rows)
    peaks = np.zeros((rows, 3))
    excursions = np.zeros(rows)
    history = np.empty((3, HISTORY, rows))
    levels = np.empty((samples, rows), dtype=np.int8)
    for index in range(samples):
        # Quantize
        level = quantize(c3 * x3, vref)
        levels[index] = level

        # Integrate, keeping the wrong-way excursion before the first state settles
        increment = driven[:, index] - dac1 * level
        np.maximum(excursions, np.abs(x1 - jump_ratio * increment), out=excursions)
        target = first.leak(x1, increment)
        new1 = settle(x1, target, first, half)
        target = second.leak(x2, c1 * x1 - g * x3 - dac2 * level)
        new2 = settle(x2, target, second, half)
        if second.clipped:
            new2 = np.clip(new2, -second.saturation, second.saturation)
        target = third.leak(x3, c2 * new2 - dac3 * level)
        x3 = settle(x3, target, third, half)
        if first.clipped:
            new1 = np.clip(new1, -first.saturation, first.saturation)
        if third.clipped:
            x3 = np.clip(x3, -third.saturation, third.saturation)
        x1, x2 = new1, new2

        # Keep the states for the peaks
        slot = index % HISTORY
        history[0, slot] = x1
        history[1, slot] = x2
        history[2, slot] = x3
        if slot == HISTORY - 1 or index == samples - 1:
            np.maximum(peaks, np.abs(history[:, : slot + 1]).max(axis=1).T, out=peaks)

    stable = np.all(peaks < UNSTABLE_STATE * vref, axis=1)
    excursions = np.maximum(excursions, peaks[:, 0])
    return Run(levels=levels.T.copy(), vref=vref, state_peaks=peaks, stable=stable, excursion_peaks=excursions)
