"""Swing bench tests."""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import swing  # noqa: E402
import swing_gain_check  # noqa: E402
import swing_results  # noqa: E402

GAIN0 = 120.0


def point_lines(drops, cm=0.5, servo=5e-5, held_offset=0.0):
    """Deck lines with the given drop, dB, at each target, the same on both sides."""
    lines = []
    for target in swing.TARGETS:
        drop = drops.get(abs(target), 0.0)
        lines.append(f"swing point {target:g} {target + held_offset:g} {GAIN0 - drop:g} {cm:g} {servo:g}")
    return "\n".join(lines) + "\n"


def drops_to(last, at_2v2=3.0):
    return {0.4: 0.05, 0.8: 0.2, 1.2: 0.8, 1.6: 1.5, 2.0: 2.5, 2.2: at_2v2, 2.4: last}


def test_figures_from_point_lines():
    found = swing.measure("Reference value : 1e-01\n" + point_lines(drops_to(9.0)))
    print(found)
    assert found["gain0_db"] == pytest.approx(GAIN0)
    assert found["gain_1v2_drop_db"] == pytest.approx(0.8)
    assert found["range_6db_v"] == pytest.approx(2.2 + 0.2 * 3.0 / 6.0)
    assert found["range_6db_neg_v"] == pytest.approx(-found["range_6db_pos_v"])
    assert found["range_6db_reached"] == 1.0
    assert found["points"] == len(swing.TARGETS)
    assert found["cm_error_mv"] == pytest.approx(0.5)


def test_crossing_just_inside_the_last_point_on_each_side():
    text = point_lines(drops_to(6.01))

    # Move the negative side's last point further than the positive side's
    text = text.replace(f"swing point -2.4 -2.4 {GAIN0 - 6.01:g}", f"swing point -2.4 -2.4 {GAIN0 - 6.02:g}")
    found = swing.measure(text)
    print(found)
    assert 2.39 < found["range_6db_pos_v"] < 2.4
    assert -2.4 < found["range_6db_neg_v"] < -2.39
    assert found["range_6db_v"] == pytest.approx(min(found["range_6db_pos_v"], -found["range_6db_neg_v"]))
    assert found["range_6db_v"] == pytest.approx(-found["range_6db_neg_v"])
    assert found["range_6db_reached"] == 1.0


def test_crossing_on_one_side_only():
    text = point_lines(drops_to(5.9)).replace(f"swing point 2.4 2.4 {GAIN0 - 5.9:g}", f"swing point 2.4 2.4 {GAIN0 - 6.5:g}")
    found = swing.measure(text)
    print(found)
    assert 2.2 < found["range_6db_pos_v"] < 2.4
    assert found["range_6db_neg_v"] == pytest.approx(-2.4)
    assert found["range_6db_v"] == pytest.approx(found["range_6db_pos_v"])
    assert found["range_6db_reached"] == 1.0


def test_no_crossing_prints_the_largest_point_and_says_so():
    found = swing.measure(point_lines(drops_to(5.99)))
    print(found)
    assert found["range_6db_v"] == pytest.approx(2.4)
    assert found["range_6db_reached"] == 0.0


def test_first_crossing_wins():
    found = swing.measure(point_lines(drops_to(4.0, at_2v2=7.0)))
    assert 2.0 < found["range_6db_v"] < 2.2


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("swing point 1.6 ", "swing point 1.7 "), "lacks the point"),
        (lambda text: text.replace("swing point 2.4 2.4 ", "swing point 2.4 2.4 nan "), "unparsed point line"),
        (lambda text: text.replace("swing point 0.8 0.8 ", "swing point 0.8 0.8 1e2x "), "unparsed point line"),
        (lambda text: text + text.splitlines()[0] + "\n", "printed twice"),
        (lambda text: "", "lacks the point"),
    ],
)
def test_missing_or_garbled_point_fails(change, message):
    with pytest.raises(swing.SwingError, match=message):
        swing.measure(change(point_lines(drops_to(9.0))))


