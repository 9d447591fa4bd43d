"""Linearity bench: the deck's levels and design ratio, and the post's fit and formulas."""

import importlib.util
import math
import re
import shutil
from fractions import Fraction
from pathlib import Path

import pytest

from compare import check, deck_parameters
from rawcase import write_raw
from trowelsize import design

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "linearity.sp"
CASES = ROOT / "tests" / "cases" / "linearity"
SPEC = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(measure)

A1 = 1 / 6
FULL_SCALE = 1.2
PERIOD = 195.3125e-9
HALF = PERIOD / 2
READ = HALF - 6e-9
LEVELS = [-1.2 + 0.3 * index for index in range(9)]


def composed(text, name):
    """Values of a compose line of the deck, negative ones in parentheses."""
    match = re.search(rf"(?m)^compose {name} values (.*)$", text)
    assert match, f"the deck has no compose line for {name}"
    return [float(word.strip("()")) for word in match[1].split()]


# The deck

def test_design_ratio_follows_the_design_point():
    units = design.load(ROOT / "designs" / "cp_integrator.toml").cap_array.units
    found = deck_parameters(DECK.read_text())
    for name, group in (("cs1_units", "CS1"), ("cs2_units", "CS2"), ("ci2_units", "CI2")):
        print(f"{name}: deck {found[name]}, design {group}P {units[group + 'P']}, {group}N {units[group + 'N']}")
        assert int(found[name]) == units[group + "P"] == units[group + "N"]
    ratio = Fraction(int(found["cs1_units"]) + int(found["cs2_units"]), 2 * int(found["ci2_units"]))
    print(f"design ratio {ratio}")
    assert ratio == Fraction(units["CS1P"] + units["CS2P"], 2 * units["CI2P"])


def test_deck_runs_nine_even_levels_then_both_dac_levels():
    text = DECK.read_text()
    dacs, inputs = composed(text, "dac_levels"), composed(text, "input_levels")
    print(f"DAC levels {dacs}\ninputs {inputs}")
    assert dacs == [0] * 9 + [1, -1]
    assert inputs[:9] == pytest.approx(LEVELS, abs=1e-12)
    assert inputs[9:] == [0, 0]
    assert deck_parameters(text)["vref"] == "1.2"


def test_deck_keeps_the_runner_and_signoff_rules():
    text = DECK.read_text()
    lines = text.splitlines()
    print(lines[0])
    assert lines[0].startswith("* linearity:")
    assert lines[1].startswith("* Figures:")
    for name in ("cm_error_mv", "dm_error_mv", "gain_error_pct", "dac_gain_error_pct", "hd3_db"):
        assert name in lines[1].split()
    assert not re.search(r"(?im)^\s*\.temp|setseed|option seed", text)
    assert re.search(r"(?m)^\.param vdd=", text)
    assert ".include ../cells/cp_integrator.spice" in text


def test_deck_sets_its_options_after_each_reset():
    # ngspice's reset drops what the option command set, so an option line before it is lost
    body = DECK.read_text().split(".control", 1)[1]
    resets = [match.start() for match in re.finditer(r"(?m)^\s*reset\s*$", body)]
    options = [match.start() for match in re.finditer(r"(?m)^\s*option\b.*reltol=1e-4", body)]
    runs = [match.start() for match in re.finditer(r"(?m)^\s*run\s*$", body)]
    print(f"reset at {resets}, option at {options}, run at {runs}")
    assert len(resets) == len(options) == len(runs) == 1
    assert resets[0] < options[0] < runs[0]


# Made-up runs of the deck

def run_vectors(level, dac, step, end=2 * PERIOD + READ + 2e-9, moving=0.0):
    """One run: the differential output gains step in each phase 2, ramping over 20 ns."""
    points = 4000
    time = [end * index / (points - 1) for index in range(points)]

    def ramp(moment, start):
        return min(max((moment - start) / 20e-9, 0.0), 1.0)

    difference = [step * (ramp(moment, HALF) + ramp(moment, PERIOD + HALF)) for moment in time]
    drift = [moving * moment / end for moment in time]
    return {
        "time": time,
        "v(voutp)": [1.65 + value / 2 for value in difference],
        "v(voutn)": [1.65 - value / 2 for value in difference],
        "v(vinp)": [1.65 + level / 2 + value for value in drift],
        "v(vinn)": [1.65 - level / 2] * points,
        "v(dp)": [3.3 if dac > 0 else 0.0] * points,
        "v(dn)": [3.3 if dac < 0 else 0.0] * points,
    }


