"""Budget of the CP integrator."""

import math
import tomllib
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from . import design as design_module

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15


def _number(name, value):
    """Return value as a float, refusing None, text, booleans, NaN and infinity."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    """Return value as a float, refusing anything not above zero."""
    value = _number(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _non_negative(name, value):
    """Return value as a float, refusing anything below zero."""
    value = _number(name, value)
    if value < 0.0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _fraction(name, value):
    """Return value as a float, refusing anything outside 0 < value < 1."""
    value = _positive(name, value)
    if value >= 1.0:
        raise ValueError(f"{name} must be below 1, got {value!r}")
    return value


def _feedback(name, value):
    """Return value as a float, refusing anything outside 0 < value <= 1."""
    value = _positive(name, value)
    if value > 1.0:
        raise ValueError(f"{name} must not exceed 1, got {value!r}")
    return value


def _kelvin(temp_c):
    """Return the absolute temperature of temp_c in degrees C."""
    kelvin = _number("temp_c", temp_c) + KELVIN_OFFSET
    if kelvin <= 0.0:
        raise ValueError(f"temp_c must be above absolute zero, got {temp_c!r}")
    return kelvin


def _series(first, second):
    """Return the series value of two capacitances."""
    return first * second / (first + second)


def ktc_noise_v2(cs_side, temp_c, osr):
    """In-band kT/C noise of the CP integrator at its differential input, 4kT/(Cs OSR).

    Both phases give kT/Cs a side at the input. In phase 1 each Cs/2 samples
    kT/(Cs/2), and the series Cs/4 passes charge variance (Cs/4)^2 x 2kT/(Cs/2)
    = kT Cs/4 against a signal charge of (Cs/4) x 2 Vin = (Cs/2) Vin. In phase 2
    the switches leave kT Cs/4 of charge on the same Cs/4 against the same Cs/2
    per volt. Two phases and two sides give 4kT/Cs, and OSR takes the band.
    """
    cs_side = _positive("cs_side", cs_side)
    osr = _positive("osr", osr)
    return 4.0 * BOLTZMANN * _kelvin(temp_c) / (cs_side * osr)


def cs_for_ktc_noise(noise_v2, temp_c, osr):
    """Cs per side whose in-band kT/C noise is noise_v2, the inverse of ktc_noise_v2."""
    noise_v2 = _positive("noise_v2", noise_v2)
    osr = _positive("osr", osr)
    return 4.0 * BOLTZMANN * _kelvin(temp_c) / (noise_v2 * osr)


def inband_noise_v2(white_v2_per_hz, flicker_corner_hz, f_low=20.0, f_high=20e3):
    """Integral of white (1 + fc/f) from f_low to f_high."""
    white = _positive("white_v2_per_hz", white_v2_per_hz)
    corner = _non_negative("flicker_corner_hz", flicker_corner_hz)
    f_low = _positive("f_low", f_low)
    f_high = _positive("f_high", f_high)
    if f_high <= f_low:
        raise ValueError(f"f_high {f_high!r} must be above f_low {f_low!r}")
    return white * ((f_high - f_low) + corner * math.log(f_high / f_low))


def flicker_fit(density_low, f_low, density_high, f_high):
    """White density (V^2/Hz) and corner (Hz) of white (1 + fc/f) through two V/sqrt(Hz) points."""
    density_low = _positive("density_low", density_low)
    density_high = _positive("density_high", density_high)
    f_low = _positive("f_low", f_low)
    f_high = _positive("f_high", f_high)
    if f_high <= f_low:
        raise ValueError(f"frequencies must increase, got {f_low!r} then {f_high!r}")
    if density_low < density_high:
        raise ValueError(
            f"density {density_low!r} at {f_low!r} Hz is below {density_high!r} at {f_high!r} Hz"
        )

    # Solve S f = white (f + fc) at both points
    power_low = density_low**2
    power_high = density_high**2
    white = (power_high * f_high - power_low * f_low) / (f_high - f_low)

    # A spectrum falling faster than 1/f leaves no white floor in this model.
    if white <= 0.0:
        raise ValueError("densities fall faster than 1/f, so no white floor fits")
    corner = (power_low / white - 1.0) * f_low
    return white, max(corner, 0.0)


def sampled_ota_noise_v2(density_v2_per_hz, beta, unity_hz, osr):
    """In-band OTA white noise folded by sampling, density x (pi/2) x beta x unity_hz / osr."""
    density = _positive("density_v2_per_hz", density_v2_per_hz)
    beta = _feedback("beta", beta)
    unity_hz = _positive("unity_hz", unity_hz)
    osr = _positive("osr", osr)
    return density * (math.pi / 2.0) * beta * unity_hz / osr


def at_modulator_input(noise_v2):
    """OTA noise power referred to the modulator input, a quarter of noise_v2."""
    noise_v2 = _non_negative("noise_v2", noise_v2)

    # The CP integrator doubles the sampled signal, while the OTA's noise sits once at
    # the virtual ground.
    return noise_v2 / 4.0


def noise_sum_v2(*terms_v2):
    """Sum of noise powers, refusing an empty list and any negative or non-finite term."""
    if not terms_v2:
        raise ValueError("noise_sum_v2 needs at least one term")
    return sum(_non_negative(f"term {index}", term) for index, term in enumerate(terms_v2))


def sndr_db(signal_rms_v, noise_v2):
    """Signal to noise and distortion ratio in dB of an rms signal over a noise power."""
    signal_rms_v = _positive("signal_rms_v", signal_rms_v)
    noise_v2 = _positive("noise_v2", noise_v2)
    return 10.0 * math.log10(signal_rms_v**2 / noise_v2)


def integrator_pole(a0, c_ratio):
    """Pole of the SC integrator with finite DC gain, (1 + a0)/(1 + a0 + c_ratio)."""
    a0 = _positive("a0", a0)
    c_ratio = _positive("c_ratio", c_ratio)
    return (1.0 + a0) / (1.0 + a0 + c_ratio)


def shaping_corner_hz(pole, fs):
    """Corner below which finite gain flattens the noise shaping, fs/(2 pi) x |ln pole|."""
    pole = _feedback("pole", pole)
    fs = _positive("fs", fs)
    return fs / (2.0 * math.pi) * abs(math.log(pole))


def gain_for_corner(osr, c_ratio, margin):
    """Least DC gain (ratio) putting the shaping corner margin times below fs/(2 osr)."""
    osr = _positive("osr", osr)
    c_ratio = _positive("c_ratio", c_ratio)
    margin = _positive("margin", margin)

    # Solve ln(1 + c_ratio/(1 + a0)) = pi/(margin osr), in which fs cancels.
    log_limit = math.pi / (margin * osr)
    a0 = c_ratio / math.expm1(log_limit) - 1.0
    if a0 <= 0.0:
        raise ValueError(
            f"margin {margin!r} at OSR {osr!r} is met by any gain, so no least gain exists"
        )
    return a0


def gain_for_corner_db(osr, c_ratio, margin):
    """The gain of gain_for_corner in dB, 20 log10 of the ratio."""
    return 20.0 * math.log10(gain_for_corner(osr, c_ratio, margin))


def static_error(a0, beta):
    """Charge left untransferred by finite gain, 1/(1 + a0 beta)."""
    a0 = _positive("a0", a0)
    beta = _feedback("beta", beta)
    return 1.0 / (1.0 + a0 * beta)


def feedback_factor(ci2, cs_side, c_vg):
    """Phase-2 feedback factor Ci2/(Ci2 + Cs/4 + C_vg)."""
    ci2 = _positive("ci2", ci2)
    cs_side = _positive("cs_side", cs_side)
    c_vg = _non_negative("c_vg", c_vg)
    return ci2 / (ci2 + cs_side / 4.0 + c_vg)


def dac_step_v(vin_peak_v=0.6, vref_v=1.2):
    """Largest step across the series Cs/4 at the DAC edge, |vdac - 2 vin| at its worst.

    In phase 2 Cs1's bottom plate sits at Vdac and its top at Vdac + VCM - VIN.
    Cs2's top shares that middle node, so its bottom plate comes to
    Vdac + 2 (VCM - VIN) before any charge moves, against a settled virtual
    ground at VCM. With vin = VIN - VCM and vdac = Vdac - VCM the step is
    vdac - 2 vin, largest with the input at one peak and the DAC at the other
    level, vref + 2 vin_peak (2.4 V at +0.6 V and -1.2 V).
    """
    vin_peak_v = _positive("vin_peak_v", vin_peak_v)
    vref_v = _positive("vref_v", vref_v)
    steps = [
        abs(level - 2.0 * vin)
        for level in (-vref_v, 0.0, vref_v)
        for vin in (-vin_peak_v, vin_peak_v)
    ]
    return max(steps)


def kick_v(step_v, cs_side, c_vg, ci2, cl):
    """Virtual-ground kick at the DAC edge, step x (Cs/4)/(Cs/4 + C_vg + Ci2 CL/(Ci2 + CL))."""
    step_v = _non_negative("step_v", step_v)
    cs_side = _positive("cs_side", cs_side)
    c_vg = _non_negative("c_vg", c_vg)
    ci2 = _positive("ci2", ci2)
    cl = _positive("cl", cl)
    series = cs_side / 4.0
    return step_v * series / (series + c_vg + _series(ci2, cl))


def wrong_way_jump_v(kick, ci2, cl):
    """First output jump against the settled direction, kick x Ci2/(Ci2 + CL)."""
    kick = _non_negative("kick", kick)
    ci2 = _positive("ci2", ci2)
    cl = _positive("cl", cl)
    return kick * ci2 / (ci2 + cl)


def output_step_v(step_v, cs_side, ci2):
    """Settled output change a side, step x (Cs/4)/Ci2."""
    step_v = _non_negative("step_v", step_v)
    cs_side = _positive("cs_side", cs_side)
    ci2 = _positive("ci2", ci2)
    return step_v * (cs_side / 4.0) / ci2


def slew_travel_v(step_v, cs_side, c_vg, ci2, cl):
    """Output travel a side, the settled step plus the wrong-way jump."""
    kick = kick_v(step_v, cs_side, c_vg, ci2, cl)
    return output_step_v(step_v, cs_side, ci2) + wrong_way_jump_v(kick, ci2, cl)


def packet_charge_c(step_out_v, ci2, cl):
    """Charge the OTA output delivers a side, (CL + Ci2) x the settled output step."""
    step_out_v = _non_negative("step_out_v", step_out_v)
    ci2 = _positive("ci2", ci2)
    cl = _positive("cl", cl)
    return (cl + ci2) * step_out_v


def slew_current_a(charge, slew_time):
    """Current that moves charge in slew_time."""
    charge = _non_negative("charge", charge)
    slew_time = _positive("slew_time", slew_time)
    return charge / slew_time


def settling_taus(error):
    """Time constants of single-pole settling to a relative error, ln(1/error)."""
    error = _fraction("error", error)
    return math.log(1.0 / error)


def tau_budget_s(half_period, gap, slew_time, error):
    """Largest tau that settles to error in the half period left after the gap and slewing."""
    half_period = _positive("half_period", half_period)
    gap = _non_negative("gap", gap)
    slew_time = _non_negative("slew_time", slew_time)
    left = half_period - gap - slew_time
    if left <= 0.0:
        raise ValueError(
            f"no time left to settle: {half_period!r} - {gap!r} - {slew_time!r} = {left!r} s"
        )
    return left / settling_taus(error)


def unity_for_tau_hz(tau, beta):
    """OTA unity-gain frequency that gives tau at feedback factor beta, 1/(2 pi beta tau)."""
    tau = _positive("tau", tau)
    beta = _feedback("beta", beta)
    return 1.0 / (2.0 * math.pi * beta * tau)


def single_pole_error(time, tau):
    """Relative error of single-pole settling after time, exp(-time/tau)."""
    time = _non_negative("time", time)
    tau = _positive("tau", tau)
    return math.exp(-time / tau)


def gm_for_white_density(density_v2_per_hz, temp_c, gamma=2 / 3, excess=1.0):
    """Input-pair gm a side for a differential density of 2 x 4kT gamma (1 + excess)/gm."""
    density = _positive("density_v2_per_hz", density_v2_per_hz)
    gamma = _positive("gamma", gamma)
    excess = _non_negative("excess", excess)
    return 8.0 * BOLTZMANN * _kelvin(temp_c) * gamma * (1.0 + excess) / density


def tail_current_a(gm, gm_over_id):
    """Tail current of the input pair, 2 gm/(gm/Id), both halves."""
    gm = _positive("gm", gm)
    gm_over_id = _positive("gm_over_id", gm_over_id)
    return 2.0 * gm / gm_over_id


def supply_current_a(tail, fold_ratio, output_side, bias, cmfb=0.0, clocks=0.0):
    """Supply current, tail (1 + fold_ratio) + 2 output_side + bias + cmfb + clocks.

    Each folding source carries the half-tail of its input device plus the
    cascode branch, tail/2 + fold_ratio x tail/2. The tail current returns
    through those two sources, so the first stage draws
    2 x (tail/2 + fold_ratio x tail/2) = tail + 2 x fold_ratio x tail/2.
    """
    tail = _positive("tail", tail)
    fold_ratio = _positive("fold_ratio", fold_ratio)
    output_side = _positive("output_side", output_side)
    bias = _non_negative("bias", bias)
    cmfb = _non_negative("cmfb", cmfb)
    clocks = _non_negative("clocks", clocks)

    # Sum the branches
    folding_sources = 2.0 * (tail / 2.0 + fold_ratio * tail / 2.0)
    return folding_sources + 2.0 * output_side + bias + cmfb + clocks


def output_current_a(slew_current, style, ab_ratio=4.0):
    """Quiescent output current a side, slew_current in class A, slew_current/ab_ratio in AB."""
    slew_current = _positive("slew_current", slew_current)
    if style == "A":
        return slew_current
    if style == "AB":
        ab_ratio = _number("ab_ratio", ab_ratio)
        if ab_ratio < 1.0:
            raise ValueError(f"ab_ratio is peak over quiescent, at least 1, got {ab_ratio!r}")
        return slew_current / ab_ratio
    raise ValueError(f"output style must be 'A' or 'AB', got {style!r}")


def clock_current_a(gate_cap_f, vdd, fs):
    """Average supply current of clock drivers, C V f."""
    gate_cap_f = _positive("gate_cap_f", gate_cap_f)
    vdd = _positive("vdd", vdd)
    fs = _positive("fs", fs)
    return gate_cap_f * vdd * fs


def units_for(cap, unit_cap):
    """Whole number of unit capacitors nearest cap, halves rounding up."""
    cap = _positive("cap", cap)
    unit_cap = _positive("unit_cap", unit_cap)
    units = math.floor(cap / unit_cap + 0.5)
    if units == 0:
        raise ValueError(f"{cap!r} F is nearer zero units than one unit of {unit_cap!r} F")
    return units


def realisable_gain(a1_target, choices):
    """Pair (cs1_units, ci2_units) of largest ratio not above a1_target, more units on a tie."""
    a1_target = _positive("a1_target", a1_target)
    if choices is None or isinstance(choices, (str, bytes)) or not hasattr(choices, "__iter__"):
        raise ValueError(f"choices must be a list of (cs1_units, ci2_units), got {choices!r}")
    choices = list(choices)
    if not choices:
        raise ValueError("choices is empty")

    # Check every pair
    for choice in choices:
        if isinstance(choice, (str, bytes)) or not hasattr(choice, "__len__") or len(choice) != 2:
            raise ValueError(f"choice must be (cs1_units, ci2_units), got {choice!r}")
        for units in choice:
            if isinstance(units, bool) or not isinstance(units, Integral) or units <= 0:
                raise ValueError(f"unit counts must be positive whole numbers, got {choice!r}")

    # Pick the greatest allowed ratio
    allowed = [choice for choice in choices if choice[0] / choice[1] <= a1_target]
    if not allowed:
        raise ValueError(f"no choice has a ratio at or below {a1_target!r}")
    return tuple(max(allowed, key=lambda choice: (choice[0] / choice[1], choice[0])))


# Design budget of the integrator, from the equations above and the loop

FS = 5.12e6
OSR = 128
VREF = 1.2
VIN_PEAK = 0.6
BAND_LOW = 20.0
BAND_HIGH = 20e3
ORDER = 3
H_INF = 1.5
TONE_HZ = 1e3
SAMPLES = 65536
SEED = 1

# Runs of each size and amplitude, whose noise powers are averaged
REPEATS = 4

# Largest Ci2 half-columns per Cs1 half-column offered to the array
MOST_CI2_HALVES = 8

# Amplitudes of the peak search and of the dynamic-range line, dBFS
PEAK_AMPLITUDES = tuple(-4.0 + 0.5 * step for step in range(8))
LOW_AMPLITUDES = (-100.0, -90.0, -80.0, -70.0, -60.0, -50.0, -40.0)

# Tones of the excursion search as fractions of the band edge, levels below the
# stable limit in dB, and runs of each, each with its own kT/C noise
EXCURSION_TONES = tuple(step / 16 for step in range(1, 17))
EXCURSION_BELOW_DB = (0.0, 0.25, 0.5, 1.0)
EXCURSION_REPEATS = 4

# Phase margin that the second pole is placed for, deg
PHASE_MARGIN_GOAL = 60.0

# Measured OTA, read from the bench results that the scripts write
MEASURED = Path("results/ota_fd_noise.toml")
SWING = Path("results/ota_fd_swing.toml")
VIRTUAL_GROUND = Path("results/virtual_ground.toml")
MEASURED_FIGURES = ("vn_uvrms", "white_nv", "density_1k_nv", "ugf_mhz", "beta_100k", "pm_deg", "supply_ua", "output_ua")

# Corners at 3.0 V whose swing bounds the first state, ss at both temperatures
SWING_CORNERS = ("ss_hot", "ss_cold")

# In-band OTA noise levels, uVrms, over which the loop finds the noise it needs
NEEDED_NOISE_UVRMS = tuple(2.0 + 1.0 * step for step in range(11))


@dataclass(frozen=True)
class Assumptions:
    """Values the budget takes before the OTA and switches are laid out; the benches replace them."""

    load_f: float = 3.3e-12
    slew_time_s: float = 20e-9
    gap_s: float = 3e-9
    cap_spread: float = 0.10
    gamma: float = 2 / 3
    noise_excess: float = 1.0
    gm_over_id: float = 12.0
    fold_ratio: float = 1.0
    bias_a: float = 40e-6
    clock_cap_f: float = 2e-12
    ab_ratio: float = 4.0
    ota_share: float = 0.5
    margin_db: float = 1.0
    jitter_s: float = 10e-12
    later_swing_v: float = 2.4
    later_gain_db: float = 60.0
    most_units: int = 8
    device_area_factor: float = 3.0
    capacitor_area_factor: float = 1.2

    def rows(self):
        return [
            ("load a side (next-stage sampling, CMFB, wiring)", f"{self.load_f * 1e12:.2f} pF"),
            ("slewing time of the largest packet", f"{self.slew_time_s * 1e9:.0f} ns"),
            ("non-overlap gap", f"{self.gap_s * 1e9:.0f} ns"),
            ("MIM spread at cap wcs (cornerCAP.lib)", f"+{self.cap_spread * 100:.0f} %"),
            ("input-pair gamma, folding and cascode excess", f"{self.gamma:.2f}, {self.noise_excess:.1f}"),
            ("input-pair gm/Id", f"{self.gm_over_id:.0f} /V"),
            ("cascode branch over half-tail", f"{self.fold_ratio:.1f}"),
            ("bias branches", f"{self.bias_a * 1e6:.0f} uA"),
            ("switched gate capacitance", f"{self.clock_cap_f * 1e12:.1f} pF"),
            ("class-AB peak over quiescent", f"{self.ab_ratio:.0f}"),
            ("OTA share of the thermal noise power", f"{self.ota_share:.2f}"),
            ("SNDR margin over the goal", f"{self.margin_db:.1f} dB"),
            ("clock jitter, rms", f"{self.jitter_s * 1e12:.0f} ps"),
            ("integrators 2 and 3: swing, differential", f"+-{self.later_swing_v:.1f} V"),
            ("integrators 2 and 3: DC gain", f"{self.later_gain_db:.0f} dB"),
            ("drawn area over gate area, OTA and switches", f"{self.device_area_factor:.1f}"),
            ("drawn area over plate area, OTA capacitors", f"{self.capacitor_area_factor:.1f}"),
        ]


@dataclass(frozen=True)
class Goals:
    """Limits the budget answers to, read from the locked specification."""

    settling_error: float
    current_a: float
    ota_noise_v: float
    dc_gain_db: float
    sndr_db: float
    hot_c: float
    cold_c: float
    vdd_max: float
    area_um2: float

    @classmethod
    def from_limits(cls, limits):
        return cls(
            settling_error=limits.bound("settling", "max") / 100,
            current_a=limits.bound("current", "max") * 1e-3,
            ota_noise_v=limits.bound("noise", "max") * 1e-6,
            dc_gain_db=limits.bound("ota_gain", "min"),
            sndr_db=limits.bound("sndr", "min"),
            hot_c=max(corner.temp for corner in limits.corners.values()),
            cold_c=min(corner.temp for corner in limits.corners.values()),
            vdd_max=max(corner.vdd for corner in limits.corners.values()),
            area_um2=limits.bound("area", "max"),
        )


def read_results(path, run_key="run"):
    """A committed results file as a dict, refusing a missing file, bad TOML or a file that names no run."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no results file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error
    run = data.get(run_key)
    if not isinstance(run, str) or not run.strip():
        raise ValueError(f"{path} does not name the run that made it")
    return data


