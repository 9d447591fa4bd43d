"""Corners of the servo check beyond the locked limits."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import servo_corners  # noqa: E402

from trowelsize import limits  # noqa: E402


def test_default_takes_the_locked_corners_and_every_crossing():
    chosen = servo_corners.chosen_corners(None, None)
    print(", ".join(label for label, _, _ in chosen))
    assert [label for label, _, _ in chosen][:4] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert len(chosen) == 4 + len(servo_corners.op_report.CROSSINGS)

    # Check each crossing against the OTA's list
    for (label, locked, crossing), text in zip(chosen[4:], servo_corners.op_report.CROSSINGS):
        assert locked == [] and crossing == [text]
        assert label == limits.crossing(text).name


def test_named_corner_and_crossing():
    chosen = servo_corners.chosen_corners(["ss_hot"], ["ff,125,3.0,wcs"])
    assert chosen == [("ss_hot", ["ss_hot"], []), ("ff_125C_3V_wcs", [], ["ff,125,3.0,wcs"])]


def test_unknown_corner_and_garbled_crossing_fail():
    with pytest.raises(limits.LimitsError):
        servo_corners.chosen_corners(["nokit_hot"], None)
    with pytest.raises(limits.LimitsError):
        servo_corners.chosen_corners(None, ["ff,125,3.0"])
