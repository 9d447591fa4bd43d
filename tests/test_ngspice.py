"""Batch ngspice runner and its refusals."""

import math
import re
from pathlib import Path

import pytest

from compare import check
from trowelsize import cli, limits, ngspice, pdk

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"
BENCHES = CASES / "benches"
CELLS = CASES / "cells"
LIMITS = ROOT / "signoff" / "cp_integrator.limits.toml"
CONFIG = CASES / "operating_point.toml"


def run(name, tmp_path, **options):
    options.setdefault("corners", ["tt"])
    options.setdefault("jobs", 1)
    options.setdefault("config", CONFIG)
    print(f"running {name}.sp at {', '.join(options['corners'])}")
    return ngspice.run_bench(BENCHES / f"{name}.sp", runs=tmp_path / "runs", limits=LIMITS, **options)


def refused(name, tmp_path, *words, **options):
    """Expect a RunError naming the deck, the corner and the kept folder, and print it."""
    with pytest.raises(ngspice.RunError) as caught:
        run(name, tmp_path, **options)
    error = caught.value
    message = str(error)
    print(f"{name} refused: {message}")
    folder = tmp_path / "runs" / name / "tt"
    assert f"{name}.sp" in message
    assert "corner tt" in message
    assert str(folder) in message
    assert error.folder == folder and folder.is_dir()
    for word in words:
        assert word in message
    return error


def kit_without_spiceinit(tmp_path):
    """A PDK_ROOT of symlinks into the kit, missing the ngspice .spiceinit."""
    real = pdk.kit_root()
    fake = tmp_path / "pdk" / pdk.KIT
    for folder, skip in ((real, "libs.tech"), (real / "libs.tech", "ngspice"), (real / "libs.tech" / "ngspice", ".spiceinit")):
        target = fake / folder.relative_to(real)
        target.mkdir(parents=True, exist_ok=True)
        for entry in folder.iterdir():
            if entry.name != skip:
                (target / entry.name).symlink_to(entry)
    return tmp_path / "pdk"


def kit_sections(name):
    """Section names on the .LIB lines of a kit corner file."""
    text = (pdk.model_dir() / name).read_text()
    return set(re.findall(r"^\.LIB\s+(\S+)", text, re.MULTILINE))


def fake_run(corner, sample, value, figure="vos_mv"):
    table = limits.load(LIMITS)
    return ngspice.Run("offset", table.corner(corner), sample, sample or 1, Path("unused"), {figure: value}, 0.0)


# Failing decks and words their message must hold
FAILURES = {
    "garbled": ("'1.2.3'", "not a number"),
    "missing_figure": ("lacks gain_db",),
    "twice": ("vout_mv is printed twice",),
    "error_line": ('Error: RHS "v(nowhere)*2" invalid',),
    "missing_vector": ("vector nowhere is not available",),
    "failed_measure": ("Error: measure  vout_mv", "meas dc vout_mv when v(mid)=5 failed!"),
    "undefined_parameter": ("status 1", "Undefined parameter [nowhere]"),
    "singular": ("status 1", "singular matrix", "source stepping failed"),
    "transient_op": ("Transient op finished successfully", "gmin stepping failed (no later step converged)"),
    "missing_include": ("status 1", "Could not find include file"),
    "no_figures": ("no '* Figures:' line",),
    "own_temp": ("sets .temp",),
    "no_supply": ("no .param vdd",),
    "nowhere": ("no such deck",),
}


@pytest.mark.parametrize("name", FAILURES)
def test_failed_run_raises(name, tmp_path):
    refused(name, tmp_path, *FAILURES[name])


def test_missing_spiceinit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_without_spiceinit(tmp_path)))
    assert (pdk.model_dir() / "cornerRES.lib").is_file()
    refused("divider", tmp_path, "no .spiceinit")


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    refused("divider", tmp_path, f"no {pdk.KIT} kit under")


def test_other_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    refused("divider", tmp_path, "PDK is 'nokit'")


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(limits.LimitsError) as caught:
        run("divider", tmp_path, corners=["tt", "nocorner"])
    print(f"refused: {caught.value}")
    assert "nocorner" in str(caught.value)
    assert "tt, ss_hot, ss_cold, ff_cold" in str(caught.value)


