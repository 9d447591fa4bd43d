"""Noise transfer function synthesis."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

# Points on the unit circle where the out-of-band gain is searched
CIRCLE_POINTS = 8192


@dataclass(frozen=True)
class Ntf:
    """Monic NTF(z) = prod(z - zeros) / prod(z - poles), so that NTF(inf) = 1."""

    zeros: np.ndarray
    poles: np.ndarray
    osr: int
    h_inf: float

    @property
    def order(self):
        return len(self.poles)

    def numerator(self):
        return np.real(np.poly(self.zeros))

    def denominator(self):
        return np.real(np.poly(self.poles))

    def response(self, omega):
        """NTF on the unit circle at normalised angular frequencies omega (rad/sample)."""
        points = np.exp(1j * np.asarray(omega, dtype=float))
        return np.polyval(self.numerator(), points) / np.polyval(self.denominator(), points)

    def peak_gain(self):
        return float(np.max(np.abs(self.response(np.linspace(0.0, np.pi, CIRCLE_POINTS)))))

    def inband_power_gain(self, points=4096):
        """Mean of |NTF|^2 over 0 to pi/osr, the in-band share of white noise is this over osr."""
        omega = np.linspace(0.0, np.pi / self.osr, points)
        return float(np.trapezoid(np.abs(self.response(omega)) ** 2, omega) / (np.pi / self.osr))


def optimal_zeros(order):
    """NTF zero frequencies that minimise in-band noise, in units of the band edge pi/osr."""
    if order == 1:
        return np.array([0.0])
    if order == 2:
        return np.array([np.sqrt(1 / 3), -np.sqrt(1 / 3)])
    if order == 3:
        # Minimise the integral of w^2 (w^2 - a^2)^2 over 0..1, which gives a^2 = 3/5
        return np.array([0.0, np.sqrt(3 / 5), -np.sqrt(3 / 5)])
    raise ValueError(f"optimal zeros are tabulated for orders 1 to 3, not {order}")


def synthesize(order, osr, h_inf=1.5, optimise_zeros=True):
    """Lowpass NTF with the given out-of-band gain and DC or optimised zeros.

    The poles are those of a digital Butterworth highpass, whose cut-off is
    moved until the largest gain on the unit circle equals h_inf.
    """
    if order < 1 or osr < 2:
        raise ValueError(f"order {order} and OSR {osr} make no lowpass NTF")
    if not 1.0 < h_inf < 2.0**order:
        raise ValueError(f"out-of-band gain {h_inf} must lie between 1 and 2^order")

    # Place the zeros
    if optimise_zeros:
        zeros = np.exp(1j * np.pi / osr * optimal_zeros(order))
    else:
        zeros = np.ones(order, dtype=complex)

    # Place the poles
    def poles(cutoff):
        _, found, _ = signal.butter(order, cutoff, "highpass", output="zpk")
        return np.asarray(found, dtype=complex)

    def excess(cutoff):
        return Ntf(zeros, poles(cutoff), osr, h_inf).peak_gain() - h_inf

    # Bracket the crossing above the gain's minimum; very low cut-offs put the
    # poles among the optimised zeros, where the gain peaks again
    grid = np.geomspace(1e-3, 0.999, 200)
    gains = np.array([excess(cutoff) for cutoff in grid])
    lowest = int(np.argmin(gains))
    above = np.nonzero(gains[lowest:] > 0)[0]
    if gains[lowest] >= 0 or not len(above):
        raise ValueError(f"no Butterworth pole set gives an out-of-band gain of {h_inf}")
    upper = lowest + int(above[0])
    cutoff = optimize.brentq(excess, grid[upper - 1], grid[upper], xtol=1e-12)
    found = poles(cutoff)
    order_by_angle = np.argsort(np.angle(found))
    return Ntf(zeros, found[order_by_angle], osr, h_inf)
