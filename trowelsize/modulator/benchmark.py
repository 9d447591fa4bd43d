"""Loop speed against a plain per-sample loop."""

import argparse
import math
import time

import numpy as np

from . import crfb, loop, ntf

FS = 5.12e6
OSR = 128
VREF = 1.2


def plain_loop(coefficients, inputs, vref):
    """The ideal loop for one modulator, one Python float operation at a time."""
    a1, a2, a3 = coefficients.a
    b1 = coefficients.b[0]
    c1, c2, c3 = coefficients.c
    g = coefficients.g
    x1 = x2 = x3 = 0.0
    levels = []
    for sample in inputs:
        y = c3 * x3
        level = 1 if y > vref / 2 else (-1 if y < -vref / 2 else 0)
        levels.append(level)
        feedback = level * vref
        new1 = x1 + b1 * sample - a1 * feedback
        new2 = x2 + c1 * x1 - g * x3 - a2 * feedback
        x3 = x3 + c2 * new2 - a3 * feedback
        x1, x2 = new1, new2
    return levels


def tone(samples, amplitude, cycles):
    return [amplitude * math.sin(2 * math.pi * cycles * index / samples) for index in range(samples)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=16384)
    parser.add_argument("--modulators", type=int, default=256)
    args = parser.parse_args(argv)

    coefficients = crfb.realize(ntf.synthesize(3, OSR, 1.5))
    inputs = np.array([tone(args.samples, VREF * 10 ** (-(6 + row % 20) / 20), 13) for row in range(args.modulators)])

    # Time the plain loop on one modulator
    start = time.perf_counter()
    plain = plain_loop(coefficients, inputs[0], VREF)
    plain_time = time.perf_counter() - start
    plain_rate = args.samples / plain_time
    print(f"plain loop:      1 modulator  x {args.samples} samples in {plain_time:.2f} s, {plain_rate:,.0f} samples/s")

    # Time the vectorised loop on all of them
    start = time.perf_counter()
    run = loop.simulate(coefficients, inputs, VREF, FS, OSR)
    vector_time = time.perf_counter() - start
    vector_rate = args.modulators * args.samples / vector_time
    print(
        f"vectorised loop: {args.modulators} modulators x {args.samples} samples in {vector_time:.2f} s, "
        f"{vector_rate:,.0f} samples/s"
    )

    # Check both loops agree on the first modulator
    if list(run.levels[0]) != plain:
        print("FAIL: the two loops give different levels for the first modulator")
        return 1
    print(f"ratio: {vector_rate / plain_rate:.1f} (same levels from both loops on the first modulator)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