def test_counts_refused(tmp_path):
    for options in ({"samples": 1}, {"samples": -2}, {"jobs": 0}, {"netlist": CELLS / "divider_ideal.spice"}):
        with pytest.raises(ValueError) as caught:
            run("divider", tmp_path, **options)
        print(f"{options} refused: {caught.value}")


@pytest.mark.parametrize(
    "options, words",
    [
        ({"jobs": True}, "jobs is True"),
        ({"jobs": 2.0}, "jobs is 2.0"),
        ({"samples": True}, "samples is True"),
        ({"samples": 2.0}, "samples is 2.0"),
    ],
    ids=["jobs_bool", "jobs_float", "samples_bool", "samples_float"],
)
def test_counts_of_the_wrong_type_refused(tmp_path, options, words):
    with pytest.raises(ValueError, match=words) as caught:
        run("divider", tmp_path, **options)
    print(f"{options} refused: {caught.value}")
    assert not (tmp_path / "runs").exists()


def fake_pool(monkeypatch, failing=()):
    """Replace the preparation and the ngspice run, so that the pool runs without ngspice."""
    started = []

    def prepare(deck, corner, sample=None, runs=None, cell=None, netlist=None, config=None):
        folder = ngspice.run_folder(runs, Path(deck).stem, corner, sample)
        return ngspice.Job(Path(deck).stem, Path(deck), corner, sample, sample or 1, folder, ("vout_mv",))

    def execute(job):
        started.append(job.sample)
        if job.sample in failing:
            raise job.fail("made-up failure")
        return ngspice.Run(job.bench, job.corner, job.sample, job.seed, job.folder, {"vout_mv": 1650.0}, 0.0)

    monkeypatch.setattr(ngspice, "prepare", prepare)
    monkeypatch.setattr(ngspice, "execute", execute)
    return started


def progress_counts(lines):
    return [tuple(map(int, match.groups())) for match in map(re.compile(r"^\[(\d+)/(\d+)\]").match, lines) if match]


@pytest.mark.parametrize("samples", [0, 2, 5])
def test_progress_count_ends_at_the_number_of_runs(tmp_path, monkeypatch, samples):
    fake_pool(monkeypatch)
    lines = []
    runs = run("divider", tmp_path, corners=["tt", "ss_hot"], samples=samples, jobs=2, report=lines.append)
    print("\n".join(lines))

    # Count each run once, one to the total
    total = 2 * (samples or 1)
    assert len(runs) == total
    assert progress_counts(lines) == [(count, total) for count in range(1, total + 1)]
    assert lines[-1].startswith(f"divider: {total} runs in ")


def test_progress_count_stops_at_a_failed_run(tmp_path, monkeypatch):
    # Fail the first of eight samples on one worker; the runs cancelled after it are not counted
    started = fake_pool(monkeypatch, failing=(1,))
    lines = []
    with pytest.raises(ngspice.RunError, match="made-up failure"):
        run("divider", tmp_path, samples=8, jobs=1, report=lines.append)
    print("\n".join(lines))

    counts = progress_counts(lines)
    finished = len(started)
    assert finished < 8
    assert counts == [(count, 8) for count in range(1, finished + 1)]
    assert lines[-1].startswith(f"divider: stopped after a failed run, {finished} of 8 runs finished")


def test_two_samples_accepted_and_one_refused(tmp_path, monkeypatch):
    fake_pool(monkeypatch)
    runs = run("divider", tmp_path, samples=2)
    assert [each.sample for each in runs] == [1, 2]
    rows = ngspice.summary(runs)
    print(ngspice.summary_text(rows))
    assert rows[0].samples == 2 and rows[0].sigma == 0.0

    # Refuse one sample, in the pool and in the summary
    with pytest.raises(ValueError, match="samples is 1"):
        run("divider", tmp_path, samples=1)
    with pytest.raises(ValueError, match="one sample"):
        ngspice.summary(runs[:1])


