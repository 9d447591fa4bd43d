"""Noise-budget trend study against the report's tables."""

import math
import struct

import numpy as np
import pytest

from trowelsize.modulator import trend
from compare import check, refuse

# Report figures and swept values, tables 8 to 15
SWEEPS = {
    "8": ("dc_gain_db", [(80, 124.2), (60, 123.9), (54, 123.9), (52, 122.5), (50, 120.4)]),
    "10": ("saturation_v", [(3, 124.2), (2.5, 124.2), (2, 124.2), (1, 124.2), (0.8, 120.3), (0.6, 104.9)]),
    "11": ("cs_f", [(2.5e-12, 101.8), (2e-12, 99.9), (1.5e-12, 97.7), (1e-12, 96.6), (0.5e-12, 93.0)]),
    "12": ("vn_v", [(50e-6, 97.7), (20e-6, 105.7), (10e-6, 111.4), (8.3e-6, 112.8), (5e-6, 116.6)]),
    "13": (
        "jitter_s",
        [(34e-12, 124.2), (68e-12, 124.2), (100e-12, 123.4), (150e-12, 122.5), (200e-12, 121.5),
         (250e-12, 120.7), (300e-12, 119.0)],
    ),
}
SETTLING = [
    (12, 100, 124.2), (12, 90, 118.8), (12, 80, 112.8), (20, 80, 123.3), (30, 80, 123.9), (40, 80, 124.2),
    (40, 70, 124.2), (40, 60, 124.2), (40, 50, 124.2), (40, 40, 124.2), (40, 30, 121.8), (50, 30, 124.2),
]
OVERALL = {
    "14": [124.2, 123.9, 124.2, 124.2, 123.6, 124.2, 96.6, 112.8, (95.0, 96.5)],
    "15": [134.8, 130.6, 134.8, 134.8, 134.8, 130.7, 110.4, 108.0, (107.0, 107.5)],
}
SMOKE_SAMPLES = 4096
RANGE_SAMPLES = 16384



def figures(name):
    return [entry.report_db for entry in trend.lookup(name).rows]


def test_sweep_tables_hold_every_report_row():
    for name, (parameter, rows) in SWEEPS.items():
        entry = trend.lookup(name)
        print(f"table {name}: {len(entry.rows)} rows of {parameter}")
        assert [entry_row.settings[parameter] for entry_row in entry.rows] == pytest.approx([value for value, _ in rows])
        assert figures(name) == [(snr, snr) for _, snr in rows]
        assert all(len(entry_row.change) == 1 for entry_row in entry.rows)


def test_settling_table_holds_every_report_row():
    entry = trend.lookup("9")
    print(f"table 9: {len(entry.rows)} rows of GBW and slew rate")
    assert [row.settings["gbw_hz"] for row in entry.rows] == pytest.approx([gbw * 1e6 for gbw, _, _ in SETTLING])
    assert [row.settings["slew_v_per_us"] for row in entry.rows] == [sr for _, sr, _ in SETTLING]
    assert figures("9") == [(snr, snr) for _, _, snr in SETTLING]


def test_overall_tables_hold_every_report_row():
    for name, expected in OVERALL.items():
        print(f"table {name}: {len(expected)} rows")
        assert figures(name) == [value if isinstance(value, tuple) else (value, value) for value in expected]
    assert trend.lookup("15").rows[1].settings["dc_gain_db"] == (58, 58, 50)
    assert trend.lookup("14").rows[-1].settings == {
        "dc_gain_db": 54, "gbw_hz": 50e6, "slew_v_per_us": 30, "saturation_v": 1.0,
        "jitter_s": 34e-12, "cs_f": 1e-12, "vn_v": 8.3e-6,
    }
    assert set(trend.TABLES) == {"8", "9", "10", "11", "12", "13", "14", "15"}


def test_operating_points_match_hand_calculation():
    # 2 x 22.05 kHz x 128 and the tone of eq. (62), 10^(-124/20) / (2 pi 34 ps)
    print(f"fs {trend.NOISE_ANALYSIS.fs} Hz, tone {trend.TONE_HZ:.2f} Hz")
    assert trend.NOISE_ANALYSIS.fs == pytest.approx(5.6448e6)
    assert trend.TONE_HZ == pytest.approx(2953.53, abs=0.01)
    assert trend.BEHAVIOURAL_MODEL.fs == pytest.approx(2 * 20e3 * 256)

    # 1.380649e-23 x 300.15 / (1 pF x 128) and (8.3 uV)^2 / 128
    print(f"kT/C {trend.ktc_v2(1e-12, 128):.5g} V^2, op-amp {trend.opamp_v2(8.3e-6, 128):.5g} V^2")
    assert trend.ktc_v2(1e-12, 128) == pytest.approx(3.23752e-11, rel=1e-5)
    assert trend.opamp_v2(8.3e-6, 128) == pytest.approx(5.38203e-13, rel=1e-5)


