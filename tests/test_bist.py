"""Tests of model/bist.py, the model's timing and record, and the benches it drives."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bist  # noqa: E402

EVENTS = {"launch", "crossing", "wordline", "bitline", "sae", "precharge", "write", "q"}


# ---- Output parsing --------------------------------------------------------------------------

GOOD_BIST = "march16_pass = 1\nfailures = 0\ntb_bist: 27 checks, 0 failed\n"


def test_read_bench_good_output():
    assert bist.read_bench(GOOD_BIST, "bist") == {"failures": 0, "march16_pass": 1}
    text = "unknown_outputs = 3\ntb_reset: 24 samples of 100 output bits, 3 bits unknown\n"
    assert bist.read_bench(text, "reset") == {"unknown_outputs": 3}


def test_read_bench_failing_output_keeps_its_counts():
    text = "FAIL: x\nmarch16_pass = 0\nfailures = 7\ntb_bist: 27 checks, 7 failed\n"
    assert bist.read_bench(text, "bist") == {"failures": 7, "march16_pass": 0}


def test_read_bench_missing_figure_fails():
    with pytest.raises(bist.BenchError, match="march16_pass is missing"):
        bist.read_bench("failures = 0\ntb_bist: 27 checks, 0 failed\n", "bist")
    with pytest.raises(bist.BenchError, match="unknown_outputs is missing"):
        bist.read_bench("tb_reset: 24 samples of 100 output bits, 0 bits unknown\n", "reset")


def test_read_bench_garbled_value_fails():
    with pytest.raises(bist.BenchError, match="failures is not a number"):
        bist.read_bench(GOOD_BIST.replace("failures = 0", "failures = none"), "bist")
    with pytest.raises(bist.BenchError, match="failures is not a number"):
        bist.read_bench(GOOD_BIST.replace("failures = 0", "failures ="), "bist")
    with pytest.raises(bist.BenchError, match="not a count"):
        bist.read_bench(GOOD_BIST.replace("march16_pass = 1", "march16_pass = 0.5"), "bist")


def test_read_bench_unfinished_run_fails():
    with pytest.raises(bist.BenchError, match="no closing line"):
        bist.read_bench("march16_pass = 1\nfailures = 0\n", "bist")
    with pytest.raises(bist.BenchError, match="closing line says 2"):
        bist.read_bench(GOOD_BIST.replace("0 failed", "2 failed"), "bist")


def test_compile_error_fails(tmp_path):
    with pytest.raises(bist.BenchError, match="iverilog failed"):
        bist.compile_sv([tmp_path / "missing.sv"], "tb_bist", tmp_path / "x.vvp")


# ---- The model on a schedule: timing and record -------------------------------------------------

def schedule(ln, period_ns=40.0):
    """Idle, write word 3 = 00FF, read it twice, idle."""
    idle = {"en": 0, "we": 0, "a": 0, "d": 0}
    return {"period": period_ns * 1e-9, "launch": 0.3e-9, "ln": ln, "cycles": [
        idle,
        {"en": 1, "we": 1, "a": 3, "d": 0x00FF},
        {"en": 1, "we": 0, "a": 3, "d": 0x00FF, "q": 0x00FF},
        {"en": 1, "we": 0, "a": 3, "d": 0x00FF, "q": 0x00FF},
        idle]}


def read_record(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "# cowslip events v1"
    assert lines[1].startswith("# corner ")
    rows = []
    for line in lines[2:]:
        t, event, speed, count = line.split()
        assert event in EVENTS and speed in ("fast", "ln") and int(count) > 0, line
        rows.append((float(t), event, speed, int(count)))
    times = [r[0] for r in rows]
    assert times == sorted(times)
    return rows


def q_pin_times(folder):
    out = []
    for line in (folder / "stim_model.log").read_text().splitlines():
        if line.startswith("q_pin "):
            _, t, value = line.split()
            out.append((float(t), int(value, 16)))
    return out


def first(rows, event, after):
    return next(r for r in rows if r[1] == event and r[0] >= after)


# Edge k at (k + 0.5) * period: the write is taken at edge 1, the reads at edges 2 and 3.
# wl_write: the write's wordline (clk_to_wl_write); its precharge follows wl_width after it
@pytest.mark.parametrize("ln,table,wl,wl_write,wl_width,sae,access", [
    (0, None, 2.4, 4.2, 1.2, 3.2, 4.3),                   # the model's own tt fast figures
    (1, None, 6.0, 10.5, 3.0, 8.0, 10.75),                # LN without a table: fast x 2.5
    (0, "delays_full.txt", 2.0, 2.6, 1.1, 2.7, 4.0),
    (1, "delays_full.txt", 3.1, 3.9, 2.6, 5.3, 7.0),      # the table's ln lines
    (1, "delays_fast_only.txt", 5.0, 6.5, 2.75, 6.75, 10.0),   # fast x 2.5
])
def test_model_timing(tmp_path, ln, table, wl, wl_write, wl_width, sae, access):
    delays = CASES / table if table else None
    rows = read_record(bist.model_record(schedule(ln), tmp_path, delays=delays))
    speed = "ln" if ln else "fast"
    t_write, t_read = 1.5 * 40, 2.5 * 40
    assert first(rows, "wordline", t_write)[0] == pytest.approx(t_write + wl_write, abs=1e-3)
    assert first(rows, "write", t_write)[0] == pytest.approx(t_write + wl_write, abs=1e-3)
    assert first(rows, "precharge", t_write)[0] == pytest.approx(t_write + wl_write + wl_width, abs=1e-3)
    assert first(rows, "wordline", t_read)[0] == pytest.approx(t_read + wl, abs=1e-3)
    assert first(rows, "sae", t_read)[0] == pytest.approx(t_read + sae, abs=1e-3)
    assert first(rows, "q", t_read)[0] == pytest.approx(t_read + sae, abs=1e-3)
    assert all(r[2] == speed for r in rows if r[0] > 30)
    # Q holds 0000 (preset) until the read's access time, then 00FF
    assert q_pin_times(tmp_path) == [(0.0, 0), (pytest.approx(t_read + access, abs=1e-3), 0x00FF)]


def test_record_counts_what_moved(tmp_path):
    rows = read_record(bist.model_record(schedule(0), tmp_path))
    t1, t2, t3 = 1.5 * 40, 2.5 * 40, 3.5 * 40
    at = {(r[0], r[1]): r[3] for r in rows}
    # Write: WE, A1, A0 and D7..D0 move from the preset 0; the clock pair crosses too
    assert at[(t1, "launch")] == 11
    assert at[(t1, "crossing")] == 12
    assert at[(t1 + 20, "crossing")] == 1                 # the clock pair back down
    assert at[(t1 + 4.2, "write")] == 16
    assert (t1 + 4.2, "bitline") not in at
    # First read: WE moves; eight Q pairs move from the preset 0 to 00FF
    assert at[(t2, "launch")] == 1
    assert at[(t2, "crossing")] == 2
    assert at[(t2 + 2.4, "bitline")] == 16
    assert at[(t2 + 3.2, "q")] == 8
    # Second read of the same word: only the clock pair crosses, and no Q pair moves
    assert (t3, "launch") not in at
    assert at[(t3, "crossing")] == 1
    assert (t3 + 3.2, "q") not in at
    assert sum(1 for r in rows if r[1] == "wordline") == 3
    assert sum(1 for r in rows if r[1] == "precharge") == 3


def test_record_without_preset_counts_unknown_as_moved(tmp_path):
    rows = read_record(bist.model_record(schedule(0), tmp_path, preset=False))
    at = {(r[0], r[1]): r[3] for r in rows}
    assert at[(0.5 * 40, "launch")] == 1                  # the LN register from unknown
    assert at[(1.5 * 40, "launch")] == 21                 # WE, A and D from unknown
    assert at[(2.5 * 40 + 3.2, "q")] == 16


def test_no_record_without_the_plusarg(tmp_path):
    (tmp_path / "stim_model.sv").write_text(bist.stimulus(schedule(0)))
    vvp = tmp_path / "stim.vvp"
    bist.compile_sv([ROOT / "model" / "cowslip.sv", tmp_path / "stim_model.sv"], "stim_model", vvp)
    out = bist.run_vvp(vvp, cwd=tmp_path)
    assert "stim_model: done" in out
    assert sorted(p.name for p in tmp_path.iterdir()) == ["stim.vvp", "stim_model.sv"]


def test_model_catches_overlapping_accesses(tmp_path):
    # LN at a 10 ns cycle: the wordline, its width and the restore take 11.5 ns
    with pytest.raises(bist.BenchError, match="violations"):
        bist.model_record(schedule(1, period_ns=10.0), tmp_path)


@pytest.mark.parametrize("table,message", [
    ("delays_garbled.txt", "is not '<name> <speed> <ns>'"),
    ("delays_unknown_name.txt", "unknown delay wl_to_q"),
    ("delays_no_fast.txt", "no fast line for precharge"),
    ("delays_no_header.txt", "does not begin with"),
    ("delays_absent.txt", "no delay table"),
])
def test_bad_delay_table_fails(tmp_path, table, message):
    with pytest.raises(bist.BenchError, match=message):
        bist.model_record(schedule(0), tmp_path, delays=CASES / table)


def test_bad_schedule_fails(tmp_path):
    with pytest.raises(bist.BenchError, match="cannot read the schedule"):
        bist.model_record(tmp_path / "absent.json", tmp_path)
    with pytest.raises(bist.BenchError, match="no cycles"):
        bist.model_record({"period": 4e-8, "launch": 3e-10, "cycles": []}, tmp_path)
    with pytest.raises(bist.BenchError, match="not a gen_stim schedule"):
        bist.model_record({"period": 4e-8, "cycles": [{"en": 1}]}, tmp_path)


def test_burst_ln_schedule_runs_on_the_model(tmp_path):
    rows = read_record(bist.model_record(ROOT / "benches" / "inc" / "stim_burst_ln.json", tmp_path))
    assert all(r[2] == "ln" for r in rows)
    assert sum(1 for r in rows if r[1] == "write") == 5
    assert sum(1 for r in rows if r[1] == "sae") == 5
    assert "q_checks = 5" in (tmp_path / "stim_model.log").read_text()


# ---- The benches end to end ------------------------------------------------------------------

def run_driver(root, bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(root / "model" / "bist.py"), bench], cwd=root, env=env,
                          capture_output=True, text=True)


def figures_of(r):
    assert r.returncode == 0, r.stdout + r.stderr
    return bist.parse_figures(r.stdout)


def test_bist_bench_passes(tmp_path):
    figs = figures_of(run_driver(ROOT, "bist", tmp_path))
    assert figs == {"failures": 0, "march16_pass": 1}


def test_reset_bench_passes(tmp_path):
    figs = figures_of(run_driver(ROOT, "reset", tmp_path))
    assert figs == {"unknown_outputs": 0}


def test_planted_last_word_slip_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "model"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "march_last_word.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert (copy / "rtl" / "march_bist.sv").read_text() != (ROOT / "rtl" / "march_bist.sv").read_text()

    r = run_driver(copy, "bist", tmp_path / "bist")
    figs = figures_of(r)
    assert figs["failures"] > 0 and figs["march16_pass"] == 0
    assert "done at edge 162, expected 163" in r.stdout
    assert figures_of(run_driver(copy, "reset", tmp_path / "reset")) == {"unknown_outputs": 0}


def test_driver_fails_when_a_bench_source_is_missing(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "model"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "rtl" / "tb_reset.sv").unlink()
    r = run_driver(copy, "reset", tmp_path / "reset")
    assert r.returncode != 0
    assert "iverilog failed for tb_reset" in r.stderr
    assert "unknown_outputs" not in r.stdout
