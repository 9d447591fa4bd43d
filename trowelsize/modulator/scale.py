"""Maximum stable amplitude and dynamic-range scaling."""

from dataclasses import dataclass

import numpy as np

from . import loop, spectrum

# Samples of each stability and swing run
RUN_SAMPLES = 16384
# Amplitude grid of the stability search, dB below full scale
STEP_DB = 0.25
# Tones of the swing run, as fractions of the band edge
SWING_TONES = (1 / 32, 1 / 8, 1 / 2)


@dataclass(frozen=True)
class Scaling:
    """Result of scaling: the coefficients and what set them."""

    coefficients: object
    msa_dbfs: float
    unscaled_peaks: tuple
    factors: tuple
    scaled_peaks: tuple


def tones(samples, fs, osr, amplitude):
    """Inputs and slopes of the swing tones at one amplitude."""
    rows, slopes = [], []
    for fraction in SWING_TONES:
        bin_ = spectrum.coherent_bin(samples, fs, fraction * fs / (2 * osr))
        wave, slope = spectrum.Tone(samples, bin_, amplitude).wave(fs)
        rows.append(wave)
        slopes.append(slope)
    return np.array(rows), np.array(slopes)


def stable_amplitudes(coefficients, vref, fs, osr, amplitudes_dbfs, samples=RUN_SAMPLES, seed=1):
    """Whether the loop stays stable for every swing tone at each amplitude."""
    inputs = []
    for level in amplitudes_dbfs:
        waves, _ = tones(samples, fs, osr, vref * 10 ** (level / 20))
        inputs.append(waves)
    run = loop.simulate(coefficients, np.concatenate(inputs), vref, fs, osr, seed=seed)
    stable = run.stable.reshape(len(amplitudes_dbfs), len(SWING_TONES))
    peaks = run.state_peaks.reshape(len(amplitudes_dbfs), len(SWING_TONES), 3)
    return np.all(stable, axis=1), peaks


def max_stable_amplitude(coefficients, vref, fs, osr, lowest_dbfs=-12.0, samples=RUN_SAMPLES, seed=1):
    """Highest amplitude on the grid below which every amplitude ran stable."""
    grid = np.arange(lowest_dbfs, STEP_DB / 2, STEP_DB)
    stable, peaks = stable_amplitudes(coefficients, vref, fs, osr, grid, samples, seed)
    if not stable[0]:
        raise ValueError(f"the loop is unstable already at {lowest_dbfs} dBFS")
    first_failure = np.nonzero(~stable)[0]
    last = int(first_failure[0]) - 1 if len(first_failure) else len(grid) - 1
    return float(grid[last]), peaks[last].max(axis=0)


def scale(coefficients, vref, fs, osr, limits_v, samples=RUN_SAMPLES, seed=1):
    """Scale states 1 and 2 to their swing limits at the maximum stable amplitude.

    State 3 drives the quantizer, whose comparators sit at +-vref/4 on it, so
    it is scaled to half the quantizer input y, whatever its swing.
    """
    if len(limits_v) != 2 or min(limits_v) <= 0:
        raise ValueError(f"two positive swing limits are needed, got {limits_v}")
    msa, peaks = max_stable_amplitude(coefficients, vref, fs, osr, samples=samples, seed=seed)
    if np.any(peaks <= 0):
        raise ValueError("a state never moved in the swing run")
    factors = (limits_v[0] / peaks[0], limits_v[1] / peaks[1], coefficients.c[2] / 2.0)
    scaled = coefficients.scaled(factors)
    return Scaling(
        coefficients=scaled,
        msa_dbfs=msa,
        unscaled_peaks=tuple(float(value) for value in peaks),
        factors=tuple(float(value) for value in factors),
        scaled_peaks=tuple(float(value) for value in peaks * np.array(factors)),
    )
