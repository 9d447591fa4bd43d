"""Noise-budget trend against the reference report."""

import argparse
import math
import numbers
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from ..budget import BOLTZMANN, KELVIN_OFFSET
from . import crfb, loop, ntf, scale, spectrum

REPORT = "A 107dB DR, 106dB SNDR Sigma-Delta ADC Using a Charge-Pump Integrator for Audio Application"
COMMAND = "python -m trowelsize.modulator.trend"
TABLES_FILE = "noise_budget_trend_tables.rst"
PLOTS_FOLDER = "noise_budget_trend"

TEMPERATURE_K = KELVIN_OFFSET + 27
SAMPLES = 65536
SEED = 1
# Noise realisations of each row that draws random noise
REALISATIONS = 8
# Agreement limit, the spread the report gives for its noisy all-together row
TOLERANCE_DB = 1.5
# Smallest drop below the ideal that counts as resolved. Any small change to the
# deterministic loop reshuffles its quantization noise by up to about this much.
RESOLVED_DB = 1.0
# Tone implied by the report's eq. (62), 124 dB with 34 ps
TONE_HZ = 10 ** (-124 / 20) / (2 * math.pi * 34e-12)
# Lowest tone of the jitter fit, the bottom of the audio band
LOWEST_TONE_HZ = 20.0
# Amplitudes of the dynamic-range sweep below the maximum stable amplitude
SWEEP_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3)
# Grid steps below the MSA that the dynamic-range sweep may fall back to
MSA_MARGIN_STEPS = 8
# Third-order NTF gain per doubling of the OSR, stated in the report's section 2.4
REPORT_GAIN_PER_OCTAVE_DB = 21.0
# Resonator coefficient of the report's section 6.3, at OSR 256
REPORT_G = 9.03e-5
# Bracket of the linear-model H_inf search, inside the synthesis limits
H_INF_BRACKET = (1.1, 4.0)
PLOT_SIZE_IN = (8.0, 5.0)
PLOT_DPI = 100

MHZ = 1e6
PF = 1e-12
UV = 1e-6
PS = 1e-12

# Parameters a row may change, with the number of values each takes
CHANGES = {
    "dc_gain_db": (1, 3),
    "gbw_hz": (1,),
    "slew_v_per_us": (1,),
    "saturation_v": (1,),
    "cs_f": (1,),
    "vn_v": (1,),
    "jitter_s": (1,),
}
RANDOM = ("cs_f", "vn_v", "jitter_s")


@dataclass(frozen=True)
class Section:
    """Operating point of one section of the report."""

    name: str
    osr: int
    fs: float
    amplitude_v: float
    ideal_db: float
    tone_hz: float = TONE_HZ
    h_inf: float = 1.5
    vref: float = 1.0
    swing_v: float = 1.0


NOISE_ANALYSIS = Section("5.1", 128, 2 * 22.05e3 * 128, 0.5, 124.2)
BEHAVIOURAL_MODEL = Section("5.2", 256, 10.24e6, 0.4, 134.8)
SECTIONS = (NOISE_ANALYSIS, BEHAVIOURAL_MODEL)


@dataclass(frozen=True)
class Row:
    """One row of a report table: label, report figure as (low, high) and parameter change."""

    label: str
    report_db: tuple
    change: tuple

    @property
    def settings(self):
        return dict(self.change)

    @property
    def random(self):
        return any(key in RANDOM for key, _ in self.change)


@dataclass(frozen=True)
class Plot:
    """How a sweep is drawn: the parameter along x, its label and unit, or one tick per row."""

    parameter: str
    axis: str
    unit: float = 1.0
    log_axis: bool = False
    slug: str = ""
    ticks: bool = False


@dataclass(frozen=True)
class Table:
    """One report table of one section; fitted_tone runs it on the tone fitted to table 13."""

    name: str
    title: str
    section: Section
    rows: tuple
    plot: Plot = None
    fitted_tone: bool = False


def real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def figure(value):
    """A report figure, one number or a (low, high) range in dB."""
    pair = tuple(value) if isinstance(value, (tuple, list)) else (value, value)
    if len(pair) != 2 or not all(real(part) for part in pair):
        raise ValueError(f"a report figure must be a number or a (low, high) pair of numbers, got {value!r}")
    low, high = (float(part) for part in pair)
    if low > high:
        raise ValueError(f"report range {value!r} runs from high to low")
    return low, high


def make_row(label, report, change):
    """A table row, each change moving one parameter away from the ideal loop."""
    if not isinstance(label, str) or not label:
        raise ValueError(f"a row needs a label, got {label!r}")
    if not isinstance(change, dict):
        raise ValueError(f"row {label!r}: the change must be a dict of parameters, got {change!r}")
    for key, value in change.items():
        if key not in CHANGES:
            raise ValueError(f"row {label!r}: unknown parameter {key!r}, known are {', '.join(CHANGES)}")
        values = tuple(value) if isinstance(value, (tuple, list)) else (value,)
        if len(values) not in CHANGES[key]:
            raise ValueError(f"row {label!r}: {key} takes {' or '.join(map(str, CHANGES[key]))} values, got {value!r}")
        if not all(real(part) and part > 0 for part in values):
            raise ValueError(f"row {label!r}: {key} must be positive and finite, got {value!r}")
    return Row(label, figure(report), tuple(sorted(change.items())))


def table(name, title, section, rows, plot=None, fitted_tone=False):
    """A table from literal (label, report figure, change) rows."""
    built = tuple(make_row(*entry) for entry in rows)
    if not built:
        raise ValueError(f"table {name} has no rows")
    labels = [entry.label for entry in built]
    if len(set(labels)) != len(labels):
        raise ValueError(f"table {name} repeats a row label")
    if plot is not None and any(plot.parameter not in entry.settings for entry in built):
        raise ValueError(f"table {name} plots {plot.parameter}, which a row leaves unset")
    return Table(name, title, section, built, plot, fitted_tone)