def test_nonideal_carries_each_row_to_the_loop():
    changes = [{}, {"dc_gain_db": (58, 58, 50), "slew_v_per_us": 30}, {"cs_f": 10e-12, "jitter_s": 17e-12}]
    settings = trend.nonideal(changes, 256)
    gains = [stage.dc_gain for stage in settings.integrators]
    print(f"gains {gains}")
    assert [gain[1] for gain in gains] == pytest.approx([10 ** (58 / 20), 10 ** (58 / 20), 10 ** (50 / 20)])
    assert all(np.isinf(gain[0]) and np.isinf(gain[2]) for gain in gains)
    assert settings.integrators[0].slew_v_per_s[1] == pytest.approx(30e6)
    assert np.isinf(settings.integrators[2].slew_v_per_s[0])
    assert settings.ktc_v2[2] == pytest.approx(1.380649e-23 * 300.15 / (10e-12 * 256))
    assert list(settings.ktc_v2[:2]) == [0.0, 0.0]
    assert list(settings.jitter_s) == pytest.approx([0.0, 0.0, 17e-12])


def test_unknown_table_fails():
    refuse(trend.lookup, "16")
    refuse(trend.lookup, "eight")
    refuse(trend.run_study, ["8", "7"])
    refuse(trend.run_study, [])


def test_garbled_rows_fail():
    refuse(trend.make_row, "50 dB", "120.4 dB", {"dc_gain_db": 50})
    refuse(trend.make_row, "50 dB", None, {"dc_gain_db": 50})
    refuse(trend.make_row, "50 dB", math.nan, {"dc_gain_db": 50})
    refuse(trend.make_row, "50 dB", True, {"dc_gain_db": 50})
    refuse(trend.make_row, "All", (96.5, 95.0), {})
    refuse(trend.make_row, "All", (95.0, 96.0, 96.5), {})
    refuse(trend.make_row, "", 120.4, {"dc_gain_db": 50})
    refuse(trend.make_row, "50 dB", 120.4, {"gain_db": 50})
    refuse(trend.make_row, "50 dB", 120.4, {"dc_gain_db": "50"})
    refuse(trend.make_row, "50 dB", 120.4, {"dc_gain_db": (58, 50)})
    refuse(trend.make_row, "Cs", 96.6, {"cs_f": (1e-12, 1e-12, 1e-12)})
    refuse(trend.make_row, "Cs", 96.6, [("cs_f", 1e-12)])

    # Zero is just past the lower limit of every parameter
    refuse(trend.make_row, "Cs", 96.6, {"cs_f": 0.0})
    refuse(trend.make_row, "Cs", 96.6, {"cs_f": -1e-12})
    refuse(trend.make_row, "jitter", 124.2, {"jitter_s": math.inf})
    print("smallest positive capacitor taken")
    assert trend.make_row("Cs", 96.6, {"cs_f": 1e-18}).random


def test_garbled_tables_fail():
    rows = (("1 pF", 96.6, {"cs_f": 1e-12}), ("2 pF", 99.9, {"cs_f": 2e-12}))
    refuse(trend.table, "x", "kT/C", trend.NOISE_ANALYSIS, ())
    refuse(trend.table, "x", "kT/C", trend.NOISE_ANALYSIS, (rows[0], rows[0]))
    refuse(trend.table, "x", "kT/C", trend.NOISE_ANALYSIS, (rows[0], ("2 pF", "n/a", {"cs_f": 2e-12})))
    refuse(trend.table, "x", "kT/C", trend.NOISE_ANALYSIS, rows, trend.Plot("vn_v", "Vn"))
    refuse(trend.plan, trend.lookup("11").rows, 0)
    print("a one-realisation plan runs each row once")
    assert len(trend.plan(trend.lookup("11").rows, 1)) == 1 + len(trend.lookup("11").rows)


