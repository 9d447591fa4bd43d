"""Post-script tests of the integrator's transient benches."""

import importlib.util
import math
from pathlib import Path

import pytest

from compare import check
from rawcase import write_raw

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(measure)

PERIOD = 195.3125e-9
START = 4 * PERIOD + PERIOD / 2
TAU = 9e-9
IDD = 0.62e-3


def settle_vectors(end=None, high=3.2):
    """A settle run: one exponential step of 0.4 V from START, a supply current and a few nodes."""
    end = end or START + 600e-9

    # Place START on a point, so that the step starts there and nowhere between points
    spacing = START / 4000
    time = [index * spacing for index in range(int(end / spacing) + 1)]
    points = len(time)
    step = [0.0 if moment < START else 0.4 * (1 - math.exp(-(moment - START) / TAU)) for moment in time]
    kick = [0.0 if moment < START else 0.7 * math.exp(-(moment - START) / 5e-9) for moment in time]
    return {
        "time": time,
        "v(voutp)": [1.65 + value / 2 for value in step],
        "v(voutn)": [1.65 - value / 2 for value in step],
        "i(vdd)": [-IDD] * points,
        "v(vcm)": [1.65] * points,
        "v(vinp)": [2.25] * points,
        "v(vinn)": [1.05] * points,
        "v(ibias)": [0.8] * points,
        "v(xdut.vgp)": [1.65 - value for value in kick],
        "v(xdut.vgn)": [1.65 + value * 0.5 for value in kick],
        "v(xdut.phi1dl)": [0.0] * (points - 1) + [high],
        "v(xdut.bhp)": [-0.25] + [1.0] * (points - 1),
        "v(xdut.xcbp.1)": [9.0] * points,
        "v(xdut.btp)": [3.0] * (points - 1) + [5.2],
        "v(xdut.bgp)": [4.75] * (points - 1) + [5.2],
        "v(xdut.btn)": [3.0] * points,
        "v(xdut.bgn)": [3.55] * points,
    }


def settle_folder(tmp_path, vectors=None, log=None):
    folder = tmp_path / "run"
    folder.mkdir()
    write_raw(folder / "settle.raw", vectors or settle_vectors())
    text = f"integrate_ns = {START * 1e9:.6f}\nperiod_ns = {PERIOD * 1e9:.6f}\n" if log is None else log
    (folder / "run.log").write_text(text)
    return folder


def test_settle_figures_of_a_known_run(tmp_path, capsys):
    figures = measure.settle(settle_folder(tmp_path), 3.0)
    printed = capsys.readouterr().out
    print(printed)
    check("error_pct", figures["error_pct"], math.exp(-PERIOD / 2 / TAU) * 100, rel=2e-3)
    check("idd_ma", figures["idd_ma"], IDD * 1e3, rel=1e-9)
    check("start_cm_mv", figures["start_cm_mv"], 0.0, abs=1e-9)
    check("vg_peak_v", figures["vg_peak_v"], 0.7, rel=1e-3)
    check("out_peak_v", figures["out_peak_v"], 0.2, rel=1e-3)
    check("node_high_margin_v, phi1dl at 3.2 V", figures["node_high_margin_v"], 0.1, rel=1e-9)
    check("node_low_margin_v, bhp at -0.25 V", figures["node_low_margin_v"], 0.05, rel=1e-9)
    check("boost_high_margin_v, bgp 2.95 V above vinp", figures["boost_high_margin_v"], 0.35, rel=1e-9)
    check("boost_low_margin_v, bgn at 3.55 V, btp and btn at 3.0 V", figures["boost_low_margin_v"], 3.3, rel=1e-9)
    check("boost_v, bgn 2.5 V above vinn", figures["boost_v"], 2.5, rel=1e-9)
    assert "node xdut.phi1dl" in printed and "xdut.xcbp.1" not in printed


def test_settle_node_just_past_the_range(tmp_path):
    figures = measure.settle(settle_folder(tmp_path, settle_vectors(high=3.31)), 3.0)
    print(f"node at 3.31 V on 3.0 V: margin {figures['node_high_margin_v']:+.3f} V")
    assert figures["node_high_margin_v"] == pytest.approx(-0.01)


@pytest.mark.parametrize(
    "log, words",
    [
        ("period_ns = 195.3125\n", "lacks integrate_ns"),
        ("integrate_ns = soon\nperiod_ns = 195.3125\n", "printed as"),
    ],
)
def test_settle_refuses_a_log_without_its_windows(tmp_path, log, words):
    with pytest.raises(measure.PostError) as caught:
        measure.settle(settle_folder(tmp_path, log=log), 3.0)
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_settle_refuses_a_missing_vector_and_a_short_run(tmp_path):
    vectors = settle_vectors()
    del vectors["i(vdd)"]
    with pytest.raises(measure.rawfile.RawError) as caught:
        measure.settle(settle_folder(tmp_path, vectors), 3.0)
    print(f"refused: {caught.value}")
    short = tmp_path / "short"
    short.mkdir()
    with pytest.raises(measure.transient.MeasureError) as caught:
        measure.settle(settle_folder(short, settle_vectors(end=START + 50e-9)), 3.0)
    print(f"refused: {caught.value}")


def test_main_fails_without_its_environment(tmp_path, monkeypatch, capsys):
    folder = settle_folder(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert measure.main(["settle"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "three")
    assert measure.main(["settle"]) == 1
    assert measure.main(["nobench"]) == 2
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert measure.main(["settle"]) == 0
    printed = capsys.readouterr()
    print(printed.out[-400:], printed.err)
    assert "error_pct = " in printed.out