FINITE_GAIN = (
    ("80 dB", 124.2, {"dc_gain_db": 80}),
    ("60 dB", 123.9, {"dc_gain_db": 60}),
    ("54 dB", 123.9, {"dc_gain_db": 54}),
    ("52 dB", 122.5, {"dc_gain_db": 52}),
    ("50 dB", 120.4, {"dc_gain_db": 50}),
)
SETTLING = (
    ("12 MHz, 100 V/us", 124.2, {"gbw_hz": 12 * MHZ, "slew_v_per_us": 100}),
    ("12 MHz, 90 V/us", 118.8, {"gbw_hz": 12 * MHZ, "slew_v_per_us": 90}),
    ("12 MHz, 80 V/us", 112.8, {"gbw_hz": 12 * MHZ, "slew_v_per_us": 80}),
    ("20 MHz, 80 V/us", 123.3, {"gbw_hz": 20 * MHZ, "slew_v_per_us": 80}),
    ("30 MHz, 80 V/us", 123.9, {"gbw_hz": 30 * MHZ, "slew_v_per_us": 80}),
    ("40 MHz, 80 V/us", 124.2, {"gbw_hz": 40 * MHZ, "slew_v_per_us": 80}),
    ("40 MHz, 70 V/us", 124.2, {"gbw_hz": 40 * MHZ, "slew_v_per_us": 70}),
    ("40 MHz, 60 V/us", 124.2, {"gbw_hz": 40 * MHZ, "slew_v_per_us": 60}),
    ("40 MHz, 50 V/us", 124.2, {"gbw_hz": 40 * MHZ, "slew_v_per_us": 50}),
    ("40 MHz, 40 V/us", 124.2, {"gbw_hz": 40 * MHZ, "slew_v_per_us": 40}),
    ("40 MHz, 30 V/us", 121.8, {"gbw_hz": 40 * MHZ, "slew_v_per_us": 30}),
    ("50 MHz, 30 V/us", 124.2, {"gbw_hz": 50 * MHZ, "slew_v_per_us": 30}),
)
SATURATION = (
    ("±3 V", 124.2, {"saturation_v": 3.0}),
    ("±2.5 V", 124.2, {"saturation_v": 2.5}),
    ("±2 V", 124.2, {"saturation_v": 2.0}),
    ("±1 V", 124.2, {"saturation_v": 1.0}),
    ("±0.8 V", 120.3, {"saturation_v": 0.8}),
    ("±0.6 V", 104.9, {"saturation_v": 0.6}),
)
SWITCH_NOISE = (
    ("2.5 pF", 101.8, {"cs_f": 2.5 * PF}),
    ("2 pF", 99.9, {"cs_f": 2 * PF}),
    ("1.5 pF", 97.7, {"cs_f": 1.5 * PF}),
    ("1 pF", 96.6, {"cs_f": 1 * PF}),
    ("0.5 pF", 93.0, {"cs_f": 0.5 * PF}),
)
OPAMP_NOISE = (
    ("50 uV rms", 97.7, {"vn_v": 50 * UV}),
    ("20 uV rms", 105.7, {"vn_v": 20 * UV}),
    ("10 uV rms", 111.4, {"vn_v": 10 * UV}),
    ("8.3 uV rms", 112.8, {"vn_v": 8.3 * UV}),
    ("5 uV rms", 116.6, {"vn_v": 5 * UV}),
)
JITTER = (
    ("34 ps", 124.2, {"jitter_s": 34 * PS}),
    ("68 ps", 124.2, {"jitter_s": 68 * PS}),
    ("100 ps", 123.4, {"jitter_s": 100 * PS}),
    ("150 ps", 122.5, {"jitter_s": 150 * PS}),
    ("200 ps", 121.5, {"jitter_s": 200 * PS}),
    ("250 ps", 120.7, {"jitter_s": 250 * PS}),
    ("300 ps", 119.0, {"jitter_s": 300 * PS}),
)
CHOSEN_51 = {
    "dc_gain_db": 54,
    "gbw_hz": 50 * MHZ,
    "slew_v_per_us": 30,
    "saturation_v": 1.0,
    "jitter_s": 34 * PS,
    "cs_f": 1 * PF,
    "vn_v": 8.3 * UV,
}
OVERALL_51 = (
    ("Ideal modulation", 124.2, {}),
    ("Finite DC gain, 54 dB", 123.9, {"dc_gain_db": 54}),
    ("Finite bandwidth, GBW 50 MHz", 124.2, {"gbw_hz": 50 * MHZ}),
    ("Finite slew rate, 30 V/us", 124.2, {"slew_v_per_us": 30}),
    ("Saturation, ±1 V", 123.6, {"saturation_v": 1.0}),
    ("Sampling jitter, 34 ps", 124.2, {"jitter_s": 34 * PS}),
    ("Switch kT/C noise, Cs 1 pF", 96.6, {"cs_f": 1 * PF}),
    ("Op-amp noise, Vn 8.3 uV", 112.8, {"vn_v": 8.3 * UV}),
    ("All non-idealities", (95.0, 96.5), CHOSEN_51),
)
CHOSEN_52 = {
    "dc_gain_db": (58, 58, 50),
    "gbw_hz": 100 * MHZ,
    "slew_v_per_us": 60,
    "saturation_v": 1.0,
    "jitter_s": 17 * PS,
    "cs_f": 10 * PF,
    "vn_v": 1.5 * UV,
}
OVERALL_52 = (
    ("Ideal modulation", 134.8, {}),
    ("Finite DC gain, 58, 58 and 50 dB", 130.6, {"dc_gain_db": (58, 58, 50)}),
    ("Finite bandwidth, GBW 100 MHz", 134.8, {"gbw_hz": 100 * MHZ}),
    ("Finite slew rate, 60 V/us", 134.8, {"slew_v_per_us": 60}),
    ("Saturation, ±1 V", 134.8, {"saturation_v": 1.0}),
    ("Sampling jitter, 17 ps", 130.7, {"jitter_s": 17 * PS}),
    ("Switch kT/C noise, Cs 10 pF", 110.4, {"cs_f": 10 * PF}),
    ("Op-amp noise, Vn 1.5 uV", 108.0, {"vn_v": 1.5 * UV}),
    ("All non-idealities", (107.0, 107.5), CHOSEN_52),
)