def test_operating_point_rules_void_a_run():
    with pytest.raises(swing.SwingError, match="cm_error_mv"):
        swing.measure(point_lines(drops_to(9.0), cm=10.5))
    with pytest.raises(swing.SwingError, match="holds"):
        swing.measure(point_lines(drops_to(9.0), held_offset=0.011))
    with pytest.raises(swing.SwingError, match="loop gain"):
        swing.measure(point_lines(drops_to(9.0), servo=0.02))


def test_post_command_prints_figures_and_fails_without_a_log(tmp_path):
    (tmp_path / "run.log").write_text(point_lines(drops_to(9.0)))
    done = subprocess.run([sys.executable, str(ROOT / "benches/swing.py")], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0
    assert "range_6db_v = 2.3" in done.stdout
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches/swing.py")], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no deck log" in done.stderr


def test_deck_steps_the_targets_of_the_post_command():
    text = (ROOT / "benches/swing.sp").read_text()
    line = [line for line in text.splitlines() if line.startswith("foreach target")][0]
    assert tuple(float(word) for word in line.split()[2:]) == swing.TARGETS


def results_figures():
    return {"gain0_db": 125.1, "range_6db_v": 2.29, "range_6db_pos_v": 2.29, "range_6db_neg_v": -2.29, "range_6db_reached": 1.0, "gain_1v2_drop_db": 0.8}


def test_results_script_reads_the_runner_and_post_figures():
    found = swing_results.corner_figures(results_figures(), "gain0_db = 125.1\ncm_error_mv = -0.32\n")
    assert found["cm_error_mv"] == pytest.approx(-0.32)
    text = swing_results.results_text({corner: found for corner in swing_results.CORNERS})
    print(text)
    swing_results.check_results(text)


@pytest.mark.parametrize("post", ["gain0_db = 1\n", "cm_error_mv = abc\n", "cm_error_mv =\n", "cm_error_mv = 1\ncm_error_mv = 2\n"])
def test_results_script_fails_on_missing_or_garbled_cm_error(post):
    with pytest.raises(swing_results.ResultsError):
        swing_results.corner_figures(results_figures(), post)


def test_results_script_fails_on_a_missing_figure():
    figures = results_figures()
    del figures["range_6db_v"]
    with pytest.raises(swing_results.ResultsError, match="range_6db_v"):
        swing_results.corner_figures(figures, "cm_error_mv = 0\n")


def test_committed_results_give_every_corner_with_numbers():
    text = (ROOT / "results/ota_fd_swing.toml").read_text()
    data = swing_results.check_results(text)
    assert "scripts/swing_results.py" in data["command"]
    for corner in swing_results.CORNERS:
        row = data["corner"][corner]
        print(corner, row)
        assert 0 < row["range_6db_v"] <= max(swing.TARGETS)
        assert row["range_6db_reached"] or row["range_6db_v"] == max(swing.TARGETS)


def test_results_check_refuses_a_missing_corner_or_text():
    text = (ROOT / "results/ota_fd_swing.toml").read_text()
    data = tomllib.loads(text)
    assert set(data["corner"]) == set(swing_results.CORNERS)
    with pytest.raises(swing_results.ResultsError, match="ss_cold"):
        swing_results.check_results(text.replace("[corner.ss_cold]", "[corner.ss_colder]"))
    with pytest.raises(swing_results.ResultsError, match="gain0_db"):
        swing_results.check_results(text.replace("gain0_db = ", "gain0_db = 'x' #", 1))
    with pytest.raises(swing_results.ResultsError, match="generated"):
        swing_results.check_results("\n".join(text.splitlines()[1:]))


def test_gain_check_compares_within_the_tolerance():
    assert swing_gain_check.compare(122.65, 122.97) == pytest.approx(-0.32)
    with pytest.raises(swing_gain_check.CheckError):
        swing_gain_check.compare(122.97 - 6.02, 122.97)
    with pytest.raises(swing_gain_check.CheckError):
        swing_gain_check.ten_hertz_deck("* no reading line\n")


def test_gain_at_zero_output_agrees_with_the_ac_bench_at_tt(tmp_path):
    # Run both benches at tt, which needs the kit and ngspice
    print("running the swing deck at 10 Hz and the ac bench at tt")
    assert swing_gain_check.main(["--corner", "tt", "--runs", str(tmp_path)]) == 0
