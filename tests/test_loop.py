"""Behavioural loop tests."""

import math

import numpy as np
import pytest

from trowelsize.modulator import crfb, loop, ntf, scale, spectrum
from compare import check

VREF = 1.2
FS = 5.12e6
OSR = 128
SHORT = 4096
LONG = 65536
# Rows of each noise kind in the long run
NOISE_ROWS = 4
NOISE_KINDS = ("ktc_v2", "ota_inband_v2", "ota_sampled_v2")



def tone(samples, dbfs, frequency=1e3):
    """Coherent tone at a level below full scale, with its bin."""
    bin_ = spectrum.coherent_bin(samples, FS, frequency)
    wave, slope = spectrum.Tone(samples, bin_, VREF * 10 ** (dbfs / 20)).wave(FS)
    return wave, slope, bin_


def integrators(first=None, second=None, third=None):
    """Three integrators, ideal unless given."""
    return tuple(stage or loop.Integrator() for stage in (first, second, third))


@pytest.fixture(scope="module")
def target():
    return ntf.synthesize(3, OSR, 1.5)


@pytest.fixture(scope="module")
def coefficients(target):
    return crfb.realize(target)


@pytest.fixture(scope="module")
def scaled(coefficients):
    # Scale from short stability runs to keep the file fast
    result = scale.scale(coefficients, VREF, FS, OSR, (1.2, 1.2), samples=SHORT)
    print(f"scaled at {result.msa_dbfs} dBFS by {np.round(result.factors, 4)}")
    return result.coefficients


@pytest.fixture(scope="module")
def quantization_v2(target):
    return VREF**2 / 12 * target.inband_power_gain() / OSR


@pytest.fixture(scope="module")
def long_run(coefficients, quantization_v2):
    """Unscaled loop at -10 dBFS with one ideal row, then four rows of each noise kind."""
    wave, _, bin_ = tone(LONG, -10.0)
    added = 10 * quantization_v2
    rows = 1 + NOISE_ROWS * len(NOISE_KINDS)

    # Give each noise kind its own rows
    powers = {}
    for index, name in enumerate(NOISE_KINDS):
        power = np.zeros(rows)
        power[1 + index * NOISE_ROWS : 1 + (index + 1) * NOISE_ROWS] = added
        powers[name] = power
    print(f"running {rows} rows of {LONG} samples, tone bin {bin_} ({bin_ * FS / LONG:.1f} Hz)")
    run = loop.simulate(coefficients, np.tile(wave, (rows, 1)), VREF, FS, OSR, loop.Nonideal(**powers), seed=3)
    figures = spectrum.figures(run.output_v, bin_, OSR)
    return figures, added


def test_ideal_inband_noise_matches_ntf(long_run, quantization_v2):
    # At low amplitudes the three-level quantizer's gain departs from one and
    # the loop's noise rises about 3 dB above the linear model, so the case
    # sits at -10 dBFS. The coefficients are unscaled. Scaling only moves the
    # states, so an ideal loop gives the same output either way.
    figures, _ = long_run
    measured = figures.noise_uvrms[0]
    analytic = math.sqrt(quantization_v2) * 1e6
    print(f"ideal loop at -10 dBFS: {measured:.4f} uVrms measured, {analytic:.4f} uVrms analytic")
    check("in-band noise against the NTF (dB)", 20 * math.log10(measured / analytic), 0.0, abs=1.0)


def test_noise_powers_add_in_band(long_run):
    # Noise enters with the input and the STF is one in band, so the output
    # noise is a power sum. A Hann-windowed sum of K bins scatters by about
    # sqrt(1.94/K) in power, 4 % over four rows of 252 bins.
    figures, added = long_run
    ideal = figures.noise_v2[0]
    expected = ideal + added
    print(f"ideal {ideal:.4e} V^2, added {added:.4e} V^2, rise expected {10 * math.log10(expected / ideal):.2f} dB")
    for index, name in enumerate(NOISE_KINDS):
        rows = figures.noise_v2[1 + index * NOISE_ROWS : 1 + (index + 1) * NOISE_ROWS]
        print(f"{name}: rows {np.array2string(rows, precision=4)} V^2")
        check(f"{name} rise over the ideal run (dB)", 10 * math.log10(rows.mean() / ideal),
              10 * math.log10(expected / ideal), abs=1.0)


def test_quantize_thresholds():
    step = 1e-9
    y = np.array([VREF / 2 + step, VREF / 2 - step, -VREF / 2 + step, -VREF / 2 - step])
    levels = loop.quantize(y, VREF)
    for value, level in zip(y, levels):
        print(f"y {value:+.10f} V gives level {level:+.0f}")
    assert levels.tolist() == [1, 0, 0, -1]