TABLES = {
    entry.name: entry
    for entry in (
        table("8", "finite DC gain", NOISE_ANALYSIS, FINITE_GAIN,
              Plot("dc_gain_db", "op-amp DC gain (dB)", slug="table08_dc_gain")),
        table("9", "GBW and slew rate", NOISE_ANALYSIS, SETTLING,
              Plot("gbw_hz", "GBW and slew rate", slug="table09_gbw_slew", ticks=True)),
        table("10", "saturation voltage", NOISE_ANALYSIS, SATURATION,
              Plot("saturation_v", "integrator saturation (±V)", slug="table10_saturation")),
        table("11", "switch kT/C noise", NOISE_ANALYSIS, SWITCH_NOISE,
              Plot("cs_f", "sampling capacitor Cs (pF)", 1 / PF, slug="table11_ktc")),
        table("12", "op-amp noise", NOISE_ANALYSIS, OPAMP_NOISE,
              Plot("vn_v", "input-referred op-amp noise Vn (uV rms)", 1 / UV, True, "table12_opamp_noise")),
        table("13", "sampling jitter", NOISE_ANALYSIS, JITTER,
              Plot("jitter_s", "rms sampling jitter (ps)", 1 / PS, slug="table13_jitter"), fitted_tone=True),
        table("14", "each non-ideality alone and all together", NOISE_ANALYSIS, OVERALL_51),
        table("15", "behavioural model at OSR 256", BEHAVIOURAL_MODEL, OVERALL_52),
    )
}


def lookup(name):
    """The table of that report number, failing on an unknown one."""
    key = str(name).strip()
    if key not in TABLES:
        raise ValueError(f"unknown table {name!r}, the study holds tables {', '.join(TABLES)}")
    return TABLES[key]


def ktc_v2(cs_f, osr):
    """In-band kT/C power of the report's eq. (60)."""
    return BOLTZMANN * TEMPERATURE_K / (cs_f * osr)


def opamp_v2(vn_v, osr):
    """In-band power of a white input-referred op-amp noise of vn_v rms."""
    return vn_v**2 / osr


def nonideal(changes, osr):
    """Loop non-idealities with one value per run row."""
    count = len(changes)
    gains = np.full((3, count), np.inf)
    gbw, slew, saturation = (np.full(count, np.inf) for _ in range(3))
    ktc, ota, jitter = (np.zeros(count) for _ in range(3))
    for index, change in enumerate(changes):
        if "dc_gain_db" in change:
            gains[:, index] = 10 ** (np.broadcast_to(np.asarray(change["dc_gain_db"], dtype=float), 3) / 20)
        gbw[index] = change.get("gbw_hz", np.inf)
        slew[index] = change.get("slew_v_per_us", np.inf) * 1e6
        saturation[index] = change.get("saturation_v", np.inf)
        ktc[index] = ktc_v2(change["cs_f"], osr) if "cs_f" in change else 0.0
        ota[index] = opamp_v2(change.get("vn_v", 0.0), osr)
        jitter[index] = change.get("jitter_s", 0.0)

    # Give every integrator the same settling and swing, each its own gain
    integrators = tuple(
        loop.Integrator(dc_gain=gains[stage], gbw_hz=gbw, slew_v_per_s=slew, beta=1.0, saturation_v=saturation)
        for stage in range(3)
    )
    return loop.Nonideal(integrators=integrators, ktc_v2=ktc, ota_inband_v2=ota, jitter_s=jitter)


def linear_sqnr_db(section, h_inf):
    """SQNR of the linear model: white error of step vref, shaped by the NTF, against the tone."""
    shaping = ntf.synthesize(3, section.osr, h_inf)
    error_v2 = section.vref**2 / 12 * shaping.inband_power_gain() / section.osr
    return 10 * math.log10(section.amplitude_v**2 / 2 / error_v2)


def matched_h_inf(section, target_db=None):
    """H_inf at which the linear model reaches the report's ideal figure."""
    target = section.ideal_db if target_db is None else target_db

    def excess(h_inf):
        return linear_sqnr_db(section, h_inf) - target

    low, high = H_INF_BRACKET
    if excess(low) * excess(high) > 0:
        raise ValueError(f"no H_inf in {H_INF_BRACKET} gives {target} dB at OSR {section.osr}")
    return float(optimize.brentq(excess, low, high, xtol=1e-4))


def jitter_limit_db(tone_hz, jitter_s, osr):
    """SNR that white sampling jitter alone leaves a tone, the du/dt model with 1/osr of it in band."""
    return -20 * math.log10(2 * math.pi * tone_hz * jitter_s) + 10 * math.log10(osr)


def fit_jitter_tone(rows=JITTER, section=NOISE_ANALYSIS):
    """Tone at which the du/dt model on the report's ideal best fits its table 13, least squares in dB.

    Returns the tone and the rms misfit over the rows.
    """
    points = [(change["jitter_s"], report) for _, report, change in rows]

    def misfit(log_tone):
        tone = 10**log_tone
        return sum(
            (combined_db(section.ideal_db, jitter_limit_db(tone, jitter, section.osr)) - report) ** 2
            for jitter, report in points
        )

    band = section.fs / (2 * section.osr)
    found = optimize.minimize_scalar(
        misfit, bounds=(math.log10(LOWEST_TONE_HZ), math.log10(band)), method="bounded", options={"xatol": 1e-7}
    )
    if not found.success:
        raise ValueError(f"the jitter tone fit to table 13 did not converge: {found.message}")
    tone = float(10**found.x)
    return tone, math.sqrt(misfit(found.x) / len(points))


@dataclass(frozen=True)
class Model:
    """The unscaled loop of one section (c = 1), with its maximum stable amplitude."""

    section: Section
    h_inf: float
    coefficients: crfb.Crfb
    msa_dbfs: float
    msa_peaks: tuple
    samples: int


def build(section, h_inf=None, samples=SAMPLES):
    """Synthesize and realise the loop of a section and find its maximum stable amplitude.

    The states stay unscaled, as the report's g of section 6.3 shows its loop
    ran with c = 1.
    """
    h_inf = section.h_inf if h_inf is None else h_inf
    realised = crfb.realize(ntf.synthesize(3, section.osr, h_inf))
    msa, peaks = scale.max_stable_amplitude(
        realised, section.vref, section.fs, section.osr, samples=min(samples, scale.RUN_SAMPLES)
    )
    return Model(section, h_inf, realised, msa, tuple(float(value) for value in peaks), samples)


