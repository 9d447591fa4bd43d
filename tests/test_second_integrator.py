"""Second simulations of the integrator: extracted array sums and the ratio comparison."""

import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from compare import check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "second"

# Load the script as a module
spec = importlib.util.spec_from_file_location("second_integrator", ROOT / "scripts" / "second_integrator.py")
integrator = importlib.util.module_from_spec(spec)
sys.modules["second_integrator"] = integrator
spec.loader.exec_module(integrator)

SecondError = integrator.SecondError
MODEL = integrator.MimModel(area=1.5e-15, edge=40e-18)
UNIT_FF = 1.5 * 10 * 10 + 0.04 * 2 * (10 + 10)


def sums(name):
    return integrator.group_sums((CASES / name).read_text(), MODEL)


# Sums of a made-up extraction

def test_groups_of_a_made_up_extraction():
    found = sums("cap_array_extracted.spice")
    for group, total in found.items():
        print(f"{group}: {total.units} units, {total.mim * 1e15:.4f} fF, wiring {total.wiring * 1e15:.4f} fF")

    # Count units given with m, reversed plates and a continuation line
    assert {group: total.units for group, total in found.items()} == {
        "CS1P": 1, "CS1N": 1, "CS2P": 1, "CS2N": 1, "CI2P": 6, "CI2N": 6,
    }
    check("CI2P MIM fF", found["CI2P"].mim * 1e15, 6 * UNIT_FF, rel=1e-12)

    # Count only the wiring between the two plate nets of a group
    check("CS1P wiring fF", found["CS1P"].wiring * 1e15, 2.0, rel=1e-12)
    check("CI2P wiring fF", found["CI2P"].wiring * 1e15, 12.0, rel=1e-12)
    check("CI2N wiring fF", found["CI2N"].wiring * 1e15, 6.0, rel=1e-12)
    check("CS2N wiring fF", found["CS2N"].wiring * 1e15, 0.0, abs=1e-12)


def test_ratio_error_of_a_made_up_extraction():
    found = sums("cap_array_extracted.spice")
    errors = integrator.side_errors({group: total.total for group, total in found.items()}, 1 / 6)

    # Work the two sides out by hand
    p = ((UNIT_FF + 2 + UNIT_FF) / (2 * (6 * UNIT_FF + 12)) * 6 - 1) * 100
    n = ((UNIT_FF + UNIT_FF) / (2 * (6 * UNIT_FF + 6)) * 6 - 1) * 100
    check("error p %", errors["p"], p, rel=1e-9)
    check("error n %", errors["n"], n, rel=1e-9)
    check("worse side %", integrator.worse_side(errors), n, rel=1e-12)


@pytest.mark.parametrize(
    ("errors", "worse"),
    [
        ({"p": 0.3, "n": -0.1}, 0.3),
        ({"p": 0.1, "n": -0.3}, -0.3),
        ({"p": -0.3, "n": 0.1}, -0.3),
        ({"p": -0.1, "n": 0.3}, 0.3),
    ],
)
def test_worse_side_keeps_its_sign_whichever_side_it_is(errors, worse):
    print(f"{errors}: worse {integrator.worse_side(errors)}")
    assert integrator.worse_side(errors) == worse


def test_design_ratio_of_the_design_point():
    check("design ratio", integrator.design_ratio(ROOT / "designs" / "cp_integrator.toml"), 1 / 5, rel=1e-12)


def test_mim_model_from_the_kit():
    model = integrator.mim_model()
    check("area F/um2", model.area, 1.5e-15, rel=1e-12)
    check("edge F/um", model.edge, 40e-18, rel=1e-12)
    check("18.26 um unit fF", model.capacitance(18.26, 18.26) * 1e15, 503.0630, abs=1e-3)


# Tolerance of the comparison

def figures(hand, shift):
    return {"error_p_pct": hand["p"] + shift, "error_n_pct": hand["n"] + shift, "error_pct": integrator.worse_side(hand) + shift}


