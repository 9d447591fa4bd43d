"""Budget inputs from the benches: swing, virtual ground, settling need and area."""

import math
from pathlib import Path

import numpy as np
import pytest

from trowelsize import budget
from trowelsize.modulator import crfb, loop, ntf

CASES = Path(__file__).parent / "cases" / "measured"
NOISE = CASES / "ota_fd_noise.toml"
SWING = CASES / "ota_fd_swing.toml"
VIRTUAL_GROUND = CASES / "virtual_ground.toml"


def garbled(tmp_path, case, old, new):
    path = tmp_path / case.name
    text = case.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# Measured OTA

def test_measured_ota_flicker_corner_and_second_pole():
    # 125 nV/rtHz at 1 kHz over a 12.5 nV/rtHz floor is 100 times the power, a 99 kHz corner;
    # 45 deg of margin at 12.5 MHz puts a two-pole loop's second pole at 12.5 MHz
    ota = budget.MeasuredOta.load(NOISE, "ss_hot")
    print(f"corner {ota.flicker_corner_hz:.1f} Hz, second pole {ota.second_pole_hz / 1e6:.3f} MHz")
    assert ota.flicker_corner_hz == pytest.approx(99e3)
    assert ota.second_pole_hz == pytest.approx(12.5e6)
    assert (ota.supply_a, ota.output_a) == pytest.approx((640e-6, 240e-6))


@pytest.mark.parametrize(
    "old, new",
    [("pm_deg = 45.0", "pm_deg = 90.0"), ("pm_deg = 45.0", ""), ("supply_ua = 640.0", "supply_ua = 240.0"), ("output_ua = 240.0", "output_ua = -1.0"), ("density_1k_nv = 125.0", "density_1k_nv = \"125\"")],
)
def test_garbled_measured_ota_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        budget.MeasuredOta.load(garbled(tmp_path, NOISE, old, new), "ss_hot")


# Swing range

def test_swing_range_takes_the_least_ss_corner():
    found = budget.swing_range_v(SWING)
    print(f"range {found}")
    assert found == (1.8, "ss_hot", "python scripts/swing_results.py")


def test_swing_range_least_in_the_other_order(tmp_path):
    path = garbled(tmp_path, SWING, "range_6db_v = 2.1", "range_6db_v = 1.7")
    assert budget.swing_range_v(path)[:2] == (1.7, "ss_cold")


@pytest.mark.parametrize(
    "old, new",
    [('command = "python scripts/swing_results.py"', ""), ("[corner.ss_cold]", "[corner.ff_cold]"), ("range_6db_v = 1.8", "range_6db_v = 0"), ("range_6db_v = 1.8", "range_6db_v = wide"), ("[corner.tt]", "[corner.tt")],
)
def test_garbled_swing_file_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        budget.swing_range_v(garbled(tmp_path, SWING, old, new))


def test_missing_swing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no results file"):
        budget.swing_range_v(tmp_path / "none.toml")


# Virtual ground

def test_virtual_ground_reads():
    assert budget.virtual_ground_f(VIRTUAL_GROUND, "ss_hot") == (pytest.approx(0.8e-12), "python scripts/virtual_ground_results.py")


@pytest.mark.parametrize("old, new", [('run = "python scripts/virtual_ground_results.py"', ""), ("c_vg_pf = 0.8", "c_vg_pf = -0.8"), ("[corner.ss_hot]", "[corner.tt]")])
def test_garbled_virtual_ground_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        budget.virtual_ground_f(garbled(tmp_path, VIRTUAL_GROUND, old, new), "ss_hot")


def test_measured_bundle_loads_all_three():
    found = budget.Measured.load("ss_hot", NOISE, SWING, VIRTUAL_GROUND)
    assert (found.swing_v, found.swing_corner, found.virtual_ground_f) == (1.8, "ss_hot", pytest.approx(0.8e-12))


# First gain

@pytest.mark.parametrize("order", ["larger first", "smaller first"])
def test_largest_gain_inside_the_range(order):
    excursions = {3: 2.4, 4: 1.84, 5: 1.51}
    if order == "smaller first":
        excursions = dict(reversed(list(excursions.items())))
    assert budget.largest_gain(excursions, 1.774) == 5
    assert budget.largest_gain(excursions, 1.84) == 4


def test_largest_gain_just_past_the_range():
    assert budget.largest_gain({5: 1.774}, 1.774) == 5
    assert budget.largest_gain({5: 1.7741}, 1.774) is None


@pytest.mark.parametrize("excursions, range_v", [({}, 1.0), ({4: -1.0}, 1.0), ({4: 1.0}, 0.0), ({4: "1"}, 1.0)])
def test_largest_gain_refuses_bad_input(excursions, range_v):
    with pytest.raises(ValueError):
        budget.largest_gain(excursions, range_v)