def tone_of(entry, samples):
    """The test tone of a table, the eq. (62) tone or the one fitted to table 13."""
    section = entry.section
    frequency = fit_jitter_tone()[0] if entry.fitted_tone else section.tone_hz
    return spectrum.Tone(samples, spectrum.coherent_bin(samples, section.fs, frequency), section.amplitude_v)


def gap(value, low, high):
    """Signed distance of a value from a range, zero inside it."""
    return float(value - np.clip(value, low, high))


def added_db(snr_db, ideal_db, resolution=RESOLVED_DB):
    """SNR of the error a row adds to its ideal, infinite where the drop is not resolved."""
    if not snr_db < ideal_db - resolution:
        return math.inf
    return -10 * math.log10(10 ** (-snr_db / 10) - 10 ** (-ideal_db / 10))


def combined_db(ideal_db, added):
    """SNR of an ideal floor with an added error of the given SNR."""
    return -10 * math.log10(10 ** (-ideal_db / 10) + 10 ** (-added / 10))


@dataclass(frozen=True)
class Outcome:
    """Loop figures of one report row, one value per realisation (NaN where unstable).

    snr_db leaves out the tone's in-band harmonics and is the figure compared
    with the report's SNR. sndr_db keeps them and is shown on its own.
    """

    row: Row
    snr_db: np.ndarray
    loop_ideal_db: float
    report_ideal_db: float
    sndr_db: np.ndarray = None

    @property
    def unstable(self):
        return int(np.count_nonzero(np.isnan(self.snr_db)))

    @property
    def loop_db(self):
        return math.nan if self.unstable else float(np.median(self.snr_db))

    @property
    def loop_sndr_db(self):
        if self.sndr_db is None or np.any(np.isnan(self.sndr_db)):
            return math.nan
        return float(np.median(self.sndr_db))

    @property
    def spread_db(self):
        return float(np.min(self.snr_db)), float(np.max(self.snr_db))

    @property
    def difference_db(self):
        return gap(self.loop_db, *self.row.report_db)

    @property
    def report_change_db(self):
        low, high = self.row.report_db
        return low - self.report_ideal_db, high - self.report_ideal_db

    @property
    def loop_change_db(self):
        return self.loop_db - self.loop_ideal_db

    @property
    def report_added_db(self):
        low, high = self.row.report_db
        return added_db(low, self.report_ideal_db), added_db(high, self.report_ideal_db)

    @property
    def loop_added_db(self):
        return added_db(self.loop_db, self.loop_ideal_db)

    @property
    def floor_change_db(self):
        """Change that the report's largest added error would make on this loop's ideal."""
        added = added_db(self.row.report_db[0], self.report_ideal_db, resolution=0.0)
        return combined_db(self.loop_ideal_db, added) - self.loop_ideal_db if math.isfinite(added) else 0.0

    @property
    def verdict(self):
        if self.unstable:
            return "unstable"
        if not self.row.change:
            return "reference"
        if abs(gap(self.loop_change_db, *self.report_change_db)) <= TOLERANCE_DB:
            return "trend agrees"
        low, high = self.report_added_db
        if math.isfinite(self.loop_added_db):
            if math.isfinite(low) and abs(gap(self.loop_added_db, low, high)) <= TOLERANCE_DB:
                return "added error agrees"
            return "miss"
        if self.floor_change_db > -RESOLVED_DB:
            return "under the floor"
        return "miss"


@dataclass(frozen=True)
class TableRun:
    """Outcomes of one table on one loop, with the tone, third harmonic and state peaks of its ideal row."""

    table: Table
    model: Model
    tone: spectrum.Tone
    outcomes: tuple
    seconds: float
    ideal_sndr_db: float
    ideal_third_dbc: float
    ideal_peaks: tuple

    @property
    def step_bounds(self):
        """Largest input step each ideal integrator can take, from the coefficients and state peaks."""
        coefficients, section = self.model.coefficients, self.model.section
        (a1, a2, a3), b1, (c1, c2, _), g = coefficients.a, coefficients.b[0], coefficients.c, coefficients.g
        p1, p2, p3 = self.ideal_peaks
        return (
            abs(b1) * section.amplitude_v + abs(a1) * section.vref,
            abs(c1) * p1 + abs(g) * p3 + abs(a2) * section.vref,
            abs(c2) * p2 + abs(a3) * section.vref,
        )


def plan(rows, realisations):
    """Owner of each run row: -1 for the ideal reference, then each row once or per realisation."""
    if realisations < 1:
        raise ValueError(f"at least one realisation is needed, got {realisations}")
    owners = [-1]
    for index, entry in enumerate(rows):
        owners += [index] * (realisations if entry.random else 1)
    return np.array(owners)


def run_table(entry, model, seed=SEED, realisations=REALISATIONS):
    """Run every row of a table, and the ideal reference, in one vectorised loop call."""
    section = model.section
    if entry.section != section:
        raise ValueError(f"table {entry.name} belongs to section {entry.section.name}, not {section.name}")
    start = time.perf_counter()
    owners = plan(entry.rows, realisations)
    changes = [{} if owner < 0 else entry.rows[owner].settings for owner in owners]
    tone = tone_of(entry, model.samples)
    wave, slope = tone.wave(section.fs)

    # Run all rows at once
    result = loop.simulate(
        model.coefficients,
        np.broadcast_to(wave, (len(owners), wave.size)),
        section.vref,
        section.fs,
        section.osr,
        nonideal(changes, section.osr),
        slopes=slope,
        seed=seed,
    )
    found = spectrum.figures(result.output_v, tone.bin, section.osr)
    snr = np.where(result.stable, found.snr_db, np.nan)
    sndr = np.where(result.stable, found.sndr_db, np.nan)

    # Compare each row's SNR with the loop's ideal
    reference = float(snr[0])
    if math.isnan(reference):
        raise ValueError(f"the ideal loop of section {section.name} ran unstable")
    outcomes = tuple(
        Outcome(entry.rows[index], snr[owners == index], reference, section.ideal_db, sndr[owners == index])
        for index in range(len(entry.rows))
    )
    peaks = tuple(float(value) for value in result.state_peaks[0])
    third = float(found.harmonic_dbc(3)[0])
    return TableRun(entry, model, tone, outcomes, time.perf_counter() - start, float(sndr[0]), third, peaks)


