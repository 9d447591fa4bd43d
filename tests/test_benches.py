"""Bench deck tests."""

import math
import re
import tomllib

import pytest
from pathlib import Path

from compare import deck_parameters
from trowelsize import design, limits, ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("ac", "noise", "offset")


def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def test_phase_two_network_follows_the_design_point():
    point = design.load(ROOT / "designs/cp_integrator.toml")
    unit = point.unit_cap.w_um * point.unit_cap.l_um
    units = point.cap_array.units
    found = deck_parameters(deck("ac"))

    # Compare the square sides with the units they stand for
    ci2 = math.sqrt(units["CI2P"] * unit)
    series = math.sqrt(units["CS1P"] * units["CS2P"] / (units["CS1P"] + units["CS2P"]) * unit)
    print(f"Ci2 side {ci2:.2f} um, Cs1 + Cs2 in series {series:.2f} um, deck {found['ci2_w']} and {found['cs_series_w']}")
    assert abs(float(found["ci2_w"].rstrip("u")) - ci2) < 0.01
    assert abs(float(found["cs_series_w"].rstrip("u")) - series) < 0.01


def test_decks_keep_the_runner_and_signoff_rules():
    for name in BENCHES:
        text = deck(name)
        lines = text.splitlines()
        print(f"{name}: {lines[0]}")
        assert lines[0].startswith(f"* {name}:")
        assert lines[1].startswith("* Figures:")
        assert "cm_error_mv" in lines[1] and "dm_error_mv" in lines[1] and "dm_servo_gain" in lines[1]
        assert not re.search(r"(?im)^\s*\.temp|setseed|option seed", text)
        assert re.search(r"(?m)^\.param vdd=", text)
        assert ".include ../cells/ota_fd.spice" in text


def test_cm_servos_take_the_sc_cmfb_relation():
    relation = "(v(voutp)+v(voutn))/2-v(vcm)"
    expected = {
        "ac": f"ecm servo 0 value={{v(xdut.vcmref)+max(-0.3,min(0.3,{relation}))}}",
        "noise": f"ecm servo 0 value={{v(xdut.vcmref)+max(-0.3,min(0.3,{relation}))}}",
        "offset": f"ecm servo 0 value={{v(xdut.vcmref)+max(-0.3,min(0.3,{relation}))}}",
    }
    for name, line in expected.items():
        servos = [each for each in deck(name).splitlines() if each.startswith("ecm ")]
        print(f"{name}: {servos}")
        assert servos == [line]

    # Check that the offset deck's last step is closure 1, the unity-gain point
    assert "vclosure 0 1 0.1" in deck("offset")


def test_servo_gain_rows_follow_design_review_r13():
    config = tomllib.loads((ROOT / "signoff" / "cp_integrator.toml").read_text())
    rows = {entry["name"]: entry for entry in config["spec"]}
    for name in BENCHES:
        row = rows[f"{name}_dm_servo_gain"]
        print(f"{name}: {row}")
        assert row["figure"] == f"{name}.dm_servo_gain"
        assert row["max"] == 0.01 and "min" not in row
    offset, error = rows["offset_dm_servo_gain"], rows["offset_dm_error"]
    assert offset["samples"] == error["samples"] == 20
    assert offset["corners"] == error["corners"]


# Integrator decks

def test_settle_deck_keeps_the_clock_plan_and_the_rules():
    text = deck("settle")
    found = deck_parameters(text)
    print(f"settle: tper {found['tper']}, thalf {found['thalf']}, {found['periods']} periods before the measured one")
    assert float(found["tper"].rstrip("n")) == 1e3 / 5.12
    assert float(found["thalf"].rstrip("n")) == 1e3 / 5.12 / 2
    assert text.splitlines()[1].startswith("* Figures:")
    assert ".include ../cells/cp_integrator.spice" in text
    assert not re.search(r"(?im)^\s*\.temp|setseed|option seed", text)

    # Check that every servo lets go at the first time step
    servos = [line for line in text.splitlines() if re.match(r"^b(vg|cm|dm)", line)]
    assert len(servos) == 5 and all("time > 0 ? 0 :" in line for line in servos), servos


def test_transient_decks_name_their_post_in_the_configuration():
    config = tomllib.loads((ROOT / "signoff" / "cp_integrator.toml").read_text())
    posts = {entry["name"]: entry.get("post") for entry in config["bench"]}
    for name in ("settle", "startup"):
        print(f"{name}: {posts[name]}")
        assert posts[name] == f"python3 benches/measure.py {name}"
        assert f"write {name}.raw" in deck(name)