def corner_table(data, path, corner):
    table = data.get("corner", {}).get(corner)
    if not isinstance(table, dict):
        raise ValueError(f"{path} has no [corner.{corner}]")
    return table


@dataclass(frozen=True)
class MeasuredOta:
    """The OTA's measured noise, loop crossing and currents at one corner.

    beta is the phase-2 network's at 100 kHz, where it is a capacitive divider,
    so that the loop crossing over beta is the OTA's own gain bandwidth.
    """

    corner: str
    run: str
    inband_v: float
    white_v_per_rthz: float
    density_1k_v_per_rthz: float
    loop_unity_hz: float
    beta: float
    phase_margin_deg: float
    supply_a: float
    output_a: float

    @property
    def unity_hz(self):
        return self.loop_unity_hz / self.beta

    @property
    def flicker_corner_hz(self):
        """Corner of white (1 + fc/f) through the white density and the density at 1 kHz."""
        white = self.white_v_per_rthz**2
        return max(self.density_1k_v_per_rthz**2 / white - 1.0, 0.0) * 1e3

    @property
    def second_pole_hz(self):
        """Second pole of a two-pole loop with this crossing and phase margin."""
        return self.loop_unity_hz * math.tan(math.radians(self.phase_margin_deg))

    @classmethod
    def load(cls, path, corner):
        data = read_results(path)
        table = corner_table(data, path, corner)
        values = {name: _positive(f"{path} {corner} {name}", table.get(name)) for name in MEASURED_FIGURES}
        if values["pm_deg"] >= 90.0:
            raise ValueError(f"{path} {corner} pm_deg must be below 90, got {values['pm_deg']!r}")
        if values["output_ua"] >= values["supply_ua"]:
            raise ValueError(f"{path} {corner} output_ua must be below supply_ua")
        return cls(
            corner=corner,
            run=data["run"],
            inband_v=values["vn_uvrms"] * 1e-6,
            white_v_per_rthz=values["white_nv"] * 1e-9,
            density_1k_v_per_rthz=values["density_1k_nv"] * 1e-9,
            loop_unity_hz=values["ugf_mhz"] * 1e6,
            beta=_feedback(f"{path} {corner} beta_100k", values["beta_100k"]),
            phase_margin_deg=values["pm_deg"],
            supply_a=values["supply_ua"] * 1e-6,
            output_a=values["output_ua"] * 1e-6,
        )


