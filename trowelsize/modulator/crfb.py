"""Third-order CRFB realisation and state scaling."""

from dataclasses import dataclass, replace

import numpy as np

# Taps of the loop-filter impulse response matched in the realisation
MATCHED_TAPS = 24


@dataclass(frozen=True)
class Crfb:
    """Coefficients of the third-order cascade of resonators with distributed feedback.

    With u the input and v the DAC level, both in volts, each sample runs

        y     = c3 x3
        v     = Q(y)
        x1   += b1 u - a1 v
        x2   += c1 x1 - g x3 - a2 v
        x3   += c2 x2 - a3 v          (x2 already updated: non-delaying)

    so integrators 2 and 3 form a resonator whose poles, the NTF's complex
    zeros, sit on the unit circle at cos(theta) = 1 - g c2 / 2.
    """

    a: tuple
    b: tuple
    c: tuple
    g: float

    def abcd(self):
        """State-space matrices with inputs (u, v) and output y."""
        a1, a2, a3 = self.a
        b1, b2, b3, b4 = self.b
        c1, c2, c3 = self.c
        g = self.g
        a_matrix = np.array(
            [
                [1.0, 0.0, 0.0],
                [c1, 1.0, -g],
                [c2 * c1, c2, 1.0 - c2 * g],
            ]
        )
        b_matrix = np.array(
            [
                [b1, -a1],
                [b2, -a2],
                [c2 * b2 + b3, -c2 * a2 - a3],
            ]
        )
        c_matrix = np.array([0.0, 0.0, c3])
        d_matrix = np.array([b4, 0.0])
        return a_matrix, b_matrix, c_matrix, d_matrix

    def scaled(self, factors):
        """Coefficients after scaling each state x_i to k_i x_i."""
        k1, k2, k3 = (float(value) for value in factors)
        if min(k1, k2, k3) <= 0:
            raise ValueError(f"state scale factors must be positive, got {factors}")
        a1, a2, a3 = self.a
        b1, b2, b3, b4 = self.b
        c1, c2, c3 = self.c
        return Crfb(
            a=(a1 * k1, a2 * k2, a3 * k3),
            b=(b1 * k1, b2 * k2, b3 * k3, b4),
            c=(c1 * k2 / k1, c2 * k3 / k2, c3 / k3),
            g=self.g * k2 / k3,
        )

    def with_first_gain(self, a1):
        """Coefficients with the first integrator's gain set to a1 and c1 compensating."""
        ratio = a1 / self.a[0]
        return self.scaled((ratio, 1.0, 1.0))


def impulse(abcd, column, taps):
    """Impulse response from one input column to y."""
    a_matrix, b_matrix, c_matrix, d_matrix = abcd
    response = np.zeros(taps)
    response[0] = d_matrix[column]
    state = b_matrix[:, column].copy()
    for tap in range(1, taps):
        response[tap] = c_matrix @ state
        state = a_matrix @ state
    return response


def target_loop_filter(ntf, taps):
    """Impulse response of L1 = 1 - 1/NTF, the loop filter from v to y."""
    numerator, denominator = ntf.numerator(), ntf.denominator()
    # 1/NTF = D/N, expanded as a power series in 1/z
    quotient = np.zeros(taps)
    remainder = np.concatenate([denominator, np.zeros(taps)])
    for tap in range(taps):
        quotient[tap] = remainder[tap] / numerator[0]
        remainder[tap : tap + len(numerator)] -= quotient[tap] * numerator
    target = -quotient
    target[0] += 1.0
    return target


def realize(ntf):
    """CRFB coefficients for a third-order NTF with zeros at DC and a complex pair."""
    if ntf.order != 3:
        raise ValueError(f"the CRFB realisation is written for order 3, not {ntf.order}")
    angles = np.abs(np.angle(ntf.zeros))
    if np.min(angles) > 1e-12:
        raise ValueError("a third-order CRFB needs one NTF zero at DC")
    theta = float(np.max(angles))

    # Set the resonator from the zero pair
    g = 2.0 - 2.0 * np.cos(theta)
    base = Crfb(a=(0.0, 0.0, 0.0), b=(0.0, 0.0, 0.0, 0.0), c=(1.0, 1.0, 1.0), g=g)

    # Match the loop filter tap by tap, one feedback coefficient at a time
    columns = []
    for index in range(3):
        unit = [0.0, 0.0, 0.0]
        unit[index] = 1.0
        trial = replace(base, a=tuple(unit))
        columns.append(impulse(trial.abcd(), 1, MATCHED_TAPS))
    target = target_loop_filter(ntf, MATCHED_TAPS)
    solution, *_ = np.linalg.lstsq(np.array(columns).T, target, rcond=None)
    residual = np.max(np.abs(np.array(columns).T @ solution - target))
    if residual > 1e-9:
        raise ValueError(f"the CRFB structure does not realise this NTF (residual {residual:.2e})")

    # Feed the input to the first integrator only
    a = tuple(float(value) for value in solution)
    return replace(base, a=a, b=(a[0], 0.0, 0.0, 0.0))