def test_settle_limit_deck_keeps_the_runner_rules_and_the_settle_plan():
    text = deck("settle_limit")
    lines = text.splitlines()
    found, settle = deck_parameters(text), deck_parameters(deck("settle"))
    print(f"settle_limit: {lines[0]}")
    assert lines[0].startswith("* settle_limit:")
    assert lines[1].startswith("* Figures:")
    names = ngspice.figure_names(text)
    assert {"cm_error_mv", "dm_error_mv", "state_v", "error_pct", "out_peak_v", "node_high_margin_v", "node_low_margin_v"} <= set(names)
    assert not re.search(r"(?im)^\s*\.temp|setseed|option seed", text)
    assert re.search(r"(?m)^\.param vdd=", text)
    assert ".include ../cells/cp_integrator.spice" in text
    assert all(found[name] == settle[name] for name in ("tper", "thalf", "tedge", "load"))

    # Check that every servo lets go at the first time step, and that the DM servo holds state_v
    servos = [line for line in lines if re.match(r"^b(vg|cm|dm)", line)]
    assert len(servos) == 5 and all("time > 0 ? 0 :" in line for line in servos), servos
    assert all("v(voutp)-v(voutn)-{state_v}" in line for line in servos if line.startswith("bdm"))

    # Check that the runner prepares it at a corner and finds the rows of its operating point
    corner = limits.load(ROOT / "signoff" / "cp_integrator.limits.toml").corner("ss_hot")
    prepared = ngspice.prepare_deck(text, ROOT / "benches" / "settle_limit.sp", corner, 1)
    assert ".param vdd=3 load=3.3p" in prepared.splitlines()
    bounds = ngspice.bench_bounds("settle_limit", names, ROOT / "signoff" / "cp_integrator.toml")
    print(f"operating-point bounds: {bounds}")
    assert bounds == {"cm_error_mv": (-10.0, 10.0), "dm_error_mv": (-10.0, 10.0)}


def test_settle_limit_state_is_the_design_points_first_swing():
    budget = tomllib.loads((ROOT / "designs" / "cp_integrator.toml").read_text())["budget"]
    text = deck("settle_limit")
    state = float(deck_parameters(text)["state_v"])
    print(f"deck state_v {state} V, design point first_swing_v {budget['first_swing_v']} V")
    assert state == budget["first_swing_v"]
    assert "first_swing_v" in text and "designs/cp_integrator.toml" in text


def test_settle_limit_rows_and_post():
    config = tomllib.loads((ROOT / "signoff" / "cp_integrator.toml").read_text())
    posts = {entry["name"]: entry.get("post") for entry in config["bench"]}
    rows = {entry["name"]: entry for entry in config["spec"] if entry["figure"].startswith("settle_limit.")}
    print(f"settle_limit: {posts['settle_limit']}, rows {sorted(rows)}")
    assert posts["settle_limit"] == "python3 benches/measure.py settle_limit"
    assert "write settle_limit.raw" in deck("settle_limit")
    assert rows["limit_settling"]["figure"] == "settle_limit.error_pct" and rows["limit_settling"]["max"] == 0.02
    for name in ("limit_node_high", "limit_node_low"):
        assert rows[name]["min"] == 0 and "max" not in rows[name]
    for name in ("limit_cm_error", "limit_dm_error"):
        assert (rows[name]["min"], rows[name]["max"]) == (-10, 10)


def test_ac_deck_folds_each_phase_before_the_margin():
    # An unwrapped phase of +234 deg once read as a margin of 414 deg
    text = deck("ac")
    for margin, phase in (("pm", "phase_ugf"), ("unity_pm", "unity_phase"), ("cm_pm", "cm_phase")):
        line = f"let {margin} = 180+{phase}-360*ceil({phase}/360)"
        print(line)
        assert re.search(rf"(?m)^{re.escape(line)}$", text)


@pytest.mark.parametrize("phase, margin", [(-121.78, 58.22), (234.13, 54.13), (-360.0, 180.0), (-361.0, 179.0)])
def test_phase_fold_by_hand(phase, margin):
    assert 180 + phase - 360 * math.ceil(phase / 360) == pytest.approx(margin)