@dataclass(frozen=True)
class Measured:
    """What the benches measured that the budget takes: the OTA, its swing and the virtual-ground capacitance."""

    ota: MeasuredOta
    swing_v: float
    swing_corner: str
    swing_run: str
    virtual_ground_f: float
    virtual_ground_run: str

    @classmethod
    def load(cls, corner="ss_hot", noise=MEASURED, swing=SWING, virtual_ground=VIRTUAL_GROUND):
        ota = MeasuredOta.load(noise, corner)
        swing_v, swing_corner, swing_run = swing_range_v(swing)
        c_vg, c_vg_run = virtual_ground_f(virtual_ground, corner)
        return cls(ota, swing_v, swing_corner, swing_run, c_vg, c_vg_run)


def swing_range_v(path, corners=SWING_CORNERS):
    """The least differential output range over corners, where the OTA's gain has fallen 6 dB, with its corner and run."""
    data = read_results(path, "command")
    ranges = {}
    for corner in corners:
        table = corner_table(data, path, corner)
        ranges[corner] = _positive(f"{path} {corner} range_6db_v", table.get("range_6db_v"))
    corner = min(sorted(ranges), key=ranges.get)
    return ranges[corner], corner, data["command"]


def virtual_ground_f(path, corner):
    """The virtual-ground capacitance a side at one corner, F, and the run that measured it."""
    data = read_results(path)
    table = corner_table(data, path, corner)
    return _positive(f"{path} {corner} c_vg_pf", table.get("c_vg_pf")) * 1e-12, data["run"]