def test_sections_of_each_corner():
    table = limits.load(LIMITS)
    assert list(table.corners) == ["tt", "ss_hot", "ss_cold", "ff_cold"]

    # Compare the two corners the specification names
    assert pdk.sections("tt", "typ", "typ") == {
        "cornerMOShv.lib": "mos_tt", "cornerCAP.lib": "cap_typ", "cornerRES.lib": "res_typ"
    }
    hot = table.corner("ss_hot")
    assert pdk.sections(hot.process, hot.cap, hot.res) == {
        "cornerMOShv.lib": "mos_ss", "cornerCAP.lib": "cap_wcs", "cornerRES.lib": "res_wcs"
    }

    # Check every corner against its entry and the kit
    for corner in table.corners.values():
        expected = {
            "cornerMOShv.lib": f"mos_{corner.process}",
            "cornerCAP.lib": f"cap_{corner.cap}",
            "cornerRES.lib": f"res_{corner.res}",
        }
        nominal = pdk.sections(corner.process, corner.cap, corner.res)
        mismatch = pdk.sections(corner.process, corner.cap, corner.res, mismatch=True)
        print(f"{corner.name}: {nominal} / {mismatch}")
        assert nominal == expected
        for name, section in mismatch.items():
            assert section == expected[name] + "_mismatch"
            assert section in kit_sections(name)
            assert nominal[name] in kit_sections(name)


def test_unknown_section_raises():
    with pytest.raises(pdk.KitError) as caught:
        pdk.sections("xx", "typ", "typ")
    print(f"refused: {caught.value}")


def test_prepared_deck(tmp_path):
    corner = limits.load(LIMITS).corner("ss_hot")
    job = ngspice.prepare(
        BENCHES / "divider.sp", corner, 3, tmp_path / "runs", "divider", CELLS / "divider_ideal.spice", CONFIG
    )
    assert job.folder == tmp_path / "runs" / "divider" / "ss_hot" / "sample_003"
    lines = (job.folder / "deck.sp").read_text().splitlines()
    print("\n".join(lines))

    # Check the head, the supply and the kit sections
    assert lines[0] == "* divider: midpoint of a kit resistor divider"
    assert lines[1] == ".temp 125"
    assert lines[2] == ".option seed=3"
    supply = [line for line in lines if line.startswith(".param")]
    assert len(supply) == 1 and float(supply[0].split("=")[1]) == corner.vdd == 3.0
    models = pdk.model_dir().resolve()
    assert f".lib {models / 'cornerMOShv.lib'} mos_ss_mismatch" in lines
    assert f".lib {models / 'cornerCAP.lib'} cap_wcs_mismatch" in lines
    assert f".lib {models / 'cornerRES.lib'} res_wcs_mismatch" in lines

    # Check the override and the .spiceinit
    assert [line for line in lines if line.startswith(".include")] == [f".include {CELLS / 'divider_ideal.spice'}"]
    init = (job.folder / ".spiceinit").read_text().splitlines()
    assert init[-2].startswith("* Added by trowelsize") and init[-1] == "set num_threads=1"


def test_prepared_deck_without_override(tmp_path):
    corner = limits.load(LIMITS).corner("tt")
    job = ngspice.prepare(BENCHES / "divider.sp", corner, None, tmp_path / "runs", "divider", None, CONFIG)
    lines = (job.folder / "deck.sp").read_text().splitlines()
    assert job.folder == tmp_path / "runs" / "divider" / "tt"
    assert lines[1:3] == [".temp 27", ".option seed=1"]
    assert f".include {CELLS / 'divider.spice'}" in lines
    assert f".lib {pdk.model_dir().resolve() / 'cornerRES.lib'} res_typ" in lines


def test_supply_rewritten_on_a_shared_line():
    corner = limits.load(LIMITS).corner("ff_cold")
    text = "* title\n* Figures: x\n.param vcm={vdd/2} vdd = 3.3 vref=1\n"
    prepared = ngspice.prepare_deck(text, BENCHES / "x.sp", corner, 5)
    print(prepared)
    assert ".param vcm={vdd/2} vdd=3.6 vref=1" in prepared.splitlines()

    # Refuse two supplies and an own seed
    for bad in (text + ".param vdd=3.0\n", text + ".option seed=4\n", text + "setseed 2\n"):
        with pytest.raises(ngspice.DeckError) as caught:
            ngspice.prepare_deck(bad, BENCHES / "x.sp", corner, 5)
        print(f"refused: {caught.value}")


