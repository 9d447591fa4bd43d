"""Startup bench: settled moment, last-period error and refusals."""

import bisect
import math
import re
import shutil
import struct
import sys
import tomllib
from pathlib import Path

import pytest

from compare import check
from trowelsize import ngspice, transient

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
CONFIG = ROOT / "signoff" / "cp_integrator.toml"
CASES = ROOT / "tests" / "cases" / "startup"

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BAND = measure.STARTUP_BAND
PERIOD = 200e-9
END = 8e-6
STEP = 1e-9
VDD = 3.3
VCM = 1.65
FIGURES = ("ramp_us", "period_ns", "settled_us", "vcm_error_mv", "end_cm_v", "end_cmfb_v", "end_vcmref_v", "end_vg_v", "phase1_cm_mv")


def grid():
    return [index * STEP for index in range(round(END / STEP) + 1)]


def piecewise(time, corners):
    """Values linear between (moment, value) corners, flat outside them."""
    moments = [moment for moment, _ in corners]
    values = []
    for moment in time:
        place = bisect.bisect_right(moments, moment)
        if place == 0:
            values.append(corners[0][1])
        elif place == len(corners):
            values.append(corners[-1][1])
        else:
            (t0, v0), (t1, v1) = corners[place - 1], corners[place]
            values.append(v0 + (moment - t0) / (t1 - t0) * (v1 - v0))
    return values


def settling(moment, level=0.0):
    """Corners of a deviation at -100 mV that crosses -25 mV at moment, over 10 ns, towards level."""
    start = moment - 10e-9 * (-BAND + 0.1) / (level + 0.1)
    return [(0.0, -0.1), (start, -0.1), (start + 10e-9, level)]


def bump(time, values, moment, height, width=20e-9):
    """Add a triangle of the given height that peaks at moment."""
    shape = piecewise(time, [(moment - width / 2, 0.0), (moment, height), (moment + width / 2, 0.0)])
    return [value + extra for value, extra in zip(values, shape)]


def write_raw(path, vectors):
    """A binary ngspice raw file of one real transient plot."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: * startup: made-up waveforms",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    rows = [value for place in range(points) for value in (vectors[name][place] for name in names)]
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode("latin-1") + struct.pack(f"<{len(rows)}d", *rows))


def make_run(folder, deviation, log="good.txt", drop=(), supply=VDD):
    """A run folder with the deck's log and a raw file whose output common mode is VCM + deviation."""
    folder.mkdir(parents=True, exist_ok=True)
    time = grid()
    ramp = [min(moment / 1e-6, 1.0) for moment in time]
    vcm = [VCM * share for share in ramp]
    common = [reference + error for reference, error in zip(vcm, deviation)]
    vectors = {
        "time": time,
        "v(vdd)": [supply * share for share in ramp],
        "v(vcm)": vcm,
        "v(voutp)": [value + 0.05 for value in common],
        "v(voutn)": [value - 0.05 for value in common],
        "v(xdut.xota.cmfb)": [1.05 * share for share in ramp],
        "v(xdut.xota.vcmref)": [1.047 * share for share in ramp],
        "v(xdut.vgp)": [1.64 * share + 0.01 for share in ramp],
        "v(xdut.vgn)": [1.64 * share - 0.01 for share in ramp],
    }
    for name in drop:
        del vectors[name]
    write_raw(folder / "startup.raw", vectors)
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    return folder