def run_folder(tmp_path, runs, log=None):
    """A run folder with the deck's log and one raw file a run, runs as (level, dac, step)."""
    folder = tmp_path / "run"
    folder.mkdir()
    for index, (level, dac, step) in enumerate(runs, start=1):
        write_raw(folder / f"linearity_{index}.raw", run_vectors(level, dac, step))
    if log is None:
        log = (
            f"runs = {len(runs)}\nperiod_ns = {PERIOD * 1e9:.6f}\nread_ns = {READ * 1e9:.6f}\nvref_v = 1.2\n"
            "cs1_units = 10\ncs2_units = 10\nci2_units = 60\n"
        )
    (folder / "run.log").write_text(log)
    return folder


def curve(c0, c1, c2, c3):
    return lambda level: c0 + c1 * level + c2 * level ** 2 + c3 * level ** 3


def standard_runs(transfer, levels=LEVELS, plus=-0.2, minus=0.2):
    return [(level, 0, transfer(level)) for level in levels] + [(0.0, 1, plus), (0.0, -1, minus)]


def test_figures_of_a_made_up_cubic(tmp_path, capsys):
    # By hand, a sine of 1.2 V through c1 = 1/6 and c3 = 1e-4 /V2: third 0.25 c3 A^3 = 4.32e-5 V,
    # fundamental c1 A + 0.75 c3 A^3 = 0.2001296 V, so HD3 = 20 log10(4.32e-5 / 0.2001296)
    folder = run_folder(tmp_path, standard_runs(curve(2e-6, A1, 3e-6, 1e-4)))
    figures = measure.linearity(folder, 3.3)
    print(capsys.readouterr().out)
    check("hd3_db", figures["hd3_db"], -73.31655161, abs=1e-6)
    check("offset_uv", figures["offset_uv"], 2.0, abs=1e-6)
    check("fit_residual_uv", figures["fit_residual_uv"], 0.0, abs=1e-6)

    # The straight line through a cubic over these levels has the slope c1 + c3 x 5.7348 / 5.4
    check("gain_error_pct", figures["gain_error_pct"], 1e-4 * 5.7348 / 5.4 / A1 * 100, rel=1e-9)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_unequal_levels_in_either_order(tmp_path, order):
    levels = [-1.2, -1.05, -0.4, -0.1, 0.25, 0.9, 1.2]
    transfer = curve(-1e-6, A1 * 0.998, 5e-6, -2e-5)
    if order == "falling":
        levels = levels[::-1]
    figures = measure.linearity(run_folder(tmp_path, standard_runs(transfer, levels)), 3.3)

    # Compare with the same cubic's HD3 by the formula: third 0.25 c3 A^3, fundamental c1 A + 0.75 c3 A^3
    third = 0.25 * 2e-5 * 1.728
    fundamental = A1 * 0.998 * 1.2 - 0.75 * 2e-5 * 1.728
    check(f"hd3_db, levels {order}", figures["hd3_db"], 20 * math.log10(third / fundamental), abs=1e-6)
    check(f"offset_uv, levels {order}", figures["offset_uv"], -1.0, abs=1e-6)


# Gain and DAC-gain formulas

@pytest.mark.parametrize(
    ("shift_uv", "expected"),
    [
        # A slope 0.2 % low gives -0.2 % by hand
        (0.0, -0.2),
        # 1 uV more at +1.2 V lifts the least-squares slope by 1.2e-6/5.4 over a1, 1.3333e-4 %
        (1.0, -0.2 + 1.2e-6 / 5.4 / A1 * 100),
    ],
)
def test_gain_error_just_past_a_hand_value(shift_uv, expected):
    steps = [A1 * 0.998 * level + 4e-6 * level ** 2 for level in LEVELS]
    steps[-1] += shift_uv * 1e-6
    figures, _ = measure.transfer_figures(LEVELS, steps, -0.2, 0.2, A1, FULL_SCALE)
    check(f"gain_error_pct, {shift_uv} uV at +1.2 V", figures["gain_error_pct"], expected, abs=1e-9)


