"""CRFB realisation and scaling tests."""

import numpy as np
import pytest
from scipy import signal

from trowelsize.modulator import crfb, ntf
from compare import check, refuse

TAPS = 30
# g of the report's third-order loop at OSR 256
REPORT_G = 9.03e-5




def rebuilt_ntf(coefficients, taps=TAPS):
    """Impulse response of 1/(1 - L1), with L1 the loop filter from v to y."""
    loop_filter = crfb.impulse(coefficients.abcd(), 1, taps)
    denominator = -loop_filter
    denominator[0] += 1.0

    # Divide the power series in 1/z term by term
    response = np.zeros(taps)
    for tap in range(taps):
        known = sum(denominator[lag] * response[tap - lag] for lag in range(1, tap + 1))
        response[tap] = (float(tap == 0) - known) / denominator[0]
    return response


def own_response(target, taps=TAPS):
    """Impulse response of the NTF from its own numerator and denominator."""
    unit = np.zeros(taps)
    unit[0] = 1.0
    return signal.lfilter(target.numerator(), target.denominator(), unit)


@pytest.fixture(scope="module")
def target():
    return ntf.synthesize(3, 128, 1.5)


@pytest.fixture(scope="module")
def coefficients(target):
    return crfb.realize(target)


def test_realised_loop_rebuilds_ntf(target, coefficients):
    print(f"coefficients {coefficients}")
    error = np.max(np.abs(rebuilt_ntf(coefficients) - own_response(target)))
    print(f"largest difference over {TAPS} taps: {error:.3e}")
    assert error < 1e-9


def test_resonator_angle_matches_zero_pair(target, coefficients):
    # Resonator poles sit at cos(theta) = 1 - g c2 / 2
    theta = np.arccos(1.0 - coefficients.g * coefficients.c[1] / 2.0)
    check("resonator angle (rad/sample)", float(theta), float(np.max(np.angle(target.zeros))), rel=1e-9)


def test_input_feeds_first_integrator_only(coefficients):
    print(f"a {coefficients.a}, b {coefficients.b}")
    assert coefficients.b[0] == coefficients.a[0]
    assert coefficients.b[1:] == (0.0, 0.0, 0.0)


def test_stf_unity_at_dc(coefficients):
    # Close the loop with v = y, so that u to y is L0 / (1 - L1) without the
    # integrator pole at z = 1 that L0 and L1 share
    a_matrix, b_matrix, c_matrix, _ = coefficients.abcd()
    closed = a_matrix + np.outer(b_matrix[:, 1], c_matrix)
    print(f"closed-loop pole radii {np.round(np.sort(np.abs(np.linalg.eigvals(closed))), 6)}")
    at_dc = float(c_matrix @ np.linalg.solve(np.eye(3) - closed, b_matrix[:, 0]))
    check("STF at z = 1", at_dc, 1.0, abs=1e-9)

    # Run a step through the closed loop until the poles at radius 0.82 have died away
    state = np.zeros(3)
    for _ in range(400):
        output = float(c_matrix @ state)
        state = closed @ state + b_matrix[:, 0]
    check("step response after 400 samples", output, 1.0, abs=1e-9)


def test_resonator_feedback_at_osr_256():
    # A 107dB DR, 106dB SNDR Sigma-Delta ADC Using a Charge-Pump Integrator
    # for Audio Application, section 6.3, prints g = -9.03e-5. The report
    # writes the feedback's sign into g, where this model subtracts g x3.
    coefficients = crfb.realize(ntf.synthesize(3, 256, 1.5))
    check("g at OSR 256 against the report", float(coefficients.g), REPORT_G, rel=1e-3)
    print(f"relative difference {coefficients.g / REPORT_G - 1:+.2e}")


@pytest.mark.parametrize("factors", ((2.0, 0.5, 3.0), (0.5, 2.0, 1 / 3)), ids=("up_down_up", "down_up_down"))
def test_scaling_keeps_loop_and_ntf(target, coefficients, factors):
    scaled = coefficients.scaled(factors)
    print(f"scaled by {factors}: {scaled}")
    for column, name in ((0, "u to y"), (1, "v to y")):
        before = crfb.impulse(coefficients.abcd(), column, TAPS)
        after = crfb.impulse(scaled.abcd(), column, TAPS)
        error = np.max(np.abs(after - before)) / np.max(np.abs(before))
        print(f"{name}: largest relative difference {error:.3e}")
        assert error < 1e-12
    error = np.max(np.abs(rebuilt_ntf(scaled) - own_response(target)))
    print(f"scaled NTF against its own response: {error:.3e}")
    assert error < 1e-9


def test_scaling_refuses_non_positive_factors(coefficients):
    tiny = coefficients.scaled((1e-9, 1e-9, 1e-9))
    print(f"factors of 1e-9 give a1 {tiny.a[0]:.3e}")
    for factors in ((0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, -1e-9)):
        refuse(coefficients.scaled, factors)


def test_first_gain_keeps_ntf(target, coefficients):
    changed = coefficients.with_first_gain(0.5)
    print(f"with a1 0.5: {changed}")
    check("a1", changed.a[0], 0.5, rel=1e-12)
    check("b1", changed.b[0], 0.5, rel=1e-12)
    error = np.max(np.abs(rebuilt_ntf(changed) - own_response(target)))
    print(f"NTF after setting a1: largest difference {error:.3e}")
    assert error < 1e-9
    refuse(coefficients.with_first_gain, 0.0)
    refuse(coefficients.with_first_gain, -0.5)


def test_realize_refuses_other_orders():
    refuse(crfb.realize, ntf.synthesize(2, 128, 1.5))
    fourth = ntf.Ntf(
        np.exp(1j * np.array([0.0, 0.0, 0.02, -0.02])), np.full(4, 0.5, dtype=complex), 128, 1.5
    )
    refuse(crfb.realize, fourth)


def test_realize_refuses_ntf_without_dc_zero(target):
    # Move the real zero to z = -1, then just inside the unit circle at DC
    for real_zero in (-1.0, 0.999):
        moved = ntf.Ntf(np.array([real_zero, *target.zeros[1:]]), target.poles, 128, 1.5)
        print(f"real zero at {real_zero}")
        refuse(crfb.realize, moved)