def test_loop_excursion_of_one_sample():
    # From rest the quantizer gives 0, so the first state moves by b1 u and first jumps by k b1 u
    coefficients = crfb.realize(ntf.synthesize(3, 128, 1.5))
    inputs = np.array([[0.5], [0.5], [-0.5]])
    nonideal = loop.Nonideal(first_jump_ratio=np.array([3.0, 0.5, 3.0]))
    run = loop.simulate(coefficients, inputs, 1.2, 5.12e6, 128, nonideal)
    step = coefficients.b[0] * 0.5
    print(f"step {step:.5f} V, excursions {run.excursion_peaks}")
    assert run.excursion_peaks == pytest.approx([3 * step, step, 3 * step])
    assert run.state_peaks[:, 0] == pytest.approx([step, step, step])


def test_loop_excursion_refuses_a_negative_ratio():
    coefficients = crfb.realize(ntf.synthesize(3, 128, 1.5))
    with pytest.raises(ValueError):
        loop.simulate(coefficients, np.zeros((1, 4)), 1.2, 5.12e6, 128, loop.Nonideal(first_jump_ratio=-1.0))


# Settling need

def test_settling_need_against_a_hand_calculation():
    # tau 10 ns crosses at 15.915 MHz; 60 deg puts the second pole at 27.566 MHz, 2.2053 times
    # the measured 12.5 MHz, so the 240 uA output stage grows to 529.3 uA
    ota = budget.MeasuredOta.load(NOISE, "ss_hot")
    need = budget.settling_need({"tau_s": 10e-9, "beta": 0.8}, ota, 1e-3)
    print(need)
    assert need["loop_crossing_hz"] == pytest.approx(15.9155e6, rel=1e-5)
    assert need["gbw_need_hz"] == pytest.approx(15.9155e6 / 0.8, rel=1e-5)
    assert need["gbw_ratio"] == pytest.approx(15.9155e6 / 0.8 / (12.5e6 / 0.9), rel=1e-5)
    assert need["second_pole_hz"] == pytest.approx(27.5664e6, rel=1e-5)
    assert need["current_need_a"] == pytest.approx(929.3e-6, rel=1e-4)
    assert need["current_fits"]


def test_settling_need_just_past_the_current_row():
    ota = budget.MeasuredOta.load(NOISE, "ss_hot")
    inside = budget.settling_need({"tau_s": 9.0e-9, "beta": 0.8}, ota, 1e-3)
    outside = budget.settling_need({"tau_s": 8.8e-9, "beta": 0.8}, ota, 1e-3)
    print(f"9.0 ns: {inside['current_need_a'] * 1e6:.1f} uA, 8.8 ns: {outside['current_need_a'] * 1e6:.1f} uA")
    assert inside["current_fits"] and not outside["current_fits"]


def test_settling_need_keeps_a_faster_output_stage():
    ota = budget.MeasuredOta.load(NOISE, "ss_hot")
    need = budget.settling_need({"tau_s": 100e-9, "beta": 0.8}, ota, 1e-3)
    assert need["output_ratio"] == 1.0 and need["current_need_a"] == pytest.approx(640e-6)


# Area

def test_area_allowance_against_a_hand_calculation():
    # 40,000 um2 left at 800 um2 a unit is 25 units a side, 12.5 pF, and Cs = 12.5/(1 + 2.5) pF at a1 0.2
    found = budget.area_allowance(60000, 20000, 800, 0.5e-12, 0.2)
    print(found)
    assert found["side_f"] == pytest.approx(12.5e-12)
    assert found["cs_f"] == pytest.approx(12.5e-12 / 3.5)


def test_area_allowance_just_past_the_row():
    assert budget.area_allowance(60000, 59999, 800, 0.5e-12, 0.2)["side_f"] > 0
    with pytest.raises(ValueError, match="alone take"):
        budget.area_allowance(60000, 60000, 800, 0.5e-12, 0.2)


def test_other_area_from_a_netlist():
    # Gates 10 x 2 + 5 x 1 = 25 um2 at 3.0, one 10 x 10 um plate at 1.2
    found = budget.other_area_um2([CASES / "area.spice"], budget.Assumptions())
    print(f"{found:.2f} um2")
    assert found == pytest.approx(25 * 3.0 + 100 * 1.2)


def test_other_area_refuses_bad_netlists(tmp_path):
    with pytest.raises(ValueError, match="no netlist"):
        budget.other_area_um2([tmp_path / "none.spice"], budget.Assumptions())
    bad = tmp_path / "bad.spice"
    bad.write_text((CASES / "area.spice").read_text().replace("w=5u", "w=fiveu"))
    with pytest.raises(ValueError, match="cannot read"):
        budget.other_area_um2([bad], budget.Assumptions())
    empty = tmp_path / "empty.spice"
    empty.write_text("* no devices\n")
    with pytest.raises(ValueError, match="no transistor"):
        budget.other_area_um2([empty], budget.Assumptions())


def test_si_microns():
    assert budget.si_microns("10.0u", "x") == 10.0
    assert budget.si_microns("450n", "x") == pytest.approx(0.45)
    assert budget.si_microns("1e-5", "x") == pytest.approx(10.0)
    assert math.isclose(budget.si_microns("0.002m", "x"), 2.0)
