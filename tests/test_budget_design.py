"""Budget choices, design-point writing and limits reading."""

import math
import tomllib
from pathlib import Path

import pytest

from trowelsize import budget, design, limits

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "cp_integrator.toml"
LIMITS = ROOT / "signoff" / "cp_integrator.limits.toml"


def goals():
    return budget.Goals.from_limits(limits.load(LIMITS))


def sized(half_units, peak):
    return budget.Candidate(half_units=half_units, ci2_halves=6, unit_f=0.5e-12, figures={"peak": peak})


def test_goals_come_from_the_locked_limits():
    found = goals()
    print(f"goals {found}")
    assert found.settling_error == pytest.approx(2e-4)
    assert found.current_a == pytest.approx(1e-3)
    assert found.ota_noise_v == pytest.approx(15e-6)
    assert found.dc_gain_db == 70
    assert found.sndr_db == 100
    assert (found.hot_c, found.cold_c) == (125, -40)
    assert found.vdd_max == 3.6
    assert found.area_um2 == 60000


@pytest.mark.parametrize("halves", [1, 2, 3, 6, 8])
def test_array_pattern_reads_back_as_a_design_point(tmp_path, halves):
    pattern = budget.array_pattern(halves)
    units = budget.group_units(4, halves)
    text = design.replace_tables(DESIGN.read_text(), {"cap_array.units": units, "cap_array": {"upper_halves": pattern, "dummy_rings": 1}})
    path = tmp_path / "point.toml"
    path.write_text(text)
    array = design.load(path).cap_array
    print(f"{halves} Ci2 half-columns: {len(pattern)} columns, {array.rows} rows")
    assert array.columns == 2 * (2 + halves)
    assert array.units["CS1P"] / array.units["CI2P"] == pytest.approx(1 / halves)


def test_array_pattern_of_two_is_the_first_release_plan():
    assert budget.array_pattern(2) == ["CI2P", "CS1P", "CS2P", "CI2P", "CI2N", "CS2N", "CS1N", "CI2N"]


@pytest.mark.parametrize("bad", [0, -1, 2.0, "2", True, None])
def test_array_pattern_refuses_bad_counts(bad):
    with pytest.raises(ValueError):
        budget.array_pattern(bad)


@pytest.mark.parametrize("order", ["smallest first", "largest first"])
def test_pick_takes_the_smallest_cs_that_reaches_the_goal(order):
    candidates = [sized(3, 99.0), sized(4, 100.6), sized(5, 101.4), sized(6, 101.2)]
    peaks = [item.figures["peak"] for item in candidates]
    if order == "largest first":
        candidates, peaks = candidates[::-1], peaks[::-1]
    chosen, peak = budget.pick_capacitance(candidates, peaks, 101.0)
    print(f"{order}: chose {chosen.half_units} units a half-column at {peak} dB")
    assert chosen.half_units == 5


def test_pick_at_the_goal_and_just_below():
    candidates = [sized(3, 100.0), sized(4, 100.99)]
    assert budget.pick_capacitance(candidates, [100.0, 100.99], 100.0)[0].half_units == 3
    assert budget.pick_capacitance(candidates, [99.999, 100.99], 100.0)[0].half_units == 4
    with pytest.raises(ValueError, match="no candidate reaches"):
        budget.pick_capacitance(candidates, [99.999, 99.99], 100.0)


@pytest.mark.parametrize("peaks", [[100.0], [math.nan, 101.0], ["101", 101.0]])
def test_pick_refuses_garbled_peaks(peaks):
    candidates = [sized(3, 0), sized(4, 0)]
    with pytest.raises(ValueError):
        budget.pick_capacitance(candidates, peaks, 100.0)


def test_output_stage_limits():
    limit = goals().current_a
    print(f"current row {limit * 1e3} mA, class A allowed up to {0.9 * limit * 1e3} mA")
    assert budget.output_stage({"class_a_a": 0.9 * limit, "class_ab_a": 0.5 * limit}, goals()) == "A"
    assert budget.output_stage({"class_a_a": 0.9001 * limit, "class_ab_a": limit}, goals()) == "AB"
    with pytest.raises(ValueError, match="neither output"):
        budget.output_stage({"class_a_a": 1.2 * limit, "class_ab_a": 1.0001 * limit}, goals())


def measured_ota(white_nv=12.5):
    return budget.MeasuredOta(
        corner="ss_hot", run="case", inband_v=12e-6, white_v_per_rthz=white_nv * 1e-9, density_1k_v_per_rthz=125e-9,
        loop_unity_hz=12.5e6, beta=0.9, phase_margin_deg=45.0, supply_a=640e-6, output_a=240e-6,
    )


