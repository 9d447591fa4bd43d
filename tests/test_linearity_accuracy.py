"""Solver accuracy study of the linearity bench: deck variants and step comparison."""

import importlib.util
import sys
from pathlib import Path

import pytest

from compare import check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "linearity"

# Load the script as a module
spec = importlib.util.spec_from_file_location("linearity_accuracy", ROOT / "scripts" / "linearity_accuracy.py")
accuracy = importlib.util.module_from_spec(spec)
sys.modules["linearity_accuracy"] = accuracy
spec.loader.exec_module(accuracy)


def test_variant_changes_only_the_options_the_step_and_the_include():
    text = (ROOT / "benches" / "linearity.sp").read_text()
    variant = accuracy.variant_deck(text, "rshunt=1e12 abstol=1e-14 reltol=1e-5", "0.2n", ROOT / "benches")
    changed = [(old, new) for old, new in zip(text.splitlines(), variant.splitlines()) if old != new]
    for old, new in changed:
        print(f"- {old.strip()}\n+ {new.strip()}")
    assert len(changed) == 3
    assert "option sparse rshunt=1e12 abstol=1e-14 reltol=1e-5" in variant
    assert ".tran 0.1n {tstop} 0 0.2n" in variant
    assert f".include {ROOT / 'cells' / 'cp_integrator.spice'}" in variant


def test_bench_variant_keeps_the_deck():
    text = (ROOT / "benches" / "linearity.sp").read_text()
    variant = accuracy.variant_deck(text, None, None, ROOT / "benches")
    assert variant.replace(str(ROOT / "cells"), "../cells") == text


@pytest.mark.parametrize(
    ("text", "words"),
    [
        (".tran 0.1n 1u 0 0.5n\n.include ../cells/x.spice\n", "0 'option sparse' lines"),
        ("  option sparse reltol=1e-4\n  option sparse reltol=1e-4\n.tran 0.1n 1u 0 0.5n\n", "2 'option sparse' lines"),
        ("  option sparse reltol=1e-4\n.tran 0.1n 1u\n.include ../cells/x.spice\n", "0 '.tran' lines"),
        ("  option sparse reltol=1e-4\n.tran 0.1n 1u 0 0.5n\n", "no single relative .include"),
    ],
)
def test_variant_refuses_a_deck_it_cannot_rewrite(text, words):
    with pytest.raises(accuracy.AccuracyError, match=words) as caught:
        accuracy.variant_deck(text, "reltol=1e-5", "0.2n", ROOT / "benches")
    print(f"refused: {caught.value}")


def test_steps_of_a_post_log_and_their_largest_difference(tmp_path):
    steps = accuracy.read_steps(CASES / "post_log_tt.txt")
    print(steps)
    assert sorted(steps) == list(range(1, 12))
    shifted = dict(steps)
    shifted[9] += 0.7e-6
    check("largest difference, uV", accuracy.largest_difference(shifted, steps), 0.7, rel=1e-6)
    del shifted[3]
    with pytest.raises(accuracy.AccuracyError, match="against reference runs"):
        accuracy.largest_difference(shifted, steps)
    (tmp_path / "post.log").write_text("error: no raw file\n")
    with pytest.raises(accuracy.AccuracyError, match="no step lines"):
        accuracy.read_steps(tmp_path / "post.log")
    with pytest.raises(accuracy.AccuracyError, match="no post log"):
        accuracy.read_steps(tmp_path / "absent.log")


def test_half_rate_variant_doubles_the_clock_alone():
    text = (ROOT / "benches" / "linearity.sp").read_text()
    variant = accuracy.variant_deck(text, None, None, ROOT / "benches", slow=True)
    changed = [(old, new) for old, new in zip(text.splitlines(), variant.splitlines()) if old != new]
    print(changed)
    assert len(changed) == 2
    assert ".param tper=390.625n thalf=195.3125n tedge=0.5n" in variant
    with pytest.raises(accuracy.AccuracyError, match="no single line"):
        accuracy.variant_deck(text.replace("tper=195.3125n", "tper=200n"), None, None, ROOT / "benches", slow=True)
