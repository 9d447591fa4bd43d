"""Budget hand equations against hand calculations."""

import math

import pytest

from trowelsize import budget
from compare import refuse

K = 1.380649e-23
PF = 1e-12
NS = 1e-9
UV = 1e-6


def check(label, value, hand, rel=1e-3):
    """Print a computed value beside its hand value and compare them."""
    print(f"{label}: computed {value:.6g}, hand {hand:.6g}")
    assert value == pytest.approx(hand, rel=rel)



def test_ktc_noise_at_27_and_125_c():
    # 4 x 1.380649e-23 x 300.15 / (8e-12 x 128) = 1.6188e-11 V^2, 4.02 uVrms
    hand_27 = math.sqrt(4 * 1.380649e-23 * 300.15 / (8e-12 * 128))
    check("kT/C at 8 pF, 27 C, OSR 128 (V rms)", math.sqrt(budget.ktc_noise_v2(8 * PF, 27, 128)),
          4.023e-6)
    check("same against the written-out product", hand_27, 4.023e-6)

    # 4 x 1.380649e-23 x 398.15 / (8e-12 x 128) = 2.1473e-11 V^2, 4.63 uVrms
    check("kT/C at 8 pF, 125 C, OSR 128 (V rms)", math.sqrt(budget.ktc_noise_v2(8 * PF, 125, 128)),
          4.634e-6)


def test_cs_for_ktc_noise_inverts():
    # 4 x 1.380649e-23 x 300.15 / ((4e-6)^2 x 128) = 8.094 pF
    check("Cs for 4 uVrms at 27 C, OSR 128 (F)", budget.cs_for_ktc_noise((4 * UV) ** 2, 27, 128),
          8.094e-12)
    noise = budget.ktc_noise_v2(6.5 * PF, 125, 128)
    check("Cs back from its own kT/C (F)", budget.cs_for_ktc_noise(noise, 125, 128), 6.5e-12, 1e-12)


def test_ktc_noise_limits():
    print("kT/C just above absolute zero")
    assert budget.ktc_noise_v2(8 * PF, -273.14, 128) > 0
    refuse(budget.ktc_noise_v2, 8 * PF, -273.15, 128)
    refuse(budget.ktc_noise_v2, 0.0, 27, 128)
    refuse(budget.ktc_noise_v2, -1e-15, 27, 128)
    refuse(budget.ktc_noise_v2, 8 * PF, 27, 0)
    refuse(budget.cs_for_ktc_noise, 0.0, 27, 128)


def test_inband_noise_integral():
    # 1e-16 x ((20000 - 20) + 1000 x ln(20000/20))
    #   = 1e-16 x (19980 + 6907.76) = 2.6888e-12 V^2
    hand = 1e-16 * (19980 + 1000 * math.log(1000))
    check("in-band 1e-16 V^2/Hz, 1 kHz corner (V^2)", budget.inband_noise_v2(1e-16, 1e3), 2.6888e-12)
    check("same against the written-out sum", hand, 2.6888e-12)

    # 1e-16 x (20000 - 20) = 1.998e-12 V^2 with no flicker
    check("in-band white only (V^2)", budget.inband_noise_v2(1e-16, 0.0), 1.998e-12)


def test_inband_noise_limits():
    print("band just wider than nothing")
    assert budget.inband_noise_v2(1e-16, 0.0, 20.0, 20.0 * (1 + 1e-9)) > 0
    refuse(budget.inband_noise_v2, 1e-16, 0.0, 20.0, 20.0)
    refuse(budget.inband_noise_v2, 1e-16, -1e-9)
    refuse(budget.inband_noise_v2, 0.0, 1e3)
    refuse(budget.inband_noise_v2, 1e-16, 1e3, 0.0, 20e3)