def post(folder, monkeypatch, capsys, vdd=VDD):
    """Run benches/measure.py startup on a folder as signoff would, and print what it said."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", f"{vdd:g}")
    status = measure.main(["startup"])
    said = capsys.readouterr()
    print(f"measure.py startup exited {status}\n{said.out}{said.err}")
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", said.out)}
    return status, figures, said.err


def refused(folder, monkeypatch, capsys, *words, vdd=VDD):
    status, figures, error = post(folder, monkeypatch, capsys, vdd)
    assert status == 1
    assert error.startswith("error: ")
    assert "settled_us" not in figures and "vcm_error_mv" not in figures
    for word in words:
        assert word in error
    return error


def spec_rows():
    data = tomllib.loads(CONFIG.read_text())
    return {entry["figure"]: entry for entry in data["spec"] if entry["figure"].startswith("startup.")}


# Deck and configuration

def test_deck_ramps_every_source_and_has_no_servo():
    text = DECK.read_text()
    lines = text.splitlines()
    print(lines[0])
    assert lines[0].startswith("* startup:")
    assert ngspice.figure_names(text) == FIGURES

    # Check the runner's rules
    assert not re.search(r"(?im)^\s*\.temp|setseed|option seed", text)
    assert re.search(r"(?m)^\.param vdd=3\.3 load=3\.3p$", text)
    assert re.search(r"(?m)^\.param ramp=1u periods=40 tstop=\{periods\*tper\}$", text)
    assert ".include ../cells/cp_integrator.spice" in text
    assert re.search(r"(?m)^set num_threads=1$", text)
    assert re.search(r"(?m)^option sparse rshunt=1e12 abstol=1e-14 reltol=1e-4$", text)
    assert re.search(r"(?m)^write startup\.raw$", text)
    for side in ("p", "n"):
        assert re.search(rf"(?m)^cload{side} vout{side} 0 \{{load\}}$", text)

    # Check that nothing holds a node: no servo, inductor, initial condition or uic
    netlist = lines[1:lines.index(".control")]
    elements = [line for line in netlist if line and not line.startswith(("*", ".", "+"))]
    assert not re.search(r"(?im)^\.(ic|nodeset)\b|\buic\b|\btime\s*>", text)
    assert not [line for line in elements if line[0].lower() in "lf"]
    assert [line.split()[0] for line in elements if line.startswith("b")] == ["bphi1", "bphi1d", "bphi2", "bphi2d"]

    # Check that every level ramps from 0 with the supply
    for name, node, level in (
        ("vdd", "vdd", "{vdd}"), ("vcm", "vcm", "1.65"), ("vrefp", "vrefp", "2.85"), ("vrefn", "vrefn", "0.45"),
        ("vinp", "vinp", "1.65"), ("vinn", "vinn", "1.65"),
    ):
        assert re.search(rf"(?m)^{name} {node} 0 pwl\(0 0 \{{ramp\}} {re.escape(level)}\)$", text), name
    assert re.search(r"(?m)^ibias vdd ibias pwl\(0 0 \{ramp\} 10u\)$", text)
    assert re.search(r"(?m)^vdp dp 0 0$", text) and re.search(r"(?m)^vdn dn 0 0$", text)
    for clock in ("phi1", "phi1d", "phi2", "phi2d"):
        assert re.search(rf"(?m)^b{clock} {clock} 0 v=v\(vdd\)\*v\({clock}r\)$", text), clock


def test_configuration_runs_the_post_and_holds_the_rows():
    data = tomllib.loads(CONFIG.read_text())
    benches = [entry for entry in data["bench"] if entry["name"] == "startup"]
    print(benches)
    assert benches == [{"name": "startup", "deck": "benches/startup.sp", "post": "python3 benches/measure.py startup"}]
    rows = spec_rows()
    print(rows)
    assert set(rows) == {"startup.settled_us", "startup.vcm_error_mv"}
    assert rows["startup.settled_us"]["max"] == 5 and "min" not in rows["startup.settled_us"]
    assert rows["startup.vcm_error_mv"]["min"] == -25 and rows["startup.vcm_error_mv"]["max"] == 25
    for row in rows.values():
        assert row["about"] and "corners" not in row and "samples" not in row and not row.get("stretch")

    # Check that the measured band is the row's bound
    check("band, mV", BAND * 1e3, rows["startup.vcm_error_mv"]["max"], abs=1e-12)


# Settled moment and last-period error on lists

@pytest.mark.parametrize("moment", [4.99e-6, 5.01e-6])
def test_settled_moment_on_either_side_of_the_row(moment):
    time = grid()
    deviation = piecewise(time, settling(moment))
    found = transient.startup(time, deviation, BAND, PERIOD)
    check(f"settled at {moment * 1e6:g} us, s", found["settled"], moment, abs=1e-15)
    check("error, V", found["error"], 0.0, abs=1e-15)
    limit = spec_rows()["startup.settled_us"]["max"]
    assert (found["settled"] * 1e6 <= limit) == (moment < 5e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_inside_the_band_is_measured(sign):
    time = grid()
    deviation = bump(time, piecewise(time, settling(2e-6)), END - 100e-9, sign * 24.9e-3)
    found = transient.startup(time, deviation, BAND, PERIOD)
    check("error, V", found["error"], sign * 24.9e-3, abs=1e-12)
    check("error moment, s", found["error_time"], END - 100e-9, abs=1e-15)
    check("settled, s", found["settled"], 2e-6, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_past_the_band_is_measured_and_not_settled(sign):
    time = grid()
    deviation = bump(time, piecewise(time, settling(2e-6)), END - 100e-9, sign * 25.1e-3)
    found = transient.startup(time, deviation, BAND, PERIOD)
    print(found)
    check("error, V", found["error"], sign * 25.1e-3, abs=1e-12)
    assert found["settled"] is None


@pytest.mark.parametrize(
    "first, second, expected",
    [(12e-3, -18e-3, -18e-3), (-18e-3, 12e-3, -18e-3), (-12e-3, 18e-3, 18e-3), (18e-3, -12e-3, 18e-3)],
)
def test_largest_deviation_of_either_sign_in_either_order(first, second, expected):
    time = grid()
    deviation = piecewise(time, settling(2e-6))
    deviation = bump(time, bump(time, deviation, END - 150e-9, first), END - 50e-9, second)
    found = transient.startup(time, deviation, BAND, PERIOD)
    print(f"bumps {first * 1e3:+g} then {second * 1e3:+g} mV, picked {found['error'] * 1e3:+g} mV")
    check("error, V", found["error"], expected, abs=1e-12)
    check("error moment, s", found["error_time"], END - (150e-9 if expected == first else 50e-9), abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_equal_deviations_go_to_the_earlier(sign):
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, sign * 0.015, 0.0, -sign * 0.015, 0.0]
    error, moment = transient.largest_deviation(time, values, 0.0, 4.0)
    print(f"{values} gives {error:+g} at {moment:g}")
    assert (error, moment) == (sign * 0.015, 1.0)


def test_deviation_that_never_leaves_the_band_settles_at_the_start():
    time = grid()
    found = transient.startup(time, [5e-3] * len(time), BAND, PERIOD)
    check("settled, s", found["settled"], 0.0, abs=0)
    check("error, V", found["error"], 5e-3, abs=1e-15)


def test_common_mode_stuck_far_from_vcm_has_not_settled():
    time = grid()
    found = transient.startup(time, [-0.3] * len(time), BAND, PERIOD)
    print(found)
    check("error, V", found["error"], -0.3, abs=1e-12)
    assert found["settled"] is None


def test_common_mode_that_keeps_swinging_has_not_settled():
    time = grid()
    deviation = [0.05 * math.sin(2 * math.pi * moment / 1e-6 + 0.3) for moment in time]
    found = transient.startup(time, deviation, BAND, PERIOD)
    print(found)
    assert abs(found["error"]) > BAND and found["settled"] is None


def test_common_mode_that_comes_in_during_the_last_period_has_not_settled():
    time = grid()
    deviation = piecewise(time, settling(END - 100e-9))
    found = transient.startup(time, deviation, BAND, PERIOD)
    print(found)
    assert found["settled"] is None


def test_run_shorter_than_a_period_fails():
    time = [index * STEP for index in range(150)]
    with pytest.raises(transient.MeasureError, match="no whole period") as caught:
        transient.startup(time, [0.0] * len(time), BAND, PERIOD)
    print(caught.value)


@pytest.mark.parametrize("band, period", [(0.0, PERIOD), (BAND, 0.0), (BAND, math.nan), (math.nan, PERIOD)])
def test_band_and_period_must_be_positive(band, period):
    time = grid()
    with pytest.raises(transient.MeasureError) as caught:
        transient.startup(time, [0.0] * len(time), band, period)
    print(caught.value)


# The post script on made-up run folders

def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    time = grid()
    deviation = bump(time, piecewise(time, settling(2.5e-6, 5e-3)), END - 100e-9, 7e-3)
    folder = make_run(tmp_path / "tt", deviation)
    status, figures, _ = post(folder, monkeypatch, capsys)
    assert status == 0
    assert tuple(figures) == FIGURES[2:]
    check("settled_us", figures["settled_us"], 2.5, abs=1e-5)
    check("vcm_error_mv", figures["vcm_error_mv"], 12.0, abs=1e-4)

    # Mean of 5 mV and a triangle of 7 mV by 20 ns over the 200 ns period
    check("end_cm_v", figures["end_cm_v"], VCM + 5e-3 + 7e-3 * 10e-9 / PERIOD, abs=1e-6)
    check("end_cmfb_v", figures["end_cmfb_v"], 1.05, abs=1e-6)
    check("end_vcmref_v", figures["end_vcmref_v"], 1.047, abs=1e-6)
    check("end_vg_v", figures["end_vg_v"], 1.64, abs=1e-6)

    # Mean over the 20 ns before the last phase 2: 5 mV, and half the triangle's rise for half the window
    check("phase1_cm_mv", figures["phase1_cm_mv"], 5.0 + 7.0 / 4, abs=1e-4)


def test_post_fails_without_a_raw_file(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "tt", [0.0] * len(grid()))
    (folder / "startup.raw").unlink()
    refused(folder, monkeypatch, capsys, "no raw file")


def test_post_fails_on_a_raw_file_cut_short(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "tt", [0.0] * len(grid()))
    data = (folder / "startup.raw").read_bytes()
    (folder / "startup.raw").write_bytes(data[:-1000])
    refused(folder, monkeypatch, capsys, "bytes of data")


@pytest.mark.parametrize("vector", ["v(vcm)", "v(voutn)", "v(xdut.vgp)", "v(xdut.xota.cmfb)", "v(xdut.xota.vcmref)", "v(vdd)"])
def test_post_fails_without_a_vector(vector, tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "tt", [0.0] * len(grid()), drop=[vector])
    refused(folder, monkeypatch, capsys, f"no vector {vector}")


@pytest.mark.parametrize(
    "log, words",
    [("no_period.txt", "lacks period_ns"), ("garbled_period.txt", "'195.31x'"), ("nan_period.txt", "not finite"), (None, "no deck log")],
)
def test_post_fails_on_a_log_without_the_timing(log, words, tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "tt", [0.0] * len(grid()), log=log)
    refused(folder, monkeypatch, capsys, words)


def test_post_fails_when_the_last_period_starts_in_the_ramp(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "tt", [0.0] * len(grid()), log="long_ramp.txt")
    refused(folder, monkeypatch, capsys, "before the ramp ends at 7.900 us")


def test_post_reports_a_common_mode_that_never_settles(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "tt", [-0.3] * len(grid()))
    status, figures, _ = post(folder, monkeypatch, capsys)
    rows = spec_rows()
    print(figures)
    assert status == 0
    check("vcm_error_mv", figures["vcm_error_mv"], -300.0, abs=1e-6)
    assert figures["settled_us"] > rows["startup.settled_us"]["max"]
    assert figures["vcm_error_mv"] < rows["startup.vcm_error_mv"]["min"]


def test_post_fails_when_the_supply_misses_the_corner(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "ss_hot", [0.0] * len(grid()))
    refused(folder, monkeypatch, capsys, "not at the corner's 3 V", vdd=3.0)


def test_post_fails_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert measure.main(["startup"]) == 1
    said = capsys.readouterr()
    print(said.err)
    assert "SIGNOFF_DIR is not set" in said.err