@dataclass(frozen=True)
class Range:
    """Peak SNDR and dynamic range of the ideal loop, up to its stable limit and, for comparison, up to 0 dBFS."""

    peak_db: float
    peak_dbfs: float
    range_db: float
    full_scale_db: float
    stable_dbfs: float
    amplitudes: tuple


def dynamic_range(model, seed=SEED):
    """Sweep the ideal loop's eq. (62) tone over the stable amplitudes and fit its dynamic range.

    The MSA comes from short runs of three other tones, so a full-length run
    of the test tone may fail at it. The sweep therefore steps down from the
    MSA on the MSA's own grid, for at most MSA_MARGIN_STEPS steps, and ends
    the range at the highest amplitude below which every run was stable.
    """
    section = model.section
    top = tuple(model.msa_dbfs - step * scale.STEP_DB for step in range(MSA_MARGIN_STEPS + 1))
    amplitudes = tuple(sorted({float(level) for level in SWEEP_DBFS if level < top[-1]} | set(top)))
    bin_ = spectrum.coherent_bin(model.samples, section.fs, section.tone_hz)
    waves = [spectrum.Tone(model.samples, bin_, section.vref * 10 ** (level / 20)).wave(section.fs)[0]
             for level in amplitudes]
    result = loop.simulate(model.coefficients, np.array(waves), section.vref, section.fs, section.osr, seed=seed)

    # End the range below the first unstable amplitude, which must lie near the MSA
    failures = [level for level, stable in zip(amplitudes, result.stable) if not stable]
    stable_dbfs = amplitudes[amplitudes.index(failures[0]) - 1] if failures else amplitudes[-1]
    if stable_dbfs < top[-1]:
        raise ValueError(
            f"the ideal loop of section {section.name} ran unstable at {failures[0]} dBFS, "
            f"more than {MSA_MARGIN_STEPS * scale.STEP_DB:g} dB below its MSA of {model.msa_dbfs} dBFS"
        )
    kept = amplitudes[: amplitudes.index(stable_dbfs) + 1]
    sndr = spectrum.figures(result.output_v[: len(kept)], bin_, section.osr).sndr_db
    peak, at, stable_range = spectrum.peak_and_range(kept, sndr, stable_to_dbfs=stable_dbfs)
    _, _, full_scale = spectrum.peak_and_range(kept, sndr)
    return Range(peak, at, stable_range, full_scale, stable_dbfs, kept)


@dataclass(frozen=True)
class Study:
    """Both runs of the chosen tables, second being the run with the linear-model H_inf."""

    main: dict
    second: dict
    models: dict
    ranges: dict
    samples: int
    seed: int
    realisations: int
    seconds: float


def run_study(names=None, samples=SAMPLES, seed=SEED, realisations=REALISATIONS, report=print):
    """Run each chosen table on the main and the second loop, printing a line per step."""
    chosen = [lookup(name) for name in (TABLES if names is None else names)]
    if not chosen:
        raise ValueError("no table chosen")
    start = time.perf_counter()

    # Build the loops of each section in use
    models, ranges = {}, {}
    for section in SECTIONS:
        if not any(entry.section == section for entry in chosen):
            continue
        for run in ("main", "second"):
            began = time.perf_counter()
            h_inf = section.h_inf if run == "main" else matched_h_inf(section)
            model = build(section, h_inf, samples)
            models[(section.name, run)] = model
            report(
                f"section {section.name} {run} loop: H_inf {h_inf:.3f}, MSA {model.msa_dbfs:.2f} dBFS, "
                f"unscaled, g {model.coefficients.g:.4g}, {time.perf_counter() - began:.1f} s"
            )
        if section.osr == BEHAVIOURAL_MODEL.osr:
            report(
                f"section {section.name}: resonator g {models[(section.name, 'main')].coefficients.g:.4g} "
                f"against {REPORT_G:.3g} in the report's section 6.3"
            )

        # Sweep the main loop for its dynamic range
        began = time.perf_counter()
        found = dynamic_range(models[(section.name, "main")], seed)
        ranges[section.name] = found
        report(
            f"section {section.name} main loop: dynamic range {found.range_db:.1f} dB up to the stable limit "
            f"of {found.stable_dbfs:.2f} dBFS "
            f"({found.full_scale_db:.1f} dB if run to 0 dBFS), peak SNDR {found.peak_db:.1f} dB at "
            f"{found.peak_dbfs:.2f} dBFS, {len(found.amplitudes)} amplitudes, {time.perf_counter() - began:.1f} s"
        )
    if any(entry.fitted_tone for entry in chosen):
        tone, misfit = fit_jitter_tone()
        report(f"table 13: jitter tone {tone:.1f} Hz fitted to the report's rows, rms misfit {misfit:.2f} dB")

    # Run each table on both loops
    main, second = {}, {}
    for entry in chosen:
        for run, store in (("main", main), ("second", second)):
            model = models[(entry.section.name, run)]
            result = run_table(entry, model, seed, realisations)
            store[entry.name] = result
            lowest = np.nanmin([outcome.loop_db for outcome in result.outcomes])
            report(
                f"table {entry.name} {run} loop (H_inf {model.h_inf:.2f}): "
                f"{len(plan(entry.rows, realisations))} rows of {samples} samples, "
                f"tone {result.tone.frequency(entry.section.fs):.1f} Hz, ideal SNR {result.outcomes[0].loop_ideal_db:.1f} dB, "
                f"lowest {lowest:.1f} dB, {result.seconds:.1f} s"
            )
    return Study(main, second, models, ranges, samples, seed, realisations, time.perf_counter() - start)


def decibels(value, signed=False):
    if math.isnan(value):
        return "unstable"
    if math.isinf(value):
        return "none"
    return f"{value:+.1f}" if signed else f"{value:.1f}"


def span(pair, signed=False):
    low, high = pair
    if low == high:
        return decibels(low, signed)
    return f"{decibels(low, signed)} to {decibels(high, signed)}"


def loop_cell(outcome):
    """Median SNR of a row, with its spread over the realisations where noise is drawn."""
    text = decibels(outcome.loop_db)
    if outcome.row.random:
        low, high = outcome.spread_db
        text += f" ({decibels(low)} to {decibels(high)})"
    if outcome.unstable:
        text += f", {outcome.unstable} of {len(outcome.sndr_db)} unstable"
    return text


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def heading(text, mark="~"):
    return [text, mark * len(text), ""]