def test_flicker_fit_recovers_the_model():
    # white 1e-16, corner 1 kHz: S(1k) = 1e-16 x 2 = 2e-16, S(20k) = 1e-16 x 1.05 = 1.05e-16
    white, corner = budget.flicker_fit(math.sqrt(2e-16), 1e3, math.sqrt(1.05e-16), 20e3)
    check("fitted white density (V^2/Hz)", white, 1e-16, 1e-9)
    check("fitted flicker corner (Hz)", corner, 1e3, 1e-9)


def test_flicker_fit_limits():
    print("equal densities give a white spectrum")
    white, corner = budget.flicker_fit(10e-9, 1e3, 10e-9, 20e3)
    check("white of a flat spectrum (V^2/Hz)", white, 1e-16, 1e-12)
    assert corner == pytest.approx(0.0, abs=1e-9)

    # Refuse a rising density
    refuse(budget.flicker_fit, 10e-9 * (1 - 1e-6), 1e3, 10e-9, 20e3)

    # Refuse equal or falling frequencies
    refuse(budget.flicker_fit, 20e-9, 1e3, 10e-9, 1e3)
    refuse(budget.flicker_fit, 20e-9, 20e3, 10e-9, 1e3)

    # Refuse densities not positive
    refuse(budget.flicker_fit, 0.0, 1e3, 0.0, 20e3)
    refuse(budget.flicker_fit, 20e-9, 1e3, -10e-9, 20e3)

    # Step across the 1/f slope, where S f at 20 kHz equals S f at 1 kHz
    low = 20e-9
    edge = math.sqrt(low**2 * 1e3 / 20e3)
    white, corner = budget.flicker_fit(low, 1e3, edge * (1 + 1e-6), 20e3)
    print(f"just inside 1/f: white {white:.3g} V^2/Hz, corner {corner:.3g} Hz")
    assert white > 0 and corner > 1e6
    refuse(budget.flicker_fit, low, 1e3, edge * (1 - 1e-6), 20e3)


def test_sampled_ota_noise():
    # 1e-16 x 1.5708 x 0.762 x 24e6 / 128 = 2.2443e-11 V^2, 4.74 uVrms at the OTA
    hand = 1e-16 * (math.pi / 2) * 0.762 * 24e6 / 128
    check("sampled OTA noise (V^2)", budget.sampled_ota_noise_v2(1e-16, 0.762, 24e6, 128), 2.2443e-11)
    check("same against the written-out product", hand, 2.2443e-11)

    # Half of 4.74 uVrms is 2.37 uVrms at the modulator input
    at_input = budget.at_modulator_input(budget.sampled_ota_noise_v2(1e-16, 0.762, 24e6, 128))
    check("sampled OTA noise at the modulator input (V rms)", math.sqrt(at_input), 2.369e-6)


def test_sampled_ota_noise_limits():
    print("beta of exactly 1 is a unity-gain loop")
    assert budget.sampled_ota_noise_v2(1e-16, 1.0, 24e6, 128) > 0
    refuse(budget.sampled_ota_noise_v2, 1e-16, 1.0 + 1e-9, 24e6, 128)
    refuse(budget.sampled_ota_noise_v2, 1e-16, 0.0, 24e6, 128)
    refuse(budget.sampled_ota_noise_v2, 1e-16, 0.762, 0.0, 128)
    refuse(budget.sampled_ota_noise_v2, 1e-16, 0.762, 24e6, 0)
    refuse(budget.sampled_ota_noise_v2, -1e-16, 0.762, 24e6, 128)


def test_at_modulator_input_is_half_amplitude():
    # 8 uVrms at the OTA is 4 uVrms at the modulator input
    check("8 uVrms referred to the input (V rms)",
          math.sqrt(budget.at_modulator_input((8 * UV) ** 2)), 4e-6)
    refuse(budget.at_modulator_input, -1e-30)