@dataclass(frozen=True)
class Candidate:
    """One array size: units per half-column, Ci2 half-columns and the figures that follow."""

    half_units: int
    ci2_halves: int
    unit_f: float
    figures: dict

    @property
    def cs_side(self):
        return 4 * self.half_units * self.unit_f

    @property
    def ci2(self):
        return 2 * self.half_units * self.ci2_halves * self.unit_f

    @property
    def a1(self):
        return 1 / self.ci2_halves


def array_pattern(ci2_halves):
    """Upper half-columns of the array, positive side left of the centre, for one Cs1 half-column."""
    if isinstance(ci2_halves, bool) or not isinstance(ci2_halves, Integral) or ci2_halves < 1:
        raise ValueError(f"Ci2 half-columns must be a positive whole number, got {ci2_halves!r}")
    before = (ci2_halves + 1) // 2
    after = ci2_halves // 2
    positive = ["CI2P"] * before + ["CS1P", "CS2P"] + ["CI2P"] * after
    negative = ["CI2N"] * after + ["CS2N", "CS1N"] + ["CI2N"] * before
    return positive + negative


def phase_two(cs_side, ci2, c_vg, goals, assumptions):
    """Kick, slewing and settling of the largest packet at cap wcs."""
    spread = 1 + assumptions.cap_spread
    cs, ci, load = cs_side * spread, ci2 * spread, assumptions.load_f * spread
    step = dac_step_v(VIN_PEAK, VREF)
    kick = kick_v(step, cs, c_vg, ci, load)
    jump = wrong_way_jump_v(kick, ci, load)
    out = output_step_v(step, cs, ci)
    travel = out + jump
    charge = packet_charge_c(out, ci, load)
    beta = feedback_factor(ci, cs, c_vg)
    tau = tau_budget_s(0.5 / FS, assumptions.gap_s, assumptions.slew_time_s, goals.settling_error)
    return {
        "step_v": step,
        "kick_v": kick,
        "jump_v": jump,
        "jump_ratio": jump / out,
        "out_step_v": out,
        "travel_v": travel,
        "packet_c": charge,
        "slew_current_a": slew_current_a(charge, assumptions.slew_time_s),
        "slew_rate_v_per_s": travel / assumptions.slew_time_s,
        "beta": beta,
        "tau_s": tau,
        "unity_hz": unity_for_tau_hz(tau, beta),
    }


def settling_need(phase, ota, current_row_a):
    """Loop crossing, second pole and supply current that the settling row needs, scaled from the measured OTA.

    The loop crossing needs the OTA's gain bandwidth raised by need/measured,
    which a smaller Miller capacitor gives at no current. The second pole
    needs the output stage's gm, so its current, raised by the ratio of the
    second poles, at the same overdrive.
    """
    crossing = 1.0 / (2.0 * math.pi * phase["tau_s"])
    second_pole = crossing * math.tan(math.radians(PHASE_MARGIN_GOAL))
    output_ratio = max(second_pole / ota.second_pole_hz, 1.0)
    current = ota.supply_a + ota.output_a * (output_ratio - 1.0)
    return {
        "loop_crossing_hz": crossing,
        "gbw_need_hz": crossing / phase["beta"],
        "gbw_ratio": crossing / phase["beta"] / ota.unity_hz,
        "second_pole_hz": second_pole,
        "output_ratio": output_ratio,
        "current_need_a": current,
        "current_fits": current <= current_row_a,
    }


def ota_noise(ktc_v2, beta, unity_hz, ota, goals, assumptions):
    """In-band and sampled OTA noise that fill the OTA's share at the modulator input, with the measured white density.

    The sampled term follows from the measured white density, and the in-band
    target is what the share leaves. The white part of the band stays as
    measured, so the flicker noise takes the cut, which a larger input-pair
    gate area gives at no current.
    """
    share = _fraction("ota_share", assumptions.ota_share)
    allowance = ktc_v2 * share / (1 - share)

    # Split 4 x allowance into the sampled white term and the in-band target
    white = ota.white_v_per_rthz**2
    sampled = sampled_ota_noise_v2(white, beta, unity_hz, OSR)
    inband = 4 * allowance - sampled
    white_inband = inband_noise_v2(white, 0.0, BAND_LOW, BAND_HIGH)
    if inband <= white_inband:
        raise ValueError(
            f"the measured white density alone gives {math.sqrt(white_inband + sampled) * 1e6:.2f} uVrms, "
            f"above the OTA's share of {math.sqrt(4 * allowance) * 1e6:.2f} uVrms"
        )
    if math.sqrt(inband) > goals.ota_noise_v:
        raise ValueError(
            f"the OTA's share gives {math.sqrt(inband) * 1e6:.1f} uVrms in band, above the "
            f"{goals.ota_noise_v * 1e6:.0f} uVrms row"
        )
    flicker = inband_noise_v2(white, ota.flicker_corner_hz, BAND_LOW, BAND_HIGH) - white_inband
    return {
        "density_v2_per_hz": white,
        "inband_v2": inband,
        "sampled_v2": sampled,
        "pair_area_factor": flicker / (inband - white_inband),
        "inband_at_input_v2": at_modulator_input(inband),
        "sampled_at_input_v2": at_modulator_input(sampled),
    }


def ota_current(density, phase, goals, assumptions):
    """Input-pair tail, Miller capacitor and supply current for class-A and class-AB outputs."""
    gm = gm_for_white_density(density, goals.hot_c, assumptions.gamma, assumptions.noise_excess)
    miller = gm / (2 * math.pi * phase["unity_hz"])

    # Take the larger tail: for noise, or to slew the Miller capacitor as fast as the output
    tail = max(tail_current_a(gm, assumptions.gm_over_id), phase["slew_rate_v_per_s"] * miller)
    clocks = clock_current_a(assumptions.clock_cap_f, goals.vdd_max, FS)
    totals = {}
    for style in ("A", "AB"):
        output = output_current_a(phase["slew_current_a"], style, assumptions.ab_ratio)
        totals[style] = supply_current_a(tail, assumptions.fold_ratio, output, assumptions.bias_a, clocks=clocks)
    return {"gm_s": gm, "miller_f": miller, "tail_a": tail, "clocks_a": clocks, "class_a_a": totals["A"], "class_ab_a": totals["AB"]}


def output_stage(currents, goals):
    """Class A where it meets the current row with a tenth to spare, else class AB, else neither."""
    if currents["class_a_a"] <= 0.9 * goals.current_a:
        return "A"
    if currents["class_ab_a"] <= goals.current_a:
        return "AB"
    raise ValueError(
        f"neither output meets the {goals.current_a * 1e3:.1f} mA row: class A "
        f"{currents['class_a_a'] * 1e3:.3f} mA, class AB {currents['class_ab_a'] * 1e3:.3f} mA"
    )


def pick_capacitance(candidates, peaks_db, goal_db):
    """Smallest Cs whose loop peak SNDR reaches the goal."""
    if len(candidates) != len(peaks_db) or not candidates:
        raise ValueError("one peak SNDR is needed for each candidate")
    ranked = sorted(zip(candidates, peaks_db), key=lambda pair: pair[0].cs_side)
    for candidate, peak in ranked:
        if _number("peak SNDR", peak) >= goal_db:
            return candidate, peak
    best = max(peaks_db)
    raise ValueError(f"no candidate reaches {goal_db:.1f} dB; the best gives {best:.1f} dB")


def largest_gain(excursions_v, range_v):
    """Ci2 half-columns of the largest a1 = 1/halves whose excursion stays inside the range, or None.

    excursions_v maps half-columns to the first state's excursion, differential.
    """
    range_v = _positive("range_v", range_v)
    if not excursions_v:
        raise ValueError("no excursion was found")
    fitting = [halves for halves, excursion in excursions_v.items() if _non_negative("excursion", excursion) <= range_v]
    return min(fitting) if fitting else None


def loop_scaling():
    """NTF and CRFB coefficients with states 1 and 2 scaled to the reference at the maximum stable amplitude."""
    from .modulator import crfb, ntf, scale

    function = ntf.synthesize(ORDER, OSR, H_INF)
    scaling = scale.scale(crfb.realize(function), VREF, FS, OSR, (VREF, VREF), seed=SEED)
    return function, scaling