@pytest.mark.parametrize(("shift", "passed"), [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_comparison_just_inside_and_just_past_the_tolerance(shift, passed):
    hand = {"p": -0.0104723, "n": 0.0051}
    comparisons = integrator.ratio_comparisons(figures(hand, shift), hand)
    for comparison in comparisons:
        print(comparison.line())
    assert [comparison.passed for comparison in comparisons] == [passed] * 3


# Missing or garbled inputs

def test_a_figure_the_bench_did_not_print_fails():
    hand = {"p": 0.01, "n": 0.02}
    bench = figures(hand, 0.0)
    del bench["error_n_pct"]
    with pytest.raises(SecondError, match="printed no error_n_pct"):
        integrator.ratio_comparisons(bench, hand)


@pytest.mark.parametrize(
    ("name", "words"),
    [
        ("cap_array_garbled.spice", "not a SPICE number"),
        ("cap_array_no_ci2n.spice", "no MIM unit joins the plate nets of CI2N"),
        ("cap_array_unknown_element.spice", "cannot read 'Q1"),
    ],
)
def test_garbled_extraction_fails(name, words):
    with pytest.raises(SecondError, match=words) as caught:
        sums(name)
    print(f"{name} refused: {caught.value}")


def test_text_without_the_cell_fails():
    with pytest.raises(SecondError, match="no cap_array subcircuit"):
        integrator.group_sums("* nothing here\n", MODEL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SecondError, match="no extracted netlist") as caught:
        integrator.check_ratio(SimpleNamespace(netlist=str(tmp_path / "absent.spice"), jobs=1))
    print(f"refused: {caught.value}")


def test_kit_without_the_edge_capacitance_fails(tmp_path):
    with pytest.raises(SecondError, match="no CJSW"):
        integrator.mim_model(CASES / "kit_no_cjsw")
    with pytest.raises(SecondError, match="no kit file"):
        integrator.mim_model(tmp_path)


def test_script_exits_non_zero_when_the_check_cannot_run(tmp_path, capsys, monkeypatch):
    # Let pytest restore the folder that main changes to
    monkeypatch.chdir(ROOT)
    status = integrator.main(["--check", "ratio", "--netlist", str(tmp_path / "absent.spice")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "cannot run" in output and "FAIL ratio" in output


# Settling against a single pole

def step_path(slew, tau, distance=1.2, step=0.4, points=40001, end=600e-9):
    """A differential output that jumps the wrong way, slews at slew V/s, then settles with tau."""
    linear = slew * tau
    slewing = (distance - linear) / slew
    time = [end * index / (points - 1) for index in range(points)]
    values = []
    for moment in time:
        if moment < 1e-9:
            values.append(0.0)
        elif moment < 1e-9 + slewing:
            values.append(step - distance + slew * (moment - 1e-9))
        else:
            values.append(step - linear * math.exp(-(moment - 1e-9 - slewing) / tau))
    return time, values


def test_travel_and_single_pole_time_of_a_made_up_step():
    slew, tau = 80e6, 9e-9
    time, values = step_path(slew, tau)
    path = integrator.travel(time, values, 0.0, time[-1])
    print(f"far point {path.far_s * 1e9:.3f} ns, {path.distance_v:.4f} V, slew {path.slew_v_per_s * 1e-6:.3f} V/us")
    check("distance", path.distance_v, 1.2, rel=1e-3)
    check("slew rate", path.slew_v_per_s, slew, rel=1e-2)
    check("step", path.step_v, 0.4, rel=1e-6)

    # Compare with the path's own settling time to 0.02 %
    expected = 1e-9 + (1.2 - slew * tau) / slew + tau * math.log(slew * tau / (2e-4 * 0.4))
    check("settling time, ns", integrator.single_pole_time(path, tau) * 1e9, expected * 1e9, rel=2e-2)


def test_single_pole_time_without_slewing_and_refusals():
    path = integrator.Travel(start_s=0.0, far_s=1e-9, distance_v=0.1, step_v=0.1, slew_v_per_s=100e6)
    check("linear only", integrator.single_pole_time(path, 10e-9) * 1e9, 1 + 10 * math.log(1 / 2e-4), rel=1e-9)
    with pytest.raises(SecondError):
        integrator.single_pole_time(path, 0.0)
    flat = [0.0] * 100
    with pytest.raises(SecondError):
        integrator.travel([index * 1e-9 for index in range(100)], flat, 0.0, 99e-9)


@pytest.mark.parametrize("bench, estimate, passed", [(129.0, 100.0, True), (131.0, 100.0, False), (71.0, 100.0, True), (69.0, 100.0, False)])
def test_settling_comparison_just_either_side_of_its_tolerance(bench, estimate, passed):
    comparison = integrator.Comparison("settling", "bench", bench, "single pole", estimate, "ratio", integrator.SETTLE_RATIO, "ns")
    print(comparison.line())
    assert comparison.passed == passed


# Supply current against the bias sum

OTA_TEXT = """\
XMBP1 VBP1 VBP1 VDD VDD sg13_hv_pmos w=16.0u l=4.0u ng=1
XMP2P GPP VBP2 FOLDP VDD sg13_hv_pmos w=60.0u l=1.0u ng=6
XMPOP VOUTP GPP VDD VDD sg13_hv_pmos w=88.0u l=1.0u ng=11
XMNOP VOUTP GNP VSS VSS sg13_hv_nmos w=22.0u l=1.0u ng=11
"""


def test_supply_branches_are_the_pmos_on_vdd():
    names = integrator.supply_devices(OTA_TEXT)
    print(f"branches from VDD: {names}")
    assert names == ["xmbp1", "xmpop"]
    with pytest.raises(SecondError):
        integrator.supply_devices(OTA_TEXT.replace(" VDD VDD sg13_hv_pmos", " VSS VDD sg13_hv_pmos"))


def test_branch_sum_reads_each_device_once():
    devices = {
        "n.xdut.xmbp1.nsg13_hv_pmos": {"ids": -10e-6},
        "n.xdut.xmpop.nsg13_hv_pmos": {"ids": -110e-6},
        "n.xdut.xmnop.nsg13_hv_nmos": {"ids": 110e-6},
    }
    check("sum, uA", integrator.branch_sum(devices, ["xmbp1", "xmpop"]) * 1e6, 120.0, rel=1e-9)
    with pytest.raises(SecondError):
        integrator.branch_sum(devices, ["xmissing"])


@pytest.mark.parametrize("bench, passed", [(0.109, True), (0.111, False), (0.091, True), (0.089, False)])
def test_current_comparison_just_either_side_of_its_tolerance(bench, passed):
    comparison = integrator.Comparison("current", "bench", bench, "bias sum", 0.1, "ratio", integrator.CURRENT_RATIO, "mA")
    print(comparison.line())
    assert comparison.passed == passed


# Switch resistance table

resistance_spec = importlib.util.spec_from_file_location("switch_resistance", ROOT / "scripts" / "switch_resistance.py")
switch_resistance = importlib.util.module_from_spec(resistance_spec)
resistance_spec.loader.exec_module(switch_resistance)


@pytest.mark.parametrize("rows", [[(1.05, 300.0), (2.25, 700.0)], [(2.25, 700.0), (1.05, 300.0)]])
def test_switch_resistance_takes_the_largest_in_either_order(rows):
    text = "Index v-sweep ron\n" + "".join(f"{index}\t{voltage}\t{value}\n" for index, (voltage, value) in enumerate(rows))
    resistance, voltage = switch_resistance.worst(text)
    print(f"largest {resistance} Ohm at {voltage} V")
    assert (resistance, voltage) == (700.0, 2.25)


def test_switch_resistance_refuses_an_empty_or_garbled_listing():
    for text in ("", "ron = 3.7e+02\n", "0\t1.0\tlots\n"):
        with pytest.raises(switch_resistance.SwitchError) as caught:
            switch_resistance.worst(text)
        print(f"refused {text!r}: {caught.value}")


# Realised gains with the middle node's capacitance

PF = 1e-12
FF = 1e-15


def flat_sweep(value):
    return tuple((1.05 + 0.05 * step, value) for step in range(25))


def test_middle_sweeps_of_a_made_up_log():
    sweeps = integrator.middle_sweeps((CASES / "middle_node_log.txt").read_text())
    print(f"p: {sweeps['p'][:3]} ... {sweeps['p'][-1]}")
    assert len(sweeps["p"]) == len(sweeps["n"]) == 25
    check("p at 1.65 V, fF", dict(sweeps["p"])[1.65] / FF, 130.0, rel=1e-12)

    # Integrate 130 fF + 50 fF/V x over 0.6 V up (78 + 9) and down (-(60 + 9)) by hand
    check("charge up 0.6 V, fC", integrator.middle_charge(sweeps["p"], 1.65, 0.6) / FF, 87.0, rel=1e-9)
    check("charge down 0.6 V, fC", integrator.middle_charge(sweeps["p"], 1.65, -0.6) / FF, -69.0, rel=1e-9)
    with pytest.raises(SecondError, match="outside the sweep"):
        integrator.middle_charge(sweeps["p"], 1.65, 0.7)


@pytest.mark.parametrize(
    ("text", "words"),
    [
        ("middle p 1.05 V 1OO fF\n", "not a number"),
        ("middle p 1.05 volts 100 fF\n", "cannot read the sweep line"),
        ("middle p 1.05 V -3 fF\n", "no positive capacitance"),
        ("".join(f"middle p {1.05 + 0.1 * step:g} V 100 fF\n" for step in range(4)), "4 sweep points"),
        ("".join(f"middle {side} {level} V 100 fF\n" for side in "pn" for level in (1.05, 1.25, 1.15, 1.45, 1.65)), "do not rise"),
    ],
)
def test_garbled_or_short_sweep_fails(text, words):
    with pytest.raises(SecondError, match=words) as caught:
        integrator.middle_sweeps(text)
    print(f"refused: {caught.value}")


def test_hand_gains_of_made_up_capacitances():
    # Cs1 = Cs2 = 5 pF, C_mid 150 fF at every level, 25 fF on the Cs2 top plate. By hand:
    # input -25/(10000 + 150) = -0.246305 %, DAC -150/(10000 + 150) = -1.477833 %
    side = integrator.Side(5 * PF, 5 * PF, 150 * FF, 25 * FF, flat_sweep(150 * FF))
    hand = integrator.hand_gains({"p": side, "n": side}, 1.65)
    check("gain_error_pct", hand["gain_error_pct"], -25 / 10150 * 100, rel=1e-9)
    check("dac_gain_error_pct", hand["dac_gain_error_pct"], -150 / 10150 * 100, rel=1e-9)
    check("dac_small_signal_pct", hand["dac_small_signal_pct"], -150 / 10150 * 100, rel=1e-12)


def test_dac_gain_follows_the_charge_over_the_swing():
    # With 130 fF + 50 fF/V x about VCM, the middle node moves by m where
    # 10000 m + 130 m + 25 m^2 = +-6000 in fF and fC, both ways from VCM
    sweeps = integrator.middle_sweeps((CASES / "middle_node_log.txt").read_text())
    side = integrator.Side(5 * PF, 5 * PF, 130 * FF, 25 * FF, sweeps["p"])
    up = (-10130 + math.sqrt(10130 ** 2 + 4 * 25 * 6000)) / 50
    down = (-10130 + math.sqrt(10130 ** 2 - 4 * 25 * 6000)) / 50
    hand = integrator.hand_gains({"p": side}, 1.65)
    check("up, V", integrator.middle_step(side, 1.65, 1.2), up, rel=1e-9)
    check("down, V", integrator.middle_step(side, 1.65, -1.2), down, rel=1e-9)
    check("dac_gain_error_pct", hand["dac_gain_error_pct"], ((up - down) / 2 / 0.6 - 1) * 100, rel=1e-7)


@pytest.mark.parametrize(("shift", "passed"), [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_linearity_comparison_just_inside_and_just_past_the_tolerance(shift, passed):
    hand = {"gain_error_pct": -0.2524, "dac_gain_error_pct": -1.3331}
    bench = {name: value + shift for name, value in hand.items()}
    comparisons = integrator.linearity_comparisons(bench, hand)
    for comparison in comparisons:
        print(comparison.line())
    assert [comparison.passed for comparison in comparisons] == [passed] * 2


def test_linearity_inputs_that_are_missing_fail():
    with pytest.raises(SecondError, match="printed no dac_gain_error_pct"):
        integrator.linearity_comparisons({"gain_error_pct": -0.2}, {"gain_error_pct": -0.2, "dac_gain_error_pct": -1.3})
    figures = {"cs1p_ff": 5000.0, "cs2p_ff": 5000.0, "mid_p_ff": 150.0}
    with pytest.raises(SecondError, match="printed no top2_p_ff"):
        integrator.linearity_sides(figures, {"p": flat_sweep(150 * FF), "n": flat_sweep(150 * FF)})


def test_linearity_check_fails_without_its_deck(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(integrator, "MIDDLE_DECK", tmp_path / "absent.sp")
    monkeypatch.setattr(integrator, "RUNS", tmp_path / "runs")
    status = integrator.main(["--check", "linearity"])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "cannot run" in output and "FAIL linearity" in output