def test_noise_sum_and_sndr():
    # (3 uV)^2 + (4 uV)^2 + 0 = (5 uV)^2
    total = budget.noise_sum_v2((3 * UV) ** 2, (4 * UV) ** 2, 0.0)
    check("sum of 3 and 4 uVrms (V rms)", math.sqrt(total), 5e-6)

    # 20 log10(0.5 V / 5 uV) = 100 dB
    check("SNDR of 0.5 Vrms over 5 uVrms (dB)", budget.sndr_db(0.5, total), 100.0, 1e-9)

    # 20 log10((1.2/sqrt(2)) / 8.485 uV) = 100 dB at full scale
    check("SNDR at full scale over 8.485 uVrms (dB)",
          budget.sndr_db(1.2 / math.sqrt(2), (8.4853 * UV) ** 2), 100.0, 1e-5)


def test_noise_sum_limits():
    print("a zero term is allowed")
    assert budget.noise_sum_v2(0.0) == 0.0
    refuse(budget.noise_sum_v2, 1e-12, -1e-30)
    refuse(budget.noise_sum_v2, 1e-12, math.inf)
    refuse(budget.noise_sum_v2, 1e-12, None)
    refuse(budget.noise_sum_v2)
    refuse(budget.sndr_db, 0.5, 0.0)
    refuse(budget.sndr_db, 0.0, 1e-12)


def test_integrator_pole_matches_report_equation_56():
    # C1 = C2: (A0 + 1)/(A0 + 2) = 1001/1002 at A0 = 1000
    check("pole at A0 1000, C1/C2 1", budget.integrator_pole(1000, 1.0), 1001 / 1002, 1e-12)

    # CP integrator, C1/C2 = (8 pF/4)/8 pF = 0.25: 1001/1001.25
    check("pole at A0 1000, C1/C2 0.25", budget.integrator_pole(1000, 0.25), 1001 / 1001.25, 1e-12)


def test_shaping_corner():
    # 5.12e6 / (2 pi) x ln(1002/1001) = 814.88e3 x 9.985e-4 = 813.65 Hz
    check("corner of pole 1001/1002 at 5.12 MHz (Hz)", budget.shaping_corner_hz(1001 / 1002, 5.12e6),
          813.65)

    # Compare with the report's equation (58), fs/(2 pi (A0 + 2)) = 813.25 Hz
    check("same against fs/(2 pi (A0 + 2))", budget.shaping_corner_hz(1001 / 1002, 5.12e6),
          5.12e6 / (2 * math.pi * 1002), 1e-3)


def test_shaping_corner_limits():
    print("pole of exactly 1 has no corner")
    assert budget.shaping_corner_hz(1.0, 5.12e6) == 0.0
    refuse(budget.shaping_corner_hz, 1.0 + 1e-9, 5.12e6)
    refuse(budget.shaping_corner_hz, 0.0, 5.12e6)
    refuse(budget.shaping_corner_hz, 0.999, 0.0)
    refuse(budget.integrator_pole, 0.0, 1.0)
    refuse(budget.integrator_pole, 1000, 0.0)


def test_gain_for_corner_hand_point():
    # x = pi/(10 x 128) = 2.4544e-3, A0 = 1/(exp(x) - 1) - 1 = 406.94 - 1 = 405.94
    x = math.pi / (10 * 128)
    hand = 1 / (math.exp(x) - 1) - 1
    check("least A0 for OSR 128, C1/C2 1, margin 10", budget.gain_for_corner(128, 1.0, 10), 405.94)
    check("same against the written-out solution", hand, 405.94)

    # 20 log10(405.94) = 52.17 dB
    check("least A0 in dB", budget.gain_for_corner_db(128, 1.0, 10), 52.17)

    # CP integrator, C1/C2 = 0.25: 0.25 x 406.94 - 1 = 100.73
    check("least A0 for OSR 128, C1/C2 0.25, margin 10", budget.gain_for_corner(128, 0.25, 10), 100.73)