def excursion_inputs(msa_dbfs):
    """Input rows of the excursion search: every tone at every level, EXCURSION_REPEATS times each."""
    from .modulator import scale, spectrum

    rows = []
    for below in EXCURSION_BELOW_DB:
        for fraction in EXCURSION_TONES:
            tone_bin = spectrum.coherent_bin(scale.RUN_SAMPLES, FS, fraction * FS / (2 * OSR))
            wave, _ = spectrum.Tone(scale.RUN_SAMPLES, tone_bin, VREF * 10 ** ((msa_dbfs - below) / 20)).wave(FS)
            rows += [wave] * EXCURSION_REPEATS
    return np.array(rows)


def excursions(scaling, sizes, unit_f, c_vg, goals, assumptions, range_v):
    """First-state excursion of each size at each a1 = 1/halves: the state less its wrong-way jump.

    Every tone runs at the stable limit and just below it, each with its own
    kT/C noise draws, and the worst sample of all counts. The search stops at
    the first a1 that keeps every size inside range_v, which is then the
    loop's a1 whatever the size, so that no size rides on a lucky noise draw.
    """
    from .modulator import loop

    waves = excursion_inputs(scaling.msa_dbfs)
    runs = len(waves)
    found = {}
    for halves in range(1, MOST_CI2_HALVES + 1):
        coefficients = scaling.coefficients.with_first_gain(1 / halves)
        ratios, noise = [], []
        for half_units in sizes:
            size = Candidate(half_units=half_units, ci2_halves=halves, unit_f=unit_f, figures={})
            phase = phase_two(size.cs_side, size.ci2, c_vg, goals, assumptions)
            ratios += [phase["jump_ratio"]] * runs
            noise += [ktc_noise_v2(size.cs_side, goals.hot_c, OSR)] * runs
        inputs = np.tile(waves, (len(sizes), 1))
        nonideal = loop.Nonideal(ktc_v2=np.array(noise), first_jump_ratio=np.array(ratios))
        run = loop.simulate(coefficients, inputs, VREF, FS, OSR, nonideal, seed=SEED)
        if not np.all(run.stable):
            raise ValueError(f"the loop ran unstable at a1 = 1/{halves} in the excursion search")
        peaks = run.excursion_peaks.reshape(len(sizes), runs).max(axis=1)
        states = run.state_peaks[:, 0].reshape(len(sizes), runs)
        for index, half_units in enumerate(sizes):
            found[(half_units, halves)] = {
                "excursion_v": float(peaks[index]),
                "state_peak_v": float(states[index].max()),
                "state_least_v": float(states[index].min()),
            }
        print(f"  a1 1/{halves}: worst excursion {peaks.max():.3f} V against {range_v:.3f} V")
        if largest_gain({halves: float(peaks.max())}, range_v) == halves:
            return found, halves
    raise ValueError(f"no a1 down to 1/{MOST_CI2_HALVES} keeps the first state inside {range_v:.3f} V")


def candidate(half_units, ci2_halves, unit_f, measured, goals, assumptions):
    """Figures of one array size at the hot corner and cap wcs."""
    size = Candidate(half_units=half_units, ci2_halves=ci2_halves, unit_f=unit_f, figures={})
    phase = phase_two(size.cs_side, size.ci2, measured.virtual_ground_f, goals, assumptions)
    ktc = ktc_noise_v2(size.cs_side, goals.hot_c, OSR)
    noise = ota_noise(ktc, phase["beta"], phase["unity_hz"], measured.ota, goals, assumptions)
    currents = ota_current(noise["density_v2_per_hz"], phase, goals, assumptions)
    need = settling_need(phase, measured.ota, goals.current_a)
    size.figures.update({"ktc_v2": ktc, **phase, **noise, **currents, **need})
    return size


def size_candidate(half_units, unit_f, swing, swing_halves, measured, goals, assumptions):
    """The size at the largest a1 inside the OTA's range, taken smaller until the settling need fits the current row."""
    for halves in range(swing_halves, MOST_CI2_HALVES + 1):
        size = candidate(half_units, halves, unit_f, measured, goals, assumptions)
        if size.figures["current_fits"]:
            break
    else:
        size = candidate(half_units, swing_halves, unit_f, measured, goals, assumptions)

    # The search stops at the swing bound, so a smaller a1 keeps the bound's excursion, an upper bound
    size.figures.update(swing.get((half_units, size.ci2_halves), swing[(half_units, swing_halves)]))
    size.figures["swing_halves"] = swing_halves
    return size


def nonideal_rows(candidates, repeats, goals, assumptions, swing_v):
    """Loop non-idealities, one row per candidate, amplitude and repeat."""
    from .modulator.loop import Integrator, Nonideal

    def column(key):
        return np.repeat([item.figures[key] for item in candidates], repeats)

    ratio = np.repeat([item.cs_side / (4 * item.ci2) for item in candidates], repeats)
    first = Integrator(
        dc_gain=10 ** (goals.dc_gain_db / 20),
        gbw_hz=column("unity_hz"),
        slew_v_per_s=2 * column("slew_rate_v_per_s"),
        beta=column("beta"),
        saturation_v=swing_v,
        capacitor_ratio=ratio,
    )
    later = Integrator(dc_gain=10 ** (assumptions.later_gain_db / 20), saturation_v=assumptions.later_swing_v)
    return Nonideal(
        integrators=(first, later, later),
        ktc_v2=column("ktc_v2"),
        ota_inband_v2=column("inband_at_input_v2"),
        ota_sampled_v2=column("sampled_at_input_v2"),
        jitter_s=assumptions.jitter_s,
    )


def loop_sndr(scaled, candidates, amplitudes_dbfs, goals, assumptions, swing_v):
    """SNDR of the loop with every non-ideality, rows candidates by amplitudes.

    Each candidate runs at its own a1, the scaled coefficients with the first
    gain set to 1/ci2_halves. Each point runs REPEATS times with its own noise,
    and the signal and noise powers are averaged before the ratio is taken.
    An unstable run voids its point.
    """
    sndr = np.empty((len(candidates), len(amplitudes_dbfs)))
    peaks = np.empty((len(candidates), len(amplitudes_dbfs), 3))
    for halves in sorted({item.ci2_halves for item in candidates}):
        rows = [index for index, item in enumerate(candidates) if item.ci2_halves == halves]
        coefficients = scaled.with_first_gain(1 / halves)
        found, states = loop_group(coefficients, [candidates[index] for index in rows], amplitudes_dbfs, goals, assumptions, swing_v)
        sndr[rows], peaks[rows] = found, states
    return sndr, peaks


def loop_group(coefficients, candidates, amplitudes_dbfs, goals, assumptions, swing_v):
    """SNDR and state peaks of candidates that share one set of coefficients."""
    from .modulator import loop, spectrum

    tone_bin = spectrum.coherent_bin(SAMPLES, FS, TONE_HZ)
    waves, slopes = [], []
    for level in amplitudes_dbfs:
        wave, slope = spectrum.Tone(SAMPLES, tone_bin, VREF * 10 ** (level / 20)).wave(FS)
        waves += [wave] * REPEATS
        slopes += [slope] * REPEATS
    rows = len(amplitudes_dbfs) * REPEATS
    nonideal = nonideal_rows(candidates, rows, goals, assumptions, swing_v)
    waves = np.tile(np.array(waves), (len(candidates), 1))
    slopes = np.tile(np.array(slopes), (len(candidates), 1))
    run = loop.simulate(coefficients, waves, VREF, FS, OSR, nonideal, slopes, seed=SEED)

    # Average each point's repeats
    shape = (len(candidates), len(amplitudes_dbfs), REPEATS)
    stable = run.stable.reshape(shape).all(axis=2)
    figures = spectrum.figures(run.output_v, tone_bin, OSR)
    signal = figures.signal_v2.reshape(shape).mean(axis=2)
    noise = figures.noise_v2.reshape(shape).mean(axis=2)
    sndr = np.where(stable, 10 * np.log10(signal / noise), -np.inf)
    peaks = run.state_peaks.reshape(shape + (3,)).max(axis=2)
    return sndr, peaks


@dataclass
class Budget:
    """The chosen design and the figures behind it."""

    assumptions: Assumptions
    goals: Goals
    measured: Measured
    ntf: object
    scaling: object
    coefficients: object
    chosen: Candidate
    candidates: list
    peaks_db: list
    measured_peaks_db: list
    peak_amplitude_dbfs: float
    dynamic_range_db: float
    first_peak_v: float
    output_stage: str
    gain_need_db: float
    static_error: float
    peak_db: float