def peaks_text(values):
    return ", ".join(f"{value:.3f}" for value in values) + " V"


def setup_values(section, main_model, second_model, main_run, second_run, found, jitter_run):
    """Label and value of each set-up item of one section."""
    third = main_run.ideal_third_dbc
    coefficients = main_model.coefficients
    values = [
        ("OSR", f"{section.osr}"),
        ("Sampling rate", f"{section.fs / 1e6:.4f} MHz"),
        ("Tone of every table but 13", f"{main_run.tone.frequency(section.fs):.1f} Hz, bin {main_run.tone.bin} of "
                                       f"{main_run.tone.samples}"),
    ]
    if jitter_run is not None:
        tone, misfit = fit_jitter_tone()
        values.append((
            "Tone of table 13, fitted to its rows",
            f"{tone:.1f} Hz fitted (rms misfit {misfit:.2f} dB), run at {jitter_run.tone.frequency(section.fs):.1f} Hz, "
            f"bin {jitter_run.tone.bin}",
        ))
    values += [
        ("Amplitude, reference", f"{section.amplitude_v:g} V, {section.vref:g} V"),
        ("Report's ideal SNR", f"{section.ideal_db:.1f} dB"),
        ("H_inf, main run", f"{main_model.h_inf:g}"),
        ("Maximum stable amplitude, main run", f"{main_model.msa_dbfs:.2f} dBFS"),
        ("State peaks at the MSA, main run", peaks_text(main_model.msa_peaks)),
        ("Coefficients a1, a2, a3", ", ".join(f"{value:.4f}" for value in coefficients.a)),
        ("Coefficients c1, c2, c3, unscaled", ", ".join(f"{value:g}" for value in coefficients.c)),
        ("Resonator g", f"{coefficients.g:.4g}"),
        ("Report's g, section 6.3", f"{REPORT_G:.3g}" if section.osr == BEHAVIOURAL_MODEL.osr else "not given"),
        ("Linear-model SQNR, main run", f"{linear_sqnr_db(section, main_model.h_inf):.1f} dB"),
        ("Ideal loop SNR without the tone's harmonics, main run", f"{main_run.outcomes[0].loop_ideal_db:.1f} dB"),
        ("Ideal loop SNDR, main run", f"{main_run.ideal_sndr_db:.1f} dB"),
        ("Third harmonic of the ideal loop, main run", f"{third:.1f} dBc" if math.isfinite(third) else "beyond the band"),
        ("Peak SNDR of the ideal loop, stable amplitudes only, main run", f"{found.peak_db:.1f} dB at {found.peak_dbfs:.2f} dBFS"),
        ("Highest stable amplitude of the test tone, main run", f"{found.stable_dbfs:.2f} dBFS"),
        ("Dynamic range of the ideal loop up to that amplitude, main run", f"{found.range_db:.1f} dB"),
        ("The same line run up to 0 dBFS, not used", f"{found.full_scale_db:.1f} dB"),
        ("State peaks with the test tone, main run", peaks_text(main_run.ideal_peaks)),
        ("Integrator step bound, main run", peaks_text(main_run.step_bounds)),
        ("H_inf for the report's ideal in the linear model, second run", f"{second_model.h_inf:.2f}"),
        ("Maximum stable amplitude, second run", f"{second_model.msa_dbfs:.2f} dBFS"),
        ("Ideal loop SNR without the tone's harmonics, second run", f"{second_run.outcomes[0].loop_ideal_db:.1f} dB"),
        ("Ideal loop SNDR, second run", f"{second_run.ideal_sndr_db:.1f} dB"),
        ("State peaks with the test tone, second run", peaks_text(second_run.ideal_peaks)),
        ("Integrator step bound, second run", peaks_text(second_run.step_bounds)),
    ]
    return values


def setup_lines(study):
    runs, jitter_runs = {}, {}
    for run, store in (("main", study.main), ("second", study.second)):
        for result in store.values():
            if result.table.fitted_tone:
                jitter_runs.setdefault((result.table.section.name, run), result)
            else:
                runs.setdefault((result.table.section.name, run), result)
    for key, result in jitter_runs.items():
        runs.setdefault(key, result)
    sections = [section for section in SECTIONS if (section.name, "main") in runs]
    columns = [
        setup_values(
            section,
            study.models[(section.name, "main")],
            study.models[(section.name, "second")],
            runs[(section.name, "main")],
            runs[(section.name, "second")],
            study.ranges[section.name],
            jitter_runs.get((section.name, "main")),
        )
        for section in sections
    ]

    # Line up the items, since only section 5.1 has a table 13
    labels = list(dict.fromkeys(label for column in columns for label, _ in column))
    rows = [[label, *(dict(column).get(label, "none") for column in columns)] for label in labels]
    lines = [
        "Both sections run the loop unscaled, with c1 = c2 = c3 = 1 as the report's g of section 6.3 implies. The "
        "second run keeps every assumption but H_inf, which it sets so that the linear model reaches the report's "
        "ideal figure.",
        "",
    ]
    header = ["Item", *(f"Section {section.name}" for section in sections)]
    return lines + list_table(header, rows, [40] + [30] * len(sections))


@dataclass(frozen=True)
class Check:
    """One report figure against the report's own model of it."""

    table: str
    row: str
    report_db: tuple
    model_db: float
    model: str

    @property
    def difference_db(self):
        return -gap(self.model_db, *self.report_db)

    @property
    def consistent(self):
        return abs(self.difference_db) <= TOLERANCE_DB


def signal_v2(section):
    return section.amplitude_v**2 / 2


