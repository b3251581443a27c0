# -----------------------------------------------------------------------------
# test_run_times.py  Runs, core-minutes and memory of a sign-off run
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402


def write(path, seconds, text=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (1000.0 + seconds, 1000.0 + seconds))


def memory(megabytes):
    return f"Total analysis time (seconds) = 12.5\nMaximum ngspice program size = {megabytes} MB.\n"


def tree(root, first=60, second=120):
    """Two deck runs of bench_a, one command run of bench_b, one fault run."""
    top = root / "bilevel_store"
    write(top / "spec/bench_a/tt/run.sp", 0)
    write(top / "spec/bench_a/tt/run.log", first, memory("2400.5"))
    write(top / "spec/bench_a/ss_cold/run.sp", 10)
    write(top / "spec/bench_a/ss_cold/run.log", 10 + second, memory("2300"))
    write(top / "spec/bench_b/tt/command.log.cmd", 0)
    write(top / "spec/bench_b/tt/macro/run.log", 25, memory("500"))
    write(top / "spec/bench_b/tt/command.log", 30)
    write(top / "faults/slow_driver/run/spec/bench_a/tt/run.sp", 0)
    write(top / "faults/slow_driver/run/spec/bench_a/tt/run.log", 50)
    return top


def test_known_runs_times_and_memory(tmp_path):
    groups = run_times.tabulate([tree(tmp_path)])
    assert sorted(groups) == ["bench_a", "bench_b", "fault slow_driver"]
    assert groups["bench_a"].runs == 2
    assert groups["bench_a"].seconds == pytest.approx(180.0)
    assert groups["bench_a"].longest == pytest.approx(120.0)
    assert max(groups["bench_a"].memory_mb) == pytest.approx(2400.5)
    assert groups["bench_b"].seconds == pytest.approx(30.0)
    assert max(groups["bench_b"].memory_mb) == pytest.approx(500.0)
    assert groups["fault slow_driver"].seconds == pytest.approx(50.0)
    assert groups["fault slow_driver"].memory_mb == []


@pytest.mark.parametrize("first, second", [(60, 120), (120, 60)])
def test_longest_run_in_either_order(tmp_path, first, second):
    groups = run_times.tabulate([tree(tmp_path, first, second)])
    assert groups["bench_a"].longest == pytest.approx(120.0)
    assert groups["bench_a"].seconds == pytest.approx(180.0)


def test_table_total_in_core_minutes(tmp_path):
    text = run_times.table(run_times.tabulate([tree(tmp_path)]))
    assert "| bench_a | 2 | 3.0 | 120 | 2400 |" in text
    assert "| fault slow_driver | 1 | 0.8 | 50 | not printed |" in text
    assert text.splitlines()[-1] == "| Total | 4 | 4.3 | | |"


def test_folder_without_spec_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.tabulate([tmp_path])
    assert run_times.main([str(tmp_path / "missing")]) == 1


def test_garbled_memory_fails(tmp_path):
    top = tree(tmp_path)
    write(top / "spec/bench_a/tt/run.log", 60, "Maximum ngspice program size = lots MB.\n")
    with pytest.raises(run_times.RunTimeError):
        run_times.tabulate([top])


def test_run_folder_with_one_file_fails(tmp_path):
    top = tmp_path / "bilevel_store"
    write(top / "spec/bench_a/tt/run.log", 60)
    with pytest.raises(run_times.RunTimeError):
        run_times.tabulate([top])