@pytest.mark.parametrize("osr, margin", [(128, 10), (64, 4), (256, 30)])
def test_gain_for_corner_reduces_to_report(osr, margin):
    # Compare with the report's pi (A0 + 2) = margin x osr
    report = margin * osr / math.pi - 2
    gain = budget.gain_for_corner(osr, 1.0, margin)
    print(f"OSR {osr}, margin {margin}: A0 {gain:.2f}, report's pi (A0 + 2) rule {report:.2f}")
    assert gain == pytest.approx(report, rel=0.01)

    # Put the gain back through the pole and corner
    fs = 5.12e6
    corner = budget.shaping_corner_hz(budget.integrator_pole(gain, 1.0), fs)
    check(f"corner at that gain against band edge / {margin} (Hz)", corner, fs / (2 * osr) / margin,
          1e-9)


def test_gain_for_corner_limits():
    # A0 reaches 0 at margin x osr = pi / ln 2 = 4.532 for C1/C2 = 1
    edge = math.pi / math.log(2)
    print(f"edge at margin x OSR = {edge:.4f}")
    assert budget.gain_for_corner(1, 1.0, edge * (1 + 1e-6)) > 0
    refuse(budget.gain_for_corner, 1, 1.0, edge * (1 - 1e-6))
    refuse(budget.gain_for_corner, 0, 1.0, 10)
    refuse(budget.gain_for_corner, 128, 1.0, 0.0)


def test_static_error_and_feedback_factor():
    # 8/(8 + 8/4 + 0.5) = 8/10.5 = 0.7619
    beta = budget.feedback_factor(8 * PF, 8 * PF, 0.5 * PF)
    check("beta at Ci2 8 pF, Cs 8 pF, C_vg 0.5 pF", beta, 8 / 10.5, 1e-12)

    # 1/(1 + 10000 x 0.7619) = 1.3123e-4
    check("static error at A0 80 dB", budget.static_error(1e4, beta), 1.3123e-4)

    print("C_vg of zero is allowed")
    check("beta with no C_vg", budget.feedback_factor(8 * PF, 8 * PF, 0.0), 0.8, 1e-12)
    refuse(budget.feedback_factor, 8 * PF, 8 * PF, -1e-18)
    refuse(budget.feedback_factor, 0.0, 8 * PF, 0.5 * PF)
    refuse(budget.static_error, 1e4, 1.0 + 1e-9)
    refuse(budget.static_error, 0.0, 0.7)


def test_dac_step():
    # +0.6 V input, DAC at -1.2 V: |-1.2 - 2 x 0.6| = 2.4 V
    check("largest DAC-edge step (V)", budget.dac_step_v(), 2.4, 1e-12)

    # Unequal peaks: |-1.0 - 2 x 0.5| = 2.0 V
    check("step at 0.5 V input, 1.0 V DAC (V)", budget.dac_step_v(0.5, 1.0), 2.0, 1e-12)
    refuse(budget.dac_step_v, 0.0, 1.2)
    refuse(budget.dac_step_v, 0.6, -1.2)


def test_kick_jump_and_travel():
    step = budget.dac_step_v()

    # Ci2 in series with CL: 8 x 3.3 / 11.3 = 2.3363 pF
    # Kick: 2.4 x 2 / (2 + 0.5 + 2.3363) = 4.8 / 4.8363 = 0.9925 V
    kick = budget.kick_v(step, 8 * PF, 0.5 * PF, 8 * PF, 3.3 * PF)
    check("virtual-ground kick (V)", kick, 0.9925)

    # Wrong-way jump: 0.9925 x 8 / 11.3 = 0.7027 V
    check("wrong-way jump (V)", budget.wrong_way_jump_v(kick, 8 * PF, 3.3 * PF), 0.7027)

    # Settled output step: 2.4 x 2 / 8 = 0.6 V
    check("settled output step (V)", budget.output_step_v(step, 8 * PF, 8 * PF), 0.6, 1e-12)

    # Travel: 0.6 + 0.7027 = 1.3027 V
    check("slew travel (V)", budget.slew_travel_v(step, 8 * PF, 0.5 * PF, 8 * PF, 3.3 * PF), 1.3027)