def report_checks():
    """The report's figures against its own equations and its own other rows."""
    checks = []
    low, high = NOISE_ANALYSIS, BEHAVIOURAL_MODEL

    # Compare the ideal's gain from OSR 128 to 256 with a third-order NTF's
    ntf_gain = linear_sqnr_db(high, high.h_inf) - linear_sqnr_db(low, high.h_inf)
    amplitude_db = 20 * math.log10(high.amplitude_v / low.amplitude_v)
    checks.append(Check(
        "14, 15", "Ideal modulation, gain from OSR 128 to 256", (high.ideal_db - low.ideal_db,) * 2, ntf_gain,
        f"fixed third-order NTF, H_inf {high.h_inf:g}, with the tone {-amplitude_db:.1f} dB lower "
        f"(section 2.4 states {REPORT_GAIN_PER_OCTAVE_DB:g} dB a doubling)",
    ))

    # Set kT/C rows against eq. (60)
    for section, rows, name in ((low, SWITCH_NOISE, "11"), (high, OVERALL_52[6:7], "15")):
        for label, report, change in rows:
            alone = 10 * math.log10(signal_v2(section) / ktc_v2(change["cs_f"], section.osr))
            checks.append(Check(name, label, figure(report), combined_db(section.ideal_db, alone),
                                f"eq. (60) at OSR {section.osr}, {section.amplitude_v:g} V"))

    # Set op-amp rows against Vn^2/OSR
    for section, rows, name in ((low, OPAMP_NOISE, "12"), (high, OVERALL_52[7:8], "15")):
        for label, report, change in rows:
            alone = 10 * math.log10(signal_v2(section) / opamp_v2(change["vn_v"], section.osr))
            checks.append(Check(name, label, figure(report), combined_db(section.ideal_db, alone),
                                f"Vn^2/OSR at OSR {section.osr}, {section.amplitude_v:g} V"))

    # Set jitter rows against du/dt on the tone fitted to table 13
    tone, _ = fit_jitter_tone()
    for section, rows, name in ((low, JITTER, "13"), (high, OVERALL_52[5:6], "15")):
        for label, report, change in rows:
            alone = jitter_limit_db(tone, change["jitter_s"], section.osr)
            checks.append(Check(name, label, figure(report), combined_db(section.ideal_db, alone),
                                f"du/dt at {tone:.0f} Hz, OSR {section.osr}"))

    # Compare the saturation row of table 14 with the same clip level in table 10
    checks.append(Check("14", OVERALL_51[4][0], figure(OVERALL_51[4][1]), SATURATION[3][1],
                        "table 10 at the same ±1 V"))

    # Add the report's own single rows up for its all-together rows
    for section, rows, name in ((low, OVERALL_51, "14"), (high, OVERALL_52, "15")):
        power = 10 ** (-section.ideal_db / 10)
        for label, report, change in rows[1:-1]:
            added = added_db(figure(report)[0], section.ideal_db, resolution=0.0)
            power += 10 ** (-added / 10) if math.isfinite(added) else 0.0
        label, report, _ = rows[-1]
        checks.append(Check(name, label, figure(report), -10 * math.log10(power), "the table's own single rows added"))
    return checks


def settling_residuals(step_v=None, section=NOISE_ANALYSIS):
    """Error left by the loop's settling model after a full-swing step, for each row of table 9.

    The report's table 10 keeps the states inside ±1 V, so no integrator
    step exceeds 2 V.
    """
    step = 2 * SATURATION[3][2]["saturation_v"] if step_v is None else step_v
    residuals = []
    for label, report, change in SETTLING:
        integrator = loop.Integrator(gbw_hz=change["gbw_hz"], slew_v_per_s=change["slew_v_per_us"] * 1e6)
        stage = loop.Stage(integrator, 1, 0, 1.0)
        left = step - float(loop.settle(np.zeros(1), np.full(1, step), stage, 0.5 / section.fs)[0])
        residuals.append((label, report, left))
    return step, residuals


def check_lines(checks):
    lines = heading("The report against its own models")
    lines += [
        "Each row sets a report figure against the model that the report's own equations, or its own other rows, "
        "give for it on the report's ideal level. A row off by more than "
        f"{TOLERANCE_DB:g} dB is a disagreement inside the report, whatever the loop does.",
        "",
    ]
    rows = [
        [check.table, check.row, span(check.report_db), decibels(check.model_db), check.model,
         decibels(check.difference_db, signed=True), "yes" if check.consistent else "no"]
        for check in checks
    ]
    header = ["Table", "Row", "Report (dB)", "Own model (dB)", "Model", "Report less model (dB)", "Consistent"]
    lines += list_table(header, rows, [8, 20, 11, 11, 28, 11, 11])

    # Give the settling error of the largest step the report's swings allow
    step, residuals = settling_residuals()
    lines += [
        f"The table below gives, for each row of table 9, the error that the loop's single-pole settling model "
        f"leaves after a {step:g} V step in half a clock period at {NOISE_ANALYSIS.fs / 1e6:.4f} MHz. A {step:g} V "
        f"step is the largest the report's ±1 V states of table 10 allow.",
        "",
    ]
    rows = [[label, f"{report:.1f}", f"{left * 1e6:.3g}"] for label, report, left in residuals]
    return lines + list_table(["Row of table 9", "Report SNR (dB)", "Error left (uV)"], rows, [40, 30, 30])


def outcome_cells(outcome, difference=True):
    cells = [outcome.row.label, span(outcome.row.report_db), loop_cell(outcome), decibels(outcome.loop_sndr_db)]
    if difference:
        cells.append(decibels(outcome.difference_db, signed=True))
    return cells + [
        span(outcome.report_change_db, signed=True),
        decibels(outcome.loop_change_db, signed=True),
        f"{span(outcome.report_added_db)} / {decibels(outcome.loop_added_db)}",
        outcome.verdict,
    ]


def table_lines(result, second, command, seed):
    entry = result.table
    lines = heading(f"Table {entry.name}, {entry.title}")
    tone = f"{result.tone.frequency(entry.section.fs):.1f} Hz"
    if entry.fitted_tone:
        tone += ", the tone fitted to this table"
    lines += [
        f"Section {entry.section.name} of the report, run ``{command}``, seed {seed}, tone {tone}. The change columns "
        f"start from the ideal modulation, {entry.section.ideal_db:.1f} dB in the report and "
        f"{decibels(result.outcomes[0].loop_ideal_db)} dB SNR in this loop.",
        "",
    ]
    header = ["Row", "Report SNR (dB)", "Loop SNR (dB)", "Loop SNDR (dB)", "Difference (dB)", "Report change (dB)",
              "Loop change (dB)", "Added error alone, report / loop (dB)", "Verdict"]
    widths = [20, 9, 15, 9, 9, 9, 9, 12, 9]
    lines += list_table(header, [outcome_cells(outcome) for outcome in result.outcomes], widths)
    if second is not None:
        lines += [
            f"Second run of table {entry.name}, H_inf {second.model.h_inf:.2f}, ideal "
            f"{decibels(second.outcomes[0].loop_ideal_db)} dB SNR:",
            "",
        ]
        header = [cell for cell in header if cell != "Difference (dB)"]
        rows = [outcome_cells(outcome, difference=False) for outcome in second.outcomes]
        lines += list_table(header, rows, [22, 10, 16, 10, 10, 10, 12, 10])
    return lines


