"""Second simulations: parsers, pass rules and hand formulas."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "second"

# Load the script as a module
spec = importlib.util.spec_from_file_location("second_simulations", ROOT / "scripts" / "second_simulations.py")
second = importlib.util.module_from_spec(spec)
sys.modules["second_simulations"] = second
spec.loader.exec_module(second)

SecondError = second.SecondError


def read(name):
    return (CASES / name).read_text()


# Parser of show all

def test_show_reads_each_device_by_its_printed_name():
    devices = second.parse_show(read("show_small.txt"))
    pair = devices["n.xdut.xpair.xma_1.ns"]
    assert pair["gm"] == pytest.approx(1e-4)
    assert pair["w"] == pytest.approx(1e-5)
    assert devices["n.xdut.xmp1ap.nsg13_h"]["ids"] == pytest.approx(-4.2e-5)
    assert devices["rdm"]["resistance"] == 1000


def test_show_lookup_takes_the_start_of_a_name():
    devices = second.parse_show(read("show_small.txt"))
    rows = second.lookup(devices, second.instance_name("xdut.xmp1ap", "sg13_hv_pmos"))
    assert rows["sid"] == pytest.approx(3e-24)


def test_show_lookup_fails_for_a_missing_device():
    devices = second.parse_show(read("show_small.txt"))
    with pytest.raises(SecondError, match="no device"):
        second.lookup(devices, second.instance_name("xdut.xmn1p", "sg13_hv_nmos"))


def test_show_lookup_fails_for_two_devices_that_fit():
    devices = {"n.xdut.xm": {}, "n.xdut.xmp1": {}}
    with pytest.raises(SecondError, match="2 devices"):
        second.lookup(devices, "n.xdut.xmp1ap.nsg13_hv_pmos", needed=())


def test_show_lookup_fails_for_a_missing_quantity():
    devices = {"n.xdut.xmp1ap.nsg13_h": {"gm": 1e-4}}
    with pytest.raises(SecondError, match="lacks"):
        second.lookup(devices, "n.xdut.xmp1ap.nsg13_hv_pmos")


def test_show_fails_for_a_short_row():
    with pytest.raises(SecondError, match="1 values for 2 devices"):
        second.parse_show(read("show_short_row.txt"))


def test_show_fails_for_a_needed_row_that_is_not_a_number():
    with pytest.raises(SecondError, match="not a number"):
        second.parse_show(read("show_text_gm.txt"))


def test_show_fails_for_empty_text():
    with pytest.raises(SecondError, match="no device"):
        second.parse_show("")


def test_show_fails_for_a_device_printed_twice():
    text = read("show_small.txt")
    with pytest.raises(SecondError, match="printed twice"):
        second.parse_show(text + "\n" + text)


def test_first_stage_of_the_open_loop_run():
    stage = second.first_stage(second.parse_show(read("oppoint_tt.txt")))
    assert set(stage) == {"p", "n"}
    for side in stage.values():
        assert len(side.rows["pair"]) == second.FINGERS
        assert side.gm_in == pytest.approx(sum(finger["gm"] for finger in side.rows["pair"]))
        assert all(gain > 10 for gain in side.gains.values())


# Pass rules

@pytest.mark.parametrize(
    "first, second_value, passed",
    [(100.999, 100.0, True), (101.001, 100.0, False), (100.0, 100.999, True), (100.0, 101.001, False)],
)
def test_difference_rule_at_one_db(first, second_value, passed):
    comparison = second.Comparison("gain", "a", first, "b", second_value, "difference", second.GAIN_DB, "dB")
    assert comparison.passed is passed
    assert comparison.line().endswith("PASS" if passed else "FAIL")


@pytest.mark.parametrize(
    "tolerance, inside, outside",
    [(second.NOISE_RATIO, (1.249, 0.751), (1.251, 0.749)), (second.OFFSET_RATIO, (1.299, 0.701), (1.301, 0.699))],
)
def test_ratio_rule_both_ways(tolerance, inside, outside):
    for ratio in inside:
        assert second.Comparison("x", "a", 10.0 * ratio, "b", 10.0, "ratio", tolerance).passed
    for ratio in outside:
        assert not second.Comparison("x", "a", 10.0 * ratio, "b", 10.0, "ratio", tolerance).passed


def test_printed_rule_is_relative_for_five_digits():
    # 1e-4 of 123.11 is 0.012311, coarser than half the last digit, 0.005
    assert second.printed_tolerance("123.11") == pytest.approx(0.012311)
    assert second.printed_comparison("x", 123.11 + 0.0123, "123.11").passed
    assert not second.printed_comparison("x", 123.11 + 0.0124, "123.11").passed
    assert not second.printed_comparison("x", 123.11 - 0.0124, "123.11").passed


def test_printed_rule_takes_half_the_last_digit_of_a_coarse_print():
    assert second.half_unit("1.18") == pytest.approx(0.005)
    assert second.half_unit("1.2568e-10") == pytest.approx(5e-15)
    assert second.printed_comparison("sigma", 1.1849, "1.18").passed
    assert not second.printed_comparison("sigma", 1.1851, "1.18").passed


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1.0"])
def test_comparison_fails_for_a_garbled_figure(value):
    with pytest.raises(SecondError):
        second.Comparison("x", "a", value, "b", 1.0, "difference", 1.0)


def test_ratio_fails_for_a_zero_figure():
    with pytest.raises(SecondError, match="positive"):
        second.Comparison("x", "a", 0.0, "b", 1.0, "ratio", 0.25)


def test_number_fails_for_garbled_text():
    with pytest.raises(SecondError):
        second.number("1.2.3", "x")
    with pytest.raises(SecondError):
        second.number("nan", "x")


# Signoff lines

def test_signoff_nominal_line():
    printed = second.parse_signoff_nominal(read("signoff_ac.txt"), "ac")
    assert printed["dc_gain_db"] == "123.11"
    assert printed["dm_error_mv"] == "1.2568e-10"


def test_signoff_nominal_compares_every_runner_figure():
    comparisons = second.compare_nominal("ac", {"dc_gain_db": 123.112, "beta": 0.907593}, read("signoff_ac.txt"))
    assert [comparison.passed for comparison in comparisons] == [True, True]


def test_signoff_fails_for_a_figure_it_did_not_print():
    with pytest.raises(SecondError, match="no ac.vos_mv"):
        second.compare_nominal("ac", {"vos_mv": 1.0}, read("signoff_ac.txt"))


def test_signoff_fails_for_a_missing_bench_line():
    with pytest.raises(SecondError, match="no line for noise"):
        second.parse_signoff_nominal(read("signoff_ac.txt"), "noise")


def test_signoff_fails_for_a_garbled_value():
    with pytest.raises(SecondError, match="not a number"):
        second.parse_signoff_nominal(read("signoff_garbled.txt"), "ac")


def test_signoff_mismatch_line():
    printed = second.parse_signoff_mismatch(read("signoff_offset.txt"), "offset")
    assert printed["vos_mv"] == ("-1.9907", "2.1992", "1.18")
    with pytest.raises(SecondError, match="no mismatch line"):
        second.parse_signoff_mismatch(read("signoff_ac.txt"), "ac")


@pytest.mark.parametrize("order", [1, -1])
def test_signoff_mismatch_picks_least_and_greatest_in_either_order(order):
    values = [-1.99069, 0.5, 2.19917][::order]
    samples = [SimpleNamespace(figures={"vos_mv": value}) for value in values]
    text = "offset tt mismatch: vos_mv=-1.9907..2.1992(sigma 2.1)\n"
    least, greatest, sigma = second.compare_mismatch("offset", samples, text)
    assert least.first == -1.99069 and least.passed
    assert greatest.first == 2.19917 and greatest.passed

    # Mean 0.23616, squares 4.95886 + 0.06961 + 3.85341 = 8.88188 over 2, sigma 2.1074
    assert sigma.first == pytest.approx(2.1074, abs=1e-4) and sigma.passed


# Hand formulas

def test_noise_hand_number():
    # Each side: gm 1 mS, sid 1e-24 A^2/Hz and sfl 1e-18 A^2/Hz at 1 Hz with a 1/f slope.
    # Band power a side: 1e-24 * 19980 + 1e-18 * ln(1000) = 6.927735e-18 A^2, over gm^2 6.927735e-12 V^2.
    # Two sides: 1.385547e-11 V^2, so 3.7223 uVrms.
    source = second.NoiseSource("device", 1e-24, 1e-18, 1.0)
    sides = [(1e-3, [source]), (1e-3, [source])]
    assert second.input_noise(sides) == pytest.approx(3.7223e-6, rel=1e-4)


def test_band_integral_of_the_pmos_slope():
    # (20000^-0.152 - 20^-0.152) / -0.152 = (0.221944 - 0.634225) / -0.152 = 2.71238
    assert second.band_integral(1.152, 20.0, 20e3) == pytest.approx(2.71238, rel=1e-4)


def test_cascode_noise_is_divided_by_its_gain_squared():
    plain = second.NoiseSource("a", 1e-24, 0.0, 1.0)
    cascode = second.NoiseSource("b", 1e-24, 0.0, 1.0, attenuation=10.0)
    assert second.source_power(cascode, 20, 20e3) == pytest.approx(second.source_power(plain, 20, 20e3) / 100)


def test_noise_shares_of_two_roles():
    # Powers over gm^2: 1e-24 * 19980 / 1e-6 = 1.998e-14 and three times that
    sides = [(1e-3, [second.NoiseSource("p pair 1", 1e-24, 0.0, 1.0), second.NoiseSource("p sink", 3e-24, 0.0, 1.0)])]
    assert second.noise_shares(sides) == pytest.approx({"pair": 0.25, "sink": 0.75})


def test_noise_fails_for_a_side_without_gm_or_sources():
    source = second.NoiseSource("device", 1e-24, 1e-18, 1.0)
    with pytest.raises(SecondError):
        second.input_noise([(0.0, [source])])
    with pytest.raises(SecondError):
        second.input_noise([(1e-3, [])])
    with pytest.raises(SecondError):
        second.NoiseSource("device", -1e-24, 0.0, 1.0)


def test_noise_of_the_open_loop_operating_point():
    # The tt operating point with the kit's flicker slopes, nmos 1.0 and pmos 1.152
    exponents = second.flicker_exponents(CASES / "models.lib")
    stage = second.first_stage(second.parse_show(read("oppoint_tt.txt")))
    noise = second.input_noise(second.noise_sides(stage, exponents)) * 1e6
    assert 5.0 < noise < 20.0


def test_flicker_exponents_of_the_model_file():
    exponents = second.flicker_exponents(CASES / "models.lib")
    assert exponents["sg13_hv_nmos"] == {"efo": 1.0, "efedgeo": 1.0}
    assert exponents["sg13_hv_pmos"]["efo"] == 1.152


def test_flicker_exponents_fail_for_a_missing_parameter_or_file():
    with pytest.raises(SecondError, match="no efo"):
        second.flicker_exponents(CASES / "models_no_efo.lib")
    with pytest.raises(SecondError, match="no model parameter file"):
        second.flicker_exponents(CASES / "nothing.lib")


def test_flicker_exponents_fail_for_a_missing_model():
    with pytest.raises(SecondError, match="has no model sg13g2_hv_pmos_psp") as caught:
        second.flicker_exponents(CASES / "models_no_pmos.lib")
    print(f"refused: {caught.value}")


def test_offset_pairs_of_the_open_loop_operating_point():
    stage = second.first_stage(second.parse_show(read("oppoint_tt.txt")))
    pairs, gm_in = second.offset_pairs(stage)
    assert [pair.name for pair in pairs] == list(second.ROLE_NAMES.values())
    assert pairs[0].fingers == second.FINGERS and pairs[0].width_um == pytest.approx(10.0)
    assert gm_in == pytest.approx(pairs[0].gm)
    assert math.isclose(pairs[1].width_um, 64.0, rel_tol=1e-9) and pairs[1].fingers == 1


# Noise and offset comparisons

class Session:
    """The runs a comparison asks for, made up."""

    def __init__(self, stage=None, figures=None, samples=None):
        self.made_stage, self.figures, self.samples = stage, figures, samples

    def bench(self, name):
        return SimpleNamespace(figures=self.figures)

    def stage(self):
        return self.made_stage

    def offset_samples(self):
        return self.samples


def noise_stage(scale=1.0):
    """Two sides of eight white pair fingers and one pmos fold source with flicker alone, densities scaled."""
    finger = {"gm": 1e-4, "sid": 2.5e-25 * scale, "sfl": 0.0, "sfledge": 0.0}
    fold = {"sid": 0.0, "sfl": 1e-17 * scale, "sfledge": 0.0}
    side = second.Side(gm_in=8e-4, rows={"pair": [finger] * 8, "fold_b": fold}, gains={})
    return {"p": side, "n": side}


# A side: pair 8 x 2.5e-25 x 19980 = 3.996e-20 A^2, fold source 1e-17 x 2.71238 = 2.71238e-17 A^2
# at the pmos slope 1.152, together 2.716376e-17 A^2 over (0.8 mS)^2, 4.244338e-11 V^2.
# Two sides: 8.488675e-11 V^2, so 9.21340 uVrms.
HAND_NOISE_UV = 9.21340


def noise_comparison(monkeypatch, folder, stage, bench_uv):
    monkeypatch.setattr(second.pdk, "model_dir", lambda: folder)
    monkeypatch.setattr(second, "PARAMETER_FILE", "models.lib")
    (comparison,) = second.check_noise(Session(stage, {"vn_uvrms": bench_uv, "white_nv": 5.0}))
    print(comparison.line())
    return comparison


def test_noise_comparison_against_a_hand_figure(monkeypatch):
    comparison = noise_comparison(monkeypatch, CASES, noise_stage(), HAND_NOISE_UV)
    assert comparison.first == pytest.approx(HAND_NOISE_UV, rel=1e-5)
    assert comparison.passed


def test_noise_comparison_fails_for_a_density_off_by_two(monkeypatch):
    # Twice the power gives 1.414 times the rms, past the 25 % tolerance
    comparison = noise_comparison(monkeypatch, CASES, noise_stage(scale=2.0), HAND_NOISE_UV)
    assert comparison.first == pytest.approx(HAND_NOISE_UV * math.sqrt(2), rel=1e-4)
    assert not comparison.passed


def test_noise_comparison_fails_for_a_wrong_exponent(monkeypatch, tmp_path):
    # Give the pmos a 1/f slope: 1e-17 x ln(1000) = 6.907755e-17 A^2 a side, so 14.697 uVrms
    text = (CASES / "models.lib").read_text()
    assert "efo           =  1.152" in text
    (tmp_path / "models.lib").write_text(text.replace("efo           =  1.152", "efo           =  1.0"))
    comparison = noise_comparison(monkeypatch, tmp_path, noise_stage(), HAND_NOISE_UV)
    assert comparison.first == pytest.approx(14.697, rel=1e-4)
    assert not comparison.passed


def offset_samples(sigma_mv, count=second.SAMPLES):
    """Samples of alternate sign whose sigma is sigma_mv: n values of +-x have sigma x sqrt(n / (n - 1))."""
    size = sigma_mv / math.sqrt(count / (count - 1))
    return [SimpleNamespace(figures={"vos_mv": size if index % 2 else -size}) for index in range(count)]


@pytest.mark.parametrize(
    "scale, passed",
    [(1.0, True), (1 / 1.3, True), (1.0 / 0.7, True), (0.5, False), (2.0, False)],
    ids=["equal", "estimate_30%_above", "estimate_30%_below", "sigma_half", "sigma_twice"],
)
def test_offset_comparison_against_the_pelgrom_estimate(scale, passed):
    stage = second.first_stage(second.parse_show(read("oppoint_tt.txt")))
    pairs, gm_in = second.offset_pairs(stage)
    estimate_mv = second.pelgrom.offset_sigma(pairs, gm_in) * 1e3
    (comparison,) = second.check_offset(Session(stage, samples=offset_samples(estimate_mv * scale)))
    print(comparison.line())
    assert comparison.first == pytest.approx(estimate_mv, rel=1e-12)
    assert comparison.second == pytest.approx(estimate_mv * scale, rel=1e-12)
    assert comparison.passed is passed


@pytest.mark.parametrize("count", [second.SAMPLES - 1, second.SAMPLES + 1])
def test_offset_comparison_refuses_another_sample_count(count):
    stage = second.first_stage(second.parse_show(read("oppoint_tt.txt")))
    with pytest.raises(SecondError, match=f"gave {count} samples, not {second.SAMPLES}") as caught:
        second.check_offset(Session(stage, samples=offset_samples(1.0, count)))
    print(f"refused: {caught.value}")


# Tolerance bounds and line formats

@pytest.mark.parametrize(
    "first, second_value, rule, tolerance",
    [
        (12.5, 10.0, "ratio", second.NOISE_RATIO),
        (7.5, 10.0, "ratio", second.NOISE_RATIO),
        (13.0, 10.0, "ratio", second.OFFSET_RATIO),
        (7.0, 10.0, "ratio", second.OFFSET_RATIO),
        (101.0, 100.0, "difference", second.GAIN_DB),
        (99.0, 100.0, "difference", second.GAIN_DB),
        (100.01, 100.0, "printed", 0.01),
    ],
)
def test_figure_exactly_at_the_tolerance_passes(first, second_value, rule, tolerance):
    comparison = second.Comparison("x", "a", first, "b", second_value, rule, tolerance)
    print(comparison.line())
    assert comparison.passed


def test_printed_figure_at_its_tolerance_passes():
    # 1e-4 of 100.00 is 0.01, coarser than half the last digit
    assert second.printed_comparison("x", 100.01, "100.00").passed
    assert not second.printed_comparison("x", 100.0101, "100.00").passed


@pytest.mark.parametrize(
    "comparison, line",
    [
        (
            second.Comparison("noise", "hand", 12.5, "bench vn_uvrms", 10.0, "ratio", 0.25, "uVrms"),
            "noise: hand 12.5 uVrms, bench vn_uvrms 10 uVrms, ratio 1.2500, tolerance 25%, PASS",
        ),
        (
            second.Comparison("offset", "Pelgrom", 1.3012, "Monte Carlo sigma of 20", 1.0, "ratio", 0.3, "mV"),
            "offset: Pelgrom 1.3012 mV, Monte Carlo sigma of 20 1 mV, ratio 1.3012, tolerance 30%, FAIL",
        ),
        (
            second.Comparison("loop gain", "ac dc_gain_db", 123.11, "open-loop node gain", 122.61, "difference", 1.0, "dB"),
            "loop gain: ac dc_gain_db 123.11 dB, open-loop node gain 122.61 dB, difference +0.5 dB, tolerance 1 dB, PASS",
        ),
        (
            second.printed_comparison("signoff ac.dc_gain_db", 123.112, "123.11"),
            "signoff ac.dc_gain_db: runner 123.112, signoff 123.11, difference 0.002, tolerance 0.0123, PASS",
        ),
    ],
    ids=["ratio", "ratio_fails", "difference", "printed"],
)
def test_comparison_line_format(comparison, line):
    print(comparison.line())
    assert comparison.line() == line


def test_report_lines_of_the_checks(capsys):
    def passing(argument):
        return [second.Comparison("gain", "a", 100.5, "b", 100.0, "difference", 1.0, "dB")]

    def broken(argument):
        raise SecondError("the open-loop run wrote no oppoint.txt")

    checks = {"gain": passing, "noise": broken}
    assert second.run_checks(checks, None, None, (SecondError,), "second simulations") == 1
    assert second.run_checks(checks, ["gain"], None, (SecondError,), "second simulations") == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [
        "== gain",
        "gain: a 100.5 dB, b 100 dB, difference +0.5 dB, tolerance 1 dB, PASS",
        "== noise",
        "noise: cannot run: the open-loop run wrote no oppoint.txt, FAIL",
        "second simulations: FAIL noise",
        "== gain",
        "gain: a 100.5 dB, b 100 dB, difference +0.5 dB, tolerance 1 dB, PASS",
        "second simulations: PASS",
    ]


# Signoff and the checkout

def test_signoff_missing_from_path_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SecondError, match="signoff is not on PATH") as caught:
        second.signoff_output("ac", jobs=1)
    print(f"refused: {caught.value}")


def test_script_loads_the_checkout_before_an_installed_copy(tmp_path):
    # Put a stand-in for an installed trowelsize ahead of site-packages, and check that it shadows one
    environment = dict(os.environ, PYTHONPATH=str(CASES / "installed"))
    shadowed = subprocess.run(
        [sys.executable, "-c", "import trowelsize"], cwd=tmp_path, env=environment, capture_output=True, text=True
    )
    assert shadowed.returncode != 0 and "stand-in for an installed trowelsize" in shadowed.stderr

    # Run the script, which must load the checkout's trowelsize instead
    print("running scripts/second_simulations.py --help with the stand-in on PYTHONPATH")
    done = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "second_simulations.py"), "--help"],
        cwd=tmp_path, env=environment, capture_output=True, text=True,
    )
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage:")


# Exit status

def test_script_fails_when_a_comparison_cannot_run(monkeypatch, capsys):
    def broken(session):
        raise SecondError("the open-loop run wrote no oppoint.txt")

    monkeypatch.setitem(second.CHECKS, "noise", broken)
    assert second.main(["--check", "noise"]) == 1
    assert "noise: cannot run" in capsys.readouterr().out


def test_script_fails_when_a_comparison_fails(monkeypatch, capsys):
    def failing(session):
        return [second.Comparison("noise", "hand", 13.0, "bench", 10.0, "ratio", second.NOISE_RATIO)]

    monkeypatch.setitem(second.CHECKS, "noise", failing)
    assert second.main(["--check", "noise"]) == 1
    assert "FAIL" in capsys.readouterr().out
