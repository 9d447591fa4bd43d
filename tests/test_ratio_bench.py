"""Ratio bench: design ratio, plate-net capacitances and the worse side."""

import re
from fractions import Fraction
from pathlib import Path

import pytest

from compare import check, deck_parameters
from trowelsize import design, limits, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ratio.sp"
CASES = ROOT / "tests" / "cases" / "ratio"
LIMITS = ROOT / "signoff" / "cp_integrator.limits.toml"
CONFIG = ROOT / "signoff" / "cp_integrator.toml"


def run(netlist, tmp_path):
    """The ratio deck at tt on a made-up cap_array netlist, nominal."""
    print(f"running ratio.sp at tt on {netlist.name}")
    runs = ngspice.run_bench(
        DECK,
        corners=["tt"],
        jobs=1,
        cell="cap_array",
        netlist=netlist,
        runs=tmp_path / "runs",
        limits=LIMITS,
        config=CONFIG,
    )
    assert len(runs) == 1
    print(f"figures: {runs[0].figures}")
    return runs[0].figures


def test_design_ratio_follows_the_design_point():
    point = design.load(ROOT / "designs" / "cp_integrator.toml")
    units = point.cap_array.units
    found = deck_parameters(DECK.read_text())

    # Compare the unit counts, one set for both sides
    for name, group in (("cs1_units", "CS1"), ("cs2_units", "CS2"), ("ci2_units", "CI2")):
        print(f"{name}: deck {found[name]}, design {group}P {units[group + 'P']}, {group}N {units[group + 'N']}")
        assert int(found[name]) == units[group + "P"] == units[group + "N"]

    # Compare the design ratio's formula with the design's (CS1P + CS2P)/(2 CI2P)
    assert found["design_ratio"] == "{(cs1_units+cs2_units)/(2*ci2_units)}"
    value = Fraction(int(found["cs1_units"]) + int(found["cs2_units"]), 2 * int(found["ci2_units"]))
    expected = Fraction(units["CS1P"] + units["CS2P"], 2 * units["CI2P"])
    print(f"design ratio: deck {value}, design {expected}")
    assert value == expected
    assert re.search(r"(?m)^\.csparam design_ratio=\{design_ratio\}$", DECK.read_text())


def test_deck_keeps_the_runner_and_signoff_rules():
    text = DECK.read_text()
    lines = text.splitlines()
    print(lines[0])
    assert lines[0].startswith("* ratio:")
    assert ngspice.figure_names(text) == (
        "cs1p_ff", "cs1n_ff", "cs2p_ff", "cs2n_ff", "ci2p_ff", "ci2n_ff", "error_p_pct", "error_n_pct", "error_pct"
    )
    assert not re.search(r"(?im)^\s*\.temp|setseed|option seed", text)
    assert re.search(r"(?m)^\.param vdd=", text)
    assert ".include ../cells/cap_array.spice" in text
    assert re.search(r"(?m)^set num_threads=1$", text)
    for library in ("cornerMOShv.lib", "cornerCAP.lib", "cornerRES.lib"):
        assert re.search(rf"(?m)^\.lib {re.escape(library)} ", text)


def test_deck_ports_follow_the_cell():
    cell = (ROOT / "cells" / "cap_array.spice").read_text()
    ports = re.search(r"(?m)^\.subckt cap_array (.*)$", cell)[1].split()
    instance = re.search(r"(?m)^xdut (.*) cap_array$", DECK.read_text())[1].split()
    print(f"cell ports {ports}, deck nets {instance}")
    assert [net.upper() for net in instance] == ports


def test_p_side_worse_just_past_the_limit(tmp_path):
    figures = run(CASES / "cap_array_p_worse.spice", tmp_path)
    high = limits.load(LIMITS).bound("ratio", "max")

    # Count only the capacitor between the plate nets, not the couplings
    check("cs1p_ff", figures["cs1p_ff"], 5000.0, abs=0.01)
    check("cs2n_ff", figures["cs2n_ff"], 5000.0, abs=0.01)
    check("ci2p_ff", figures["ci2p_ff"], 24947.61, abs=0.1)

    # Keep the P side, positive and just past the row's max
    check("error_p_pct", figures["error_p_pct"], 0.21, abs=1e-5)
    check("error_n_pct", figures["error_n_pct"], -0.05, abs=1e-5)
    check("error_pct", figures["error_pct"], 0.21, abs=1e-5)
    assert figures["error_pct"] > high


def test_n_side_worse_just_past_the_limit(tmp_path):
    figures = run(CASES / "cap_array_n_worse.spice", tmp_path)
    low = limits.load(LIMITS).bound("ratio", "min")
    check("error_p_pct", figures["error_p_pct"], 0.05, abs=1e-5)
    check("error_n_pct", figures["error_n_pct"], -0.21, abs=1e-5)
    check("error_pct", figures["error_pct"], -0.21, abs=1e-5)
    assert figures["error_pct"] < low


@pytest.mark.parametrize(
    ("netlist", "words"),
    [
        ("cap_array_no_ci2p.spice", "argument out of range for divide"),
        ("cap_array_garbled.spice", "exited with status"),
        ("cap_array_absent.spice", "no netlist at"),
    ],
)
def test_missing_or_garbled_array_fails(tmp_path, netlist, words):
    with pytest.raises(ngspice.RunError) as caught:
        run(CASES / netlist, tmp_path)
    print(f"{netlist} refused: {caught.value}")
    assert words in str(caught.value)