def design_budget(limits, unit_f, measured, assumptions=None):
    """Size Cs, a1 and the OTA's noise, bandwidth and current from the noise sum, the loop and the measured OTA."""
    from .modulator import spectrum

    assumptions = assumptions or Assumptions()
    goals = Goals.from_limits(limits)
    function, scaling = loop_scaling()

    # Find each size's first-state excursion at every a1
    sizes = list(range(2, assumptions.most_units + 1))
    print(f"running the loop: first-state excursions of {len(sizes)} sizes at {MOST_CI2_HALVES} gains")
    swing, swing_halves = excursions(scaling, sizes, unit_f, measured.virtual_ground_f, goals, assumptions, measured.swing_v)

    # Size each candidate array
    candidates = []
    for half_units in sizes:
        try:
            candidates.append(size_candidate(half_units, unit_f, swing, swing_halves, measured, goals, assumptions))
        except ValueError as error:
            print(f"  {half_units} units a half-column left out: {error}")
    if not candidates:
        raise ValueError("no array size meets the swing, noise and settling equations")

    # Find each candidate's peak SNDR with its OTA target and with the measured OTA
    print(f"running the loop: {len(candidates)} sizes x {len(PEAK_AMPLITUDES)} amplitudes, {SAMPLES} samples, OTA targets")
    sndr, _ = loop_sndr(scaling.coefficients, candidates, PEAK_AMPLITUDES, goals, assumptions, measured.swing_v)
    peaks = [float(np.max(row)) for row in sndr]
    print(f"running the loop: {len(candidates)} sizes with the OTA measured at {measured.ota.corner}")
    sizes_measured = [with_ota_noise(item, measured.ota.inband_v, measured.ota) for item in candidates]
    sndr, _ = loop_sndr(scaling.coefficients, sizes_measured, PEAK_AMPLITUDES, goals, assumptions, measured.swing_v)
    measured_peaks = [float(np.max(row)) for row in sndr]
    chosen, _ = pick_capacitance(candidates, peaks, goals.sndr_db + assumptions.margin_db)

    # Sweep the chosen size down to the noise floor
    amplitudes = LOW_AMPLITUDES + PEAK_AMPLITUDES
    print(f"running the loop: {len(amplitudes)} amplitudes of the chosen size")
    sweep, state_peaks = loop_sndr(scaling.coefficients, [chosen], amplitudes, goals, assumptions, measured.swing_v)
    peak, peak_amplitude, intercept = spectrum.peak_and_range(amplitudes, sweep[0], stable_to_dbfs=scaling.msa_dbfs)
    first_peak = float(state_peaks[0, amplitudes.index(peak_amplitude), 0])

    # Check the finite-gain corner and static error at the gain row
    c_ratio = chosen.cs_side / (4 * chosen.ci2)
    gain = 10 ** (goals.dc_gain_db / 20)
    return Budget(
        assumptions=assumptions,
        goals=goals,
        measured=measured,
        ntf=function,
        scaling=scaling,
        coefficients=scaling.coefficients.with_first_gain(chosen.a1),
        chosen=chosen,
        candidates=candidates,
        peaks_db=peaks,
        measured_peaks_db=measured_peaks,
        peak_amplitude_dbfs=peak_amplitude,
        dynamic_range_db=intercept,
        first_peak_v=first_peak,
        output_stage=output_stage(chosen.figures, goals),
        gain_need_db=gain_for_corner_db(OSR, c_ratio, 10.0),
        static_error=static_error(gain, chosen.figures["beta"]),
        peak_db=peak,
    )


def with_ota_noise(size, inband_v, measured):
    """A copy of a candidate whose OTA noise terms are the measured OTA's, with in-band noise inband_v."""
    sampled = sampled_ota_noise_v2(measured.white_v_per_rthz**2, measured.beta, measured.unity_hz, OSR)
    figures = dict(size.figures)
    figures.update({
        "inband_at_input_v2": at_modulator_input(inband_v**2),
        "sampled_at_input_v2": at_modulator_input(sampled),
        "unity_hz": measured.unity_hz,
        "beta": measured.beta,
    })
    return Candidate(half_units=size.half_units, ci2_halves=size.ci2_halves, unit_f=size.unit_f, figures=figures)


def noise_needed_v(levels_v, peaks_db, goal_db):
    """The largest in-band noise whose peak SNDR still reaches the goal, interpolated between levels.

    None when even the quietest level misses; the largest level when every level reaches it.
    """
    if len(levels_v) != len(peaks_db) or len(levels_v) < 2:
        raise ValueError("give one peak SNDR for each of at least two noise levels")
    pairs = sorted(zip(levels_v, peaks_db))
    if any(not math.isfinite(_number("peak SNDR", peak)) for _, peak in pairs):
        raise ValueError("a noise level's loop was unstable")
    if pairs[0][1] < goal_db:
        return None
    for (low, low_peak), (high, high_peak) in zip(pairs, pairs[1:]):
        if high_peak < goal_db:
            return low + (high - low) * (low_peak - goal_db) / (low_peak - high_peak)
    return pairs[-1][0]


def noise_need(budget, size, goal_db):
    """The in-band OTA noise that one size needs for goal_db, with the measured OTA's white term and loop."""
    ota = budget.measured.ota
    levels = [level * 1e-6 for level in NEEDED_NOISE_UVRMS]
    sizes = [with_ota_noise(size, level, ota) for level in levels]
    print(f"running the loop: Cs {size.cs_side * 1e12:.0f} pF at {len(levels)} in-band OTA noise levels")
    sndr, _ = loop_sndr(budget.scaling.coefficients, sizes, PEAK_AMPLITUDES, budget.goals, budget.assumptions, budget.measured.swing_v)
    return noise_needed_v(levels, [float(np.max(row)) for row in sndr], goal_db)


def measured_check(budget):
    """The chosen size's SNDR with the measured OTA, and the in-band OTA noise that the goal needs there."""
    goal = budget.goals.sndr_db + budget.assumptions.margin_db
    index = budget.candidates.index(budget.chosen)
    reaching = [item for item, peak in zip(budget.candidates, budget.measured_peaks_db) if peak >= goal]
    return {
        "goal_db": goal,
        "peak_db": budget.measured_peaks_db[index],
        "reaching": reaching,
        "needed_v": noise_need(budget, budget.chosen, goal),
    }


def other_area_um2(netlists, assumptions):
    """Drawn area of the OTA and the switches, estimated from the gate and plate areas in their netlists.

    Every transistor's W x L and every cap_cmim's plate outside the array
    counts once per instance, times the drawn-area factors of the assumptions.
    """
    gates, plates = 0.0, 0.0
    for path in netlists:
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"no netlist at {path}")
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            if "w" not in values or "l" not in values:
                continue
            width, length = si_microns(values["w"], path), si_microns(values["l"], path)
            if any(name.startswith("sg13_hv_") for name in fields):
                gates += width * length
            elif "cap_cmim" in fields:
                plates += width * length
    if gates <= 0.0:
        raise ValueError(f"no transistor found in {', '.join(str(path) for path in netlists)}")
    return gates * assumptions.device_area_factor + plates * assumptions.capacitor_area_factor


