"""Spectrum, SNDR and sweep figures of a modulator output."""

from dataclasses import dataclass

import numpy as np

# Hann window: a coherent tone occupies its own bin and one on each side
TONE_HALF_WIDTH = 1
# Bins at and next to DC left out of the noise (offset leaks into two bins)
DC_BINS = 2


@dataclass(frozen=True)
class Tone:
    """A coherently sampled test tone: bin count, bin and amplitude."""

    samples: int
    bin: int
    amplitude: float

    def frequency(self, fs):
        return self.bin * fs / self.samples

    def wave(self, fs=1.0):
        """Samples and slopes (du/dt at the sampling rate fs) of the tone."""
        phase = 2 * np.pi * self.bin * np.arange(self.samples) / self.samples
        slope = self.amplitude * 2 * np.pi * self.frequency(fs) * np.cos(phase)
        return self.amplitude * np.sin(phase), slope


def coherent_bin(samples, fs, frequency):
    """Odd bin nearest the frequency, so the tone repeats only after all samples."""
    if samples < 8 or frequency <= 0 or frequency >= fs / 2:
        raise ValueError(f"no tone at {frequency} Hz in {samples} samples at {fs} Hz")
    exact = frequency * samples / fs
    nearest = int(round(exact))
    if nearest % 2 == 0:
        nearest += 1 if exact >= nearest else -1
    return max(nearest, DC_BINS + 2 * TONE_HALF_WIDTH + 1)


def band_bins(samples, osr):
    """Last bin inside the signal band 0..fs/(2 osr)."""
    last = samples // (2 * osr)
    if last <= DC_BINS + 2 * TONE_HALF_WIDTH + 1:
        raise ValueError(f"{samples} samples leave too few bins in band at OSR {osr}")
    return last


def power_spectrum(output):
    """One-sided power per bin in V^2 of each row, Hann-windowed."""
    output = np.atleast_2d(np.asarray(output, dtype=float))
    if output.shape[1] < 8 or not np.all(np.isfinite(output)):
        raise ValueError("the output is too short or holds a value that is not finite")
    window = np.hanning(output.shape[1] + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(output * window, axis=1)) ** 2
    return spectrum * 2.0 / (output.shape[1] * np.sum(window**2))


@dataclass(frozen=True)
class Figures:
    """Signal, in-band noise and the tone's in-band harmonics of each row, in V^2 and dB.

    noise_v2 holds noise plus distortion. harmonics_v2 has one column for each
    order in orders, the harmonics whose bins all lie inside the band.
    """

    signal_v2: np.ndarray
    noise_v2: np.ndarray
    harmonics_v2: np.ndarray = None
    orders: tuple = ()

    @property
    def sndr_db(self):
        return 10 * np.log10(self.signal_v2 / self.noise_v2)

    @property
    def snr_db(self):
        """Signal against the in-band noise without the tone's harmonics."""
        if self.harmonics_v2 is None:
            raise ValueError("these figures were made without the harmonics")
        rest = self.noise_v2 - self.harmonics_v2.sum(axis=1)
        if np.any(rest <= 0):
            raise ValueError("no noise left in band once the harmonics are removed")
        return 10 * np.log10(self.signal_v2 / rest)

    def harmonic_dbc(self, order):
        """Level of one harmonic against the tone, NaN for an order outside the band."""
        if order not in self.orders:
            return np.full(self.signal_v2.shape, np.nan)
        return 10 * np.log10(self.harmonics_v2[:, self.orders.index(order)] / self.signal_v2)

    @property
    def noise_uvrms(self):
        return np.sqrt(self.noise_v2) * 1e6


def harmonic_orders(tone_bin, last):
    """Harmonic orders 2, 3, ... whose bins lie wholly inside the band up to bin last."""
    orders = []
    order = 2
    while order * tone_bin + TONE_HALF_WIDTH <= last:
        orders.append(order)
        order += 1
    return tuple(orders)


def figures(output, tone_bin, osr):
    """Signal power around the tone bin, noise plus distortion over the rest of the band, and the harmonics."""
    power = power_spectrum(output)
    last = band_bins(power.shape[1] * 2 - 2, osr)
    if not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= last - TONE_HALF_WIDTH:
        raise ValueError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS} to {last})")
    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = power[:, tone].sum(axis=1)
    band = power[:, DC_BINS : last + 1].sum(axis=1)
    noise = band - signal
    if np.any(noise <= 0):
        raise ValueError("no noise found in band; the output cannot be a modulator's")

    # Sum each in-band harmonic over the tone's own width
    orders = harmonic_orders(tone_bin, last)
    harmonics = np.zeros((power.shape[0], len(orders)))
    for column, order in enumerate(orders):
        centre = order * tone_bin
        harmonics[:, column] = power[:, centre - TONE_HALF_WIDTH : centre + TONE_HALF_WIDTH + 1].sum(axis=1)
    return Figures(signal_v2=signal, noise_v2=noise, harmonics_v2=harmonics, orders=orders)


def peak_and_range(amplitudes_dbfs, sndr_db, linear_below_dbfs=-30.0, stable_to_dbfs=0.0):
    """Peak SNDR with its amplitude, and the dynamic range from the low-amplitude line.

    Only amplitudes up to stable_to_dbfs, the loop's maximum stable amplitude,
    count for the peak, and the dynamic range is the input span from where a
    unit-slope line through the low-amplitude points crosses 0 dB up to that
    amplitude. The default of full scale suits only a loop that is stable up
    to 0 dBFS.
    """
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    values = np.asarray(sndr_db, dtype=float)
    if amplitudes.shape != values.shape or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("amplitudes and SNDR values must be finite arrays of one length")
    if not (np.isfinite(stable_to_dbfs) and linear_below_dbfs < stable_to_dbfs <= 0.0):
        raise ValueError(
            f"the stable limit {stable_to_dbfs} dBFS must lie above the linear points ({linear_below_dbfs} dBFS) "
            f"and at or below full scale"
        )

    # Take the peak over the stable amplitudes only
    stable = (amplitudes <= stable_to_dbfs) & np.isfinite(values)
    if not np.any(stable):
        raise ValueError(f"no finite sweep point at or below the stable limit of {stable_to_dbfs} dBFS")
    best = int(np.flatnonzero(stable)[np.argmax(values[stable])])

    # Fit the unit-slope line and measure up to the stable limit
    low = (amplitudes <= linear_below_dbfs) & np.isfinite(values)
    if not np.any(low):
        raise ValueError(f"no sweep point at or below {linear_below_dbfs} dBFS to fix the dynamic range")
    intercept = np.mean(values[low] - amplitudes[low])
    return float(values[best]), float(amplitudes[best]), float(intercept + stable_to_dbfs)