def test_outcome_compares_snr_and_keeps_sndr():
    row = trend.make_row("Vn", 111.4, {"vn_v": 10e-6})
    outcome = trend.Outcome(row, np.array([111.0, 110.0, 112.0]), 112.6, 124.2, np.array([103.9, 103.6, 104.0]))
    print(f"SNR {outcome.loop_db} dB, SNDR {outcome.loop_sndr_db} dB, difference {outcome.difference_db:+.1f} dB")
    assert outcome.loop_db == 111.0
    assert outcome.loop_sndr_db == 103.9
    assert outcome.difference_db == pytest.approx(-0.4)
    assert math.isnan(trend.Outcome(row, np.array([111.0]), 112.6, 124.2).loop_sndr_db)


def test_gap_and_spread_in_both_orders():
    assert trend.gap(96.0, 95.0, 96.5) == 0.0
    assert trend.gap(94.0, 95.0, 96.5) == pytest.approx(-1.0)
    assert trend.gap(97.0, 95.0, 96.5) == pytest.approx(0.5)
    row = trend.make_row("Cs", 96.6, {"cs_f": 1e-12})
    for values in ([95.0, 97.0, 96.0], [97.0, 95.0, 96.0]):
        outcome = trend.Outcome(row, np.array(values), 104.3, 124.2)
        print(f"{values}: median {outcome.loop_db}, spread {outcome.spread_db}")
        assert outcome.spread_db == (95.0, 97.0)
        assert outcome.loop_db == 96.0


def test_added_error_resolution_limit():
    # A drop of exactly the resolution is not resolved, one just past it is
    assert math.isinf(trend.added_db(123.2, 124.2))
    resolved = trend.added_db(123.19, 124.2)
    print(f"added error of a 1.01 dB drop: {resolved:.2f} dB")
    assert resolved == pytest.approx(-10 * math.log10(10 ** -12.319 - 10 ** -12.42), abs=1e-9)
    assert trend.combined_db(124.2, resolved) == pytest.approx(123.19)


def outcome(report, loop_db, loop_ideal=104.3, report_ideal=124.2, change=None):
    row = trend.make_row("row", report, {"cs_f": 1e-12} if change is None else change)
    return trend.Outcome(row, np.atleast_1d(np.asarray(loop_db, dtype=float)), loop_ideal, report_ideal)


def loop_with_added(added, ideal=104.3):
    return -10 * math.log10(10 ** (-ideal / 10) + 10 ** (-added / 10))


def test_verdicts_at_their_limits():
    # 96.6 dB on a 124.2 dB ideal is an added error of 96.607 dB
    report_added = -10 * math.log10(10 ** -9.66 - 10 ** -12.42)
    cases = [
        # Trend within the tolerance, then just past it and hidden by the floor
        (outcome(122.75, 104.3), "trend agrees"),
        (outcome(122.65, 104.3), "under the floor"),
        # Added error within the tolerance, then just past it
        (outcome(96.6, loop_with_added(report_added - 1.45)), "added error agrees"),
        (outcome(96.6, loop_with_added(report_added - 1.55)), "miss"),
        (outcome(96.6, loop_with_added(report_added + 1.45)), "added error agrees"),
        (outcome(96.6, loop_with_added(report_added + 1.55)), "miss"),
        # A report drop this floor would show, which the loop does not
        (outcome(110.0, 121.8, loop_ideal=121.9), "miss"),
        # A loop drop the report does not have
        (outcome(124.0, 100.0), "miss"),
        (outcome(96.6, [95.0, math.nan]), "unstable"),
        (outcome(124.2, 104.3, change={}), "reference"),
    ]
    for case, expected in cases:
        print(f"report {case.row.report_db}, loop {case.loop_db}: {case.verdict}")
        assert case.verdict == expected