def test_packet_and_slew_current():
    # (3.3 + 8) pF x 0.6 V = 6.78 pC
    charge = budget.packet_charge_c(0.6, 8 * PF, 3.3 * PF)
    check("packet charge (C)", charge, 6.78e-12, 1e-12)

    # 6.78 pC / 20 ns = 0.339 mA
    check("slew current (A)", budget.slew_current_a(charge, 20 * NS), 0.339e-3, 1e-12)
    refuse(budget.slew_current_a, charge, 0.0)
    refuse(budget.packet_charge_c, 0.6, 8 * PF, 0.0)


def test_settling_budget():
    # ln(1/0.0002) = ln 5000 = 8.517
    check("taus to 0.02 %", budget.settling_taus(2e-4), 8.517)

    # (97.66 - 3 - 20) ns / 8.517 = 74.66 / 8.517 = 8.766 ns
    tau = budget.tau_budget_s(97.66 * NS, 3 * NS, 20 * NS, 2e-4)
    check("tau budget (s)", tau, 8.766e-9)

    # 1 / (2 pi x 0.7619 x 8.766 ns) = 23.83 MHz
    check("unity-gain frequency for that tau (Hz)", budget.unity_for_tau_hz(tau, 8 / 10.5), 23.83e6)

    # exp(-74.66 / 8.766) = exp(-8.517) = 0.0002
    check("single-pole error at 74.66 ns", budget.single_pole_error(74.66 * NS, tau), 2e-4, 1e-9)
    check("single-pole error at time 0", budget.single_pole_error(0.0, tau), 1.0, 1e-12)


def test_settling_limits():
    # Leave time just above and just below zero
    left = 97.66 * NS - 3 * NS
    print("slew time 1 ps short of the time left")
    assert budget.tau_budget_s(97.66 * NS, 3 * NS, left - 1e-12, 2e-4) > 0
    refuse(budget.tau_budget_s, 97.66 * NS, 3 * NS, left + 1e-12, 2e-4)

    # Keep the error inside 0 to 1
    print("error just below 1")
    assert budget.settling_taus(1 - 1e-9) > 0
    refuse(budget.settling_taus, 1.0)
    refuse(budget.settling_taus, 0.0)
    refuse(budget.tau_budget_s, 97.66 * NS, -1e-12, 20 * NS, 2e-4)
    refuse(budget.unity_for_tau_hz, 0.0, 0.76)
    refuse(budget.single_pole_error, -1e-12, 8 * NS)


def test_gm_and_tail():
    # 8 x 1.380649e-23 x 300.15 x (2/3) x (1 + 1) / 1e-16 = 4.420e-4 S
    gm = budget.gm_for_white_density(1e-16, 27, 2 / 3, 1.0)
    check("gm for 10 nV/sqrt(Hz) at 27 C (S)", gm, 4.420e-4)
    check("same against the written-out product", 8 * K * 300.15 * (2 / 3) * 2 / 1e-16, 4.420e-4)

    # 2 x 4.420e-4 / 15 = 58.94 uA
    check("tail current at gm/Id 15 (A)", budget.tail_current_a(gm, 15), 58.94e-6)

    print("no excess noise is allowed")
    check("gm with excess 0 (S)", budget.gm_for_white_density(1e-16, 27, 2 / 3, 0.0), 2.210e-4)
    refuse(budget.gm_for_white_density, 1e-16, 27, 2 / 3, -1e-9)
    refuse(budget.gm_for_white_density, 0.0, 27)
    refuse(budget.tail_current_a, 4.4e-4, 0.0)