@pytest.mark.parametrize(
    ("shift_uv", "expected"),
    [
        # Steps of -+0.19726 V against 0.2 V by hand: 0.39452 / 0.4 - 1 = -1.37 %
        (0.0, -1.37),
        # 1 uV more at DAC -1 adds 1e-6 / 0.4 = 2.5e-4 %
        (1.0, -1.37 + 2.5e-4),
    ],
)
def test_dac_gain_error_just_past_a_hand_value(shift_uv, expected):
    steps = [A1 * level for level in LEVELS]
    figures, _ = measure.transfer_figures(LEVELS, steps, -0.19726, 0.19726 + shift_uv * 1e-6, A1, FULL_SCALE)
    check(f"dac_gain_error_pct, {shift_uv} uV at DAC -1", figures["dac_gain_error_pct"], expected, abs=1e-9)


# Inputs the post must refuse

def refused(folder, kind=measure.PostError, words=""):
    with pytest.raises(kind) as caught:
        measure.linearity(folder, 3.3)
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_too_few_levels_fail(tmp_path):
    runs = standard_runs(curve(0, A1, 0, 0), [-1.2, -0.4, 0.4, 1.2])
    refused(run_folder(tmp_path, runs), words="4 distinct input levels")


def test_levels_short_of_full_scale_fail(tmp_path):
    runs = standard_runs(curve(0, A1, 0, 0), [-1.2, -0.6, 0.0, 0.6, 1.1])
    refused(run_folder(tmp_path, runs), words="do not span")


@pytest.mark.parametrize(
    ("name", "words"),
    [
        ("garbled_log.txt", "printed as"),
        ("missing_ratio_log.txt", "lacks ci2_units"),
        ("fractional_runs_log.txt", "reports 10.5 runs"),
    ],
)
def test_garbled_or_missing_log_fails(tmp_path, name, words):
    folder = run_folder(tmp_path, standard_runs(curve(0, A1, 0, 0)), log=(CASES / name).read_text())
    refused(folder, words=words)


def test_missing_raw_file_fails(tmp_path):
    folder = run_folder(tmp_path, standard_runs(curve(0, A1, 0, 0)))
    (folder / "linearity_4.raw").unlink()
    refused(folder, measure.rawfile.RawError, "no raw file")


def test_raw_file_from_an_aborted_run_fails(tmp_path):
    folder = run_folder(tmp_path, standard_runs(curve(0, A1, 0, 0)))
    write_raw(folder / "linearity_6.raw", run_vectors(0.3, 0, 0.05, end=PERIOD))
    refused(folder, measure.transient.MeasureError, "outside the run")


def test_garbled_raw_file_fails(tmp_path):
    folder = run_folder(tmp_path, standard_runs(curve(0, A1, 0, 0)))
    shutil.copy(CASES / "garbled_raw.txt", folder / "linearity_2.raw")
    refused(folder, measure.rawfile.RawError, "garbled")


@pytest.mark.parametrize(
    ("runs", "words"),
    [
        (standard_runs(curve(0, A1, 0, 0))[:-1], "no run at DAC level -1"),
        (standard_runs(curve(0, A1, 0, 0)) + [(0.0, 1, -0.2)], "two runs at DAC level +1"),
        (standard_runs(curve(0, A1, 0, 0))[:-1] + [(0.3, -1, 0.25)], "not zero"),
    ],
)
def test_dac_runs_must_be_one_each_at_zero_input(tmp_path, runs, words):
    refused(run_folder(tmp_path, runs), words=words)


def test_both_decisions_high_and_a_moving_input_fail(tmp_path):
    folder = run_folder(tmp_path, standard_runs(curve(0, A1, 0, 0)))
    vectors = run_vectors(0.3, 0, 0.05)
    vectors["v(dp)"] = vectors["v(dn)"] = [3.3] * len(vectors["time"])
    write_raw(folder / "linearity_6.raw", vectors)
    refused(folder, words="both high")
    write_raw(folder / "linearity_6.raw", run_vectors(0.3, 0, 0.05, moving=2e-6))
    refused(folder, words="moves")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, standard_runs(curve(0, A1 * 0.998, 0, 1e-5)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert measure.main(["linearity"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    for name in ("gain_error_pct", "dac_gain_error_pct", "hd3_db", "fit_residual_uv"):
        assert re.search(rf"(?m)^{name} = ", printed)
    (folder / "linearity_1.raw").unlink()
    assert measure.main(["linearity"]) == 1
