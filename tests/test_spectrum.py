"""Spectrum and sweep figure tests."""

import math

import numpy as np
import pytest

from trowelsize.modulator import spectrum
from compare import check, refuse

OSR = 128
SAMPLES = 16384




def noisy_tone(samples=SAMPLES, bin_=21, amplitude=0.5, sigma=1e-3, seed=5):
    """A coherent tone over white noise, like a modulator's output in band."""
    wave, _ = spectrum.Tone(samples, bin_, amplitude).wave()
    return wave + np.random.default_rng(seed).standard_normal(samples) * sigma


def test_sine_signal_power():
    amplitude = 0.5
    bin_ = spectrum.coherent_bin(SAMPLES, 1.0, 0.3 / (2 * OSR))
    wave, _ = spectrum.Tone(SAMPLES, bin_, amplitude).wave()
    power = spectrum.power_spectrum(wave)[0]
    tone = power[bin_ - spectrum.TONE_HALF_WIDTH : bin_ + spectrum.TONE_HALF_WIDTH + 1].sum()
    outside = np.delete(power, range(bin_ - spectrum.TONE_HALF_WIDTH, bin_ + spectrum.TONE_HALF_WIDTH + 1))
    print(f"tone at bin {bin_}, power outside its bins at most {outside.max():.2e} V^2")
    check("power in the tone bins (V^2)", float(tone), amplitude**2 / 2, rel=1e-3)

    # Add a floor about 130 dB below the tone, since figures refuses a band
    # without noise and a floor below the tone's rounding error reads as none
    floor = wave + np.random.default_rng(2).standard_normal(SAMPLES) * 1e-6
    figures = spectrum.figures(floor, bin_, OSR)
    check("signal power from figures (V^2)", float(figures.signal_v2[0]), amplitude**2 / 2, rel=1e-3)


def test_white_noise_inband_power():
    samples = 2**20
    sigma = 0.01
    bin_ = spectrum.coherent_bin(samples, 1.0, 0.25 / (2 * OSR))
    noise = np.random.default_rng(11).standard_normal(samples) * sigma
    figures = spectrum.figures(noise, bin_, OSR)

    # Count the bins left after the DC and tone bins. Hann bins correlate with
    # their neighbours (2/3 and 1/6 in amplitude), so a sum of K bins scatters
    # by sqrt((1 + 2 x 4/9 + 2 x 1/36)/K) = sqrt(1.94/K) in power.
    last = spectrum.band_bins(samples, OSR)
    counted = last - spectrum.DC_BINS + 1 - (2 * spectrum.TONE_HALF_WIDTH + 1)
    scatter = math.sqrt((1 + 2 * 4 / 9 + 2 / 36) / counted)
    expected = sigma**2 / OSR * counted / (samples / (2 * OSR))
    print(f"{counted} bins of {samples // (2 * OSR)} in band, scatter {100 * scatter:.2f} %, tolerance 3 x scatter")
    print(f"sigma^2/osr {sigma**2 / OSR:.6e} V^2, less the bins left out {expected:.6e} V^2")
    check("in-band noise of white noise (V^2)", float(figures.noise_v2[0]), expected, rel=3 * scatter)
    print(f"deviation {figures.noise_v2[0] / expected - 1:+.4f}")


def test_coherent_bin_picks_nearest_odd():
    # With fs equal to the sample count, a frequency is its exact bin
    samples = 4096
    for exact, nearest in ((12.4, 13), (11.6, 11), (13.0, 13), (14.1, 15), (13.9, 13), (101.49, 101)):
        found = spectrum.coherent_bin(samples, float(samples), exact)
        print(f"frequency at bin {exact}: bin {found}, expected {nearest}")
        assert found == nearest
        assert found % 2 == 1

    # Keep tones clear of the DC bins, even for a frequency just above 0
    lowest = spectrum.DC_BINS + 2 * spectrum.TONE_HALF_WIDTH + 1
    print(f"frequency at bin 1e-6: bin {spectrum.coherent_bin(samples, float(samples), 1e-6)}")
    assert spectrum.coherent_bin(samples, float(samples), 1e-6) == lowest

    top = spectrum.coherent_bin(samples, float(samples), samples / 2 - 1e-6)
    print(f"frequency just below fs/2: bin {top}")
    assert top == samples // 2 - 1


