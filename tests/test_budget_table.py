"""Design budget, its table and the design-point comparison."""

from pathlib import Path
from types import SimpleNamespace

import pytest

from trowelsize import budget, design, limits

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "cp_integrator.toml"
LIMITS = ROOT / "signoff" / "cp_integrator.limits.toml"


@pytest.fixture(scope="module")
def computed():
    print("sizing the budget from the locked limits, the committed bench results and the behavioural loop")
    with_results = budget.Measured.load("ss_hot", ROOT / budget.MEASURED, ROOT / budget.SWING, ROOT / budget.VIRTUAL_GROUND)
    return budget.design_budget(limits.load(LIMITS), design.load(DESIGN).unit_cap.farads, with_results)


# Design budget

def test_design_budget_picks_the_smallest_array_that_reaches_the_goal(computed):
    goal = computed.goals.sndr_db + computed.assumptions.margin_db
    sizes = [item.half_units for item in computed.candidates]
    chosen = computed.chosen
    for size, peak in zip(sizes, computed.peaks_db):
        print(f"{size} units a half-column: peak SNDR {peak:.2f} dB{'  chosen' if size == chosen.half_units else ''}")
    assert sizes == sorted(sizes)
    assert computed.peaks_db[sizes.index(chosen.half_units)] >= goal
    assert all(peak < goal for size, peak in zip(sizes, computed.peaks_db) if size < chosen.half_units)

    # Check the figures that follow from the chosen size and the gain row
    beta = chosen.figures["beta"]
    assert computed.static_error == pytest.approx(1 / (1 + 10 ** (computed.goals.dc_gain_db / 20) * beta), rel=1e-12)
    assert computed.output_stage == budget.output_stage(chosen.figures, computed.goals)
    assert computed.coefficients.a[0] == pytest.approx(1 / chosen.ci2_halves, rel=1e-12)

    # Check that the first state's excursion stays inside the OTA's range, and the next larger a1 does not
    assert chosen.figures["excursion_v"] <= computed.measured.swing_v
    assert chosen.figures["excursion_v"] >= chosen.figures["state_peak_v"]


def test_design_budget_realises_the_committed_design_point(computed, tmp_path):
    point = design.load(DESIGN)
    text = DESIGN.read_text()
    chosen = computed.chosen
    assert budget.group_units(chosen.half_units, chosen.ci2_halves) == dict(point.cap_array.units)
    assert budget.array_pattern(chosen.ci2_halves) == list(point.cap_array.upper_halves)

    # Build the chosen array for its area, as the budget command does
    area = budget.floor_plan_area(budget.design_text(computed, point), tmp_path)
    check = budget.measured_check(computed)
    units = sum(budget.group_units(chosen.half_units, chosen.ci2_halves).values())
    other = budget.other_area_um2([ROOT / "cells" / f"{cell}.spice" for cell in ("ota_fd", "input_pair", "cp_integrator")], computed.assumptions)
    allowance = budget.area_check(computed, other, area / units)
    table = budget.budget_table(computed, area, check, allowance)
    found = budget.differences(text, design.replace_tables(text, {"budget": table}))
    print("\n".join(found) or "the computed [budget] table matches the committed one")
    assert found == []


# Budget table

def made_up_budget():
    figures = {
        "ktc_v2": 4.0e-6**2,
        "density_v2_per_hz": 12.5e-9**2,
        "inband_v2": 7.5e-6**2,
        "sampled_v2": 2.25e-6**2,
        "pair_area_factor": 4.0456,
        "unity_hz": 40.0e6,
        "loop_crossing_hz": 18.1234e6,
        "second_pole_hz": 31.4159e6,
        "current_need_a": 0.87654e-3,
        "beta": 0.9103,
        "tau_s": 25.0e-9,
        "kick_v": 0.125,
        "travel_v": 1.5,
        "packet_c": 2.5e-12,
        "tail_a": 150e-6,
        "class_a_a": 0.95e-3,
        "class_ab_a": 0.75e-3,
        "excursion_v": 1.4567,
        "state_peak_v": 1.23456,
        "jump_ratio": 3.5678,
    }
    chosen = budget.Candidate(half_units=5, ci2_halves=6, unit_f=0.5e-12, figures=figures)
    coefficients = SimpleNamespace(a=(1 / 6, 0.123456, 0.98761), c=(1.23456, 2.0, 0.5), g=0.00123456)
    scaling = SimpleNamespace(coefficients=SimpleNamespace(a=(0.2098765,)), msa_dbfs=-1.5)
    ota = SimpleNamespace(flicker_corner_hz=129876.0)
    measured = SimpleNamespace(swing_v=1.77412, virtual_ground_f=0.85123e-12, ota=ota)
    return SimpleNamespace(
        chosen=chosen, coefficients=coefficients, scaling=scaling, measured=measured, output_stage="AB", peak_db=101.45096,
        peak_amplitude_dbfs=-2.5, dynamic_range_db=104.56789,
    )