def test_supply_current_hand_sum():
    # Folding sources: 2 x (60/2 + 1.0 x 60/2) = 120 uA
    # Sum: 120 + 2 x 350 + 20 + 10 + 15 = 865 uA
    total = budget.supply_current_a(60e-6, 1.0, 350e-6, 20e-6, 10e-6, 15e-6)
    check("supply current, class A (A)", total, 865e-6, 1e-12)

    # Folding sources: 2 x (60/2 + 1.5 x 60/2) = 150 uA, and 150 + 2 x 85 + 20 = 340 uA
    total = budget.supply_current_a(60e-6, 1.5, 85e-6, 20e-6)
    check("supply current, class AB, no CMFB or clocks (A)", total, 340e-6, 1e-12)
    refuse(budget.supply_current_a, 60e-6, 1.0, 350e-6, -1e-9)
    refuse(budget.supply_current_a, 0.0, 1.0, 350e-6, 20e-6)


def test_output_current_styles():
    # Class A: 0.339 mA; class AB: 0.339 / 4 = 84.75 uA
    check("class A quiescent (A)", budget.output_current_a(0.339e-3, "A"), 0.339e-3, 1e-12)
    check("class AB quiescent (A)", budget.output_current_a(0.339e-3, "AB"), 84.75e-6, 1e-12)

    print("a peak-over-quiescent ratio of 1 is allowed")
    check("class AB at ratio 1 (A)", budget.output_current_a(0.339e-3, "AB", 1.0), 0.339e-3, 1e-12)
    refuse(budget.output_current_a, 0.339e-3, "AB", 1.0 - 1e-9)
    refuse(budget.output_current_a, 0.339e-3, "B")
    refuse(budget.output_current_a, 0.339e-3, "a")


def test_clock_current():
    # 2 pF x 3.3 V x 5.12 MHz = 33.79 uA
    check("clock current (A)", budget.clock_current_a(2 * PF, 3.3, 5.12e6), 33.792e-6, 1e-12)
    refuse(budget.clock_current_a, 2 * PF, 0.0, 5.12e6)