def settle_cases(stage, half, cases):
    """Settle each (previous, step) pair in one call."""
    previous = np.array([case[0] for case in cases])
    step = np.array([case[1] for case in cases])
    return previous, step, loop.settle(previous, previous + step, stage, half)


def test_settle_regimes():
    # Take tau = 1 ns and SR = 0.1 V/ns, so SR tau = 0.1 V, over a half period of 5 ns
    tau = 1e-9
    slew = 1e8
    half = 5e-9
    linear = slew * tau
    edge = 1e-6
    integrator = loop.Integrator(gbw_hz=1 / (2 * math.pi * tau), slew_v_per_s=slew)

    # Write out what is left of each step at the end of the half period
    def linear_only(size):
        return size * math.exp(-half / tau)

    def slew_then_linear(size):
        return linear * math.exp(-(half - (size - linear) / slew) / tau)

    def slew_throughout(size):
        return size - slew * half

    sizes = [
        (0.05, linear_only),
        (linear * (1 - edge), linear_only),
        (linear * (1 + edge), slew_then_linear),
        (0.3, slew_then_linear),
        (linear + slew * half * (1 - edge), slew_then_linear),
        (linear + slew * half * (1 + edge), slew_throughout),
        (1.0, slew_throughout),
    ]
    cases = [(0.2, sign * size) for size, _ in sizes for sign in (1.0, -1.0)]
    stage = loop.Stage(integrator, len(cases), 0, 1.0)
    previous, step, settled = settle_cases(stage, half, cases)
    left = previous + step - settled
    hands = np.array([sign * rule(size) for size, rule in sizes for sign in (1.0, -1.0)])
    for start, size, got, hand in zip(previous, step, left, hands):
        print(f"step {size:+.7f} V from {start} V: {got:+.10e} V left, hand {hand:+.10e} V")
    assert np.allclose(left, hands, rtol=1e-9, atol=0.0)


def test_settle_ideal_stage_returns_target():
    stage = loop.Stage(loop.Integrator(), 2, 0, 1.0)
    target = np.array([0.7, -0.3])
    settled = loop.settle(np.array([0.0, 0.0]), target, stage, 0.5 / FS)
    print(f"ideal stage: target {target}, settled {settled}")
    assert np.array_equal(settled, target)


def test_finite_gain_pole_and_factor():
    gain, ratio = 1000.0, 0.5
    stage = loop.Stage(loop.Integrator(dc_gain=gain, capacitor_ratio=ratio), 1, 0, 0.18)

    # (1 + 1000)/(1 + 1000 + 0.5) = 0.9995007, 1000/1001.5 = 0.9985022
    check("pole at A 1000, C1/C2 0.5", float(stage.pole[0]), (1 + gain) / (1 + gain + ratio), rel=1e-12)
    check("factor at A 1000, C1/C2 0.5", float(stage.factor[0]), gain / (1 + gain + ratio), rel=1e-12)

    # Take the ratio from the integrator's own coefficient, whatever its sign
    own = loop.Stage(loop.Integrator(dc_gain=gain), 1, 1, -0.25)
    check("pole with the coefficient's 0.25", float(own.pole[0]), 1001 / 1001.25, rel=1e-12)
    check("factor with the coefficient's 0.25", float(own.factor[0]), 1000 / 1001.25, rel=1e-12)

    ideal = loop.Stage(loop.Integrator(), 1, 0, 0.18)
    print(f"infinite gain: pole {ideal.pole[0]}, factor {ideal.factor[0]}")
    assert ideal.pole[0] == 1.0 and ideal.factor[0] == 1.0


def test_rows_run_as_separate_modulators(scaled):
    wave, _, _ = tone(SHORT, -10.0)
    gains = (1e4, 30.0)
    both = loop.simulate(
        scaled, np.tile(wave, (2, 1)), VREF, FS, OSR,
        loop.Nonideal(integrators=integrators(loop.Integrator(dc_gain=np.array(gains)))),
    )
    differing = int(np.sum(both.levels[0] != both.levels[1]))
    print(f"rows with dc_gain {gains} differ in {differing} of {SHORT} samples")
    assert differing > 0
    for row, gain in enumerate(gains):
        alone = loop.simulate(
            scaled, wave, VREF, FS, OSR, loop.Nonideal(integrators=integrators(loop.Integrator(dc_gain=gain)))
        )
        mismatches = int(np.sum(alone.levels[0] != both.levels[row]))
        print(f"dc_gain {gain:g}: run alone against row {row}, {mismatches} levels differ")
        assert mismatches == 0
        assert np.array_equal(alone.state_peaks[0], both.state_peaks[row])