def test_own_temperature_on_the_second_line_refused():
    # Only the title line goes unread, so a .temp right below it is refused
    corner = limits.load(LIMITS).corner("tt")
    text = "* title\n.temp 50\n* Figures: x\n.param vdd=3.3\n"
    with pytest.raises(ngspice.DeckError, match="line 2 sets .temp") as caught:
        ngspice.prepare_deck(text, BENCHES / "x.sp", corner, 1)
    print(f"refused: {caught.value}")


def test_deck_without_the_cell_raises(tmp_path):
    refused("divider", tmp_path, "does not include ota_fd.spice", cell="ota_fd")


def test_netlist_override_runs(tmp_path):
    runs = run("divider", tmp_path, cell="divider", netlist=CELLS / "divider_ideal.spice")
    check("vout_mv with the 2:1 ideal divider", runs[0].figures["vout_mv"], 3300 / 3, rel=1e-5)


def test_nominal_run_needs_no_configuration(tmp_path):
    runs = ngspice.run_bench(
        BENCHES / "divider.sp", corners=["ss_hot"], runs=tmp_path, limits=LIMITS, config=tmp_path / "none.toml"
    )
    check("vout_mv at ss_hot", runs[0].figures["vout_mv"], 1500.0, rel=1e-6)
    assert runs[0].sample is None and runs[0].seed == 1


OPERATING_POINT_CASES = [
    ("cm_mv", "cm_error_mv", 10.5, False),
    ("cm_mv", "cm_error_mv", 9.5, True),
    ("cm_mv", "cm_error_mv", -10.5, False),
    ("cm_mv", "cm_error_mv", -9.5, True),
    ("dm_mv", "dm_error_mv", 10.5, False),
    ("dm_mv", "dm_error_mv", 9.5, True),
    ("dm_mv", "dm_error_mv", -10.5, False),
    ("dm_mv", "dm_error_mv", -9.5, True),
]


@pytest.mark.parametrize(("parameter", "figure", "value", "kept"), OPERATING_POINT_CASES)
def test_operating_point_rule(parameter, figure, value, kept, tmp_path):
    errors = tmp_path / "errors.spice"
    errors.write_text(f"* errors: one operating-point error\n.param cm_mv=0 dm_mv=0 {parameter}={value}\n")
    if kept:
        runs = run("operating_point", tmp_path, cell="errors", netlist=errors)
        check(figure, runs[0].figures[figure], value, abs=1e-9)
    else:
        error = refused("operating_point", tmp_path, "void", f"{figure} = {value:g} mV", cell="errors", netlist=errors)
        assert "outside -10 to 10" in error.problem


@pytest.mark.parametrize("figure", ["cm_error_mv", "dm_error_mv"])
@pytest.mark.parametrize("value", [10.0, -10.0])
def test_operating_point_error_at_the_rule_keeps_the_run(figure, value):
    # Only an error past 10 mV voids a run
    bounds = ngspice.operating_point_limits("operating_point", CONFIG)
    print(f"{figure} = {value} mV against {bounds[figure]}")
    ngspice.check_operating_point({"cm_error_mv": 0.0, "dm_error_mv": 0.0, figure: value}, bounds)
    with pytest.raises(ngspice.FigureError, match="void"):
        ngspice.check_operating_point({"cm_error_mv": 0.0, "dm_error_mv": 0.0, figure: value * 1.000001}, bounds)


def test_servo_gain_at_the_rule_keeps_the_run():
    bounds = ngspice.operating_point_limits("servo_gain", CONFIG)
    ngspice.check_operating_point({"dm_servo_gain": 0.01}, bounds)
    with pytest.raises(ngspice.FigureError, match="exceeds 0.01"):
        ngspice.check_operating_point({"dm_servo_gain": 0.0100001}, bounds)


SERVO_GAIN_CASES = [(0.0105, False), (0.0095, True), (0.0, True), (-0.001, False)]


def servo_netlist(tmp_path, value):
    netlist = tmp_path / "servo.spice"
    netlist.write_text(f"* servo: one loop gain\n.param servo_gain={value}\n")
    return netlist