def test_ota_noise_against_a_hand_calculation():
    # 4 x allowance = 64e-12 V^2; the sampled term of 12.5 nV/rtHz at beta 0.9 and 20 MHz takes
    # 3.4515e-11, which leaves 2.9485e-11 in band, 3.1219e-12 of it white over 19,980 Hz. The
    # flicker of a 99 kHz corner, 1.0685e-10 over the band, must fall to 2.6363e-11.
    noise = budget.ota_noise(16e-12, 0.9, 20e6, measured_ota(), goals(), budget.Assumptions())
    print(f"in band {noise['inband_v2']:.5e} V^2, sampled {noise['sampled_v2']:.5e} V^2, area x {noise['pair_area_factor']:.4f}")
    assert noise["sampled_v2"] == pytest.approx(3.4515e-11, rel=1e-4)
    assert noise["inband_v2"] == pytest.approx(2.9485e-11, rel=1e-4)
    assert noise["pair_area_factor"] == pytest.approx(4.053, rel=1e-3)
    total = noise["inband_at_input_v2"] + noise["sampled_at_input_v2"]
    assert total == pytest.approx(16e-12)


def test_ota_noise_fails_where_the_white_density_alone_fills_the_share():
    # The sampled and white in-band terms of 12.5 nV/rtHz come to 3.7637e-11 V^2
    inside = budget.ota_noise(3.7637e-11 / 4 * 1.001, 0.9, 20e6, measured_ota(), goals(), budget.Assumptions())
    print(f"just inside: area x {inside['pair_area_factor']:.1f}")
    with pytest.raises(ValueError, match="white density alone"):
        budget.ota_noise(3.7637e-11 / 4 * 0.999, 0.9, 20e6, measured_ota(), goals(), budget.Assumptions())


def test_ota_noise_past_the_noise_row_fails():
    # A share of (15 uV)^2 in band plus the sampled term puts the OTA on the noise row
    found = goals()
    sampled = 3.4515e-11
    on_row = (found.ota_noise_v**2 + sampled) / 4
    inside = budget.ota_noise(on_row * 0.999, 0.9, 20e6, measured_ota(), found, budget.Assumptions())
    print(f"just inside: {math.sqrt(inside['inband_v2']) * 1e6:.3f} uVrms")
    with pytest.raises(ValueError, match="above the 15 uVrms row"):
        budget.ota_noise(on_row * 1.001, 0.9, 20e6, measured_ota(), found, budget.Assumptions())


def test_phase_two_against_a_hand_calculation():
    assumptions = budget.Assumptions()
    phase = budget.phase_two(10e-12, 30e-12, 0.5e-12, goals(), assumptions)

    # Scale every MIM by cap wcs, then divide the 2.4 V step
    cs, ci, load = 11e-12, 33e-12, 3.63e-12
    series = ci * load / (ci + load)
    kick = 2.4 * (cs / 4) / (cs / 4 + 0.5e-12 + series)
    jump = kick * ci / (ci + load)
    out = 2.4 * (cs / 4) / ci
    print(f"hand: kick {kick:.4f} V, jump {jump:.4f} V, travel {out + jump:.4f} V, packet {(ci + load) * out * 1e12:.3f} pC")
    assert phase["kick_v"] == pytest.approx(kick)
    assert phase["jump_v"] == pytest.approx(jump)
    assert phase["travel_v"] == pytest.approx(out + jump)
    assert phase["packet_c"] == pytest.approx((ci + load) * out)
    assert phase["beta"] == pytest.approx(ci / (ci + cs / 4 + 0.5e-12))
    assert phase["tau_s"] == pytest.approx((97.65625e-9 - 3e-9 - 20e-9) / math.log(1 / 2e-4))


def test_committed_design_point_realises_its_budget():
    point = design.load(DESIGN)
    table = tomllib.loads(DESIGN.read_text())["budget"]
    units = point.cap_array.units
    unit = point.unit_cap.farads
    print(f"a1 {table['a1']}, Cs {table['cs_side_pf']} pF, Ci2 {table['ci2_pf']} pF")
    assert units["CS1P"] / units["CI2P"] == pytest.approx(table["a1"], rel=1e-3)
    assert (units["CS1P"] + units["CS2P"]) * unit * 1e12 == pytest.approx(table["cs_side_pf"], rel=1e-3)
    assert units["CI2P"] * unit * 1e12 == pytest.approx(table["ci2_pf"], rel=1e-3)
    assert list(point.cap_array.upper_halves) == budget.array_pattern(round(1 / table["a1"]))
    assert table["first_swing_v"] <= table["first_excursion_v"] <= table["swing_v"]


