"""Maximum stable amplitude and state scaling."""

import numpy as np
import pytest

from trowelsize.modulator import crfb, ntf, scale

FS = 5.12e6
OSR = 128
VREF = 1.2


@pytest.fixture(scope="module")
def realized():
    return crfb.realize(ntf.synthesize(3, OSR, 1.5))


def fake_stability(pattern):
    """A stand-in for the stability run with a given pattern of stable grid points."""

    def run(coefficients, vref, fs, osr, grid, samples, seed):
        stable = np.array(pattern + [False] * (len(grid) - len(pattern)))[: len(grid)]
        peaks = np.ones((len(grid), len(scale.SWING_TONES), 3))
        peaks[:, :, 0] = np.arange(len(grid))[:, None]
        return stable, peaks

    return run


def test_msa_stops_at_the_first_failure(monkeypatch, realized):
    # Stable, stable, unstable, stable: the last stable point lies past a failure
    monkeypatch.setattr(scale, "stable_amplitudes", fake_stability([True, True, False, True]))
    msa, peaks = scale.max_stable_amplitude(realized, VREF, FS, OSR, lowest_dbfs=-2.0)
    print(f"MSA {msa} dBFS, peaks {peaks}")
    assert msa == pytest.approx(-2.0 + scale.STEP_DB)
    assert peaks[0] == 1


def test_msa_fails_when_the_lowest_point_is_unstable(monkeypatch, realized):
    monkeypatch.setattr(scale, "stable_amplitudes", fake_stability([False, True]))
    with pytest.raises(ValueError, match="unstable already"):
        scale.max_stable_amplitude(realized, VREF, FS, OSR, lowest_dbfs=-2.0)


def test_msa_takes_full_scale_when_every_point_is_stable(monkeypatch, realized):
    monkeypatch.setattr(scale, "stable_amplitudes", fake_stability([True] * 100))
    msa, _ = scale.max_stable_amplitude(realized, VREF, FS, OSR, lowest_dbfs=-1.0)
    assert msa == pytest.approx(0.0)


def test_scaled_states_meet_their_limits(realized):
    result = scale.scale(realized, VREF, FS, OSR, (1.2, 0.9), samples=4096)
    print(f"MSA {result.msa_dbfs} dBFS, unscaled peaks {result.unscaled_peaks}, scaled {result.scaled_peaks}")
    assert result.scaled_peaks[0] == pytest.approx(1.2)
    assert result.scaled_peaks[1] == pytest.approx(0.9)
    assert result.coefficients.c[2] == pytest.approx(2.0)
    assert -6.0 < result.msa_dbfs < 0.0


def test_worst_tone_sets_the_peak_in_either_order(monkeypatch, realized):
    # The swing peak is the largest over the tones, whichever tone comes first
    _, forward = scale.max_stable_amplitude(realized, VREF, FS, OSR, lowest_dbfs=-3.0, samples=4096)
    monkeypatch.setattr(scale, "SWING_TONES", tuple(reversed(scale.SWING_TONES)))
    _, backward = scale.max_stable_amplitude(realized, VREF, FS, OSR, lowest_dbfs=-3.0, samples=4096)
    _, by_tone = scale.stable_amplitudes(realized, VREF, FS, OSR, [-3.0], samples=4096)
    print(f"peaks forward {forward}, backward {backward}, first state by tone at -3 dBFS {by_tone[0, :, 0]}")
    assert np.allclose(forward, backward)


@pytest.mark.parametrize("limits", [(1.2,), (1.2, 0.0), (-1.0, 1.0), (1.0, 1.0, 1.0)])
def test_scale_refuses_bad_limits(realized, limits):
    with pytest.raises(ValueError, match="two positive swing limits"):
        scale.scale(realized, VREF, FS, OSR, limits, samples=4096)