def si_microns(text, path):
    """A netlist length such as 10.0u or 1e-5 in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6
    except (ValueError, IndexError) as error:
        raise ValueError(f"{path}: cannot read the length {text!r}") from error


def area_allowance(limit_um2, other_um2, unit_area_um2, unit_f, a1):
    """Capacitance a side that the area row leaves for the array, and the Cs it gives at a1.

    A side holds Cs (Cs1 and Cs2) and Ci2 = Cs/(2 a1), the CP integrator's gain.
    """
    limit_um2 = _positive("limit_um2", limit_um2)
    other_um2 = _non_negative("other_um2", other_um2)
    unit_area_um2 = _positive("unit_area_um2", unit_area_um2)
    unit_f = _positive("unit_f", unit_f)
    a1 = _positive("a1", a1)
    left = limit_um2 - other_um2
    if left <= 0.0:
        raise ValueError(f"the OTA and switches alone take {other_um2:.0f} um2 of the {limit_um2:.0f} um2 row")
    side = left / unit_area_um2 / 2 * unit_f
    return {"array_um2": left, "side_f": side, "cs_f": side / (1 + 1 / (2 * a1))}


def area_check(budget, other_um2, unit_area_um2):
    """The capacitance the area row allows, and the in-band OTA noise that the SNDR row needs at that Cs."""
    chosen = budget.chosen
    allowance = area_allowance(budget.goals.area_um2, other_um2, unit_area_um2, chosen.unit_f, chosen.a1)

    # Size the array at that Cs, which need not be a whole number of units
    half_units = allowance["cs_f"] / (4 * chosen.unit_f)
    size = candidate(half_units, chosen.ci2_halves, chosen.unit_f, budget.measured, budget.goals, budget.assumptions)
    return {**allowance, "other_um2": other_um2, "unit_area_um2": unit_area_um2, "needed_v": noise_need(budget, size, budget.goals.sndr_db)}


def print_measured(budget, check):
    """The measured OTA's loop check as the budget command prints it."""
    measured, goal = budget.measured.ota, check["goal_db"]

    def line(name, value):
        print(f"  {name:<58} {value}")

    print(f"measured OTA, {measured.corner} ({measured.run})")
    line("in band, white density", f"{measured.inband_v * 1e6:.2f} uVrms, {measured.white_v_per_rthz * 1e9:.2f} nV/rtHz")
    line("flicker corner fitted at 1 kHz", f"{measured.flicker_corner_hz / 1e3:.0f} kHz")
    line("loop crossing, beta, phase margin", f"{measured.loop_unity_hz / 1e6:.2f} MHz, {measured.beta:.3f}, {measured.phase_margin_deg:.1f} deg")
    line("second pole, two-pole estimate", f"{measured.second_pole_hz / 1e6:.1f} MHz")
    line("supply current, output stage", f"{measured.supply_a * 1e3:.3f} mA, {measured.output_a * 1e3:.3f} mA")
    for item, peak in zip(budget.candidates, budget.measured_peaks_db):
        mark = "  chosen" if item is budget.chosen else ""
        line(f"Cs {item.cs_side * 1e12:.0f} pF, a1 1/{item.ci2_halves}: peak SNDR, measured OTA", f"{peak:.2f} dB{mark}")
    if check["reaching"]:
        smallest = min(check["reaching"], key=lambda item: item.cs_side)
        print(f"  with the measured OTA, Cs {smallest.cs_side * 1e12:.0f} pF is the smallest that reaches {goal:.1f} dB")
    else:
        print(f"  no candidate Cs reaches {goal:.1f} dB with the measured OTA; the best gives {max(budget.measured_peaks_db):.2f} dB")
    print(f"  the chosen Cs is the smallest that reaches {goal:.1f} dB with an OTA at its noise target")
    needed = check["needed_v"]
    line("in-band OTA noise the goal needs at the chosen Cs", noise_text(needed))


def noise_text(needed):
    if needed is None:
        return f"below {NEEDED_NOISE_UVRMS[0]:.1f} uVrms, the quietest level run"
    if needed >= NEEDED_NOISE_UVRMS[-1] * 1e-6:
        return f"{NEEDED_NOISE_UVRMS[-1]:.1f} uVrms or more, the loudest level run"
    return f"{needed * 1e6:.2f} uVrms"


def print_area(budget, area):
    """The area row's allowance as the budget command prints it."""

    def line(name, value):
        print(f"  {name:<58} {value}")

    print(f"area row, {budget.goals.area_um2:.0f} um2 (stretch)")
    line("OTA and switches, estimated from gate and plate areas", f"{area['other_um2']:.0f} um2")
    line("array area per active unit (layout generator)", f"{area['unit_area_um2']:.0f} um2")
    line("left for the array, capacitance a side", f"{area['array_um2']:.0f} um2, {area['side_f'] * 1e12:.1f} pF")
    line(f"Cs at a1 1/{budget.chosen.ci2_halves}", f"{area['cs_f'] * 1e12:.2f} pF")
    line(f"in-band OTA noise {budget.goals.sndr_db:.0f} dB needs there", noise_text(area["needed_v"]))


def group_units(half_units, ci2_halves):
    """Units per group of the array: two half-columns of Cs1 and Cs2, 2 ci2_halves of Ci2."""
    cs = 2 * half_units
    ci2 = 2 * half_units * ci2_halves
    return {"CS1P": cs, "CS1N": cs, "CS2P": cs, "CS2N": cs, "CI2P": ci2, "CI2N": ci2}


def budget_table(budget, area, check, allowance):
    """The [budget] table of the design point."""
    chosen, figures = budget.chosen, budget.chosen.figures
    coefficients = budget.coefficients

    def signed(value, digits=4):
        return float(f"{value:.{digits}g}")

    def noise(value):
        return signed(value * 1e6, 3) if value is not None else 0.0

    return {
        "order": ORDER,
        "osr": OSR,
        "h_inf": H_INF,
        "crfb_a": [signed(value) for value in coefficients.a],
        "crfb_c": [signed(value) for value in coefficients.c],
        "crfb_g": signed(coefficients.g),
        "a1": signed(coefficients.a[0]),
        "a1_scaled": signed(budget.scaling.coefficients.a[0]),
        "msa_dbfs": budget.scaling.msa_dbfs,
        "swing_v": signed(budget.measured.swing_v, 4),
        "first_excursion_v": signed(figures["excursion_v"], 3),
        "first_swing_v": signed(figures["state_peak_v"], 3),
        "jump_ratio": signed(figures["jump_ratio"], 3),
        "cs_side_pf": signed(chosen.cs_side * 1e12),
        "ci2_pf": signed(chosen.ci2 * 1e12),
        "virtual_ground_pf": signed(budget.measured.virtual_ground_f * 1e12, 3),
        "ktc_uvrms_hot": signed(math.sqrt(figures["ktc_v2"]) * 1e6, 3),
        "ota_white_nv": signed(math.sqrt(figures["density_v2_per_hz"]) * 1e9, 3),
        "ota_inband_uvrms": signed(math.sqrt(figures["inband_v2"]) * 1e6, 3),
        "ota_sampled_uvrms": signed(math.sqrt(figures["sampled_v2"]) * 1e6, 3),
        "ota_flicker_khz": signed(budget.measured.ota.flicker_corner_hz / 1e3, 3),
        "pair_area_factor": signed(figures["pair_area_factor"], 3),
        "ota_unity_mhz": signed(figures["unity_hz"] / 1e6, 3),
        "loop_crossing_mhz": signed(figures["loop_crossing_hz"] / 1e6, 3),
        "second_pole_mhz": signed(figures["second_pole_hz"] / 1e6, 3),
        "current_need_ma": signed(figures["current_need_a"] * 1e3, 3),
        "beta": signed(figures["beta"], 3),
        "tau_ns": signed(figures["tau_s"] * 1e9, 3),
        "kick_v": signed(figures["kick_v"], 3),
        "travel_v": signed(figures["travel_v"], 3),
        "packet_pc": signed(figures["packet_c"] * 1e12, 3),
        "tail_ua": signed(figures["tail_a"] * 1e6, 3),
        "current_class_a_ma": signed(figures["class_a_a"] * 1e3, 3),
        "current_class_ab_ma": signed(figures["class_ab_a"] * 1e3, 3),
        "output_stage": budget.output_stage,
        "peak_sndr_db": signed(budget.peak_db, 4),
        "peak_amplitude_dbfs": budget.peak_amplitude_dbfs,
        "dynamic_range_db": signed(budget.dynamic_range_db, 4),
        "measured_sndr_db": signed(check["peak_db"], 4),
        "ota_noise_need_uvrms": noise(check["needed_v"]),
        "area_cs_pf": signed(allowance["cs_f"] * 1e12, 3),
        "area_noise_need_uvrms": noise(allowance["needed_v"]),
        "array_cell_area_um2": signed(area, 4),
        "seed": SEED,
        "samples": SAMPLES,
    }


def design_text(budget, point, table=None):
    """The design point rewritten with the budget's array and [budget] table."""
    chosen = budget.chosen
    tables = {
        "design": {
            "name": point.name,
            "status": "budget",
            "basis": "trowelsize budget: Cs from the noise sum and the behavioural loop, a1 from the OTA's measured swing",
        },
        "cap_array.units": group_units(chosen.half_units, chosen.ci2_halves),
        "cap_array": {"upper_halves": array_pattern(chosen.ci2_halves), "dummy_rings": point.cap_array.dummy_rings},
    }
    if table is not None:
        tables["budget"] = table
    comments = {"budget": ("Written by trowelsize budget; the figures behind the sizes above",)}
    return design_module.replace_tables(point.path.read_text(), tables, comments)


def floor_plan_area(text, folder):
    """Cell area of the array the design-point text describes, built by the layout generator."""
    from .layout import cap_array

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    candidate_point = folder / "design.toml"
    candidate_point.write_text(text)
    report = cap_array.generate(design_module.load(candidate_point), folder / "cap_array.gds")
    return report["cell_area_um2"]


