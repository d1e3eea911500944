"""Tests of benches/startup_post.py, the start-up verdict and settle_ns (no ngspice).

Known answers:
- settle_time: VDDL that approaches its level as an exponential, from below (A = 120 mV,
  tau = 6 ns) and from above (A = 50 mV, tau = 3 ns), enters the 10 mV band at
  x = -tau ln(10 mV / A + exp(-x_ref / tau)) after the end of the ramp (x_ref: the reference
  time, also after the ramp's end); settle must match x within 2 % in both cases, so a factor of
  2, a band of the wrong size or a sign that sees only one side of the band fails. A flat VDDL
  gives 0; a VDDL still ramping at 1 mV/ns up to the reference gives x_ref - 10 ns, larger than
  the settled one's (a swapped sign of t - t_end would make it the smaller).
- verdict: a synthetic wrdata table for the bench's own schedule (benches/inc/stim_startup.json:
  supplies ramp 0-1 us, write A5A5 to word 3 at edge 104, read it at edge 105) in which the
  macro does what the schedule says gives pass = 1, no note, and settle_ns as built. ctrl active
  at the end of the ramp, RBL low at the end of the ramp, a wrong Q bit at the read, a wordline
  pulse on another row and a missing pulse on row 3 each give pass = 0 with a note.
- A Q pin at mid-rail (half of VDIG) before the first access must give pass = 0 (it was an xfail:
  see the test).
- Missing, empty, header-only, garbled, NaN and truncated files, a file without a vector, and an
  unreadable schedule make main() return 1 with "cannot judge" and print no figure.
"""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "startup_post.py"
SCHEDULE = ROOT / "benches" / "inc" / "stim_startup.json"
sys.path.insert(0, str(ROOT / "benches"))

import burst_post  # noqa: E402
import startup_post  # noqa: E402
from test_burst_post import near, pulses, replace_words, set_word, steps_wave, table_text  # noqa: E402

COLS = ROWS = 16
VDIG, VDDL = 1.8, 1.78         # pin supply and the local rail's settled level (20 mV idle drop)
RAMP = 1e-6                    # supplies ramp from 0 over this (the deck's PWL)
STEP = 0.1e-9                  # sample step of the synthetic tables
DELAY = 1.37e-9                # CLK at half swing to Q at half swing
BAND = 0.010
A_BELOW, TAU_BELOW = 0.120, 6e-9     # VDDL at the ramp's end: 120 mV low, settling with 6 ns
A_ABOVE, TAU_ABOVE = 0.050, 3e-9     # or 50 mV high, settling with 3 ns
WORD = 0xA5A5


def entry_time(a, tau, x_ref):
    """Time after the ramp's end at which |a exp(-x/tau) - a exp(-x_ref/tau)| falls to BAND."""
    return -tau * math.log(BAND / a + math.exp(-x_ref / tau))


@pytest.fixture(scope="module")
def schedule():
    return json.loads(SCHEDULE.read_text())


def t_ref(schedule):
    first = next(k for k, c in enumerate(schedule["cycles"]) if c["en"])
    return burst_post.edge_time(first, schedule["period"]) - 1e-9


def vddl_wave(t, a=-A_BELOW, tau=TAU_BELOW, slope=None):
    """Ramp from 0 to VDDL + a over RAMP, then VDDL + a exp(-(t - RAMP) / tau); with slope, a
    straight line that keeps rising at slope (V/s) after RAMP instead."""
    after = np.maximum(t - RAMP, 0.0)
    if slope is not None:
        return np.where(t <= RAMP, VDDL * t / RAMP, VDDL + slope * after)
    return np.where(t <= RAMP, (VDDL + a) * t / RAMP, VDDL + a * np.exp(-after / tau))


