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


# Settle bench from the first state's limit: one reversing packet from the first phase 2
LIMIT_START = PERIOD / 2
STATE = 1.07
PEAK_AT = 80


def limit_vectors(step=-0.4, state=STATE):
    """A settle_limit run: a state of STATE, one exponential step from LIMIT_START, and a
    wrong-way jump of 0.6 V on VOUTN and 0.4 V on VOUTP that peaks PEAK_AT points after it."""
    spacing = LIMIT_START / 4000
    time = [index * spacing for index in range(int((LIMIT_START + 600e-9) / spacing) + 1)]
    rise = PEAK_AT * spacing
    points = len(time)

    def jump(moment, size):
        if moment < LIMIT_START:
            return 0.0
        if moment < LIMIT_START + rise:
            return size * (moment - LIMIT_START) / rise
        return size * math.exp(-(moment - LIMIT_START - rise) / 5e-9)

    moved = [0.0 if moment < LIMIT_START else step * (1 - math.exp(-(moment - LIMIT_START) / TAU)) for moment in time]
    outward = 1 if state * step < 0 else -1
    return {
        "time": time,
        "v(voutp)": [1.65 + (state + value) / 2 + outward * jump(moment, 0.4) for moment, value in zip(time, moved)],
        "v(voutn)": [1.65 - (state + value) / 2 - outward * jump(moment, 0.6) for moment, value in zip(time, moved)],
        "v(vcm)": [1.65] * points,
        "v(vinp)": [1.05] * points,
        "v(vinn)": [2.25] * points,
        "v(ibias)": [0.8] * points,
        "v(xdut.vgp)": [1.65 + jump(moment, 0.5) for moment in time],
        "v(xdut.vgn)": [1.65 - jump(moment, 0.7) for moment in time],
        "v(xdut.phi1dl)": [0.0] * (points - 1) + [3.2],
        "v(xdut.bhp)": [-0.25] + [1.0] * (points - 1),
        "v(xdut.btp)": [3.0] * points,
        "v(xdut.bgp)": [3.55] * points,
        "v(xdut.btn)": [4.0] * points,
        "v(xdut.bgn)": [4.75] * points,
    }


def limit_folder(tmp_path, vectors=None, log=None, raw=True):
    folder = tmp_path / "limit"
    folder.mkdir()
    if raw:
        write_raw(folder / "settle_limit.raw", vectors or limit_vectors())
    text = f"state_v = {STATE}\nintegrate_ns = {LIMIT_START * 1e9:.6f}\nperiod_ns = {PERIOD * 1e9:.6f}\n" if log is None else log
    (folder / "run.log").write_text(text)
    return folder


def test_settle_limit_figures_of_a_known_run(tmp_path, capsys):
    figures = measure.settle_limit(limit_folder(tmp_path), 3.0)
    printed = capsys.readouterr().out
    print(printed)

    # VOUTN is furthest out at the jump's peak: the state, 0.6 V of jump, less the step's part so far
    peak = STATE / 2 + 0.6 - 0.2 * (1 - math.exp(-PEAK_AT * LIMIT_START / 4000 / TAU))
    check("step_v", figures["step_v"], -0.4, rel=1e-6)
    check("error_pct", figures["error_pct"], math.exp(-PERIOD / 2 / TAU) * 100, rel=2e-3)
    check("out_start_v", figures["out_start_v"], STATE / 2, rel=1e-9)
    check("out_peak_v, VOUTN at the jump's peak", figures["out_peak_v"], peak, rel=1e-9)
    check("vg_peak_v", figures["vg_peak_v"], 0.7, rel=1e-9)
    check("start_dm_mv", figures["start_dm_mv"], 0.0, abs=1e-9)
    check("start_cm_mv", figures["start_cm_mv"], 0.0, abs=1e-9)
    check("node_high_margin_v, phi1dl at 3.2 V", figures["node_high_margin_v"], 0.1, rel=1e-9)
    check("node_low_margin_v, bhp at -0.25 V", figures["node_low_margin_v"], 0.05, rel=1e-9)
    check("boost_v, bgp 2.5 V above vinp", figures["boost_v"], 2.5, rel=1e-9)
    assert "idd_ma" not in figures
    assert "VOUTN starts -0.5350 V from VCM" in printed


def test_settle_limit_refuses_a_packet_that_does_not_reverse(tmp_path):
    with pytest.raises(measure.PostError) as caught:
        measure.settle_limit(limit_folder(tmp_path, limit_vectors(step=0.4)), 3.0)
    print(f"refused: {caught.value}")
    assert "no reversing one" in str(caught.value)


@pytest.mark.parametrize(
    "log, words",
    [
        (f"integrate_ns = {LIMIT_START * 1e9}\nperiod_ns = {PERIOD * 1e9}\n", "lacks state_v"),
        (f"state_v = {STATE}\nperiod_ns = {PERIOD * 1e9}\n", "lacks integrate_ns"),
        (f"state_v = nan\nintegrate_ns = {LIMIT_START * 1e9}\nperiod_ns = {PERIOD * 1e9}\n", "not finite"),
    ],
)
def test_settle_limit_refuses_a_log_without_its_figures(tmp_path, log, words):
    with pytest.raises(measure.PostError) as caught:
        measure.settle_limit(limit_folder(tmp_path, log=log), 3.0)
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_settle_limit_fails_without_its_raw_file(tmp_path, monkeypatch, capsys):
    folder = limit_folder(tmp_path, raw=False)
    (folder / "settle.raw").write_bytes((settle_folder(tmp_path) / "settle.raw").read_bytes())
    with pytest.raises(measure.rawfile.RawError) as caught:
        measure.settle_limit(folder, 3.0)
    print(f"refused: {caught.value}")
    assert "settle_limit.raw" in str(caught.value)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert measure.main(["settle_limit"]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "no raw file" in printed.err and "error_pct" not in printed.out