def test_jitter_tone_fits_table_13():
    # The fit puts every row of table 13 within 0.6 dB of the du/dt model on 124.2 dB
    tone, misfit = trend.fit_jitter_tone()
    print(f"fitted tone {tone:.1f} Hz, rms misfit {misfit:.3f} dB, eq. (62) tone {trend.TONE_HZ:.1f} Hz")
    assert 5000 < tone < 5500
    assert misfit < 0.3
    for label, report, change in trend.JITTER:
        model = trend.combined_db(124.2, trend.jitter_limit_db(tone, change["jitter_s"], 128))
        print(f"  {label}: report {report}, model {model:.2f} dB")
        assert abs(model - report) < 0.6

    # By hand: 20 log(2 pi 2953.5 Hz 34 ps) = -124 dB, plus 10 log 128
    check("du/dt limit of the eq. (62) tone (dB)", trend.jitter_limit_db(trend.TONE_HZ, 34e-12, 128),
          124 + 10 * math.log10(128), abs=1e-9)

    # Run table 13 on the fitted tone's odd bin, every other table on the eq. (62) tone
    fitted = trend.tone_of(trend.lookup("13"), 65536)
    plain = trend.tone_of(trend.lookup("12"), 65536)
    print(f"table 13 tone bin {fitted.bin}, table 12 tone bin {plain.bin}")
    assert (fitted.bin, plain.bin) == (61, 35)


def test_report_checks_give_the_report_s_own_misses():
    checks = {(check.table, check.row): check for check in trend.report_checks()}
    for check in checks.values():
        print(f"table {check.table}, {check.row}: report {check.report_db}, own model {check.model_db:.1f} dB, "
              f"{check.difference_db:+.1f} dB")

    # 10.6 dB from OSR 128 to 256 against about 21 dB less the 1.9 dB lower tone
    gain = checks[("14, 15", "Ideal modulation, gain from OSR 128 to 256")]
    assert gain.report_db[0] == pytest.approx(10.6)
    assert gain.model_db == pytest.approx(21.0 - 20 * math.log10(0.5 / 0.4), abs=0.3)
    assert not gain.consistent

    # Eq. (60) holds for 2 pF and below, not for 2.5 pF nor for 10 pF at OSR 256
    assert checks[("11", "2 pF")].consistent and checks[("11", "0.5 pF")].consistent
    assert checks[("11", "2.5 pF")].difference_db == pytest.approx(1.9, abs=0.1)
    assert checks[("15", "Switch kT/C noise, Cs 10 pF")].difference_db == pytest.approx(3.5, abs=0.1)

    # Vn^2/OSR holds for table 12 and misses table 15 by about 21 dB
    assert all(checks[("12", label)].consistent for label, _, _ in trend.OPAMP_NOISE)
    assert checks[("15", "Op-amp noise, Vn 1.5 uV")].difference_db == pytest.approx(-20.4, abs=0.2)

    # The fitted tone holds table 13 and misses the 17 ps row of table 15
    assert all(checks[("13", label)].consistent for label, _, _ in trend.JITTER)
    assert not checks[("15", "Sampling jitter, 17 ps")].consistent


def test_settling_residual_of_a_full_swing_step():
    # 12 MHz and 100 V/us: tau 13.26 ns, SR tau 1.326 V, slewing 6.74 ns, then 81.8 ns of decay
    step, residuals = trend.settling_residuals()
    left = {label: value for label, _, value in residuals}
    tau = 1 / (2 * math.pi * 12e6)
    slewing = (2.0 - 100e6 * tau) / 100e6
    hand = 100e6 * tau * math.exp(-(0.5 / trend.NOISE_ANALYSIS.fs - slewing) / tau)
    print(f"{step} V step: 12 MHz, 100 V/us leaves {left['12 MHz, 100 V/us'] * 1e3:.3f} mV, hand {hand * 1e3:.3f} mV")
    assert step == 2.0
    check("error left at 12 MHz, 100 V/us (V)", left["12 MHz, 100 V/us"], hand, rel=1e-9)

    # The report's lossless 12 MHz, 100 V/us row leaves 15 times the error of its lossy 40 MHz, 30 V/us row
    ratio = left["12 MHz, 100 V/us"] / left["40 MHz, 30 V/us"]
    print(f"ratio {ratio:.1f}")
    assert ratio > 10


@pytest.fixture(scope="module")
def smoke():
    model = trend.build(trend.NOISE_ANALYSIS, samples=SMOKE_SAMPLES)
    print(f"smoke loop: MSA {model.msa_dbfs} dBFS, c {model.coefficients.c}")
    return trend.run_table(trend.lookup("14"), model)