def make_table(schedule, vddl=None, act_until=None, rbl_low=False, wrong_bit=None,
               extra_wl=(), drop_wl=None, q0_mid=False):
    """{vector: array} as burst_post.load returns it, for a macro that does what the schedule
    says. vddl: the VDDL wave (default: from below). act_until: ctrl's act held high until then.
    rbl_low: RBL low until 1.02 us. wrong_bit: that Q bit stays 0 at the read. extra_wl: (time,
    row) wordline pulses added. drop_wl: edge whose wordline pulse is missing. q0_mid: the Q0
    pin sits at half of VDIG until the read (its data latch stays at a rail)."""
    period, cycles = schedule["period"], schedule["cycles"]
    n = len(cycles)
    t = np.arange(round(n * period / STEP) + 1) * STEP
    edge = [burst_post.edge_time(k, period) for k in range(n)]
    supply = VDIG * np.minimum(t / RAMP, 1.0)
    v_l = vddl_wave(t) if vddl is None else vddl
    d = {"time": t, "v(vdig)": supply, "v(bvdd)": supply, "v(xdut.vddl)": v_l}
    clocked = range(schedule["clock_from"], n)
    d["v(clk)"] = steps_wave(t, 0.0, [(edge[k], VDIG) for k in clocked] + [(edge[k] + period / 2, 0.0) for k in clocked])
    enabled = [k for k in range(n) if cycles[k]["en"]]
    d["v(xdut.wlen)"] = pulses(t, [(edge[k] + 0.3e-9, edge[k] + 3.5e-9) for k in enabled], VDDL)
    act = pulses(t, [(edge[k] + 0.2e-9, edge[k] + 3.8e-9) for k in enabled], VDDL)
    d["v(xdut.xctl.act)"] = act if act_until is None else np.where(t < act_until, v_l, act)
    d["v(xdut.rbl)"] = np.where(t < 1.02e-6, 0.0, v_l) if rbl_low else v_l.copy()
    for r in range(ROWS):
        starts = [edge[k] for k in enabled if cycles[k]["a"] == r and k != drop_wl]
        starts += [tc for tc, row in extra_wl if row == r]
        d[f"v(xdut.wl{r})"] = pulses(t, [(s + 0.5e-9, s + 3.0e-9) for s in starts], VDDL)
    read = next(k for k in enabled if not cycles[k]["we"])
    for c in range(COLS):
        bit = (cycles[read]["q"] >> c) & 1
        if wrong_bit == c:
            bit = 0
        q = steps_wave(t, 0.0, [(edge[read] + DELAY, bit * VDIG)])
        d[f"v(xdut.xdl{c}.ql)"] = q * VDDL / VDIG
        if q0_mid and c == 0:
            q = np.where(t < edge[read] + DELAY, 0.5 * supply, q)
        d[f"v(q{c})"] = q
    return d


ORDER = (["time", "v(vdig)", "v(bvdd)", "v(xdut.vddl)", "v(clk)", "v(xdut.wlen)", "v(xdut.rbl)",
          "v(xdut.xctl.act)"] + [f"v(q{c})" for c in range(COLS)]
         + [f"v(xdut.wl{r})" for r in range(ROWS)] + [f"v(xdut.xdl{c}.ql)" for c in range(COLS)])


@pytest.fixture(scope="module")
def good_text(schedule):
    return table_text(make_table(schedule), ORDER)