def test_instability_flag(scaled):
    full, _, _ = tone(SHORT, 0.0)
    backed_off, _, _ = tone(SHORT, -6.0)
    run = loop.simulate(scaled, np.array([full, backed_off]), VREF, FS, OSR)
    for label, peaks, stable in zip(("0 dBFS", "-6 dBFS"), run.state_peaks, run.stable):
        print(f"{label}: state peaks {np.round(peaks, 3)} V, stable {stable}")
    assert run.stable.tolist() == [False, True]


def test_saturation_clips_state_peaks(scaled):
    wave, _, _ = tone(SHORT, -6.0)
    limits = np.array([0.5, 0.6, 0.4])
    stages = [loop.Integrator(saturation_v=np.array([np.inf, limit])) for limit in limits]
    run = loop.simulate(scaled, np.tile(wave, (2, 1)), VREF, FS, OSR, loop.Nonideal(integrators=tuple(stages)))
    print(f"free peaks {np.round(run.state_peaks[0], 4)} V, limits {limits} V")
    print(f"clipped peaks {run.state_peaks[1]} V")
    assert np.all(run.state_peaks[0] > limits)
    assert np.array_equal(run.state_peaks[1], limits)


def garbled_cases():
    """Calls that must be refused, each changing one thing from a good short run."""
    good = dict(inputs=np.full(64, 0.1), vref=VREF, nonideal=loop.Nonideal(), slopes=None)
    nan_inputs = np.full(64, 0.1)
    nan_inputs[5] = np.nan
    return {
        "nan_input": dict(good, inputs=nan_inputs),
        "negative_ktc": dict(good, nonideal=loop.Nonideal(ktc_v2=-1e-15)),
        "negative_ota_inband": dict(good, nonideal=loop.Nonideal(ota_inband_v2=-1e-15)),
        "beta_above_one": dict(good, nonideal=loop.Nonideal(integrators=integrators(loop.Integrator(beta=1 + 1e-9)))),
        "beta_zero": dict(good, nonideal=loop.Nonideal(integrators=integrators(loop.Integrator(beta=0.0)))),
        "dc_gain_zero": dict(good, nonideal=loop.Nonideal(integrators=integrators(None, loop.Integrator(dc_gain=0.0)))),
        "jitter_no_slopes": dict(good, nonideal=loop.Nonideal(jitter_s=1e-12)),
        "string_gbw": dict(good, nonideal=loop.Nonideal(integrators=integrators(loop.Integrator(gbw_hz="fast")))),
        "two_integrators": dict(good, nonideal=loop.Nonideal(integrators=(loop.Integrator(), loop.Integrator()))),
        "vref_zero": dict(good, vref=0.0),
    }


@pytest.mark.parametrize("name", list(garbled_cases()))
def test_garbled_input_fails(coefficients, name):
    case = garbled_cases()[name]
    with pytest.raises(ValueError) as caught:
        loop.simulate(coefficients, case["inputs"], case["vref"], FS, OSR, case["nonideal"], case["slopes"])
    print(f"{name} refused: {caught.value}")


def test_inputs_just_inside_limits_run(coefficients):
    inputs = np.full(64, 0.1)
    inside = {
        "beta 1": loop.Nonideal(integrators=integrators(loop.Integrator(beta=1.0, gbw_hz=1e8))),
        "beta 1e-9": loop.Nonideal(integrators=integrators(loop.Integrator(beta=1e-9, gbw_hz=1e8))),
        "dc_gain 1e-9": loop.Nonideal(integrators=integrators(None, loop.Integrator(dc_gain=1e-9))),
        "zero noise": loop.Nonideal(ktc_v2=0.0, ota_inband_v2=0.0, ota_sampled_v2=0.0),
    }
    for label, nonideal in inside.items():
        run = loop.simulate(coefficients, inputs, VREF, FS, OSR, nonideal)
        print(f"{label}: ran {run.levels.shape[1]} samples")
    run = loop.simulate(coefficients, inputs, VREF, FS, OSR, loop.Nonideal(jitter_s=1e-12), slopes=np.zeros(64))
    print(f"jitter with slopes: ran {run.levels.shape[1]} samples")
    run = loop.simulate(coefficients, inputs * 1e-9, 1e-9, FS, OSR)
    print(f"vref 1e-9: ran {run.levels.shape[1]} samples")