def test_units_for():
    # 4 pF / 0.5 pF = 8 units, 7.74 pF / 0.5 pF = 15.48, so 15 units
    print(f"units of 4 pF: {budget.units_for(4 * PF, 0.5 * PF)}, hand 8")
    assert budget.units_for(4 * PF, 0.5 * PF) == 8
    print(f"units of 7.74 pF: {budget.units_for(7.74 * PF, 0.5 * PF)}, hand 15")
    assert budget.units_for(7.74 * PF, 0.5 * PF) == 15

    # Round around half a unit
    print("0.2501 pF is one unit, 0.2499 pF is none")
    assert budget.units_for(0.2501 * PF, 0.5 * PF) == 1

    # Round exact halves up, 1.25 pF / 0.5 pF = 2.5 to 3 units
    print(f"units of 1.25 pF: {budget.units_for(1.25 * PF, 0.5 * PF)}, hand 3")
    assert budget.units_for(1.25 * PF, 0.5 * PF) == 3
    assert budget.units_for(0.25 * PF, 0.5 * PF) == 1
    refuse(budget.units_for, 0.2499 * PF, 0.5 * PF)
    refuse(budget.units_for, 4 * PF, 0.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_realisable_gain_picks_greatest_in_both_orders(order):
    choices = [(7, 16), (8, 16), (9, 16), (5, 16)]
    if order == "reversed":
        choices = choices[::-1]
    print(f"choices {choices}")

    # 9/16 = 0.5625 is above 0.55, so 8/16 = 0.5 is the greatest allowed
    picked = budget.realisable_gain(0.55, choices)
    print(f"target 0.55: picked {picked}, hand (8, 16)")
    assert picked == (8, 16)

    # Allow 8/16 at a target of exactly 0.5
    assert budget.realisable_gain(0.5, choices) == (8, 16)

    # Fall to 7/16 = 0.4375 just below 0.5
    picked = budget.realisable_gain(0.5 - 1e-9, choices)
    print(f"target just below 0.5: picked {picked}, hand (7, 16)")
    assert picked == (7, 16)

    # Refuse a target below 5/16 = 0.3125
    assert budget.realisable_gain(5 / 16, choices) == (5, 16)
    refuse(budget.realisable_gain, 5 / 16 - 1e-9, choices)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_realisable_gain_tie_takes_more_units(order):
    choices = [(4, 8), (8, 16)]
    if order == "reversed":
        choices = choices[::-1]
    picked = budget.realisable_gain(0.5, choices)
    print(f"tie {choices}: picked {picked}, hand (8, 16)")
    assert picked == (8, 16)


@pytest.mark.parametrize(
    "choices",
    [None, [], "816", [(8,)], [(8, 16, 2)], [8], [(8.0, 16)], [(0, 16)], [(8, -16)], [(True, 16)],
     [(8, None)], [("8", 16)]],
)
def test_realisable_gain_refuses_garbled_choices(choices):
    refuse(budget.realisable_gain, 0.5, choices)


GOOD_CALLS = [
    (budget.ktc_noise_v2, (8 * PF, 27, 128)),
    (budget.cs_for_ktc_noise, (1.6e-11, 27, 128)),
    (budget.inband_noise_v2, (1e-16, 1e3, 20.0, 20e3)),
    (budget.flicker_fit, (14e-9, 1e3, 10e-9, 20e3)),
    (budget.sampled_ota_noise_v2, (1e-16, 0.76, 24e6, 128)),
    (budget.at_modulator_input, (1e-11,)),
    (budget.noise_sum_v2, (1e-11, 2e-11)),
    (budget.sndr_db, (0.85, 1e-10)),
    (budget.integrator_pole, (1e4, 0.25)),
    (budget.shaping_corner_hz, (0.999, 5.12e6)),
    (budget.gain_for_corner, (128, 0.25, 10)),
    (budget.gain_for_corner_db, (128, 0.25, 10)),
    (budget.static_error, (1e4, 0.76)),
    (budget.feedback_factor, (8 * PF, 8 * PF, 0.5 * PF)),
    (budget.dac_step_v, (0.6, 1.2)),
    (budget.kick_v, (2.4, 8 * PF, 0.5 * PF, 8 * PF, 3.3 * PF)),
    (budget.wrong_way_jump_v, (1.0, 8 * PF, 3.3 * PF)),
    (budget.output_step_v, (2.4, 8 * PF, 8 * PF)),
    (budget.slew_travel_v, (2.4, 8 * PF, 0.5 * PF, 8 * PF, 3.3 * PF)),
    (budget.packet_charge_c, (0.6, 8 * PF, 3.3 * PF)),
    (budget.slew_current_a, (6.8e-12, 20 * NS)),
    (budget.settling_taus, (2e-4,)),
    (budget.tau_budget_s, (97.66 * NS, 3 * NS, 20 * NS, 2e-4)),
    (budget.unity_for_tau_hz, (8 * NS, 0.76)),
    (budget.single_pole_error, (70 * NS, 8 * NS)),
    (budget.gm_for_white_density, (1e-16, 27, 2 / 3, 1.0)),
    (budget.tail_current_a, (4.4e-4, 15)),
    (budget.supply_current_a, (60e-6, 1.0, 350e-6, 20e-6, 10e-6, 15e-6)),
    (budget.output_current_a, (0.34e-3, "AB", 4.0)),
    (budget.clock_current_a, (2 * PF, 3.3, 5.12e6)),
    (budget.units_for, (4 * PF, 0.5 * PF)),
    (budget.realisable_gain, (0.5, [(8, 16)])),
]


@pytest.mark.parametrize("call, args", GOOD_CALLS, ids=[call.__name__ for call, _ in GOOD_CALLS])
def test_garbled_arguments_are_refused(call, args):
    result = call(*args)
    print(f"{call.__name__}{args!r} = {result!r}")
    for position in range(len(args)):
        for bad in (None, "8p", math.nan):
            garbled = args[:position] + (bad,) + args[position + 1:]
            with pytest.raises(ValueError):
                call(*garbled)
    print(f"{call.__name__}: None, text and NaN refused in each of {len(args)} arguments")
