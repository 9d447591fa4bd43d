"""NTF synthesis tests."""

import numpy as np
import pytest

from trowelsize.modulator import ntf
from compare import check, refuse

OSR = 128
H_INF = 1.5
# Distance from a limit for the just-inside and just-past cases
EDGE = 1e-6




@pytest.fixture(scope="module")
def optimised():
    return ntf.synthesize(3, OSR, H_INF)


@pytest.fixture(scope="module")
def at_dc():
    return ntf.synthesize(3, OSR, H_INF, optimise_zeros=False)


def test_peak_gain_is_h_inf(optimised):
    check("peak gain from the module's grid", optimised.peak_gain(), H_INF, abs=1e-6)

    # Search a grid 32 times finer, evaluated here from the zeros and poles
    omega = np.linspace(0.0, np.pi, 32 * ntf.CIRCLE_POINTS + 1)
    points = np.exp(1j * omega)
    gain = np.abs(np.polyval(np.poly(optimised.zeros), points) / np.polyval(np.poly(optimised.poles), points))
    check("peak gain on the fine grid", float(gain.max()), H_INF, abs=1e-6)
    print(f"peak at {omega[np.argmax(gain)] / np.pi:.6f} pi rad/sample")


def test_zeros_at_dc_and_optimum_pair(optimised):
    zeros = optimised.zeros[np.argsort(np.angle(optimised.zeros))]
    edge = np.pi / OSR
    for zero, expected in zip(zeros, (-np.sqrt(3 / 5), 0.0, np.sqrt(3 / 5))):
        check("zero radius", float(np.abs(zero)), 1.0, abs=1e-12)
        check("zero angle over pi/osr", float(np.angle(zero)) / edge, expected, abs=1e-9)


def test_poles_inside_unit_circle(optimised):
    radii = np.abs(optimised.poles)
    print(f"pole radii {np.round(radii, 6)}")
    assert len(radii) == 3
    assert np.all(radii < 1.0)


def test_ntf_at_infinity_is_one(optimised):
    numerator, denominator = optimised.numerator(), optimised.denominator()
    check("leading numerator coefficient", float(numerator[0]), 1.0, abs=1e-15)
    check("leading denominator coefficient", float(denominator[0]), 1.0, abs=1e-15)

    # Evaluate far out on the real axis, where the NTF tends to 1 as 1/z
    far = 1e9
    check("NTF at z = 1e9", float(np.polyval(numerator, far) / np.polyval(denominator, far)), 1.0, abs=1e-8)


def test_optimal_zeros_lower_inband_gain(optimised, at_dc):
    # Integrate w^2 (w^2 - a^2)^2 over 0..1 to 1/7 - 2 a^2/5 + a^4/3, which
    # at a^2 = 3/5 is 0.142857 - 0.24 + 0.12 = 0.022857, or 0.16 of 1/7
    square = 3 / 5
    hand = (1 / 7 - 2 * square / 5 + square**2 / 3) / (1 / 7)
    hand_db = 10 * np.log10(hand)
    ratio_db = 10 * np.log10(optimised.inband_power_gain() / at_dc.inband_power_gain())
    print(f"in-band power gain: optimised {optimised.inband_power_gain():.6g}, at DC {at_dc.inband_power_gain():.6g}")

    # Allow 0.02 dB, since the poles weight the band unevenly and move the ratio by 0.006 dB
    check("in-band gain ratio, optimised over DC zeros (dB)", ratio_db, hand_db, abs=0.02)


def test_pure_differentiator_inband_gain():
    differentiator = ntf.Ntf(np.ones(3, dtype=complex), np.zeros(3, dtype=complex), OSR, 8.0)
    gain = differentiator.inband_power_gain()

    # Expand |1 - 1/z|^6 = (2 sin(w/2))^6 as w^6 (1 - w^2/4), whose mean over
    # 0..W is W^6/7 less W^8/36, a relative (7/36) W^2 = 1.2e-4 below W^6/7
    edge = np.pi / OSR
    check("in-band power gain of (1 - 1/z)^3 against W^6/7", gain, edge**6 / 7, rel=5e-4)
    check("same against W^6/7 - W^8/36", gain, edge**6 / 7 - edge**8 / 36, rel=1e-6)


def test_h_inf_upper_limit():
    limit = 2.0**3
    inside = ntf.synthesize(3, OSR, limit - EDGE)
    check("peak gain just below 2^order", inside.peak_gain(), limit - EDGE, abs=1e-6)
    refuse(ntf.synthesize, 3, OSR, limit)
    refuse(ntf.synthesize, 3, OSR, limit + EDGE)


def test_h_inf_lower_limit_refused():
    refuse(ntf.synthesize, 3, OSR, 1.0)
    refuse(ntf.synthesize, 3, OSR, 1.0 - EDGE)


@pytest.mark.xfail(
    strict=True,
    raises=ValueError,
    reason="synthesize accepts 1 < h_inf by its range check but its Butterworth pole search reaches no peak "
    "gain below 1.0135 with optimised zeros (1.0031 with DC zeros), so h_inf just above 1 is refused",
)
@pytest.mark.parametrize("optimise", (True, False), ids=("optimised", "dc"))
def test_h_inf_just_above_one(optimise):
    print(f"h_inf {1.0 + EDGE}, optimised zeros {optimise}")
    inside = ntf.synthesize(3, OSR, 1.0 + EDGE, optimise_zeros=optimise)
    check("peak gain just above 1", inside.peak_gain(), 1.0 + EDGE, abs=1e-6)


def test_order_and_osr_limits():
    inside = ntf.synthesize(1, 2, H_INF)
    check("peak gain at order 1, OSR 2", inside.peak_gain(), H_INF, abs=1e-6)
    refuse(ntf.synthesize, 0, OSR, H_INF)
    refuse(ntf.synthesize, 3, 1, H_INF)
    refuse(ntf.synthesize, 0, 1, H_INF)


def test_optimal_zeros_orders():
    print(f"optimal zeros of order 3: {ntf.optimal_zeros(3)}")
    assert np.allclose(ntf.optimal_zeros(3), (0.0, np.sqrt(3 / 5), -np.sqrt(3 / 5)))
    refuse(ntf.optimal_zeros, 4)
    refuse(ntf.optimal_zeros, 0)
