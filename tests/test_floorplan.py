"""Array floor plan against a hand calculation."""

from pathlib import Path

import klayout.db as db
import pytest

from trowelsize import design
from trowelsize.layout import cap_array

ROOT = Path(__file__).resolve().parent.parent

# Kit rules from the SG13G2 rule tables, um
TM1_WIDTH = 1.64
TM1_SPACE = 1.64
M5_WIDE_SPACE = 0.6
MIM_METAL5_ENCLOSURE = 0.6
TM1_INSET = 0.31


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    point = design.load(ROOT / "designs" / "cp_integrator.toml")
    target = tmp_path_factory.mktemp("floorplan") / "cap_array.gds"
    print(f"building {target}")
    return point, cap_array.generate(point, target), target


def test_pitch_matches_hand_calculation(built):
    point, report, _ = built
    side = point.unit_cap.w_um

    # Channel: one TopMetal1 exit with its spaces, less the two insets
    channel = TM1_WIDTH + 2 * TM1_SPACE - 2 * TM1_INSET
    gap = M5_WIDE_SPACE + 2 * MIM_METAL5_ENCLOSURE
    print(f"hand: channel {channel:.2f} um, row gap {gap:.2f} um")
    assert report["pitch_x_um"] == pytest.approx(side + channel, abs=0.005)
    assert report["pitch_y_um"] == pytest.approx(side + gap, abs=0.005)


def test_array_outline_matches_hand_calculation(built):
    point, report, _ = built
    side = point.unit_cap.w_um
    columns = point.cap_array.columns + 2 * point.cap_array.dummy_rings
    rows = point.cap_array.rows + 2 * point.cap_array.dummy_rings
    plate = side + 2 * MIM_METAL5_ENCLOSURE

    # Outline over the unit Metal5 plates
    width = (columns - 1) * (side + TM1_WIDTH + 2 * TM1_SPACE - 2 * TM1_INSET) + plate
    height = (rows - 1) * (side + M5_WIDE_SPACE + 2 * MIM_METAL5_ENCLOSURE) + plate
    print(f"hand: outline {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    assert report["array_size_um"][0] == pytest.approx(width, abs=0.01)
    assert report["array_size_um"][1] == pytest.approx(height, abs=0.01)
    assert report["array_area_um2"] == pytest.approx(width * height, rel=1e-4)


def test_cell_area_matches_the_gds(built):
    _, report, target = built
    layout = db.Layout()
    layout.read(str(target))
    box = layout.top_cell().dbbox()
    print(f"gds bbox {box.width():.2f} x {box.height():.2f} um")
    assert report["cell_area_um2"] == pytest.approx(box.width() * box.height(), rel=1e-4)