def test_coherent_bin_refuses_bad_frequencies():
    samples = 4096
    for frequency in (0.0, -1.0, samples / 2, samples / 2 + 1.0):
        refuse(spectrum.coherent_bin, samples, float(samples), frequency)


@pytest.mark.parametrize("where", ("first", "middle", "last"))
def test_peak_found_wherever_it_sits(where):
    amplitudes = np.array([-60.0, -40.0, -20.0, -6.0, -3.0])
    values = np.array([48.0, 68.0, 87.5, 99.0, 96.0])
    peak = {"first": 0, "middle": 3, "last": 4}[where]
    values[peak] = 105.0
    best, at, _ = spectrum.peak_and_range(amplitudes, values)
    print(f"largest {where}: peak {best} dB at {at} dBFS")
    assert (best, at) == (105.0, amplitudes[peak])


def test_range_from_unit_slope_line():
    # Differences 30.5 + 80, 49.5 + 60, 70 + 40 = 110.5, 109.5, 110, mean 110 dB
    amplitudes = [-80.0, -60.0, -40.0, -20.0, -3.0]
    values = [30.5, 49.5, 70.0, 88.0, 101.0]
    _, _, dynamic_range = spectrum.peak_and_range(amplitudes, values)
    check("dynamic range (dB)", dynamic_range, 110.0, abs=1e-12)

    # Take a point exactly at the linear limit, refuse one just above it
    _, _, at_limit = spectrum.peak_and_range([-30.0, -10.0], [80.0, 95.0])
    check("range from one point at -30 dBFS (dB)", at_limit, 110.0, abs=1e-12)
    refuse(spectrum.peak_and_range, [-30.0 + 1e-9, -10.0], [80.0, 95.0])


def test_peak_and_range_refuse_garbled_sweeps():
    refuse(spectrum.peak_and_range, [-60.0, np.nan, -3.0], [50.0, 80.0, 100.0])
    refuse(spectrum.peak_and_range, [-60.0, -40.0, -3.0], [50.0, 80.0])
    refuse(spectrum.peak_and_range, [], [])


def test_figures_refuse_tone_outside_band():
    output = noisy_tone()
    last = spectrum.band_bins(SAMPLES, OSR)
    low = spectrum.DC_BINS + spectrum.TONE_HALF_WIDTH
    high = last - spectrum.TONE_HALF_WIDTH
    for bin_ in (low, high):
        figures = spectrum.figures(output, bin_, OSR)
        print(f"tone bin {bin_} inside the band: noise {figures.noise_v2[0]:.3e} V^2")
    refuse(spectrum.figures, output, low - 1, OSR)
    refuse(spectrum.figures, output, high + 1, OSR)


def test_figures_refuse_empty_or_garbled_output():
    refuse(spectrum.figures, np.zeros(SAMPLES), 21, OSR)
    garbled = noisy_tone()
    garbled[100] = np.nan
    refuse(spectrum.figures, garbled, 21, OSR)


def tone_with_harmonic(order, level_dbc, bin_=21, sigma=1e-4, seed=5):
    """A noisy tone with one harmonic of the given order and level."""
    phase = 2 * np.pi * bin_ * np.arange(SAMPLES) / SAMPLES
    harmonic = 0.5 * 10 ** (level_dbc / 20) * np.sin(order * phase)
    return noisy_tone(bin_=bin_, sigma=sigma, seed=seed) + harmonic


def test_snr_leaves_out_the_harmonics():
    # At OSR 16 the band holds bins 2 to 512 and harmonics 2 to 24 of bin 21.
    # Without the tone's 3 bins and 3 a harmonic, the noise is 2 sigma^2 / N a bin,
    # scattering by sqrt(1.94 / K) as in the white-noise test.
    osr = 16
    output = tone_with_harmonic(3, -60.0)
    found = spectrum.figures(output, 21, osr)
    kept = spectrum.band_bins(SAMPLES, osr) - spectrum.DC_BINS + 1 - 3 - 3 * len(found.orders)
    expected = kept * 2 * 1e-8 / SAMPLES
    scatter = math.sqrt((1 + 2 * 4 / 9 + 2 / 36) / kept)
    print(f"orders 2 to {found.orders[-1]}, {kept} noise bins, scatter {100 * scatter:.1f} %")
    print(f"SNDR {found.sndr_db[0]:.2f} dB, SNR without harmonics {found.snr_db[0]:.2f} dB")
    assert found.orders == tuple(range(2, 25))
    check("third harmonic (dBc)", float(found.harmonic_dbc(3)[0]), -60.0, abs=0.05)
    noise = float(found.signal_v2[0] / 10 ** (found.snr_db[0] / 10))
    check("noise without harmonics (V^2)", noise, expected, rel=3 * scatter)
    assert found.sndr_db[0] < found.snr_db[0] - 20
    assert np.isnan(found.harmonic_dbc(25)[0])


