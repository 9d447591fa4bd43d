"""Corners of the servo check beyond the locked limits."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import servo_corners  # noqa: E402

from trowelsize import limits  # noqa: E402


def test_corners_file_adds_the_extra_corners(tmp_path):
    table = limits.load(servo_corners.corners_file(tmp_path))
    print(", ".join(f"{corner.name} {corner.process} {corner.vdd:g} V {corner.temp:g} C {corner.res}" for corner in table.corners.values()))
    assert list(table.corners)[:4] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert len(table.corners) == 9

    # Check each extra corner against the list
    for name, (process, vdd, temp, passives) in servo_corners.EXTRA_CORNERS.items():
        corner = table.corner(name)
        assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == (process, vdd, temp, passives, passives)

    # Keep the locked corners as the limits file gives them
    locked = limits.load(servo_corners.LIMITS)
    for name, corner in locked.corners.items():
        assert table.corner(name) == corner