def print_budget(budget, area):
    """The budget table as the command prints it."""
    chosen, figures, goals = budget.chosen, budget.chosen.figures, budget.goals
    scaling, measured = budget.scaling, budget.measured

    def line(name, value):
        print(f"  {name:<58} {value}")

    print("loop")
    line("NTF", f"order {ORDER}, OSR {OSR}, H_inf {H_INF}, optimised zeros, fs {FS / 1e6:.2f} MHz")
    line("maximum stable amplitude", f"{scaling.msa_dbfs:.2f} dBFS (full scale {VREF} V differential peak)")
    line("a1 with state 1 scaled to +-1.2 V", f"{scaling.coefficients.a[0]:.4f}")
    line("CRFB a, c, g", f"{fmt(budget.coefficients.a)}, {fmt(budget.coefficients.c)}, {budget.coefficients.g:.4g}")
    print(f"first state, {len(EXCURSION_TONES)} tones x {len(EXCURSION_BELOW_DB)} levels x {EXCURSION_REPEATS} noise draws at and below the stable limit")
    line("OTA range where its gain falls 6 dB", f"+-{measured.swing_v:.3f} V differential at {measured.swing_corner} ({measured.swing_run})")
    line("virtual-ground capacitance a side", f"{measured.virtual_ground_f * 1e12:.3f} pF at {measured.ota.corner} ({measured.virtual_ground_run})")
    line("wrong-way jump over settled step", f"{figures['jump_ratio']:.2f}")
    line("state peak (least to greatest run)", f"{figures['state_least_v']:.3f} to {figures['state_peak_v']:.3f} V differential")
    line("state less the wrong-way jump, worst sample", f"{figures['excursion_v']:.3f} V differential")
    line("state peak plus the largest jump (no sample has both)", f"{figures['state_peak_v'] + 2 * figures['jump_v']:.3f} V differential")
    line("largest a1 inside the range at every size", f"1/{figures['swing_halves']}")
    line("a1 realised (Cs1 half-columns : Ci2)", f"{budget.coefficients.a[0]:.4f} (1 : {chosen.ci2_halves})")
    if chosen.ci2_halves != figures["swing_halves"]:
        print(f"  a1 is taken down to 1/{chosen.ci2_halves}, a larger Ci2, so that the settling need fits the current row")
    print("capacitors")
    line("Cs a side, Ci2 a side", f"{chosen.cs_side * 1e12:.1f} pF, {chosen.ci2 * 1e12:.1f} pF")
    line("units per group", " ".join(f"{name} {count}" for name, count in group_units(chosen.half_units, chosen.ci2_halves).items()))
    line("array cell area (layout generator)", f"{area:.0f} um2")
    print(f"noise at the modulator input, {goals.hot_c:.0f} C")
    line("kT/C, 4kT/(Cs OSR)", f"{math.sqrt(figures['ktc_v2']) * 1e6:.2f} uVrms")
    line("OTA in band, halved", f"{math.sqrt(figures['inband_at_input_v2']) * 1e6:.2f} uVrms")
    line("OTA sampled white term, halved", f"{math.sqrt(figures['sampled_at_input_v2']) * 1e6:.2f} uVrms")
    print(f"OTA targets, from the white density and flicker fit of the OTA measured at {measured.ota.corner}")
    line("white density, flicker corner as measured", f"{math.sqrt(figures['density_v2_per_hz']) * 1e9:.1f} nV/rtHz, {measured.ota.flicker_corner_hz / 1e3:.0f} kHz")
    line("in band 20 Hz to 20 kHz (noise row)", f"{math.sqrt(figures['inband_v2']) * 1e6:.2f} uVrms (row {goals.ota_noise_v * 1e6:.0f})")
    line("input-pair gate area over today's, for that flicker noise", f"{figures['pair_area_factor']:.1f}")
    line("gain for the shaping corner 10x below band", f"{budget.gain_need_db:.1f} dB (row {goals.dc_gain_db:.0f} dB)")
    line("static error at the gain row", f"{budget.static_error * 100:.4f} %")
    print("phase 2, largest packet, cap wcs")
    line("DAC-edge step, kick, wrong-way jump a side", f"{figures['step_v']:.2f} V, {figures['kick_v']:.3f} V, {figures['jump_v']:.3f} V")
    line("settled step, travel a side", f"{figures['out_step_v']:.3f} V, {figures['travel_v']:.3f} V")
    line("packet a side, slew current", f"{figures['packet_c'] * 1e12:.2f} pC, {figures['slew_current_a'] * 1e3:.3f} mA")
    line("tau for the settling row", f"{figures['tau_s'] * 1e9:.2f} ns")
    print(f"settling need, scaled from the OTA measured at {measured.ota.corner}")
    line("beta from the virtual-ground capacitance", f"{figures['beta']:.3f}")
    line("loop crossing, OTA gain bandwidth", f"{figures['loop_crossing_hz'] / 1e6:.1f} MHz, {figures['gbw_need_hz'] / 1e6:.1f} MHz ({figures['gbw_ratio']:.2f} x measured)")
    line(f"second pole for {PHASE_MARGIN_GOAL:.0f} deg", f"{figures['second_pole_hz'] / 1e6:.1f} MHz ({figures['output_ratio']:.2f} x measured)")
    line("supply current, output stage scaled with the second pole", f"{figures['current_need_a'] * 1e3:.3f} mA (row {goals.current_a * 1e3:.1f} mA)")
    if not figures["current_fits"]:
        print(f"  the settling need does not fit the current row even at a1 1/{chosen.ci2_halves}")
    print("supply current of the budget's own OTA")
    line("tail, Miller capacitor", f"{figures['tail_a'] * 1e6:.1f} uA, {figures['miller_f'] * 1e12:.2f} pF")
    line("class A, class AB", f"{figures['class_a_a'] * 1e3:.3f} mA, {figures['class_ab_a'] * 1e3:.3f} mA (row {goals.current_a * 1e3:.1f} mA)")
    line("output stage", budget.output_stage)
    print(f"loop check, every non-ideality, OTA at its targets, {goals.hot_c:.0f} C, {REPEATS} runs a point")
    for item, peak in zip(budget.candidates, budget.peaks_db):
        mark = "  chosen" if item is chosen else ""
        line(f"Cs {item.cs_side * 1e12:.0f} pF, a1 1/{item.ci2_halves}: peak SNDR", f"{peak:.2f} dB{mark}")
    line("chosen: peak SNDR, amplitude", f"{budget.peak_db:.2f} dB at {budget.peak_amplitude_dbfs:.1f} dBFS (goal {goals.sndr_db:.0f} + {budget.assumptions.margin_db:.1f} dB)")
    line("chosen: dynamic range", f"{budget.dynamic_range_db:.1f} dB")
    line("chosen: first integrator peak at that amplitude", f"{budget.first_peak_v:.3f} V differential")
    print("assumptions")
    for name, value in budget.assumptions.rows():
        line(name, value)


def fmt(values):
    return "(" + ", ".join(f"{value:.4g}" for value in values) + ")"


def differences(committed, computed, tolerance=1e-3):
    """Keys of the design-point tables that differ between two texts, numbers to a relative tolerance."""
    old, new = tomllib.loads(committed), tomllib.loads(computed)
    found = []
    for table in ("design", "unit_cap", "cap_array", "budget"):
        before, after = old.get(table), new.get(table)
        if not isinstance(before, dict) or not isinstance(after, dict):
            found.append(f"[{table}] missing")
            continue
        for key in sorted(set(before) | set(after)):
            if not same(before.get(key), after.get(key), tolerance):
                found.append(f"[{table}] {key}: committed {before.get(key)!r}, computed {after.get(key)!r}")
    return found


def same(first, second, tolerance):
    if isinstance(first, dict) and isinstance(second, dict):
        return set(first) == set(second) and all(same(first[key], second[key], tolerance) for key in first)
    if isinstance(first, list) and isinstance(second, list):
        return len(first) == len(second) and all(same(a, b, tolerance) for a, b in zip(first, second))
    # Compare counts exactly, since one unit in a thousand lies inside the figures' tolerance
    if isinstance(first, int) and isinstance(second, int) and not isinstance(first, bool) and not isinstance(second, bool):
        return first == second
    numbers = (int, float)
    if isinstance(first, numbers) and isinstance(second, numbers) and not isinstance(first, bool):
        return math.isclose(first, second, rel_tol=tolerance, abs_tol=1e-12)
    return first == second