def run_main(capsys, path):
    code = startup_post.main(["startup_post.py", str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    figures = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and not name.startswith("note"):
            figures[name] = float(value)
    return figures


# ---- settle_time ---------------------------------------------------------------------------

FINE = np.arange(0, 1.06e-6, 10e-12)    # 10 ps samples, as the deck's linearize leaves them
X_REF = 44e-9                           # reference 44 ns after the ramp's end, as in the bench


@pytest.mark.parametrize("a,tau", [(-A_BELOW, TAU_BELOW), (A_ABOVE, TAU_ABOVE)])
def test_settle_of_an_exponential_is_its_band_entry(a, tau):
    settle = startup_post.settle_time(FINE, vddl_wave(FINE, a, tau), RAMP, RAMP + X_REF)
    want = entry_time(abs(a), tau, X_REF)
    assert 4e-9 < want < 20e-9        # the case is what it claims: well inside the window
    assert near(settle, want, 0.02), (settle, want)


def test_settle_below_and_above_are_told_apart():
    below = startup_post.settle_time(FINE, vddl_wave(FINE, -A_BELOW, TAU_BELOW), RAMP, RAMP + X_REF)
    above = startup_post.settle_time(FINE, vddl_wave(FINE, A_ABOVE, TAU_ABOVE), RAMP, RAMP + X_REF)
    assert below > 2 * above          # 14.9 ns and 4.8 ns


def test_settle_of_a_flat_rail_is_0():
    assert startup_post.settle_time(FINE, np.full_like(FINE, VDDL), RAMP, RAMP + X_REF) == 0.0


def test_settle_of_a_rail_still_ramping_is_larger():
    settled = startup_post.settle_time(FINE, vddl_wave(FINE), RAMP, RAMP + X_REF)
    ramping = startup_post.settle_time(FINE, vddl_wave(FINE, slope=1e6), RAMP, RAMP + X_REF)
    # 1 mV/ns: more than 10 mV from the reference level until 10 ns before it
    assert near(ramping, X_REF - 10e-9, 0.02), ramping
    assert ramping > settled > 0


# ---- verdict(): whole tables ----------------------------------------------------------------

def test_good_run_passes_with_its_settle_time(schedule):
    passed, settle, notes = startup_post.verdict(make_table(schedule), schedule)
    assert passed == 1 and notes == [], notes
    want = entry_time(A_BELOW, TAU_BELOW, t_ref(schedule) - RAMP)
    assert near(settle, want, 0.02), (settle, want)


def test_good_run_settling_from_above(schedule):
    t = np.arange(round(len(schedule["cycles"]) * schedule["period"] / STEP) + 1) * STEP
    table = make_table(schedule, vddl=vddl_wave(t, A_ABOVE, 2 * TAU_ABOVE))
    passed, settle, notes = startup_post.verdict(table, schedule)
    assert passed == 1, notes
    assert near(settle, entry_time(A_ABOVE, 2 * TAU_ABOVE, t_ref(schedule) - RAMP), 0.02), settle


def test_rail_still_ramping_settles_later(schedule):
    t = np.arange(round(len(schedule["cycles"]) * schedule["period"] / STEP) + 1) * STEP
    _, settled, _ = startup_post.verdict(make_table(schedule), schedule)
    _, ramping, _ = startup_post.verdict(make_table(schedule, vddl=vddl_wave(t, slope=1e6)), schedule)
    assert near(ramping, t_ref(schedule) - RAMP - 10e-9, 0.02), ramping
    assert ramping > settled


@pytest.mark.parametrize("faults,note", [
    ({"act_until": 1.02e-6}, "end of ramp: v(xdut.xctl.act) at 1.00 of the rail, not 0"),
    ({"rbl_low": True}, "end of ramp: v(xdut.rbl) at 0.00 of the rail, not 1"),
    ({"wrong_bit": 5}, "edge 105 (read): Q5 is 0"),
    ({"extra_wl": [(500e-9, 9)]}, "row 9: 1 wordline pulses for 0 enabled edges"),
    ({"drop_wl": 104}, "row 3: 1 wordline pulses for 2 enabled edges"),
])
def test_each_fault_fails_with_its_note(schedule, faults, note):
    passed, _, notes = startup_post.verdict(make_table(schedule, **faults), schedule)
    assert passed == 0
    assert any(n.startswith(note) for n in notes), notes


def test_q_pin_at_mid_rail_before_the_first_access_fails(schedule):
    passed, _, notes = startup_post.verdict(make_table(schedule, q0_mid=True), schedule)
    assert passed == 0
    assert any("v(q0)" in n for n in notes), notes


# ---- main(): the file as the deck leaves it -------------------------------------------------

def test_main_prints_pass_and_settle(tmp_path, capsys, schedule, good_text):
    data = tmp_path / "startup.txt"
    data.write_text(good_text)
    code, out, err = run_main(capsys, data)
    assert code == 0, err
    figures = printed(out)
    assert set(figures) == {"pass", "settle_ns"}
    assert figures["pass"] == 1
    want_ns = 1e9 * entry_time(A_BELOW, TAU_BELOW, t_ref(schedule) - RAMP)
    assert near(figures["settle_ns"], want_ns, 0.02), (figures, want_ns)


def test_main_ctrl_active_at_the_end_of_the_ramp_prints_pass_0(tmp_path, capsys, schedule):
    data = tmp_path / "startup.txt"
    data.write_text(table_text(make_table(schedule, act_until=1.02e-6), ORDER))
    code, out, err = run_main(capsys, data)
    assert code == 0, err          # a verdict was reached: the row startup.pass >= 1 fails on it
    assert "pass = 0" in out.splitlines()
    assert "note: end of ramp: v(xdut.xctl.act) at 1.00 of the rail, not 0" in out.splitlines()


def test_script_reads_signoff_dir(tmp_path, good_text):
    """As signoff runs it: python3 benches/startup_post.py, data in $SIGNOFF_DIR/startup.txt."""
    (tmp_path / "startup.txt").write_text(good_text)
    r = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stderr
    assert "pass = 1" in r.stdout.splitlines() and "settle_ns = " in r.stdout


def truncate(text, fraction):
    lines = text.split("\n")
    return "\n".join(lines[:int(len(lines) * fraction)]) + "\n"


BAD_FILES = {
    "missing": (None, "no such file"),
    "empty": (lambda text: "", "empty"),
    "header_only": (lambda text: text.split("\n")[0] + "\n", "rows"),
    "garbled": (lambda text: replace_words(text, 400, set_word(3, "1.75e-0q")), "not numbers"),
    "short_line": (lambda text: replace_words(text, 400, lambda words: words[:-1]), "width"),
    "nan": (lambda text: replace_words(text, 400, set_word(3, "nan")), "nan"),
    "minus_nan": (lambda text: replace_words(text, 9000, set_word(30, "-nan")), "nan"),
    "truncated": (lambda text: truncate(text, 0.9), "outside the run"),
    "no_vector": (lambda text: text.replace("v(xdut.xctl.act)", "v(xdut.xctl.acx)", 1),
                  "no vector v(xdut.xctl.act)"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_data_fails_with_a_clear_message(tmp_path, capsys, good_text, case):
    make, message = BAD_FILES[case]
    data = tmp_path / "startup.txt"
    if make is not None:
        bad = make(good_text)
        assert bad != good_text
        data.write_text(bad)
    code, out, err = run_main(capsys, data)
    assert code == 1
    assert "pass = " not in out and "settle_ns" not in out
    assert "startup_post: cannot judge" in err and message in err, err


def test_unreadable_schedule_fails(tmp_path, capsys, good_text, monkeypatch):
    data = tmp_path / "startup.txt"
    data.write_text(good_text)
    broken = tmp_path / "stim_startup.json"
    broken.write_text('{"period": 1e-8, "cycles": [')
    monkeypatch.setattr(startup_post, "SCHEDULE", broken)
    code, out, err = run_main(capsys, data)
    assert code == 1 and "pass = " not in out
    assert "startup_post: cannot judge" in err


def test_rail_far_below_the_board_supply_fails(schedule):
    """A rail settled 100 mV below the board's supply (over the 50 mV DC-drop budget) fails."""
    t = np.arange(round(len(schedule["cycles"]) * schedule["period"] / STEP) + 1) * STEP
    low = np.where(t <= RAMP, (VDIG - 0.1) * t / RAMP, VDIG - 0.1)
    passed, _, notes = startup_post.verdict(make_table(schedule, vddl=low), schedule)
    assert passed == 0
    assert any("from the board's supply" in n for n in notes), notes
