"""Bench run-time report tests."""

import os
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_times_of_runs_in_either_order(tmp_path):
    make_run(tmp_path / "ac" / "tt", 100.0, 103.0)
    make_run(tmp_path / "ac" / "ss_hot", 101.0, 108.0)
    make_run(tmp_path / "noise" / "ss_hot", 200.0, 201.5)
    make_run(tmp_path / "noise" / "tt", 199.0, 204.0)
    rows = bench_times.bench_times(tmp_path, ["ac", "noise"])
    print(rows)
    assert rows["ac"] == {"runs": 2, "run_seconds": 10.0, "longest": 7.0, "wall": 8.0}
    assert rows["noise"]["longest"] == 5.0 and rows["noise"]["wall"] == 5.0


def test_missing_bench_fails(tmp_path):
    make_run(tmp_path / "ac" / "tt", 100.0, 103.0)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path, ["ac", "offset"])


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path / "ac" / "tt", 100.0, 103.0)
    (tmp_path / "ac" / "tt" / "run.log").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path, ["ac"])


def test_every_bench_of_the_configuration_has_a_budget():
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "cp_integrator.toml").read_text())
    benches = [entry["name"] for entry in config["bench"]]
    print(f"benches {benches}, budgets {bench_times.BUDGETS}")
    assert sorted(benches) == sorted(bench_times.BUDGETS)