def write_tables(study, path, command):
    """Write the generated reStructuredText tables."""
    lines = [
        f".. Generated by ``{command}`` with seed {study.seed}.",
        ".. Rerun that command to refresh this file. Edits made here are lost.",
        "",
        f"These tables were generated by ``{command}`` with seed {study.seed}, {study.samples:,} samples a run and "
        f"{study.realisations} noise realisations of each row that draws random noise, run as separate rows of one "
        f"call. The loop's SNR leaves out the tone's in-band harmonics and is the figure compared with the "
        f"report's SNR. Its SNDR keeps them and stands in its own column. "
        f"Noisy rows show the median with the lowest and highest realisation in brackets. A difference is "
        f"measured to the nearest end of a report range. The added error alone is the SNR of the error a row adds "
        f"to its own ideal, given only where the row lies more than {RESOLVED_DB:g} dB below that ideal. Each row "
        f"carries one of the verdicts below.",
        "",
    ]
    lines += list_table(
        ["Verdict", "Meaning"],
        [
            ["trend agrees", f"The loop's change from its ideal lies within {TOLERANCE_DB:g} dB of the report's."],
            ["added error agrees", f"The added error alone lies within {TOLERANCE_DB:g} dB of the report's."],
            [
                "under the floor",
                f"The loop moved by less than {RESOLVED_DB:g} dB, and the report's added error would move this "
                f"loop's ideal by less than {RESOLVED_DB:g} dB too, so the row cannot tell.",
            ],
            ["miss", "None of the above."],
            ["unstable", "A realisation of the row ran unstable."],
            ["reference", "The ideal row, from which the changes start."],
        ],
        [20, 80],
    )
    lines += heading("Loop set-up")
    lines += setup_lines(study)
    for name, result in study.main.items():
        lines += table_lines(result, study.second.get(name), command, study.seed)
    lines += check_lines(report_checks())
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path


def sweep_values(entry):
    """Plot positions of the rows, and their tick labels where each row has its own tick."""
    if entry.plot.ticks:
        return np.arange(len(entry.rows)), [entry_row.label for entry_row in entry.rows]
    values = [float(np.max(entry_row.settings[entry.plot.parameter])) for entry_row in entry.rows]
    return np.array(values) * entry.plot.unit, None


def plot_table(result, second, folder, command, seed):
    """Plot report and loop against the swept parameter, absolute and as change from the ideal."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    entry = result.table
    x, labels = sweep_values(entry)
    canvas, (absolute, change) = pyplot.subplots(1, 2, figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    report = np.array([np.mean(outcome.row.report_db) for outcome in result.outcomes])
    series = [(result, f"loop, H_inf {result.model.h_inf:g}", "tab:blue", "-")]
    if second is not None:
        series.append((second, f"loop, H_inf {second.model.h_inf:.2f} (second run)", "tab:green", "--"))

    # Draw the report and each loop
    absolute.plot(x, report, "o-", color="tab:red", label="report")
    change.plot(x, report - entry.section.ideal_db, "o-", color="tab:red", label="report")
    absolute.axhline(entry.section.ideal_db, color="tab:red", linestyle=":", linewidth=1)
    for run, label, colour, style in series:
        loop_db = np.array([outcome.loop_db for outcome in run.outcomes])
        spread = np.array([outcome.spread_db for outcome in run.outcomes]).T
        errors = np.array([loop_db - spread[0], spread[1] - loop_db])
        ideal = run.outcomes[0].loop_ideal_db
        absolute.errorbar(x, loop_db, yerr=errors, fmt="s" + style, color=colour, label=label, capsize=3)
        change.errorbar(x, loop_db - ideal, yerr=errors, fmt="s" + style, color=colour, label=label, capsize=3)
        absolute.axhline(ideal, color=colour, linestyle=":", linewidth=1)

    # Label the axes
    for axes, title in ((absolute, "SNR without harmonics (dB)"), (change, "change from the ideal (dB)")):
        axes.set_ylabel(title)
        axes.set_xlabel(entry.plot.axis)
        axes.grid(True, alpha=0.3)
        if entry.plot.log_axis:
            axes.set_xscale("log")
            axes.xaxis.set_minor_formatter(ticker.NullFormatter())
            axes.set_xticks(x)
            axes.set_xticklabels([f"{value:g}" for value in x])
        if labels is not None:
            axes.set_xticks(x)
            axes.set_xticklabels(labels, fontsize=6, rotation=60, ha="right")
    change.legend(fontsize=7, loc="best")
    canvas.suptitle(f"Table {entry.name}, {entry.title} (section {entry.section.name})", fontsize=10)
    canvas.text(0.01, 0.01, f"{command}, seed {seed}. Dotted lines are the ideal levels.", fontsize=7, color="0.35")
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    path = folder / f"{entry.plot.slug}.png"
    canvas.savefig(path)
    pyplot.close(canvas)
    return path


def write(study, out, command):
    """Write the tables file and one plot per sweep under out."""
    folder = out / PLOTS_FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    written = [write_tables(study, out / TABLES_FILE, command)]
    for name, result in study.main.items():
        if result.table.plot is not None:
            written.append(plot_table(result, study.second.get(name), folder, command, study.seed))
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description=f"Recompute the noise-budget trend of {REPORT}.")
    parser.add_argument("--out", type=Path, required=True, help="documentation folder for the tables and plots")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples of each run")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the noise generator")
    parser.add_argument("--tables", nargs="+", default=list(TABLES), help="report tables to run, 8 to 15")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *argv])

    try:
        study = run_study(args.tables, args.samples, args.seed)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in write(study, args.out, command):
        print(f"wrote {path}")
    print(f"study took {study.seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
