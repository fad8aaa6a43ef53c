import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bench_times.py"


def write_log(path, seconds):
    """A log last written the given number of seconds after it was created."""
    path.parent.mkdir(parents=True, exist_ok=True)
    created = time.time()
    path.write_text("ngspice-45 done\n")
    os.utime(path, (created + seconds, created + seconds))


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines()[2:-1]:
        bench, runs, total, longest, where = line.split(None, 4)
        rows[bench] = (int(runs), float(total), float(longest), where)
    return result, rows


def test_costliest_bench_first_with_its_longest_run(tmp_path):
    write_log(tmp_path / "spec/gain/tt/run.log", 20)
    write_log(tmp_path / "spec/gain/ss_cold/run.log", 100)
    write_log(tmp_path / "spec/startup/tt_ramp_us_10/run.log", 90)
    result, rows = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(rows) == ["gain", "startup"]
    runs, total, longest, where = rows["gain"]
    assert runs == 2
    assert total == pytest.approx(120, abs=0.2)
    assert longest == pytest.approx(100, abs=0.2)
    assert where == "ss_cold"
    assert result.stdout.splitlines()[-1].startswith("3 runs, 210.")


def test_the_other_order(tmp_path):
    write_log(tmp_path / "spec/gain/ss_cold/run.log", 100)
    write_log(tmp_path / "spec/gain/tt/run.log", 20)
    write_log(tmp_path / "spec/startup/tt_ramp_us_10/run.log", 150)
    result, rows = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(rows) == ["startup", "gain"]
    assert rows["gain"][2:] == (pytest.approx(100, abs=0.2), "ss_cold")


def test_post_script_and_fault_reruns_count(tmp_path):
    write_log(tmp_path / "spec/startup/tt/run.log", 50)
    write_log(tmp_path / "spec/startup/tt/post.log", 10)
    write_log(tmp_path / "spec/model/tt/command.log", 30)
    write_log(tmp_path / "faults/short_resistor/run/spec/startup/ss_cold/run.log", 80)
    result, rows = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert rows["startup"][:3] == (2, pytest.approx(140, abs=0.2), pytest.approx(80, abs=0.2))
    assert rows["startup"][3] == "ss_cold, fault short_resistor"
    assert rows["model"][:2] == (1, pytest.approx(30, abs=0.2))


def test_missing_folder_fails(tmp_path):
    result, _ = run(tmp_path / "channel")
    assert result.returncode != 0
    assert "is not a folder" in result.stderr


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "drc").mkdir()
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "no spec folder" in result.stderr
    (tmp_path / "spec").mkdir()
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "no bench runs" in result.stderr


def test_run_without_its_log_fails(tmp_path):
    write_log(tmp_path / "spec/gain/tt/run.log", 20)
    (tmp_path / "spec/gain/ss_cold").mkdir()
    (tmp_path / "spec/gain/ss_cold/run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "ss_cold should hold one of run.log, command.log" in result.stderr


def test_log_written_before_it_was_created_fails(tmp_path):
    write_log(tmp_path / "spec/gain/tt/run.log", -3600)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "before it was created" in result.stderr


def test_run_with_two_tool_logs_fails(tmp_path):
    write_log(tmp_path / "spec/gain/tt/run.log", 20)
    write_log(tmp_path / "spec/gain/tt/command.log", 20)
    result, _ = run(tmp_path)
    assert result.returncode != 0
    assert "should hold one of" in result.stderr
