"""Tests of benches/march_post.py, the whole-circuit March C- verdict (no ngspice).

Known answers, on synthetic wrdata tables written as benches/march.sp writes them (make_table
below): the controller's 40 accesses of March C- over words 0-3 in its own order (w0 up;
r0,w1 up; the idle cycle; r1,w0 up; r0,w1 down; r1,w0 down; r0 up), one wordline pulse on the
addressed row per access, DONE rising after the last compare, FAIL low.
- That run gives pass = 1 and no note.
- DONE low at the end, FAIL high at the end, one missing pulse on a row, one extra pulse on a
  row, a pulse on row 7 (a row the March never uses), and a wordline that reaches only 30 % of
  VDDL each give pass = 0 with a note that names the fault (and only that fault).
- Missing, empty, header-only, garbled, NaN and column-short files, and a file without a
  wordline vector, make main() return 1 with "cannot judge" and print no verdict.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "march_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import march_post  # noqa: E402
from test_burst_post import pulses, replace_words, set_word, steps_wave, table_text  # noqa: E402

ROWS = 16
VDIG, VDDL = 1.8, 1.75
STEP = 0.1e-9                  # sample step of the synthetic tables
T_END = 480e-9                 # the deck's .tran stop time
PERIOD = 10e-9
FIRST_EDGE = 55e-9             # the macro's CLK edge that takes the first access
T_DONE = 475.5e-9              # DONE rises here (edge 43 of the controller, plus its delay)


def march_order():
    """Rows of March C- over 4 words, in the controller's order; None is the idle cycle."""
    up, down = [0, 1, 2, 3], [3, 2, 1, 0]
    order = list(up)                                   # up(w0)
    order += [w for w in up for _ in range(2)]         # up(r0, w1)
    order.append(None)                                 # the idle cycle (controller edge 13)
    order += [w for w in up for _ in range(2)]         # up(r1, w0)
    order += [w for w in down for _ in range(2)]       # down(r0, w1)
    order += [w for w in down for _ in range(2)]       # down(r1, w0)
    order += list(up)                                  # up(r0)
    return order


def make_table(drop=None, extra=(), done_high=True, fail_high=False, weak_row=None):
    """{vector: array} as burst_post.load returns it. drop = (row, n): the n-th access of the row
    gives no pulse. extra: rows that get one more pulse (in the idle cycle). weak_row: that row's
    pulses reach only 30 % of VDDL."""
    t = np.arange(round(T_END / STEP) + 1) * STEP
    order = march_order()
    assert len(order) == 41 and sum(r is not None for r in order) == 40
    starts = {r: [] for r in range(ROWS)}
    seen = {r: 0 for r in range(ROWS)}
    for i, row in enumerate(order):
        edge = FIRST_EDGE + i * PERIOD
        if row is None:
            for r in extra:
                starts[r].append(edge)
            continue
        if drop != (row, seen[row]):
            starts[row].append(edge)
        seen[row] += 1
    d = {"time": t, "v(done)": steps_wave(t, 0.0, [(T_DONE, VDIG)] if done_high else []),
         "v(fail)": steps_wave(t, 0.0, [(300e-9, VDIG)] if fail_high else []),
         "v(vdig)": np.full_like(t, VDIG), "v(xdut.vddl)": np.full_like(t, VDDL)}
    for r in range(ROWS):
        high = 0.3 * VDDL if r == weak_row else VDDL
        d[f"v(xdut.wl{r})"] = pulses(t, [(e + 0.5e-9, e + 3.0e-9) for e in starts[r]], high)
    return d


ORDER = ["time", "v(done)", "v(fail)", "v(vdig)", "v(xdut.vddl)"] + [f"v(xdut.wl{r})" for r in range(ROWS)]


@pytest.fixture(scope="module")
def good_text():
    return table_text(make_table(), ORDER)


def run_main(capsys, path):
    code = march_post.main(["march_post.py", str(path)])
    out, err = capsys.readouterr()
    return code, out, err


# ---- verdict(): known answers -------------------------------------------------------------

def test_good_run_passes():
    passed, notes = march_post.verdict(make_table())
    assert passed == 1 and notes == []


@pytest.mark.parametrize("faults,note", [
    ({"done_high": False}, "DONE is 0.00 V at the end: the March did not finish"),
    ({"fail_high": True}, "FAIL is 1.80 V at the end: a read miscompared"),
    ({"drop": (2, 5)}, "row 2: 9 wordline pulses for 10 accesses"),
    ({"drop": (0, 0)}, "row 0: 9 wordline pulses for 10 accesses"),
    ({"extra": [1]}, "row 1: 11 wordline pulses for 10 accesses"),
    ({"extra": [7]}, "row 7: 1 wordline pulses for 0 accesses"),
    ({"weak_row": 3}, "row 3: 0 wordline pulses for 10 accesses"),
])
def test_each_fault_fails_with_its_note(faults, note):
    passed, notes = march_post.verdict(make_table(**faults))
    assert passed == 0
    assert notes == [note], notes


def test_two_faults_give_two_notes():
    passed, notes = march_post.verdict(make_table(fail_high=True, extra=[15]))
    assert passed == 0 and len(notes) == 2, notes


# ---- main(): the file as the deck leaves it -----------------------------------------------

def test_main_prints_pass(tmp_path, capsys, good_text):
    data = tmp_path / "march.txt"
    data.write_text(good_text)
    code, out, err = run_main(capsys, data)
    assert code == 0, err
    assert out.splitlines() == ["pass = 1"]


def test_main_prints_pass_0_with_notes(tmp_path, capsys):
    data = tmp_path / "march.txt"
    data.write_text(table_text(make_table(extra=[7]), ORDER))
    code, out, err = run_main(capsys, data)
    assert code == 0, err          # a verdict was reached: the row march.pass >= 1 fails on it
    assert out.splitlines() == ["note: row 7: 1 wordline pulses for 0 accesses", "pass = 0"]


def test_script_reads_signoff_dir(tmp_path, good_text):
    """As signoff runs it: python3 benches/march_post.py, data in $SIGNOFF_DIR/march.txt."""
    (tmp_path / "march.txt").write_text(good_text)
    r = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines() == ["pass = 1"]


BAD_FILES = {
    "missing": (None, "no such file"),
    "empty": (lambda text: "", "empty"),
    "header_only": (lambda text: text.split("\n")[0] + "\n", "rows"),
    "garbled": (lambda text: replace_words(text, 200, set_word(3, "1.8O00000e+00")), "not numbers"),
    "short_line": (lambda text: replace_words(text, 200, lambda words: words[:-3]), "width"),
    "nan": (lambda text: replace_words(text, 200, set_word(5, "nan")), "nan"),
    "inf": (lambda text: replace_words(text, 200, set_word(1, "inf")), "inf"),
    "no_wordline": (lambda text: text.replace("v(xdut.wl12)", "v(xdut.wlxx)", 1), "no vector v(xdut.wl12)"),
    "no_done": (lambda text: text.replace("v(done)", "v(dome)", 1), "no vector v(done)"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_data_fails_with_a_clear_message(tmp_path, capsys, good_text, case):
    make, message = BAD_FILES[case]
    data = tmp_path / "march.txt"
    if make is not None:
        bad = make(good_text)
        assert bad != good_text
        data.write_text(bad)
    code, out, err = run_main(capsys, data)
    assert code == 1
    assert "pass = " not in out
    assert "march_post: cannot judge" in err and message in err, err
