"""Tests of the centroid and guard-ring proof."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from cases import layout_cases as cases
from trowelsize import design
from trowelsize import layoutcheck

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "gds"

# A 3 x 3 active core in a ring of dummies; CS1P is the cross, CS1N the corners
SYMMETRIC = [
    "D D    D    D    D",
    "D CS1N CS1P CS1N D",
    "D CS1P CS1P CS1P D",
    "D CS1N CS1P CS1N D",
    "D D    D    D    D",
]
SYMMETRIC_COUNTS = {"CS1P": 5, "CS1N": 4}
CENTRE = (2, 2)
CORNER = (1, 1)


def measure(tmp_path, units, counts):
    path = cases.draw_array(tmp_path / "cap_array.gds", units)
    return layoutcheck.measure_array(cases.point_with(counts), path)


def centroid_failure(tmp_path, units, counts):
    cases.draw_array(tmp_path / "cap_array.gds", units)
    with pytest.raises(layoutcheck.LayoutCheckError) as failure:
        layoutcheck.check_centroid(cases.point_with(counts), tmp_path)
    print(f"centroid fails as it should: {failure.value}")
    return str(failure.value)


def ring_failure(tmp_path, **options):
    cases.draw_pair(tmp_path / "input_pair.gds", **options)
    with pytest.raises(layoutcheck.LayoutCheckError) as failure:
        layoutcheck.check_guard_ring(cases.point_with(SYMMETRIC_COUNTS), tmp_path)
    print(f"guard ring fails as it should: {failure.value}")
    return str(failure.value)


def run_main(tmp_path, capsys, counts=SYMMETRIC_COUNTS):
    code = layoutcheck.main(cases.point_with(counts), tmp_path)
    output = capsys.readouterr().out
    print(output)
    return code, output.splitlines()


# Centroid limit

@pytest.mark.parametrize(
    "shift, offset, passes",
    [((0.33, 0.44), 0.11, False), ((0.3, 0.4), 0.10, True), ((0.27, 0.36), 0.09, True)],
    ids=["0.11um_fails", "0.10um_passes", "0.09um_passes"],
)
def test_centroid_just_past_the_limit(tmp_path, shift, offset, passes):
    # Move the middle of five CS1P units by five times the offset, on a 3-4-5 diagonal.
    # An offset of exactly 0.1 um passes, since only more than the limit fails.
    units = cases.grid(SYMMETRIC, {CENTRE: shift})
    result = measure(tmp_path, units, SYMMETRIC_COUNTS)

    print(f"CS1P offset {result.offsets['CS1P']:.6f} um, expected {offset} um")
    assert result.offsets["CS1P"] == pytest.approx(offset, abs=1e-9)
    assert result.offsets["CS1N"] == pytest.approx(0.0, abs=1e-9)
    assert result.worst == "CS1P"
    assert result.passed is passes


# Worst group and read order

@pytest.mark.parametrize("order", [("CS1P", "CS1N"), ("CS1N", "CS1P")], ids=["CS1P_first", "CS1N_first"])
@pytest.mark.parametrize(
    "centre_shift, corner_shift, worst",
    [(1.5, 0.8, "CS1P"), (1.0, 1.2, "CS1N"), (1.0, 0.8, "CS1P")],
    ids=["CS1P_worse", "CS1N_worse", "tie"],
)
def test_worst_group_in_either_order(tmp_path, capsys, order, centre_shift, corner_shift, worst):
    # Shift CS1P by centre_shift / 5 and CS1N by corner_shift / 4; a tie goes to the first group of GROUPS
    units = cases.grid(SYMMETRIC, {CENTRE: (centre_shift, 0.0), CORNER: (corner_shift, 0.0)})
    path = cases.draw_array(tmp_path / "cap_array.gds", cases.ordered(units, order))
    result = layoutcheck.measure_array(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"drawn {' then '.join(order)}, offsets {result.offsets}, worst {result.worst}")
    assert result.offsets["CS1P"] == pytest.approx(centre_shift / 5, abs=1e-9)
    assert result.offsets["CS1N"] == pytest.approx(corner_shift / 4, abs=1e-9)
    assert result.worst == worst

    # Check that the failure names the same group
    with pytest.raises(layoutcheck.LayoutCheckError, match=f"worst group {worst}"):
        layoutcheck.check_centroid(cases.point_with(SYMMETRIC_COUNTS), tmp_path)


# Hand calculation

def test_centroid_matches_a_hand_calculation(tmp_path):
    # Array of 5 x 5 units at a 22.5 um pitch, each 18.26 um square, units
    # drawn from (22.5 c, 22.5 r) with c and r counted from the lower left.
    #
    #   D D    D    D    D        row 4
    #   D CS1N CS2P CS1N D        row 3
    #   D CS1P CS1P CS1P D        row 2, the right CS1P moved 1.2 um right
    #   D CS1N CS1P CS1N D        row 1
    #   D D    D    D    D        row 0
    #
    # The active units span 22.5 to 3 x 22.5 + 18.26 + 1.2 = 86.96 um across
    # and 22.5 to 85.76 um up, so the array centre is (54.73, 54.13) um.
    # Unit centres are 9.13 + 22.5 c.
    #
    # CS1P x = (31.63 + 54.13 + 77.83 + 54.13) / 4 = 217.72 / 4 = 54.43, dx = -0.30 um
    # CS1P y = (54.13 + 54.13 + 54.13 + 31.63) / 4 = 194.02 / 4 = 48.505, dy = -5.625 um
    # CS1P offset = sqrt(0.30^2 + 5.625^2) = sqrt(31.730625) = 5.632994 um
    # CS2P is the one unit at (54.13, 76.63), sqrt(0.6^2 + 22.5^2) = 22.507998 um away
    # CS1N sits on the four corners of the core, centred on (54.13, 54.13), 0.6 um away
    rows = [
        "D D    D    D    D",
        "D CS1N CS2P CS1N D",
        "D CS1P CS1P CS1P D",
        "D CS1N CS1P CS1N D",
        "D D    D    D    D",
    ]
    units = cases.grid(rows, {(3, 2): (1.2, 0.0)})
    result = measure(tmp_path, units, {"CS1P": 4, "CS1N": 4, "CS2P": 1})

    print(f"centre {result.centre}, offsets {result.offsets}")
    assert result.centre == pytest.approx((54.73, 54.13), abs=1e-3)
    assert result.offsets["CS1P"] == pytest.approx(5.632994, abs=1e-3)
    assert result.offsets["CS2P"] == pytest.approx(22.507998, abs=1e-3)
    assert result.offsets["CS1N"] == pytest.approx(0.6, abs=1e-3)
    assert result.worst == "CS2P"
    assert not result.passed


# Reference of the centroids

@pytest.mark.parametrize(
    "site, pull",
    [((0, 0), (-2.0, -2.0)), ((2, 0), (0.0, -2.0)), ((4, 2), (2.0, 0.0))],
    ids=["corner_dummy", "bottom_dummy", "right_dummy"],
)
def test_dummy_moved_outward_within_the_allowance_passes(tmp_path, site, pull):
    # Pull one dummy 2 um out, less than the 2.12 um a neighbour may sit from its place.
    # The dummies once set the array centre, and such a pull failed every group.
    assert max(abs(value) for value in pull) < HALF_GAP_UM
    units = cases.grid(SYMMETRIC, {site: pull})
    result = measure(tmp_path, units, SYMMETRIC_COUNTS)

    print(f"dummy at {site} pulled {pull} um, centre {result.centre}, offsets {result.offsets}, faults {result.faults}")
    assert result.centre == pytest.approx((54.13, 54.13), abs=1e-9)
    assert result.offsets == pytest.approx({"CS1P": 0.0, "CS1N": 0.0}, abs=1e-9)
    assert result.passed


def test_single_group_moved_fails_alone(tmp_path):
    # Move the one CS2P unit at the core's middle 0.3 um right and 0.4 um up, 0.5 um in all
    rows = [
        "D D    D    D    D",
        "D CS1N CS1P CS1N D",
        "D CS1P CS2P CS1P D",
        "D CS1N CS1P CS1N D",
        "D D    D    D    D",
    ]
    counts = {"CS1P": 4, "CS1N": 4, "CS2P": 1}
    message = centroid_failure(tmp_path, cases.grid(rows, {CENTRE: (0.3, 0.4)}), counts)

    assert "CS2P centroid 0.5000 um from the array centre" in message
    assert "CS1P centroid" not in message and "CS1N centroid" not in message
    assert "worst group CS2P" in message


# Missing or garbled array input

def test_no_gds_fails_both_checks(tmp_path, capsys):
    code, lines = run_main(tmp_path, capsys)

    assert code == 1
    assert any(line.startswith("FAIL centroid: no GDS file") for line in lines)
    assert any(line.startswith("FAIL guard ring: no GDS file") for line in lines)
    assert lines[-1] == "check-layout FAIL"


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "cap_array.gds").write_bytes(b"this is no GDS stream\n" * 8)

    with pytest.raises(layoutcheck.LayoutCheckError, match="cannot read"):
        layoutcheck.check_centroid(cases.point_with(SYMMETRIC_COUNTS), tmp_path)


def test_missing_cell_fails(tmp_path):
    cases.draw_array(tmp_path / "cap_array.gds", cases.grid(SYMMETRIC), cell_name="other_array")

    with pytest.raises(layoutcheck.LayoutCheckError, match="has no cell cap_array"):
        layoutcheck.check_centroid(cases.point_with(SYMMETRIC_COUNTS), tmp_path)


def test_array_without_units_fails(tmp_path):
    cases.draw_array(tmp_path / "cap_array.gds", cases.grid(SYMMETRIC), with_mim=False)

    with pytest.raises(layoutcheck.LayoutCheckError, match="no unit capacitor"):
        layoutcheck.check_centroid(cases.point_with(SYMMETRIC_COUNTS), tmp_path)


def test_missing_group_fails(tmp_path):
    message = centroid_failure(tmp_path, cases.grid(SYMMETRIC), {**SYMMETRIC_COUNTS, "CS2P": 4})

    assert "no unit of group CS2P" in message


# Array edge

EDGE_ROWS = [
    "D    D    D    D    D",
    "D    CS1N CS1P CS1N D",
    "CS1P CS1P CS1P CS1P CS1P",
    "D    CS1N CS1P CS1N D",
    "D    D    D    D    D",
]
EDGE_EXPOSED = ["(9.130, 54.130)", "(99.130, 54.130)"]

# The same core with the exposed units at the middle of the bottom and top rows
TALL_ROWS = [
    "D D    CS1P D    D",
    "D CS1N CS1P CS1N D",
    "D CS1P CS1P CS1P D",
    "D CS1N CS1P CS1N D",
    "D D    CS1P D    D",
]
TALL_EXPOSED = ["(54.130, 9.130)", "(54.130, 99.130)"]

# Half the 4.24 um space between units, how far a neighbour may sit from its place
HALF_GAP_UM = (cases.PITCH_UM - cases.UNIT_UM) / 2
TALL_PITCH_UM = 26.0


def edge_faults(result):
    return [fault for fault in result.faults if "on the array edge" in fault]


def test_active_unit_on_the_edge_fails(tmp_path):
    message = centroid_failure(tmp_path, cases.grid(EDGE_ROWS), {"CS1P": 7, "CS1N": 4})

    for where in EDGE_EXPOSED:
        assert f"active unit of CS1P at {where} um is on the array edge" in message


@pytest.mark.parametrize("origin", [(0.0, 20.0), (20.0, 0.0)], ids=["raised_20um", "moved_right_20um"])
def test_exposed_unit_of_a_moved_array_fails(tmp_path, origin):
    # Put one active unit in the middle of the bottom row, with the array's corner off the line x = y
    rows = SYMMETRIC[:-1] + ["D D    CS1P D    D"]
    units = cases.grid(rows)
    path = cases.draw_array(tmp_path / "cap_array.gds", units, origin=origin)
    result = layoutcheck.measure_array(cases.point_with({"CS1P": 6, "CS1N": 4}), path)

    where = f"({origin[0] + 54.13:.3f}, {origin[1] + 9.13:.3f})"
    print(f"array at {origin} um, edge faults {edge_faults(result)}")
    assert len(edge_faults(result)) == 1
    assert f"active unit of CS1P at {where} um is on the array edge" in edge_faults(result)[0]


@pytest.mark.parametrize("origin", [(0.0, 20.0), (20.0, 0.0)], ids=["raised_20um", "moved_right_20um"])
def test_symmetric_array_moved_away_from_the_origin_passes(tmp_path, origin):
    path = cases.draw_array(tmp_path / "cap_array.gds", cases.grid(SYMMETRIC), origin=origin)
    result = layoutcheck.measure_array(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"array at {origin} um, faults {result.faults}")
    assert result.passed


def test_exposed_units_fail_with_corner_dummies_pulled_7um_outward(tmp_path):
    shifts = {(0, 0): (-7.0, 0.0), (4, 0): (7.0, 0.0)}
    message = centroid_failure(tmp_path, cases.grid(EDGE_ROWS, shifts), {"CS1P": 7, "CS1N": 4})

    for where in EDGE_EXPOSED:
        assert f"active unit of CS1P at {where} um is on the array edge" in message


@pytest.mark.parametrize("pull", [9.13, 10.0], ids=["9.13um", "10um"])
@pytest.mark.parametrize(
    "rows, shifts, exposed",
    [
        (EDGE_ROWS, lambda pull: {(0, 0): (-pull, 0.0), (4, 0): (pull, 0.0)}, EDGE_EXPOSED),
        (TALL_ROWS, lambda pull: {(0, 0): (0.0, -pull), (0, 4): (0.0, pull)}, TALL_EXPOSED),
    ],
    ids=["sideways", "vertically"],
)
def test_corner_dummies_pulled_outward_hide_no_exposed_unit(tmp_path, rows, shifts, exposed, pull):
    # Two corner dummies far outside the grid once set the edge line, and the exposed units then passed
    units = cases.grid(rows, shifts(pull))
    path = cases.draw_array(tmp_path / "cap_array.gds", units)
    result = layoutcheck.measure_array(cases.point_with({"CS1P": 7, "CS1N": 4}), path)

    print(f"corner dummies pulled {pull} um, edge faults {edge_faults(result)}")
    for where in exposed:
        assert any(f"active unit of CS1P at {where} um is on the array edge" in fault for fault in edge_faults(result))


@pytest.mark.parametrize("axis", [0, 1], ids=["sideways", "downward"])
@pytest.mark.parametrize("past, passes", [(-0.001, True), (0.0, True), (0.001, False)], ids=["1dbu_inside", "on_the_boundary", "1dbu_outside"])
def test_neighbour_just_past_half_the_gap(tmp_path, axis, past, passes):
    # Pull the lower-left corner dummy outward; the CS1N unit inside it keeps its neighbour up to half the gap
    pull = [0.0, 0.0]
    pull[axis] = -(HALF_GAP_UM + past)
    units = cases.grid(SYMMETRIC, {(0, 0): tuple(pull)})
    path = cases.draw_array(tmp_path / "cap_array.gds", units)
    result = layoutcheck.measure_array(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"corner dummy pulled {-pull[axis]:.3f} um, edge faults {edge_faults(result)}")
    assert result.pitch_um == pytest.approx((cases.PITCH_UM, cases.PITCH_UM), abs=1e-9)
    if passes:
        assert edge_faults(result) == []
    else:
        assert edge_faults(result) == [
            "active unit of CS1N at (31.630, 31.630) um is on the array edge, "
            "with no unit one pitch away at its bottom left"
        ]


@pytest.mark.parametrize(
    "pull, passes",
    [
        ((-2.12, 0.0), True),
        ((-2.121, 0.0), False),
        ((0.0, -2.121), True),
        ((0.0, -3.87), True),
        ((0.0, -3.871), False),
    ],
    ids=["sideways_2.120um", "sideways_2.121um", "downward_2.121um", "downward_3.870um", "downward_3.871um"],
)
def test_neighbour_reach_follows_each_axis_of_a_tall_grid(tmp_path, pull, passes):
    # Set rows 26 um apart, so half the space is 3.87 um up and down but still 2.12 um sideways
    pitch = (cases.PITCH_UM, TALL_PITCH_UM)
    units = cases.grid(SYMMETRIC, {(0, 0): pull})
    path = cases.draw_array(tmp_path / "cap_array.gds", units, pitch=pitch)
    result = layoutcheck.measure_array(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"pitch {result.pitch_um} um, corner dummy pulled by {pull} um, edge faults {edge_faults(result)}")
    assert result.pitch_um == pytest.approx(pitch, abs=1e-9)
    expected = [] if passes else [
        "active unit of CS1N at (31.630, 35.130) um is on the array edge, with no unit one pitch away at its bottom left"
    ]
    assert edge_faults(result) == expected


def test_symmetric_tall_grid_passes(tmp_path):
    path = cases.draw_array(tmp_path / "cap_array.gds", cases.grid(SYMMETRIC), pitch=(cases.PITCH_UM, TALL_PITCH_UM))
    result = layoutcheck.measure_array(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"pitch {result.pitch_um} um, faults {result.faults}")
    assert result.pitch_um == pytest.approx((cases.PITCH_UM, TALL_PITCH_UM), abs=1e-9)
    assert result.passed


@pytest.mark.parametrize("across, pitch", [(4999, 10000), (5000, 25000)], ids=["just_inside_the_row", "on_half_the_size"])
def test_pitch_counts_a_unit_in_the_row_below_half_its_size_across(across, pitch):
    # Place three centres of units 10000 units wide; the middle one counts only if less than 5000 across
    centres = [(0, 0), (10000, across), (25000, 0)]
    found = layoutcheck._axis_pitch(centres, 10000)

    print(f"middle centre {across} across, pitch {found}")
    assert found == pitch


SIDE_NAMES = {
    (-1, -1): "bottom left",
    (-1, 0): "left",
    (-1, 1): "top left",
    (0, -1): "bottom",
    (0, 1): "top",
    (1, -1): "bottom right",
    (1, 0): "right",
    (1, 1): "top right",
}


@pytest.mark.parametrize("site", [(0, 0), (2, 0), (4, 0), (0, 2), (4, 2), (0, 4), (2, 4), (4, 4)])
def test_each_pulled_dummy_is_missed_by_the_units_beside_it(tmp_path, site):
    # Pull one dummy of the ring 3 um straight out from the array centre
    column, row = site
    outward = ((column > 2) - (column < 2), (row > 2) - (row < 2))
    units = cases.grid(SYMMETRIC, {site: (3.0 * outward[0], 3.0 * outward[1])})
    path = cases.draw_array(tmp_path / "cap_array.gds", units)
    result = layoutcheck.measure_array(cases.point_with(SYMMETRIC_COUNTS), path)

    # List the core units next to it, bottom row first, each missing it on one side
    expected = []
    for core_row in (1, 2, 3):
        for core_column in (1, 2, 3):
            step = (column - core_column, row - core_row)
            if step in SIDE_NAMES:
                group = SYMMETRIC[4 - core_row].split()[core_column]
                where = f"({9.13 + 22.5 * core_column:.3f}, {9.13 + 22.5 * core_row:.3f})"
                expected.append(
                    f"active unit of {group} at {where} um is on the array edge, "
                    f"with no unit one pitch away at its {SIDE_NAMES[step]}"
                )

    print(f"dummy at {site} pulled outward, edge faults {edge_faults(result)}")
    assert edge_faults(result) == expected


@pytest.mark.parametrize("reverse", [False, True], ids=["dummies_last", "dummies_first"])
def test_pitch_is_the_most_common_spacing_in_either_order(tmp_path, reverse):
    # Pull the right column of dummies 2.5 um away, so 5 of 20 spacings are 25 um
    shifts = {(4, row): (2.5, 0.0) for row in range(5)}
    units = cases.ordered(cases.grid(SYMMETRIC, shifts), ["CS1P", "CS1N"])
    path = cases.draw_array(tmp_path / "cap_array.gds", units[::-1] if reverse else units)
    result = layoutcheck.measure_array(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"pitch {result.pitch_um} um, edge faults {edge_faults(result)}")
    assert result.pitch_um == pytest.approx((cases.PITCH_UM, cases.PITCH_UM), abs=1e-9)
    assert [fault.split(" um ")[0] for fault in edge_faults(result)] == [
        "active unit of CS1N at (76.630, 31.630)",
        "active unit of CS1P at (76.630, 54.130)",
        "active unit of CS1N at (76.630, 76.630)",
    ]
    assert all(fault.endswith("at its bottom right, right and top right") for fault in edge_faults(result))


@pytest.mark.parametrize("reverse", [False, True], ids=["active_first", "active_last"])
def test_pitch_tie_goes_to_the_shorter_spacing(tmp_path, reverse):
    # Pull the right column of a 3 x 3 array 3 um away, so each row has one spacing of 22.5 um and one of 25.5 um
    rows = ["D D    D", "D CS1P D", "D D    D"]
    shifts = {(2, row): (3.0, 0.0) for row in range(3)}
    units = cases.ordered(cases.grid(rows, shifts), ["CS1P"])
    path = cases.draw_array(tmp_path / "cap_array.gds", units[::-1] if reverse else units)
    result = layoutcheck.measure_array(cases.point_with({"CS1P": 1}), path)

    print(f"pitch {result.pitch_um} um, edge faults {edge_faults(result)}")
    assert result.pitch_um == pytest.approx((cases.PITCH_UM, cases.PITCH_UM), abs=1e-9)
    assert edge_faults(result) == [
        "active unit of CS1P at (31.630, 31.630) um is on the array edge, "
        "with no unit one pitch away at its bottom right, right and top right"
    ]


def test_single_column_array_has_every_active_unit_on_the_edge(tmp_path):
    path = cases.draw_array(tmp_path / "cap_array.gds", cases.grid(["D", "CS1P", "D"]))
    result = layoutcheck.measure_array(cases.point_with({"CS1P": 1}), path)

    print(f"pitch {result.pitch_um} um, edge faults {edge_faults(result)}")
    assert result.pitch_um == (None, cases.PITCH_UM)
    assert edge_faults(result) == [
        "active unit of CS1P at (9.130, 31.630) um is on the array edge, with no unit one pitch away "
        "at its bottom left, left, top left, bottom right, right and top right"
    ]


@pytest.mark.parametrize("grow", [0.05, 1.0], ids=["5nm_wider", "1um_wider"])
def test_unit_of_another_size_fails(tmp_path, grow):
    units = [replace(unit, grow=grow) if (unit.column, unit.row) == CORNER else unit for unit in cases.grid(SYMMETRIC)]
    message = centroid_failure(tmp_path, units, SYMMETRIC_COUNTS)

    assert (
        f"unit at ({9.13 + 22.5 + grow / 2:.3f}, 31.630) um is {18.26 + grow:.3f} x 18.260 um, "
        "the design point's unit is 18.260 x 18.260 um"
    ) in message


def test_plates_of_different_groups_fail(tmp_path):
    units = [
        cases.Unit(unit.column, unit.row, unit.top, "CS1N_BOT") if (unit.column, unit.row) == CENTRE else unit
        for unit in cases.grid(SYMMETRIC)
    ]
    message = centroid_failure(tmp_path, units, SYMMETRIC_COUNTS)

    assert "unit at (54.130, 54.130) um has plates that disagree, top CS1P_TOP and bottom CS1N_BOT" in message


def test_dummy_with_one_plate_on_a_group_fails(tmp_path):
    units = [
        cases.Unit(unit.column, unit.row, "CS1P_TOP", unit.bottom) if (unit.column, unit.row) == (0, 0) else unit
        for unit in cases.grid(SYMMETRIC)
    ]
    message = centroid_failure(tmp_path, units, SYMMETRIC_COUNTS)

    assert "top CS1P_TOP and bottom VCM" in message


def test_plate_without_label_fails(tmp_path):
    units = [
        cases.Unit(unit.column, unit.row, None, unit.bottom) if (unit.column, unit.row) == CENTRE else unit
        for unit in cases.grid(SYMMETRIC)
    ]
    message = centroid_failure(tmp_path, units, SYMMETRIC_COUNTS)

    assert "unit at (54.130, 54.130) um has a top plate that reaches no label" in message


def test_labels_below_the_top_cell_do_not_count(tmp_path):
    cases.draw_array(tmp_path / "cap_array.gds", cases.grid(SYMMETRIC), labels_in_top=False)

    with pytest.raises(layoutcheck.LayoutCheckError, match="reaches no label"):
        layoutcheck.check_centroid(cases.point_with(SYMMETRIC_COUNTS), tmp_path)


def test_label_of_no_group_fails(tmp_path):
    units = [
        cases.Unit(unit.column, unit.row, "CS9P_TOP", "CS9P_BOT") if (unit.column, unit.row) == CENTRE else unit
        for unit in cases.grid(SYMMETRIC)
    ]
    message = centroid_failure(tmp_path, units, SYMMETRIC_COUNTS)

    assert "label CS9P_TOP names no group" in message
    assert "which names no group" in message


def test_swapped_plate_labels_fail(tmp_path):
    units = [
        cases.Unit(unit.column, unit.row, "CS1P_BOT", "CS1P_TOP") if (unit.column, unit.row) == CENTRE else unit
        for unit in cases.grid(SYMMETRIC)
    ]
    message = centroid_failure(tmp_path, units, SYMMETRIC_COUNTS)

    assert "label CS1P_BOT on its top plate, which belongs on the other plate" in message


def test_unit_count_against_the_design_point(tmp_path):
    message = centroid_failure(tmp_path, cases.grid(SYMMETRIC), {"CS1P": 6, "CS1N": 4})

    assert "CS1P has 5 units, the design point has 6" in message


# Guard ring

def test_closed_ring_passes(tmp_path):
    path = cases.draw_pair(tmp_path / "input_pair.gds")
    result = layoutcheck.measure_ring(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"ring {result.width_um} um wide, {result.contacts} contacts, farthest {result.farthest_um} um")
    assert result.devices == cases.GATES
    assert result.width_um == pytest.approx(cases.RING_UM, abs=1e-9)
    assert result.farthest_um < float(layoutcheck.CONTACT_REACH_UM)


@pytest.mark.parametrize("count, passes", [(40, True), (39, False)], ids=["1.47um_passes", "1.51um_fails"])
def test_contact_spacing_just_past_the_limit(tmp_path, count, passes):
    # Place contacts evenly round the centre line; the farthest point is halfway between two
    pitch = cases.CENTRE_LINE_UM / count
    farthest = (pitch - cases.CONTACT_UM) / 2
    print(f"{count} contacts at {pitch:.4f} um, farthest point {farthest:.4f} um from a contact")
    path = cases.draw_pair(tmp_path / "input_pair.gds", contact_pitch=pitch)

    if passes:
        result = layoutcheck.measure_ring(cases.point_with(SYMMETRIC_COUNTS), path)
        print(f"figure {result.farthest_um:.3f} um against {farthest:.4f} um from the shapes")
        assert farthest - 1e-9 <= result.farthest_um <= farthest + 0.011
    else:
        with pytest.raises(layoutcheck.LayoutCheckError, match="farther than 1.5 um from a contact"):
            layoutcheck.measure_ring(cases.point_with(SYMMETRIC_COUNTS), path)


@pytest.mark.parametrize("count", [40, 62, 124], ids=["3.1um_pitch", "2um_pitch", "1um_pitch"])
def test_ring_figure_is_never_below_the_shapes(tmp_path, count):
    # Space contacts so each lands on the database grid; the farthest point is then exactly halfway between two
    pitch = cases.CENTRE_LINE_UM / count
    farthest = (pitch - cases.CONTACT_UM) / 2
    path = cases.draw_pair(tmp_path / "input_pair.gds", contact_pitch=pitch)
    result = layoutcheck.measure_ring(cases.point_with(SYMMETRIC_COUNTS), path)

    print(f"{count} contacts, figure {result.farthest_um:.3f} um against {farthest:.4f} um from the shapes")
    assert result.step_um == pytest.approx(0.02, abs=1e-12)
    assert farthest - 1e-9 <= result.farthest_um <= farthest + result.step_um / 2 + 0.001 + 1e-9


def test_missing_ring_says_guard_ring(tmp_path):
    message = ring_failure(tmp_path, ring=False)

    assert "no guard ring" in message


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_with_a_gap_fails(tmp_path, layer):
    assert "the guard ring has a gap" in ring_failure(tmp_path, ring_gap=layer)


def test_ring_without_contacts_fails(tmp_path):
    assert "the guard ring has no contact" in ring_failure(tmp_path, contacts=False)


def test_ring_without_metal_fails(tmp_path):
    assert "the guard ring has no Metal1 over it" in ring_failure(tmp_path, metal=False)


def test_ring_metal_with_a_gap_fails(tmp_path):
    assert "the Metal1 over the guard ring has a gap" in ring_failure(tmp_path, metal_gap=True)


def test_device_outside_the_ring_fails(tmp_path):
    assert "1 of 21 input devices lie outside the guard ring" in ring_failure(tmp_path, device_outside=True)


def test_ring_without_vss_label_fails(tmp_path):
    assert "reaches no VSS label, it reaches no label" in ring_failure(tmp_path, ring_label=None)


def test_ring_on_another_net_fails(tmp_path):
    assert "reaches no VSS label, it reaches VDD" in ring_failure(tmp_path, ring_label="VDD")


def test_pair_without_devices_fails(tmp_path):
    assert "no input device" in ring_failure(tmp_path, devices=False)


def test_pair_without_its_cell_fails(tmp_path):
    assert "has no cell input_pair" in ring_failure(tmp_path, cell_name="other_pair")


# Whole command

def test_main_passes_and_prints_a_line_per_check(tmp_path, capsys):
    cases.draw_array(tmp_path / "cap_array.gds", cases.grid(SYMMETRIC))
    cases.draw_pair(tmp_path / "input_pair.gds")
    code, lines = run_main(tmp_path, capsys)

    assert code == 0
    assert sum(line.strip().startswith(("CS1P ", "CS1N ")) for line in lines) == 2
    assert any(line.startswith("PASS centroid:") and "worst group CS1P" in line for line in lines)
    assert any(line.startswith("PASS guard ring:") for line in lines)
    assert lines[-1] == "check-layout PASS"


def test_main_fails_if_either_check_fails(tmp_path, capsys):
    cases.draw_array(tmp_path / "cap_array.gds", cases.grid(SYMMETRIC))
    cases.draw_pair(tmp_path / "input_pair.gds", ring=False)
    code, lines = run_main(tmp_path, capsys)

    assert code == 1
    assert any(line.startswith("PASS centroid:") for line in lines)
    assert any(line.startswith("FAIL guard ring:") and "guard ring" in line[len("FAIL guard ring:"):] for line in lines)
    assert lines[-1] == "check-layout FAIL"


# Real layouts

def test_real_layouts_pass(capsys):
    missing = [name for name in ("cap_array.gds", "input_pair.gds") if not (BUILD / name).is_file()]
    assert not missing, f"{', '.join(missing)} not in {BUILD}; run python3 -m trowelsize layout first"

    point = design.load(ROOT / "designs" / "cp_integrator.toml")
    code = layoutcheck.main(point, BUILD)
    output = capsys.readouterr().out
    print(output)
    assert code == 0, output
    assert output.splitlines()[-1] == "check-layout PASS"
    offsets = [float(line.split()[-2]) for line in output.splitlines() if line.startswith("  ")]
    assert len(offsets) == len(design.GROUPS)
    assert all(math.isfinite(offset) for offset in offsets)