@pytest.mark.parametrize(("value", "kept"), SERVO_GAIN_CASES)
def test_servo_gain_rule(value, kept, tmp_path):
    netlist = servo_netlist(tmp_path, value)
    if kept:
        runs = run("servo_gain", tmp_path, cell="servo", netlist=netlist)
        check("dm_servo_gain", runs[0].figures["dm_servo_gain"], value, abs=1e-12)
        return
    error = refused("servo_gain", tmp_path, "void", f"dm_servo_gain = {value:g}", "row R13", cell="servo", netlist=netlist)
    assert ("exceeds 0.01" if value > 0 else "a magnitude never is") in error.problem


SERVO_GAIN_LINES = {
    "missing": ('echo "dm_servo_gain = $&dm_servo_gain"', "", "lacks dm_servo_gain"),
    "garbled": ("$&dm_servo_gain", "0.005.1", "'0.005.1', which is not a number"),
    "text": ("$&dm_servo_gain", "small", "'small', which is not a number"),
}


@pytest.mark.parametrize("case", SERVO_GAIN_LINES)
def test_servo_gain_line_that_cannot_be_read_voids_the_run(case, tmp_path):
    old, new, words = SERVO_GAIN_LINES[case]
    text = (BENCHES / "servo_gain.sp").read_text()
    assert old in text
    deck = tmp_path / "servo_gain.sp"
    deck.write_text(text.replace(old, new))
    print(f"running the {case} variant of servo_gain.sp at tt")
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.run_bench(
            deck, corners=["tt"], jobs=1, cell="servo", netlist=servo_netlist(tmp_path, 0.001),
            runs=tmp_path / "runs", limits=LIMITS, config=CONFIG,
        )
    print(f"{case} refused: {caught.value}")
    assert words in str(caught.value)


def test_operating_point_rows_required(tmp_path):
    refused(
        "operating_point",
        tmp_path,
        'no [[spec]] row with figure = "operating_point.dm_error_mv"',
        config=CASES / "no_rows.toml",
    )
    refused("operating_point", tmp_path, "no configuration at", config=tmp_path / "none.toml")
    refused(
        "servo_gain",
        tmp_path,
        'no [[spec]] row with figure = "servo_gain.dm_servo_gain"',
        cell="servo",
        netlist=servo_netlist(tmp_path, 0.001),
        config=CASES / "no_rows.toml",
    )


def test_operating_point_rows_read():
    bounds = ngspice.operating_point_limits("operating_point", CONFIG)
    print(bounds)
    assert bounds == {"cm_error_mv": (-10.0, 10.0), "dm_error_mv": (-10.0, 10.0)}
    assert ngspice.operating_point_limits("offset", CONFIG) == {}

    # Read the one-sided servo row, whose floor is zero
    assert ngspice.operating_point_limits("servo_gain", CONFIG) == {"dm_servo_gain": (0.0, 0.01)}