def test_smoke_run_of_table_14(smoke):
    print(f"table 14 in {smoke.seconds:.2f} s, ideal {smoke.outcomes[0].loop_ideal_db:.1f} dB")
    for result in smoke.outcomes:
        print(f"  {result.row.label}: {result.loop_db:.1f} dB, {len(result.sndr_db)} runs, {result.verdict}")
    assert len(smoke.outcomes) == len(trend.lookup("14").rows)
    counts = [len(result.snr_db) for result in smoke.outcomes]
    assert counts == [1, 1, 1, 1, 1, trend.REALISATIONS, trend.REALISATIONS, trend.REALISATIONS, trend.REALISATIONS]
    assert all(result.verdict in ("reference", "trend agrees", "added error agrees", "under the floor", "miss")
               for result in smoke.outcomes)

    # Noisy rows differ between realisations, and kT/C of 1 pF sits well under the ideal
    assert np.ptp(smoke.outcomes[6].snr_db) > 0
    assert smoke.outcomes[0].loop_db == smoke.outcomes[0].loop_ideal_db
    assert smoke.outcomes[6].loop_db < smoke.outcomes[0].loop_db - 3

    # Run unscaled, and compare the SNR without harmonics, which lies above the SNDR
    assert smoke.model.coefficients.c == (1.0, 1.0, 1.0)
    assert smoke.ideal_sndr_db == smoke.outcomes[0].loop_sndr_db
    assert all(np.all(result.snr_db >= result.sndr_db) for result in smoke.outcomes)


def test_behavioural_model_g_and_dc_gain_unscaled():
    # The report's g of section 6.3 comes from optimised zeros at OSR 256 with c = 1
    # Resolving a few dB at OSR 256 needs the study's full run length
    model = trend.build(trend.BEHAVIOURAL_MODEL)
    print(f"g {model.coefficients.g:.4g} against {trend.REPORT_G}")
    assert model.coefficients.g == pytest.approx(trend.REPORT_G, rel=1e-3)

    # Unscaled, C1/C2 = 1 on integrators 2 and 3 makes 58, 58 and 50 dB cost the loop some dB
    rows = trend.table("x", "DC gain", trend.BEHAVIOURAL_MODEL, trend.OVERALL_52[1:2])
    run = trend.run_table(rows, model)
    result = run.outcomes[0]
    print(f"58, 58, 50 dB: change {result.loop_change_db:+.1f} dB against {result.report_change_db[0]:+.1f} dB, "
          f"{result.verdict}")
    assert result.loop_change_db < -1.0
    assert result.verdict == "trend agrees"


def test_dynamic_range_stops_at_the_msa():
    # A -100 dBFS tone leaves the 4096-sample loop idle, so the sweep runs 16384 samples
    model = trend.build(trend.NOISE_ANALYSIS, samples=RANGE_SAMPLES)
    found = trend.dynamic_range(model)
    print(f"MSA {model.msa_dbfs} dBFS, stable to {found.stable_dbfs} dBFS, amplitudes {found.amplitudes}")
    print(f"range {found.range_db:.2f} dB up to the stable limit, {found.full_scale_db:.2f} dB up to 0 dBFS, "
          f"peak {found.peak_db:.1f} dB at {found.peak_dbfs} dBFS")
    assert found.stable_dbfs == model.msa_dbfs == -1.25
    assert max(found.amplitudes) == found.stable_dbfs
    assert found.peak_dbfs <= found.stable_dbfs
    check("range less the full-scale line (dB)", found.range_db - found.full_scale_db, found.stable_dbfs, abs=1e-9)


def test_wrong_section_fails(smoke):
    refuse(trend.run_table, trend.lookup("15"), smoke.model)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_command_writes_tables_and_plot(tmp_path):
    argv = ["--out", str(tmp_path), "--tables", "8", "--samples", str(RANGE_SAMPLES)]
    print(f"running {trend.COMMAND} {' '.join(argv)}")
    assert trend.main(argv) == 0
    text = (tmp_path / trend.TABLES_FILE).read_text()
    first = text.splitlines()[0]
    print(first)
    assert first.startswith(".. Generated by") and "--tables 8" in first and "seed 1" in first
    assert text.count(".. list-table::") == 6
    assert "Loop SNR (dB)" in text and "Loop SNDR (dB)" in text
    assert "The report against its own models" in text
    width, height = png_size(tmp_path / trend.PLOTS_FOLDER / "table08_dc_gain.png")
    print(f"plot {width} x {height} px")
    assert (width, height) == (800, 500)


def test_command_with_unknown_table_fails(tmp_path):
    print("running with table 16")
    assert trend.main(["--out", str(tmp_path), "--tables", "16"]) == 2
    assert not (tmp_path / trend.TABLES_FILE).exists()
    with pytest.raises(SystemExit):
        trend.main(["--tables", "8"])
