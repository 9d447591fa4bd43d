"""Noise bench with a DC asymmetry at INP."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import noise_asymmetry  # noqa: E402

from trowelsize import pdk  # noqa: E402

# Limit of the operating-point rule, in mV (design review row R3)
RULE_MV = 10.0


@pytest.fixture(scope="module")
def symmetric(tmp_path_factory):
    figures = noise_asymmetry.run_case(0, ["tt"], 1, tmp_path_factory.mktemp("symmetric"))["tt"]
    print(f"symmetric: {figures}")
    return figures


def test_patches_apply_to_the_bench(tmp_path):
    for microvolts in noise_asymmetry.ASYMMETRIES:
        deck = noise_asymmetry.write_deck(microvolts, tmp_path / f"{microvolts}u")
        text = deck.read_text()
        print(f"{microvolts} uV: {[line for line in text.splitlines() if 'asymmetry' in line]}")
        assert f"vasymmetry asymmetry inp dc {microvolts}u" in text
        assert "binp inp 0" not in text


def test_patch_that_does_not_apply_fails(tmp_path, monkeypatch):
    bench = tmp_path / "noise.sp"
    bench.write_text(noise_asymmetry.BENCH.read_text().replace("binp inp 0", "binp input 0"))
    monkeypatch.setattr(noise_asymmetry, "BENCH", bench)
    with pytest.raises(noise_asymmetry.AsymmetryError) as caught:
        noise_asymmetry.write_deck(10, tmp_path / "out")
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("microvolts", noise_asymmetry.ASYMMETRIES)
def test_asymmetry_keeps_the_operating_point_and_the_noise(microvolts, symmetric, tmp_path):
    pdk.check_kit_selected()
    figures = noise_asymmetry.run_case(microvolts, ["tt"], 1, tmp_path)["tt"]
    change = noise_asymmetry.change_pct(figures, symmetric)
    print(f"{microvolts} uV: {figures}, vn_uvrms {change:+.4f} % against the symmetric run")

    # Check the rule here as well as in the runner
    assert abs(figures["dm_error_mv"]) <= RULE_MV
    assert abs(figures["cm_error_mv"]) <= RULE_MV
    assert abs(change) <= noise_asymmetry.TOLERANCE_PCT