def test_operating_point_rows_refused(tmp_path):
    cases = {
        "garbled": "[[spec]\n",
        "no_max": '[[spec]]\nfigure = "offset.cm_error_mv"\nmin = -10\n',
        "text_min": '[[spec]]\nfigure = "offset.cm_error_mv"\nmin = "low"\nmax = 10\n',
        "inverted": '[[spec]]\nfigure = "offset.cm_error_mv"\nmin = 10\nmax = -10\n',
        "twice": '[[spec]]\nfigure = "offset.cm_error_mv"\nmin = -10\nmax = 10\n' * 2,
        "servo_no_max": '[[spec]]\nfigure = "offset.dm_servo_gain"\nmin = 0\n',
        "servo_text_max": '[[spec]]\nfigure = "offset.dm_servo_gain"\nmax = "0.01"\n',
        "servo_negative_max": '[[spec]]\nfigure = "offset.dm_servo_gain"\nmax = -0.01\n',
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        with pytest.raises(ngspice.ConfigError) as caught:
            ngspice.operating_point_limits("offset", path)
        print(f"{name} refused: {caught.value}")


def test_figure_lines_read():
    names = ("vos_mv", "ugf")
    text = "vos_mv = 1.25\nUGF                 =  1.2e+07 at=  3.0e-06\nother = x\n"
    assert ngspice.read_figures(text, names) == {"vos_mv": 1.25, "ugf": 1.2e7}

    # Refuse garbled values
    for bad in ("vos_mv = nan", "vos_mv =", "vos_mv = inf", "vos_mv = 1.2k", "vos_mv = 1_0", "vos_mv = 1.2.3"):
        with pytest.raises(ngspice.FigureError) as caught:
            ngspice.read_figures(f"{bad}\nugf = 1\n", names)
        print(f"{bad!r} refused: {caught.value}")


def test_error_lines_found():
    # Keep a figure named error_pct and the title echo
    assert ngspice.log_errors("error_pct = 0.01\nCircuit: * ratio: could not find a better title\n") == []

    # Accept a failed gmin step that a later step recovers
    assert ngspice.log_errors("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n") == []
    assert ngspice.log_errors("Warning: True gmin stepping failed\nNote: Source stepping completed\n") == []

    # Refuse a failed gmin step that nothing recovers
    found = ngspice.log_errors("Warning: Dynamic gmin stepping failed\nvos_mv = 1\n")
    assert found == ["Warning: Dynamic gmin stepping failed (no later step converged)"]
    found = ngspice.log_errors("Warning: True gmin stepping failed\nWarning: source stepping failed\n")
    assert "Warning: source stepping failed" in found
    for line in ("Fatal: out of memory", "doAnalyses: iteration limit reached", "op simulation(s) aborted",
                 "Unable to open file", "ERROR: fatal error in ngspice, exit(1)"):
        assert ngspice.log_errors(line) == [line]


def test_worst_in_both_orders():
    runs = [fake_run("tt", 1, 3.0), fake_run("tt", 2, -7.0), fake_run("tt", 3, 5.0)]
    for order in (runs, runs[::-1]):
        picked = ngspice.worst(order, "vos_mv")
        print(f"worst of {[run.figures['vos_mv'] for run in order]}: {picked.figures['vos_mv']}")
        assert picked.sample == 2
    pair = [fake_run("tt", 1, 1.0), fake_run("ss_hot", 1, -2.0)]
    assert ngspice.worst(pair, "vos_mv").corner.name == "ss_hot"
    assert ngspice.worst(pair[::-1], "vos_mv").corner.name == "ss_hot"

    # Refuse no runs and a missing figure
    with pytest.raises(ValueError):
        ngspice.worst([], "vos_mv")
    with pytest.raises(ValueError):
        ngspice.worst(runs + [fake_run("tt", 4, 1.0, figure="other")], "vos_mv")


def test_summary_statistics():
    # Compare with a hand calculation: deviations 1.5, 0.5, 0.5, 1.5 square to 5, over n - 1 = 3
    sampled = [fake_run("tt", index, value) for index, value in enumerate((1.0, 2.0, 3.0, 4.0), start=1)]
    nominal = [fake_run("ss_hot", None, -1.5)]
    rows = ngspice.summary(sampled + nominal)
    print(ngspice.summary_text(rows))
    sigma = math.sqrt(5 / 3)
    check("mean", rows[0].mean, 2.5, rel=1e-12)
    check("sigma", rows[0].sigma, sigma, rel=1e-12)
    check("mean - 3 sigma", rows[0].low, 2.5 - 3 * sigma, rel=1e-12)
    check("mean + 3 sigma", rows[0].high, 2.5 + 3 * sigma, rel=1e-12)
    assert rows[1].mean == -1.5 and rows[1].sigma is None and rows[1].low is None

    # Refuse one sample, a mix and two nominal runs of a corner
    for bad in (sampled[:1], sampled + [fake_run("tt", None, 0.0)], nominal * 2, []):
        with pytest.raises(ValueError) as caught:
            ngspice.summary(bad)
        print(f"refused: {caught.value}")


def test_pool_of_samples(tmp_path, capsys):
    runs = run("divider", tmp_path, samples=3, jobs=2)
    printed = capsys.readouterr().out
    print(printed)

    # Check the seeds, the folders and the kit's mismatch sections
    assert [run.seed for run in runs] == [1, 2, 3]
    assert [run.sample for run in runs] == [1, 2, 3]
    folders = [run.folder for run in runs]
    assert folders == [tmp_path / "runs" / "divider" / "tt" / f"sample_{seed:03d}" for seed in (1, 2, 3)]
    for run_result in runs:
        deck = (run_result.folder / "deck.sp").read_text()
        assert f".option seed={run_result.seed}" in deck and "res_typ_mismatch" in deck
        assert (run_result.folder / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"
        assert (run_result.folder / "run.log").is_file()

    # Check that the mismatch draws differ
    values = [run_result.figures["vout_mv"] for run_result in runs]
    assert len(set(values)) == 3
    for value in values:
        assert abs(value - 1650) < 50
    assert printed.count("[") >= 3 and "3 runs in" in printed
    print(ngspice.summary_text(ngspice.summary(runs)))


def test_command_line(tmp_path, capsys):
    common = ["--benches", str(BENCHES), "--runs", str(tmp_path), "--limits", str(LIMITS), "--config", str(CONFIG)]
    assert cli.main(["bench", "divider", "divider", "--corner", "tt", "--corner", "ff_cold", "-j", "2"] + common) == 0
    printed = capsys.readouterr()
    print(printed.out)
    assert re.search(r"ff_cold\s+vout_mv\s+1800", printed.out)

    # Exit non-zero on a run with a 20 mV CM error
    errors = tmp_path / "errors.spice"
    errors.write_text("* errors: a 20 mV CM error\n.param cm_mv=20 dm_mv=0\n")
    command = ["bench", "errors", "operating_point", "--corner", "tt", "--netlist", str(errors)]
    assert cli.main(command + common) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "error:" in printed.err and "operating_point.sp" in printed.err and "cm_error_mv = 20 mV" in printed.err

    # Exit non-zero on a deck without the cell
    assert cli.main(["bench", "ota_fd", "divider", "--corner", "tt"] + common) == 1
    assert "does not include ota_fd.spice" in capsys.readouterr().err


# Post commands

def test_post_command_adds_figures(tmp_path):
    runs = run("post_divider", tmp_path, config=CASES / "post_double.toml", corners=["tt", "ss_hot"])
    for each in runs:
        print(f"{each.corner.name}: {each.figures}")
        check("doubled_mv", each.figures["doubled_mv"], 2 * each.figures["vout_mv"], rel=1e-6)
    post_log = (tmp_path / "runs" / "post_divider" / "ss_hot" / "post.log").read_text()
    assert "corner ss_hot at 3 V" in post_log


def test_post_command_that_fails_voids_the_run(tmp_path):
    refused("post_divider", tmp_path, "post command exited", "waveform file is missing", config=CASES / "post_fails.toml")


def test_post_command_without_its_figure_voids_the_run(tmp_path):
    refused("post_divider", tmp_path, "doubled_mv", config=CASES / "post_silent.toml")


def test_post_command_is_read_from_the_configuration(tmp_path):
    assert ngspice.bench_post("post_divider", CASES / "post_double.toml").startswith("python3 ")
    assert ngspice.bench_post("divider", CASES / "post_double.toml") is None
    assert ngspice.bench_post("post_divider", tmp_path / "none.toml") is None
    twice = tmp_path / "twice.toml"
    twice.write_text('[[bench]]\nname = "a"\npost = "x"\n[[bench]]\nname = "a"\npost = "y"\n')
    with pytest.raises(ngspice.ConfigError):
        ngspice.bench_post("a", twice)
    empty = tmp_path / "empty.toml"
    empty.write_text('[[bench]]\nname = "a"\npost = " "\n')
    with pytest.raises(ngspice.ConfigError):
        ngspice.bench_post("a", empty)


# Decks without figures

def test_solve_runs_a_deck_in_its_folder(tmp_path):
    corner = limits.load(LIMITS).corner("tt")
    text = (BENCHES / "divider.sp").read_text().replace("echo", "print v(mid) > mid.txt\necho")
    log = ngspice.solve(text, BENCHES / "divider.sp", corner, tmp_path / "divider", outputs=("mid.txt",))
    print((tmp_path / "divider" / "mid.txt").read_text())
    assert "vout_mv = 1650" in log


def test_solve_fails_on_an_error_or_a_missing_output(tmp_path):
    corner = limits.load(LIMITS).corner("tt")
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "none.txt").write_text("left by a former run\n")
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.solve((BENCHES / "divider.sp").read_text(), BENCHES / "divider.sp", corner, tmp_path / "a", outputs=("none.txt",))
    print(caught.value)
    assert "no none.txt" in str(caught.value)
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.solve((BENCHES / "error_line.sp").read_text(), BENCHES / "error_line.sp", corner, tmp_path / "b")
    print(caught.value)