def test_harmonic_at_the_band_edge():
    # The band ends at bin 64, so a harmonic centred on 63 is in and one on 64 is just past it
    last = spectrum.band_bins(SAMPLES, OSR)
    inside = (last - spectrum.TONE_HALF_WIDTH) // 3
    print(f"band ends at bin {last}, tone at bin {inside} puts its third at {3 * inside}")
    assert 3 * inside + spectrum.TONE_HALF_WIDTH == last
    assert spectrum.harmonic_orders(inside, last) == (2, 3)
    assert spectrum.harmonic_orders(inside, last - 1) == (2,)

    # Count the harmonic only where all its bins lie in band
    output = tone_with_harmonic(3, -60.0, bin_=inside)
    found = spectrum.figures(output, inside, OSR)
    print(f"third {found.harmonic_dbc(3)[0]:.2f} dBc, SNR {found.snr_db[0]:.2f} dB")
    assert found.snr_db[0] > found.sndr_db[0] + 20
    shifted = tone_with_harmonic(3, -60.0, bin_=inside + 1)
    outside = spectrum.figures(shifted, inside + 1, OSR)
    print(f"tone one bin up: orders {outside.orders}, SNR {outside.snr_db[0]:.2f} dB")
    assert outside.orders == (2,)
    assert outside.snr_db[0] < outside.sndr_db[0] + 0.5


def test_snr_refuses_a_band_of_harmonics_only():
    # Noise just above the harmonics leaves an SNR, noise equal to them none
    harmonics = np.array([[0.0, 1e-6]])
    just = spectrum.Figures(np.array([0.125]), np.array([1e-6 * (1 + 1e-9)]), harmonics, (2, 3))
    print(f"noise 1e-15 V^2 above the harmonics: SNR {just.snr_db[0]:.1f} dB")
    assert just.snr_db[0] == pytest.approx(10 * math.log10(0.125 / 1e-15), abs=0.01)
    refuse(lambda: spectrum.Figures(np.array([0.125]), np.array([1e-6]), harmonics, (2, 3)).snr_db)
    refuse(lambda: spectrum.Figures(np.ones(1), np.ones(1)).snr_db)

    # Refuse a garbled output
    garbled = tone_with_harmonic(3, -60.0)
    garbled[7] = np.inf
    refuse(spectrum.figures, garbled, 21, OSR)


def test_range_ends_at_the_stable_limit():
    # Line intercept 110 dB, the loop stable up to -1.25 dBFS
    amplitudes = [-80.0, -60.0, -40.0, -3.0, -1.25, -1.0, 0.0]
    values = [30.5, 49.5, 70.0, 104.0, 105.0, 107.0, 60.0]
    best, at, dynamic_range = spectrum.peak_and_range(amplitudes, values, stable_to_dbfs=-1.25)
    print(f"peak {best} dB at {at} dBFS, range {dynamic_range} dB")
    assert (best, at) == (105.0, -1.25)
    check("dynamic range up to the stable limit (dB)", dynamic_range, 110.0 - 1.25, abs=1e-12)

    # Leave out a point just past the limit
    best, at, _ = spectrum.peak_and_range(amplitudes, values, stable_to_dbfs=-1.25 - 1e-9)
    print(f"limit just below -1.25 dBFS: peak {best} dB at {at} dBFS")
    assert (best, at) == (104.0, -3.0)

    # Refuse limits above full scale, at the linear points, garbled or with no point under them
    refuse(spectrum.peak_and_range, amplitudes, values, stable_to_dbfs=1e-9)
    refuse(spectrum.peak_and_range, amplitudes, values, stable_to_dbfs=-30.0)
    refuse(spectrum.peak_and_range, amplitudes, values, stable_to_dbfs=math.nan)
    refuse(spectrum.peak_and_range, [-40.0, -3.0], [np.nan, 100.0], stable_to_dbfs=-6.0)
