"""Second route for the swing bench's 6 dB points."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import swing  # noqa: E402
import swing_range_check as check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "swing_range"

# The made-up tanh curve of the case files
GAIN = 1.8e6
OFFSET = 0.3e-6
POSITIVE = 2.8
NEGATIVE = 2.5
HALF = 10 ** (-swing.DROP_DB / 20)


def sweep(name):
    upper = check.read_sweep((CASES / f"{name}_upper.txt").read_text(), f"{name}_upper.txt")
    lower = check.read_sweep((CASES / f"{name}_lower.txt").read_text(), f"{name}_lower.txt")
    return check.join_sides(upper, lower)


def tanh_drop(output, limit):
    """Drop of the tanh curve's gain at an output, dB; its gain is 1 - (output / limit)^2 of the centre's."""
    return -20 * math.log10(1 - (output / limit) ** 2)


def test_differences_give_the_gain_at_each_step():
    points = [(-2e-6, -3.0, 1.65), (-1e-6, -2.0, 1.65), (0.0, 0.0, 1.65), (1e-6, 2.0, 1.65), (3e-6, 3.0, 1.65)]
    steps = check.slopes(points)
    print(steps)
    assert steps[0] == pytest.approx((-1.5e-6, -2.5, 1e6))
    assert steps[1] == pytest.approx((-0.5e-6, -1.0, 2e6))
    assert steps[3] == pytest.approx((2e-6, 2.5, 0.5e6))
    assert check.gain_at_zero(steps) == pytest.approx(2e6)
    assert check.zero_crossing(points) == 0.0


def test_join_takes_the_centre_once_and_refuses_a_falling_input():
    upper = [(0.0, 0.0, 1.65), (1e-9, 1e-3, 1.65)]
    lower = [(0.0, 0.0, 1.65), (-1e-9, -1e-3, 1.65)]
    assert [point[0] for point in check.join_sides(upper, lower)] == [-1e-9, 0.0, 1e-9]
    with pytest.raises(check.CheckError, match="does not rise"):
        check.join_sides(upper, [(0.0, 0.0, 1.65), (1e-9, 1e-3, 1.65)])


def test_tanh_curve_gives_its_6db_points():
    points = sweep("tanh")
    centre, found = check.edges(points)
    print(f"centre {centre:.6g}, edges {found}")
    assert centre == pytest.approx(GAIN, rel=1e-3)
    assert found[1] == pytest.approx(POSITIVE * math.sqrt(1 - HALF), abs=2e-3)
    assert found[-1] == pytest.approx(-NEGATIVE * math.sqrt(1 - HALF), abs=2e-3)
    assert check.check_cm(points, found) == pytest.approx(0.0, abs=1e-9)


def test_tanh_curve_read_at_the_bench_points():
    reading = check.bench_reading(sweep("tanh"))
    for sign, limit in ((1, POSITIVE), (-1, NEGATIVE)):
        side = [(0.0, 0.0)] + [(target, tanh_drop(target, limit)) for target in (0.4, 0.8, 1.2, 1.6, 2.0, 2.2, 2.4) if target < limit]
        expected = sign * swing.crossing(side)
        print(sign, reading[sign], expected)
        assert reading[sign] == pytest.approx(expected, abs=2e-3)


def test_coarse_sweep_gives_the_offset_and_span():
    points = sweep("tanh")
    offset, span, centre = check.fine_span(points)
    far = math.atanh(math.sqrt(1 - 10 ** (-check.SPAN_DROP_DB / 20))) * POSITIVE / GAIN
    step = points[1][0] - points[0][0]
    print(f"offset {offset:.6g} V, span {span:.6g} V, 20 dB down at {far:.6g} V")
    assert offset == pytest.approx(OFFSET, abs=1e-12)
    assert far + check.COARSE_STEP <= span <= far + check.COARSE_STEP + step
    assert centre == pytest.approx(GAIN, rel=1e-3)


def test_curve_that_never_falls_6db_fails():
    points = sweep("linear")
    centre, found = check.edges(points)
    assert found == {1: None, -1: None}
    with pytest.raises(check.CheckError, match="never falls 6 dB on the positive side of the sweep"):
        check.compare(found, {1: 2.3, -1: -2.3}, check.EDGE_TOLERANCE_V, "sweep")
    with pytest.raises(check.CheckError, match="never falls 20 dB"):
        check.fine_span(points)


def test_bench_side_that_never_falls_6db_fails():
    points = swing.parse_points((CASES / "bench_one_side_log.txt").read_text())
    found = check.bench_edges(points)
    print(found)
    assert found[-1] is None
    with pytest.raises(check.CheckError, match="bench's gain never falls 6 dB on the negative side"):
        check.compare({1: 2.3, -1: -2.3}, found, check.EDGE_TOLERANCE_V, "sweep")


def test_bench_edges_match_the_post_command():
    points = swing.parse_points((CASES / "bench_log.txt").read_text())
    found = check.bench_edges(points)
    figures = swing.figures(points)
    print(found, figures)
    assert found[1] == pytest.approx(2.2 + 0.2 / 3)
    assert found[-1] == pytest.approx(-(2.0 + 0.2 * 2 / 3))
    assert found == {1: pytest.approx(figures["range_6db_pos_v"]), -1: pytest.approx(figures["range_6db_neg_v"])}


@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_just_inside_and_just_past_in_both_orders(sign):
    bench = {1: 2.0, -1: -1.8}
    inside = check.EDGE_TOLERANCE_V - 0.001
    past = check.EDGE_TOLERANCE_V + 0.001
    gaps = check.compare({1: 2.0 + sign * inside, -1: -1.8 - sign * inside}, bench, check.EDGE_TOLERANCE_V, "sweep")
    assert gaps[1] == pytest.approx(sign * inside)
    with pytest.raises(check.CheckError, match="positive 6 dB point"):
        check.compare({1: 2.0 + sign * past, -1: -1.8}, bench, check.EDGE_TOLERANCE_V, "sweep")
    with pytest.raises(check.CheckError, match="negative 6 dB point"):
        check.compare({1: 2.0, -1: -1.8 - sign * past}, bench, check.EDGE_TOLERANCE_V, "sweep")


def test_swapped_edges_and_a_factor_of_two_fail():
    sweep_edges = {1: 2.305, -1: -2.305}
    with pytest.raises(check.CheckError, match="apart"):
        check.compare(sweep_edges, {1: -2.291, -1: 2.291}, check.EDGE_TOLERANCE_V, "sweep")
    with pytest.raises(check.CheckError, match="apart"):
        check.compare(sweep_edges, {1: 2.291 / 2, -1: -2.291 / 2}, check.EDGE_TOLERANCE_V, "sweep")
    with pytest.raises(check.CheckError, match="apart"):
        check.compare(sweep_edges, {1: 2 * 1.774, -1: -2 * 1.774}, check.EDGE_TOLERANCE_V, "sweep")


def test_garbled_sweep_fails():
    text = (CASES / "garbled_upper.txt").read_text()
    with pytest.raises(check.CheckError, match="unparsed line"):
        check.read_sweep(text, "garbled_upper.txt")
    with pytest.raises(check.CheckError, match="header"):
        check.read_sweep("\n".join(text.splitlines()[1:]), "no header")
    with pytest.raises(check.CheckError, match="unparsed line"):
        check.read_sweep(text.splitlines()[0] + "\n 1e-9 1.65\n", "two words")
    with pytest.raises(check.CheckError, match="point"):
        check.read_sweep(text.splitlines()[0] + "\n", "empty")


def test_common_mode_past_the_rule_voids_the_sweep():
    points = [(vin, vout, cm + 0.0105) for vin, vout, cm in sweep("tanh")]
    centre, found = check.edges(points)
    with pytest.raises(check.CheckError, match="CM error"):
        check.check_cm(points, found)


def test_deck_sweeps_are_set_and_checked():
    text = (ROOT / check.DECK).read_text()
    set_text = check.sweep_deck(text, 1e-14, 3e-6, 3e-9)
    lines = [line for line in set_text.splitlines() if line.startswith("dc vdiff")]
    print(lines)
    assert lines == ["dc vdiff 1e-14 3.00000001e-06 3e-09", "dc vdiff 1e-14 -2.99999999e-06 -3e-09"]
    with pytest.raises(check.CheckError, match="1 'dc vdiff' lines"):
        check.sweep_deck("\n".join(line for line in text.splitlines() if "-20u" not in line), 0.0, 1e-6, 1e-9)


def test_unknown_corner_fails():
    assert check.main(["--corner", "nonesuch"]) == 1


def test_both_routes_agree_at_tt(tmp_path, capsys):
    # Run the whole check once, about 7 s of ngspice
    status = check.main(["--corner", "tt", "--runs", str(tmp_path / "runs")])
    said = capsys.readouterr()
    print(said.out[-2000:], said.err)
    assert status == 0