def test_budget_table_units_and_digits():
    # Cs = 4 x 5 x 0.5 pF = 10 pF a side, Ci2 = 2 x 5 x 6 x 0.5 pF = 30 pF; loop figures keep
    # four digits and the rest three; a noise level that no run found is written as 0
    expected = {
        "order": 3, "osr": 128, "h_inf": 1.5,
        "crfb_a": [0.1667, 0.1235, 0.9876], "crfb_c": [1.235, 2.0, 0.5], "crfb_g": 0.001235,
        "a1": 0.1667, "a1_scaled": 0.2099, "msa_dbfs": -1.5,
        "swing_v": 1.774, "first_excursion_v": 1.46, "first_swing_v": 1.23, "jump_ratio": 3.57,
        "cs_side_pf": 10.0, "ci2_pf": 30.0, "virtual_ground_pf": 0.851,
        "ktc_uvrms_hot": 4.0, "ota_white_nv": 12.5, "ota_inband_uvrms": 7.5, "ota_sampled_uvrms": 2.25,
        "ota_flicker_khz": 130.0, "pair_area_factor": 4.05,
        "ota_unity_mhz": 40.0, "loop_crossing_mhz": 18.1, "second_pole_mhz": 31.4, "current_need_ma": 0.877,
        "beta": 0.91, "tau_ns": 25.0, "kick_v": 0.125, "travel_v": 1.5, "packet_pc": 2.5,
        "tail_ua": 150.0, "current_class_a_ma": 0.95, "current_class_ab_ma": 0.75, "output_stage": "AB",
        "peak_sndr_db": 101.5, "peak_amplitude_dbfs": -2.5, "dynamic_range_db": 104.6,
        "measured_sndr_db": 99.3, "ota_noise_need_uvrms": 7.49, "area_cs_pf": 3.24, "area_noise_need_uvrms": 0.0,
        "array_cell_area_um2": 1235.0, "seed": 1, "samples": 65536,
    }
    check = {"peak_db": 99.2996, "needed_v": 7.4912e-6}
    allowance = {"cs_f": 3.2389e-12, "needed_v": None}
    table = budget.budget_table(made_up_budget(), 1234.567, check, allowance)
    for name, value in table.items():
        print(f"{name} = {value!r}")
    assert list(table) == list(expected)
    assert table == expected


# DAC step

@pytest.mark.parametrize(
    "vin_peak, vref, step",
    [(0.2, 0.5, 0.9), (0.45, 0.8, 1.7), (0.1, 0.3, 0.5), (0.6, 0.5, 1.7)],
)
def test_dac_step_for_levels_below_one_volt(vin_peak, vref, step):
    # The DAC at one level and the input at the other peak: vref + 2 vin_peak
    found = budget.dac_step_v(vin_peak, vref)
    print(f"{vin_peak} V input, {vref} V DAC: step {found:.6g} V, hand {step} V")
    assert found == pytest.approx(step, rel=1e-12)


# Design-point comparison

def test_differences_name_a_changed_unit_count():
    text = DESIGN.read_text()
    assert "CS1P = 10\n" in text
    assert budget.differences(text, text) == []
    for old, new in (("CS1P = 10\n", "CS1P = 11\n"), ("CI2N = 50\n", "CI2N = 49\n")):
        found = budget.differences(text, text.replace(old, new))
        print(f"{old.strip()} to {new.strip()}: {found}")
        assert len(found) == 1 and found[0].startswith("[cap_array] units: committed")


SMALL_POINT = '[design]\nname = "a"\n[unit_cap]\nw_um = 1.0\n[cap_array]\ndummy_rings = 1\n[cap_array.units]\nCS1P = {}\n[budget]\nv = 1.0\n'


def test_differences_name_a_count_changed_by_one_in_a_thousand():
    found = budget.differences(SMALL_POINT.format(1000), SMALL_POINT.format(1001))
    print(f"1000 to 1001 units: {found}")
    assert found and found[0].startswith("[cap_array] units: committed")
