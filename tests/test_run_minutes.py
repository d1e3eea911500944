"""Tests of scripts/run_minutes.py on run folders with set file times."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_minutes  # noqa: E402


def run_folder(base, relative, start, end, start_name="run.log.cmd"):
    folder = base / relative
    folder.mkdir(parents=True)
    for name, when in ((start_name, start), ("run.log", end), ("run.sp", start)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))
    return folder


def test_minutes_by_bench(tmp_path):
    run_folder(tmp_path, "spec/march/tt", 1000, 1000 + 600)
    run_folder(tmp_path, "spec/march/ff", 2000, 2000 + 1800)
    run_folder(tmp_path, "spec/model/tt", 500, 500 + 120, "command.log.cmd")
    rows = run_minutes.table(tmp_path)
    assert rows["march"] == (2, pytest.approx(40.0), pytest.approx(30.0))
    assert rows["model"] == (1, pytest.approx(2.0), pytest.approx(2.0))


def test_end_is_the_newest_file_below_the_folder(tmp_path):
    folder = run_folder(tmp_path, "spec/model/tt", 0, 60, "command.log.cmd")
    deeper = folder / "blocks" / "column.log"
    deeper.parent.mkdir()
    deeper.write_text("x")
    os.utime(deeper, (300, 300))
    assert run_minutes.table(tmp_path)["model"][1] == pytest.approx(5.0)


def test_fault_copies_are_named_apart(tmp_path):
    run_folder(tmp_path, "spec/model_rail/tt", 0, 6, "command.log.cmd")
    run_folder(tmp_path, "faults/cd_row_missing/spec/model_rail/ff", 0, 12, "command.log.cmd")
    rows = run_minutes.table(tmp_path)
    assert rows["model_rail"][1] == pytest.approx(0.1)
    assert rows["model_rail (faults/cd_row_missing)"][1] == pytest.approx(0.2)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(run_minutes.MinutesError, match="no such folder"):
        run_minutes.table(tmp_path / "missing")
    with pytest.raises(run_minutes.MinutesError, match="no run folder"):
        run_minutes.table(tmp_path)


def test_other_runs_are_named_by_their_folder(tmp_path):
    run_folder(tmp_path, "lvs/rsb_rail", 0, 60)
    assert run_minutes.table(tmp_path) == {"lvs/rsb_rail": (1, pytest.approx(1.0), pytest.approx(1.0))}


def test_command_line(tmp_path):
    run_folder(tmp_path, "spec/march/tt", 0, 90)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_minutes.py"), str(tmp_path)],
                          text=True, capture_output=True)
    assert done.returncode == 0, done.stderr
    assert "| march | 1 | 1.5 | 1.5 |" in done.stdout
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_minutes.py"), str(tmp_path / "none")],
                          text=True, capture_output=True)
    assert done.returncode == 1 and "no such folder" in done.stderr
