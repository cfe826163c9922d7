import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_time  # noqa: E402


def make_run(folder, times):
    folder.mkdir(parents=True)
    for k, t in enumerate(times):
        f = folder / f"f{k}"
        f.write_text("x")
        os.utime(f, (t, t))


def make_sim(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, t in ((".sp", start), (".log", end)):
        f = folder / (name + suffix)
        f.write_text("x")
        os.utime(f, (t, t))


def test_known_spans(tmp_path):
    make_run(tmp_path / "trip" / "tt", [1000, 1600, 1300])
    make_run(tmp_path / "trip" / "ss_cold", [2000, 2240])
    make_run(tmp_path / "pd" / "tt", [500, 530])
    table = bench_time.bench_times(tmp_path)
    assert table["trip"] == (2, 840, 600, "tt")
    assert table["pd"] == (1, 30, 30, "tt")


@pytest.mark.parametrize("first, second", [(300, 900), (900, 300)])
def test_longest_either_order(tmp_path, first, second):
    make_run(tmp_path / "b" / "a_run", [0, first])
    make_run(tmp_path / "b" / "b_run", [0, second])
    runs, total, longest, which = bench_time.bench_times(tmp_path)["b"]
    assert longest == 900
    assert which == ("a_run" if first == 900 else "b_run")
    assert total == 1200


def test_markdown_minutes(tmp_path):
    make_run(tmp_path / "trip" / "tt", [0, 1200])
    text = bench_time.markdown(bench_time.bench_times(tmp_path))
    assert "| trip | 1 | 20.0 | tt | 20.0 |" in text
    assert "| all | 1 | 20.0 | | |" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_time.TimeError):
        bench_time.bench_times(tmp_path / "none")


def test_empty_run_fails(tmp_path):
    (tmp_path / "trip" / "tt").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError):
        bench_time.bench_times(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "trip").mkdir()
    with pytest.raises(bench_time.TimeError):
        bench_time.bench_times(tmp_path)


def test_simulations_side_by_side_each_count(tmp_path):
    run = tmp_path / "trip" / "tt"
    make_sim(run, "01_wake", 0, 100)
    make_sim(run / "agree_a", "01_wake", 100, 400)
    make_sim(run / "agree_b", "01_wake", 100, 300)
    runs, total, longest, which = bench_time.bench_times(tmp_path)["trip"]
    assert total == 100 + 300 + 200
    assert longest == 400


def test_log_older_than_its_deck_fails(tmp_path):
    make_sim(tmp_path / "pd" / "tt", "run", 500, 400)
    with pytest.raises(bench_time.TimeError):
        bench_time.bench_times(tmp_path)