def test_replace_tables_keeps_comments_and_appends():
    text = "# Title\n\n[design]\nname = \"x\"\n\n# Units\n[units]\na = 1\nb = 2\n"
    result = design.replace_tables(text, {"units": {"a": 3}, "extra": {"word": "yes"}}, {"extra": ("Added",)})
    print(result)
    assert "# Units\n[units]\na = 3\n" in result
    assert "b = 2" not in result
    assert result.endswith("# Added\n[extra]\nword = \"yes\"\n")
    assert tomllib.loads(result)["design"]["name"] == "x"


def test_replace_tables_refuses_twice_named_tables_and_odd_values():
    with pytest.raises(design.DesignError, match="twice"):
        design.replace_tables("[a]\nx = 1\n[a]\nx = 2\n", {"a": {"x": 3}})
    with pytest.raises(design.DesignError, match="cannot write"):
        design.replace_tables("[a]\nx = 1\n", {"a": {"x": object()}})


def test_differences_report_numbers_past_the_tolerance():
    base = '[design]\nname = "a"\n[unit_cap]\nw_um = 1.0\n[cap_array]\nn = 10\n[budget]\nv = 100.0\n'
    assert budget.differences(base, base) == []
    assert budget.differences(base, base.replace("100.0", "100.05")) == []
    moved = budget.differences(base, base.replace("100.0", "100.2"))
    print(f"moved: {moved}")
    assert moved == ["[budget] v: committed 100.0, computed 100.2"]
    assert budget.differences(base, base.replace('"a"', '"b"'))
    assert "[budget] missing" in budget.differences(base, base.split("[budget]")[0])


def test_limits_reader_fails_on_bad_files(tmp_path):
    with pytest.raises(limits.LimitsError, match="no limits file"):
        limits.load(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(limits.LimitsError):
        limits.load(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(limits.LimitsError, match="no \\[\\[corner\\]\\]"):
        limits.load(empty)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(limits.LimitsError, match="incomplete"):
        limits.load(partial)


def test_limits_reader_fails_on_missing_rows_and_corners():
    locked = limits.load(LIMITS)
    with pytest.raises(limits.LimitsError, match="no row named"):
        locked.bound("speed", "max")
    with pytest.raises(limits.LimitsError, match="has no min"):
        locked.bound("settling", "min")
    with pytest.raises(limits.LimitsError, match="no corner named"):
        locked.corner("nokit_typical")
    assert locked.corner("ss_cold").temp == -40


ROWS = """
[[spec]]
name = "settling"
max = 0.02
[[spec]]
name = "current"
max = 1.0
[[spec]]
name = "noise"
max = 15
[[spec]]
name = "ota_gain"
min = 70
[[spec]]
name = "sndr"
min = 100
[[spec]]
name = "area"
max = 60000
"""
HOT = '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 3.0\ntemp = 125\n'
COLD = '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\n'
TYPICAL = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'


@pytest.mark.parametrize("order", [(HOT, TYPICAL, COLD), (COLD, TYPICAL, HOT), (TYPICAL, COLD, HOT)])
def test_hot_and_cold_corners_in_any_order(tmp_path, order):
    path = tmp_path / "limits.toml"
    path.write_text("".join(order) + ROWS)
    found = budget.Goals.from_limits(limits.load(path))
    print(f"hot {found.hot_c} C, cold {found.cold_c} C, highest supply {found.vdd_max} V")
    assert (found.hot_c, found.cold_c) == (125, -40)
    assert found.vdd_max == 3.3


def test_goals_fail_on_a_missing_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(TYPICAL + ROWS.replace('name = "sndr"\nmin = 100', 'name = "sndr"'))
    with pytest.raises(limits.LimitsError, match="sndr has no min"):
        budget.Goals.from_limits(limits.load(path))


@pytest.mark.parametrize("name", ["missing.toml", "garbled.toml", "no_unit_cap.toml"])
def test_budget_command_refuses_a_bad_design_point(capsys, name):
    from trowelsize import cli

    status = cli.main(["budget", str(CASES / "designs" / name), "--limits", str(LIMITS), "--check"])
    said = capsys.readouterr().err
    print(f"{name}: exit {status}, {said.strip()}")
    assert status == 2
    assert said.startswith("error:")


def test_budget_command_refuses_missing_limits(capsys, tmp_path):
    from trowelsize import cli

    status = cli.main(["budget", str(DESIGN), "--limits", str(tmp_path / "none.toml"), "--check"])
    assert status == 2
    assert "no limits file" in capsys.readouterr().err
