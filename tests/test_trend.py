"""Noise-budget trend study against the report's tables."""

import math
import struct

import numpy as np
import pytest

from trowelsize.modulator import trend
from compare import refuse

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


def test_harmonics_of_a_known_wave():
    samples, osr, tone_bin = 65536, 64, 31
    phase = 2 * np.pi * tone_bin * np.arange(samples) / samples
    noise = np.random.default_rng(5).standard_normal(samples) * 1e-4
    wave = 0.5 * np.sin(phase) + 0.5e-3 * np.sin(3 * phase) + noise
    found = trend.harmonics(wave, tone_bin, osr)

    # Expect the third harmonic at 20 log(1e-3). The band holds bins 2 to 512, and
    # without 3 of the tone and 45 of harmonics 2 to 16, 463 bins of 2 sigma^2 / N remain.
    expected = 10 * math.log10(0.125 / (463 * 2 * 1e-8 / samples))
    print(f"third {found.third_dbc:.2f} dBc, SNR without harmonics {found.snr_without_db:.2f} dB, hand {expected:.2f} dB")
    assert found.third_dbc == pytest.approx(-60.0, abs=0.1)
    assert found.snr_without_db == pytest.approx(expected, abs=0.5)


@pytest.fixture(scope="module")
def smoke():
    model = trend.build(trend.NOISE_ANALYSIS, samples=SMOKE_SAMPLES)
    print(f"smoke loop: MSA {model.scaling.msa_dbfs} dBFS, tone bin {model.tone.bin}")
    return trend.run_table(trend.lookup("14"), model)


def test_smoke_run_of_table_14(smoke):
    print(f"table 14 in {smoke.seconds:.2f} s, ideal {smoke.outcomes[0].loop_ideal_db:.1f} dB")
    for result in smoke.outcomes:
        print(f"  {result.row.label}: {result.loop_db:.1f} dB, {len(result.sndr_db)} runs, {result.verdict}")
    assert len(smoke.outcomes) == len(trend.lookup("14").rows)
    counts = [len(result.sndr_db) for result in smoke.outcomes]
    assert counts == [1, 1, 1, 1, 1, trend.REALISATIONS, trend.REALISATIONS, trend.REALISATIONS, trend.REALISATIONS]
    assert all(result.verdict in ("reference", "trend agrees", "added error agrees", "under the floor", "miss")
               for result in smoke.outcomes)

    # Noisy rows differ between realisations, and kT/C of 1 pF sits well under the ideal
    assert np.ptp(smoke.outcomes[6].sndr_db) > 0
    assert smoke.outcomes[0].loop_db == smoke.outcomes[0].loop_ideal_db
    assert smoke.outcomes[6].loop_db < smoke.outcomes[0].loop_db - 3


def test_wrong_section_fails(smoke):
    refuse(trend.run_table, trend.lookup("15"), smoke.model)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_command_writes_tables_and_plot(tmp_path):
    argv = ["--out", str(tmp_path), "--tables", "8", "--samples", str(SMOKE_SAMPLES)]
    print(f"running {trend.COMMAND} {' '.join(argv)}")
    assert trend.main(argv) == 0
    text = (tmp_path / trend.TABLES_FILE).read_text()
    first = text.splitlines()[0]
    print(first)
    assert first.startswith(".. Generated by") and "--tables 8" in first and "seed 1" in first
    assert text.count(".. list-table::") == 4
    width, height = png_size(tmp_path / trend.PLOTS_FOLDER / "table08_dc_gain.png")
    print(f"plot {width} x {height} px")
    assert (width, height) == (800, 500)


def test_command_with_unknown_table_fails(tmp_path):
    print("running with table 16")
    assert trend.main(["--out", str(tmp_path), "--tables", "16"]) == 2
    assert not (tmp_path / trend.TABLES_FILE).exists()
    with pytest.raises(SystemExit):
        trend.main(["--tables", "8"])
