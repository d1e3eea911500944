"""Tests of benches/burst_post.py, the figures of the whole-macro burst benches (no ngspice).

Known answers:
- peak_to_peak: a sine of amplitude A gives 2 A; a larger spike outside the window is left out.
- mean: a trapezoid pulse train has mean H (plateau + edge) / period.
- crossings: a triangle crosses its level rising at one known time and falling at another.
- worst: the larger of two unequal values, whichever order they come in.
- check: synthetic wrdata tables (written by make_table below, for the short schedule in
  tests/cases/burst_schedule_short.json, for the benches' own schedules, for the same with
  solid words in place of the checkerboard, and for schedules built by burst_schedule whose
  reads keep some bits or every bit) in which Q follows the schedule's data DELAY after each
  CLK rise. The figures must come out as built: errors = 0, t_access_ns = DELAY (or the one
  slower moving bit, or a kept bit that crosses half swing and comes back), bounce_mv and
  idle_bounce_mv = twice the sine amplitude placed in each window, i_vdd_ua = the known mean
  of the supply current pulses, i_supply_ua = that and the VDDD pin's known mean together. A read that keeps every bit gives no access time.
  A wrong Q bit (moving or kept), Q not held across a write, a missing or extra wordline
  pulse, a non-idle start and a burst whose reads move no bit must each count errors and
  print no figure. The right word is the one the schedule wrote, not the read's own q.
- Missing, empty or garbled data and a malformed or self-contradicting schedule must fail
  with a clear message.
Every figure is held within 1 %, so a factor of 2, a swapped edge or a sign fails.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "burst_post.py"
SHORT = CASES / "burst_schedule_short.json"
sys.path.insert(0, str(ROOT / "benches"))

import burst_post  # noqa: E402

COLS = ROWS = 16
VDIG, VDDL = 1.8, 1.75        # pin supply; local rail a little below it
STEP = 50e-12                  # sample step of the synthetic tables
EDGE = 200e-12                 # every synthetic edge: a linear ramp this long
DELAY = 1.37e-9                # CLK at half swing to Q at half swing
BOUNCE_V = 0.040               # sine amplitude on v(vss) over the burst window
IDLE_V = 0.007                 # sine amplitude on v(vss) in the idle cycle
I_BASE = 100e-6                # steady current out of the VDD supply
I_PULSE = 3e-3                 # height of the current pulse of every cycle
I_DBASE = 40e-6                # steady current into the macro's own VDDD pin
I_DPULSE = 1.1e-3              # height of its pulse at every CLK rise, 0.5 ns long


def near(value, want, rel=0.01):
    return abs(value - want) <= rel * abs(want)


# ---- The synthetic wrdata table ----------------------------------------------------------

def steps_wave(t, start, changes):
    """A wave from start level with linear EDGE-long ramps centred on each (time, level)."""
    times, values, level = [t[0]], [start], start
    for tc, new in sorted(changes):
        if new == level or tc + EDGE / 2 >= t[-1]:     # unchanged, or past the run's end
            continue
        times += [tc - EDGE / 2, tc + EDGE / 2]
        values += [level, new]
        level = new
    times.append(t[-1])
    values.append(level)
    assert np.all(np.diff(times) > 0), "overlapping edges in the synthetic wave"
    return np.interp(t, times, values)


def pulses(t, starts_ends, high):
    changes = []
    for t_on, t_off in starts_ends:
        changes += [(t_on, high), (t_off, 0.0)]
    return steps_wave(t, 0.0, changes)


def make_table(schedule, step=STEP, delay=DELAY, slow=(), ring=None, wrong=None, glitch=None,
               unheld=(), extra_wl=(), drop_wl=None, q_start=None):
    """{vector: array} as burst_post.load returns it, for a macro that does what the schedule says.
    slow: (k, c, extra) triples, Q bit c of read k comes extra later. ring = (k, c, extra): Q bit
    c of read k moves on time, falls back 0.3 ns later and moves again extra after the others.
    wrong = (k, c): Q bit c of read k ends at the other value (a moving bit keeps its old value,
    a kept bit flips). glitch = (k, c, back): Q bit c, which read k keeps, flips on time and
    flips back `back` later. unheld: (k, c) pairs, Q bit c flips during write k. extra_wl:
    (k, row) pulses added; drop_wl = k: no wordline pulse for edge k. q_start: Q0's level at
    t = 0."""
    period, cycles = schedule["period"], schedule["cycles"]
    n = len(cycles)
    t = np.arange(round(n * period / step) + 1) * step
    edge = [burst_post.edge_time(k, period) for k in range(n)]
    d = {"time": t, "v(vdig)": np.full_like(t, VDIG), "v(xdut.vddl)": np.full_like(t, VDDL),
         "v(xdut.rbl)": np.full_like(t, VDDL)}
    d["v(clk)"] = steps_wave(t, 0.0, [(e, VDIG) for e in edge] + [(e + period / 2, 0.0) for e in edge])
    enabled = [k for k in range(n) if cycles[k]["en"]]
    d["v(xdut.wlen)"] = pulses(t, [(edge[k] + 0.3e-9, edge[k] + 3.5e-9) for k in enabled], VDDL)
    d["v(xdut.xctl.act)"] = pulses(t, [(edge[k] + 0.2e-9, edge[k] + 3.8e-9) for k in enabled], VDDL)
    for r in range(ROWS):
        ks = [k for k in enabled if cycles[k]["a"] == r and k != drop_wl] + [k for k, row in extra_wl if row == r]
        d[f"v(xdut.wl{r})"] = pulses(t, [(edge[k] + 0.5e-9, edge[k] + 3.0e-9) for k in ks], VDDL)
    for c in range(COLS):
        level = 0 if q_start is None or c != 0 else q_start
        changes = []
        for k in enabled:
            cycle = cycles[k]
            if cycle["we"]:
                if (k, c) in unheld:
                    changes.append((edge[k] + delay, 1 - level))
                    level = 1 - level
                continue
            new = (cycle["q"] >> c) & 1
            if wrong == (k, c):
                new = 1 - new
            at = edge[k] + delay + sum(extra for read, bit, extra in slow if (read, bit) == (k, c))
            if glitch and glitch[:2] == (k, c):
                assert new == level, "a glitch goes on a bit that the read keeps"
                changes += [(at, 1 - level), (at + glitch[2], level)]
                continue
            if ring and ring[:2] == (k, c):
                changes += [(at, new), (at + 0.3e-9, level)]
                at += ring[2]
            changes.append((at, new))
            level = new
        start = 0 if q_start is None or c != 0 else q_start
        q = steps_wave(t, start * VDIG, [(tc, v * VDIG) for tc, v in changes])
        d[f"v(q{c})"] = q
        d[f"v(xdut.xdl{c}.ql)"] = q * VDDL / VDIG
    # v(vss): a sine in the burst window and a smaller one inside the idle cycle, 0 elsewhere
    # (a schedule with no burst, as ln_switch's, leaves v(vss) at 0)
    burst = [k for k in range(n) if cycles[k].get("burst")]
    idle = next((k for k in range(n) if cycles[k].get("role") == "idle_toggle"), None)
    vss = np.zeros_like(t)
    if burst and idle is not None:
        t0, t1 = edge[burst[0]] - 0.5e-9, edge[burst[-1]] + period
        i0, i1 = edge[idle] + 0.5e-9, edge[idle] + period - 0.5e-9
        vss += np.where((t >= t0) & (t <= t1), BOUNCE_V * np.sin(2 * np.pi * 1e9 * (t - t0)), 0.0)
        vss += np.where((t >= i0) & (t <= i1), IDLE_V * np.sin(2 * np.pi * 1e9 * (t - i0)), 0.0)
    d["v(vss)"] = vss
    # i(vbvdd): current out of the supply is negative in ngspice; a 2 ns pulse each cycle
    d["i(vbvdd)"] = -(I_BASE + pulses(t, [(e + 0.2e-9, e + 2.2e-9) for e in edge], I_PULSE))
    # i(vsddd): the 0 V source at the macro's VDDD pin, positive into the macro
    d["i(vsddd)"] = I_DBASE + pulses(t, [(e, e + 0.5e-9) for e in edge], I_DPULSE)
    return d


def expected_i_vdd_ua(schedule):
    period, cycles = schedule["period"], schedule["cycles"]
    burst = [k for k, c in enumerate(cycles) if c.get("burst")]
    t0 = burst_post.edge_time(burst[0], period) - 0.5e-9
    t1 = burst_post.edge_time(burst[-1], period) + period
    # pulses of the burst edges lie wholly inside [t0, t1]; each has area I_PULSE * 2 ns
    return 1e6 * (I_BASE + len(burst) * I_PULSE * 2e-9 / (t1 - t0))


def expected_i_supply_ua(schedule):
    """VDD's mean and VDDD's together; VDDD's pulses sit wholly inside the window too."""
    period, cycles = schedule["period"], schedule["cycles"]
    burst = [k for k, c in enumerate(cycles) if c.get("burst")]
    t0 = burst_post.edge_time(burst[0], period) - 0.5e-9
    t1 = burst_post.edge_time(burst[-1], period) + period
    return expected_i_vdd_ua(schedule) + 1e6 * (I_DBASE + len(burst) * I_DPULSE * 0.5e-9 / (t1 - t0))


ORDER = (["time", "v(vss)", "v(vdig)", "v(xdut.vddl)", "i(vbvdd)", "i(vsddd)", "v(clk)", "v(xdut.wlen)",
          "v(xdut.rbl)", "v(xdut.xctl.act)"] + [f"v(q{c})" for c in range(COLS)]
         + [f"v(xdut.wl{r})" for r in range(ROWS)] + [f"v(xdut.xdl{c}.ql)" for c in range(COLS)])


def table_text(d, names=ORDER):
    """The table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    columns = np.column_stack([d[name] for name in names])
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in columns]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def short():
    return json.loads(SHORT.read_text())


@pytest.fixture(scope="module")
def good_text(short):
    return table_text(make_table(short))


def run_main(capsys, data_path, schedule_path=SHORT):
    code = burst_post.main(["burst_post.py", str(schedule_path), str(data_path)])
    out, err = capsys.readouterr()
    return code, out, err


# ---- The measuring functions -------------------------------------------------------------

def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    t = np.arange(2001) * 10e-12                       # 0 to 20 ns
    v = 0.023 * np.sin(2 * np.pi * 0.5e9 * t)
    v[t > 18e-9] = 0.5                                  # a spike outside the window
    assert near(burst_post.peak_to_peak(t, v, 1e-9, 17e-9), 0.046)
    assert near(burst_post.peak_to_peak(t, v, 1e-9, 19e-9), 0.523)


def test_mean_of_a_pulse_train():
    t = np.arange(4001) * 10e-12                       # 0 to 40 ns
    # 1 mA pulses, 10 ns period: plateau 2.8 ns, 0.2 ns edges -> mean 1 mA * 3 ns / 10 ns
    i = pulses(t, [(k * 10e-9 + 1e-9, k * 10e-9 + 4e-9) for k in range(4)], 1e-3)
    assert near(burst_post.mean(t, i, 0.0, 40e-9), 0.3e-3)
    assert near(burst_post.mean(t, -i, 0.0, 20e-9), -0.3e-3)
    # half a window that holds one whole pulse: 1 mA * 3 ns / 5 ns
    assert near(burst_post.mean(t, i, 10e-9, 15e-9), 0.6e-3)
    # the same train on uneven samples (dense on the pulses, as an adaptive step leaves them)
    dense = [k * 10 + 0.5 + 0.05 * np.arange(81) for k in range(4)]     # ns, over each pulse
    tu = np.unique(np.round(np.concatenate([np.arange(41.0)] + dense), 6)) * 1e-9
    iu = pulses(tu, [(k * 10e-9 + 1e-9, k * 10e-9 + 4e-9) for k in range(4)], 1e-3)
    assert near(burst_post.mean(tu, iu, 0.0, 40e-9), 0.3e-3)


def test_crossings_rising_and_falling_are_told_apart():
    t = np.arange(101) * 0.1e-9                        # 0 to 10 ns
    v = np.interp(t, [0, 2e-9, 6e-9, 10e-9], [0.0, 0.0, 1.8, 0.0])   # up 2-6 ns, down 6-10 ns
    # 0.45 V is a quarter of the swing: rising at 3 ns, falling at 9 ns
    up = burst_post.crossings(t, v, 0.45, rising=True)
    down = burst_post.crossings(t, v, 0.45, rising=False)
    both = burst_post.crossings(t, v, 0.45)
    assert len(up) == 1 and near(up[0], 3e-9)
    assert len(down) == 1 and near(down[0], 9e-9)
    assert len(both) == 2 and near(both[0], 3e-9) and near(both[1], 9e-9)
    # a window that holds only the falling edge
    assert burst_post.crossings(t, v, 0.45, 5e-9, 10e-9, rising=True) == []
    assert len(burst_post.crossings(t, v, 0.45, 5e-9, 10e-9)) == 1


def test_worst_picks_the_largest_in_either_order():
    a, b = (1.2e-9, "edge 7 Q3"), (1.6e-9, "edge 8 Q9")
    assert burst_post.worst([a, b]) == b
    assert burst_post.worst([b, a]) == b
    with pytest.raises(burst_post.DataError, match="no value"):
        burst_post.worst([])


def test_window_and_value_at_reject_times_outside_the_run():
    t = np.arange(11) * 1e-9
    v = np.arange(11.0)
    tt, vv = burst_post.window(t, v, 2.5e-9, 7e-9)
    assert near(tt[0], 2.5e-9) and near(vv[0], 2.5) and near(tt[-1], 7e-9) and near(vv[-1], 7.0)
    for t0, t1 in [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 6e-9), (7e-9, 6e-9)]:
        with pytest.raises(burst_post.DataError, match="outside the run"):
            burst_post.window(t, v, t0, t1)
    with pytest.raises(burst_post.DataError, match="outside the run"):
        burst_post.value_at(t, v, 10.5e-9)


# ---- check(): whole tables with known figures --------------------------------------------

def test_check_good_table(short):
    errors, notes, figures = burst_post.check(make_table(short), short)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], DELAY * 1e9)
    assert near(figures["bounce_mv"], 2e3 * BOUNCE_V)
    assert near(figures["idle_bounce_mv"], 2e3 * IDLE_V)
    assert near(figures["i_vdd_ua"], expected_i_vdd_ua(short))
    assert near(figures["i_supply_ua"], expected_i_supply_ua(short))


@pytest.mark.parametrize("k", [7, 8])
def test_check_access_time_is_the_slowest_bit(short, k):
    # one bit 0.41 ns late, in the first or the second burst read (both orders)
    errors, notes, figures = burst_post.check(make_table(short, slow=[(k, 9, 0.41e-9)]), short)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], (DELAY + 0.41e-9) * 1e9)
    assert f"slowest read bit: edge {k} Q9" in notes


def test_check_access_time_takes_the_last_move_of_a_ringing_bit(short):
    # Q9 crosses on time, falls back and crosses again 0.8 ns later: access ends at the last
    errors, notes, figures = burst_post.check(make_table(short, ring=(8, 9, 0.8e-9)), short)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], (DELAY + 0.8e-9) * 1e9)


def test_check_q_not_held_across_a_write_is_one_error(short):
    errors, notes, _ = burst_post.check(make_table(short, unheld=[(5, 11), (6, 11)]), short)
    assert errors == 1, notes
    assert any("edge 5 (write): Q11" in note for note in notes), notes


@pytest.mark.parametrize("name", ["burst_fast", "burst_ln"])
def test_check_benches_own_schedules(name):
    schedule = json.loads((ROOT / "benches" / "inc" / f"stim_{name}.json").read_text())
    errors, notes, figures = burst_post.check(make_table(schedule), schedule)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], DELAY * 1e9)
    assert near(figures["bounce_mv"], 2e3 * BOUNCE_V)
    assert near(figures["idle_bounce_mv"], 2e3 * IDLE_V)
    assert near(figures["i_vdd_ua"], expected_i_vdd_ua(schedule))
    assert near(figures["i_supply_ua"], expected_i_supply_ua(schedule))


@pytest.mark.parametrize("name", ["burst_fast", "burst_ln"])
def test_idle_bounce_window_holds_an_idle_cycle_where_a_and_d_move(name):
    schedule = json.loads((ROOT / "benches" / "inc" / f"stim_{name}.json").read_text())
    cycles = schedule["cycles"]
    k = next(k for k, c in enumerate(cycles) if c.get("role") == "idle_toggle")
    # burst_post reads edge_time(k) to edge_time(k + 1) - 0.2 ns: the macro samples cycle k
    # at edge k, and the pins launched in the window carry cycle k + 1
    assert cycles[k]["en"] == 0
    assert cycles[k]["a"] != cycles[k + 1]["a"], "A does not move in the idle window"
    assert cycles[k]["d"] != cycles[k + 1]["d"], "D does not move in the idle window"


@pytest.mark.parametrize("faults,at_least", [
    ({"wrong": (8, 4)}, 1),          # a burst read with one Q bit wrong
    ({"wrong": (4, 1)}, 1),          # the preset read with one Q bit wrong
    ({"unheld": [(5, 11), (6, 11)]}, 1),   # Q11 flips during a write, back in the next
    ({"extra_wl": [(3, 9)]}, 1),     # a wordline pulse in the idle cycle
    ({"extra_wl": [(9, 1)]}, 1),     # a third pulse on a row read and written once
    ({"drop_wl": 5}, 1),             # no wordline pulse for an enabled edge
    ({"q_start": 0.5}, 1),           # Q0 at mid-rail before the first access
])
def test_check_wrong_tables_count_errors_and_give_no_figure(short, faults, at_least):
    errors, notes, figures = burst_post.check(make_table(short, **faults), short)
    assert errors >= at_least, notes
    assert figures == {}


def test_check_one_extra_wordline_pulse_is_one_error(short):
    errors, notes, _ = burst_post.check(make_table(short, extra_wl=[(3, 9)]), short)
    assert errors == 1, notes
    assert any("row 9: 1 wordline pulses for 0" in note for note in notes), notes


# ---- Reads that keep bits, and solid words ---------------------------------------------------

def burst_schedule(preset, writes, reads):
    """A schedule shaped as the benches': idle start, word 5 written with preset and read back,
    then burst writes of (address, word) and burst reads of addresses, each with its q."""
    idle = {"en": 0, "we": 0, "a": 0, "d": 0}
    cycles = [dict(idle), dict(idle),
              {"en": 1, "we": 1, "a": 5, "d": preset, "role": "write"},
              {"en": 0, "we": 0, "a": 10, "d": preset ^ 0xFFFF, "role": "idle_toggle"},
              {"en": 1, "we": 0, "a": 5, "d": 0, "role": "preset", "q": preset}]
    words = {5: preset}
    for a, d in writes:
        cycles.append({"en": 1, "we": 1, "a": a, "d": d, "role": "write", "burst": 1})
        words[a] = d
    for a in reads:
        cycles.append({"en": 1, "we": 0, "a": a, "d": 0, "role": "read", "burst": 1, "q": words[a]})
    cycles.append(dict(idle, role="tail"))
    return {"period": 10e-9, "ln": 0, "launch": 3e-10, "cycles": cycles}


# Q is 00FF after the preset read. Edge 7 reads 0FFF (Q8-Q11 rise), edge 8 reads the same word
# again (every bit kept), edge 9 reads 0FF0 (Q0-Q3 fall).
PARTIAL = burst_schedule(0x00FF, [(0, 0x0FFF), (1, 0x0FF0)], [0, 0, 1])


def test_partial_schedule_moves_the_bits_it_says():
    reads = [c["q"] for c in PARTIAL["cycles"] if c.get("role") == "read"]
    assert [k for k, c in enumerate(PARTIAL["cycles"]) if c.get("role") == "read"] == [7, 8, 9]
    assert (0x00FF ^ reads[0], reads[0] ^ reads[1], reads[1] ^ reads[2]) == (0x0F00, 0, 0x000F)


@pytest.mark.parametrize("slow,want,label", [
    ([(7, 9, 0.63e-9), (9, 2, 0.41e-9)], 0.63e-9, "edge 7 Q9"),
    ([(7, 9, 0.41e-9), (9, 2, 0.63e-9)], 0.63e-9, "edge 9 Q2"),
    ([], 0.0, None),
])
def test_check_reads_that_keep_bits_time_only_the_moving_bits(slow, want, label):
    errors, notes, figures = burst_post.check(make_table(PARTIAL, slow=slow), PARTIAL)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], (DELAY + want) * 1e9)
    if label:
        assert f"slowest read bit: {label}" in notes
    assert "edge 8: every Q bit keeps its value, so this read gives no access time" in notes
    assert sum("keeps its value" in note for note in notes) == 1, notes
    assert near(figures["bounce_mv"], 2e3 * BOUNCE_V)
    assert near(figures["i_vdd_ua"], expected_i_vdd_ua(PARTIAL))


@pytest.mark.parametrize("k,c", [(7, 0), (8, 5), (9, 6)])
def test_check_a_kept_bit_at_the_wrong_value_is_one_error(k, c):
    errors, notes, figures = burst_post.check(make_table(PARTIAL, wrong=(k, c)), PARTIAL)
    assert errors == 1, notes
    want = (PARTIAL["cycles"][k]["q"] >> c) & 1
    assert any(note.startswith(f"edge {k} (read): Q{c} is {1 - want} ") for note in notes), notes
    assert figures == {}


def test_check_a_kept_bit_that_crosses_and_comes_back_is_timed():
    # Q4 flips DELAY after the edge of the read that keeps every bit and flips back 0.9 ns later
    errors, notes, figures = burst_post.check(make_table(PARTIAL, glitch=(8, 4, 0.9e-9)), PARTIAL)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], (DELAY + 0.9e-9) * 1e9)
    assert "slowest read bit: edge 8 Q4" in notes
    assert "edge 8: Q4 crossed half swing 2 times and ended where it started" in notes


# Every word of the burst is the preset word, so no burst read moves a Q bit.
STILL = burst_schedule(0x5555, [(0, 0x5555), (1, 0x5555)], [0, 1])


@pytest.mark.parametrize("with_figures", [True, False])
def test_check_a_burst_whose_reads_move_no_bit_fails(with_figures):
    errors, notes, figures = burst_post.check(make_table(STILL), STILL, with_figures=with_figures)
    assert errors == 1, notes
    assert "no burst read moves a Q bit, so the burst gives no access time" in notes
    assert figures == {}


def test_main_a_burst_whose_reads_move_no_bit_prints_no_figure(tmp_path, capsys):
    schedule, data = tmp_path / "still.json", tmp_path / "burst.txt"
    schedule.write_text(json.dumps(STILL))
    data.write_text(table_text(make_table(STILL)))
    code, out, err = run_main(capsys, data, schedule)
    assert code == 1
    assert "errors = 1" in out.splitlines()
    assert "t_access_ns" not in out and "bounce_mv" not in out and "no figure" in err


def solid(schedule):
    """The schedule with 0000 for each 5555 and FFFF for each AAAA: every burst read flips all 16 bits."""
    swap = {0x5555: 0x0000, 0xAAAA: 0xFFFF}
    out = json.loads(json.dumps(schedule))
    for cycle in out["cycles"]:
        for key in ("d", "q"):
            if key in cycle:
                cycle[key] = swap.get(cycle[key], cycle[key])
    return out


@pytest.mark.parametrize("name", ["burst_fast", "burst_ln"])
@pytest.mark.parametrize("order", [0, 1])
def test_check_solid_words(name, order):
    schedule = solid(json.loads((ROOT / "benches" / "inc" / f"stim_{name}.json").read_text()))
    writes = {c["d"] for c in schedule["cycles"] if c["en"] and c["we"] and c.get("burst")}
    assert writes == {0x0000, 0xFFFF}
    reads = [k for k, c in enumerate(schedule["cycles"]) if c.get("burst") and not c["we"]]
    slow = [(reads[0], 3, 0.7e-9), (reads[-1], 12, 0.35e-9)]
    if order:
        slow = [(reads[0], 3, 0.35e-9), (reads[-1], 12, 0.7e-9)]
    errors, notes, figures = burst_post.check(make_table(schedule, slow=slow), schedule)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], (DELAY + 0.7e-9) * 1e9)
    assert f"slowest read bit: edge {reads[-1] if order else reads[0]} Q{12 if order else 3}" in notes
    assert near(figures["bounce_mv"], 2e3 * BOUNCE_V)
    assert near(figures["idle_bounce_mv"], 2e3 * IDLE_V)
    assert near(figures["i_vdd_ua"], expected_i_vdd_ua(schedule))
    assert near(figures["i_supply_ua"], expected_i_supply_ua(schedule))
    errors, notes, figures = burst_post.check(make_table(schedule, wrong=(reads[1], 9)), schedule)
    assert errors == 1 and figures == {}, notes


# ---- The right word is the one the schedule wrote ------------------------------------------

def without_q(schedule):
    out = json.loads(json.dumps(schedule))
    for cycle in out["cycles"]:
        cycle.pop("q", None)
    return out


def test_check_takes_the_right_word_from_the_writes(short):
    table = make_table(short)
    schedule = without_q(short)
    errors, notes, figures = burst_post.check(table, schedule)
    assert errors == 0, notes
    assert near(figures["t_access_ns"], DELAY * 1e9)
    # word 0 written with D3 set: its read at edge 7 must see Q3 = 1
    schedule["cycles"][5]["d"] ^= 0x0008
    errors, notes, figures = burst_post.check(table, schedule)
    assert errors == 1, notes
    assert any(note.startswith("edge 7 (read): Q3 is 0 ") for note in notes), notes


def test_check_takes_q_for_a_word_the_schedule_never_writes(short):
    schedule = json.loads(json.dumps(short))
    schedule["cycles"][2]["a"] = 6          # the preset read's word 5 is then never written
    errors, notes, figures = burst_post.check(make_table(schedule), schedule)
    assert errors == 0, notes
    # Q1 wrong at the preset read stays wrong over the two writes that follow it
    errors, notes, _ = burst_post.check(make_table(schedule, wrong=(4, 1)), schedule)
    assert errors == 3, notes
    assert notes[0].startswith("edge 4 (read): Q1 is 0 "), notes


def garble_schedule(schedule, how):
    out = json.loads(json.dumps(schedule))
    cycles = out["cycles"]
    if how == "q_not_written":
        cycles[7]["q"] ^= 0x0100
    elif how == "unwritten_without_q":
        cycles[2]["a"] = 6
    elif how == "wide_word":
        cycles[6]["d"] = 0x1AAAA
    elif how == "text_word":
        cycles[6]["d"] = "AAAA"
    elif how == "bad_address":
        cycles[8]["a"] = 16
    return out


GARBLED_SCHEDULES = {
    "q_not_written": "the schedule's q is 5455, but word 0 was written 5555",
    "unwritten_without_q": "edge 4 reads word 5, which the schedule never writes",
    "wide_word": "d = 109226 is not a 16-bit word",
    "text_word": "d = 'AAAA' is not a 16-bit word",
    "bad_address": "a = 16 is not a word address",
}


@pytest.mark.parametrize("how", sorted(GARBLED_SCHEDULES))
def test_check_a_self_contradicting_schedule_fails(tmp_path, capsys, short, good_text, how):
    schedule = garble_schedule(short, how)
    if how == "unwritten_without_q":
        schedule = without_q(schedule)
    path, data = tmp_path / "schedule.json", tmp_path / "burst.txt"
    path.write_text(json.dumps(schedule))
    data.write_text(good_text)
    code, out, err = run_main(capsys, data, path)
    assert code != 0 and "errors = " not in out
    assert "cannot measure" in err and GARBLED_SCHEDULES[how] in err, err


# ---- main(): the data file as the bench leaves it ----------------------------------------

def test_main_prints_errors_and_figures(tmp_path, capsys, good_text):
    data = tmp_path / "burst.txt"
    data.write_text(good_text)
    code, out, err = run_main(capsys, data)
    assert code == 0, err
    assert "errors = 0" in out.splitlines()
    printed = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and not name.startswith("note"):
            printed[name] = float(value)
    assert set(printed) == {"errors", "bounce_mv", "idle_bounce_mv", "t_access_ns", "i_vdd_ua", "i_supply_ua"}
    assert near(printed["t_access_ns"], DELAY * 1e9)


def test_main_wrong_bit_fails_without_figures(tmp_path, capsys, short):
    data = tmp_path / "burst.txt"
    data.write_text(table_text(make_table(short, wrong=(7, 2))))
    code, out, err = run_main(capsys, data)
    assert code == 1
    assert "errors = 0" not in out and "errors = " in out
    assert "edge 7 (read): Q2" in out
    assert "t_access_ns" not in out and "bounce_mv" not in out
    assert "no figure" in err


# ---- --errors-only: the ln_switch bench (fast to LN and back) -------------------------------

LN_SWITCH = ROOT / "benches" / "inc" / "stim_ln_switch.json"


def test_ln_switch_schedule_sets_ln_in_idle_cycles_only():
    cycles = json.loads(LN_SWITCH.read_text())["cycles"]
    ln = [c.get("ln", 0) for c in cycles]
    changes = [k for k in range(1, len(cycles)) if ln[k] != ln[k - 1]]
    assert len(changes) == 2, ln                     # to LN and back
    assert all(cycles[k]["en"] == 0 for k in changes)
    after = [k for k in range(changes[0] + 1, len(cycles)) if cycles[k]["en"]]
    assert cycles[after[0]]["we"] == 1 and ln[after[0]] == 1   # an LN write right after the switch
    back = [k for k in range(changes[1] + 1, len(cycles)) if cycles[k]["en"]]
    assert cycles[back[0]]["we"] == 1 and ln[back[0]] == 0


@pytest.mark.parametrize("wrong,want", [(None, 0), ((5, 3), 1), ((10, 0), 1)])
def test_errors_only_prints_the_count_and_exits_0(tmp_path, capsys, wrong, want):
    schedule = json.loads(LN_SWITCH.read_text())
    data = tmp_path / "burst.txt"
    data.write_text(table_text(make_table(schedule, wrong=wrong)))
    code = burst_post.main(["burst_post.py", "--errors-only", str(LN_SWITCH), str(data)])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert f"errors = {want}" in out.splitlines()
    assert "bounce_mv" not in out and "t_access_ns" not in out


def test_errors_only_missing_data_fails(tmp_path, capsys):
    code = burst_post.main(["burst_post.py", "--errors-only", str(LN_SWITCH), str(tmp_path / "none.txt")])
    out, err = capsys.readouterr()
    assert code == 1
    assert "errors = " not in out and "no such file" in err


def test_script_reads_signoff_dir(tmp_path, good_text):
    """As signoff runs it: python3 benches/burst_post.py SCHEDULE, data in $SIGNOFF_DIR."""
    (tmp_path / "burst.txt").write_text(good_text)
    r = subprocess.run([sys.executable, str(SCRIPT), str(SHORT)], cwd=ROOT, capture_output=True,
                       text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stderr
    assert "errors = 0" in r.stdout and "t_access_ns = " in r.stdout


def replace_words(text, index, change):
    """The table with line index's words passed through change(words)."""
    lines = text.split("\n")
    lines[index] = " " + " ".join(change(lines[index].split()))
    return "\n".join(lines)


def set_word(position, new):
    def change(words):
        words[position] = new
        return words
    return change


BAD_FILES = {
    "missing": (None, "no such file"),
    "empty": (lambda text: "", "empty"),
    "header_only": (lambda text: text.split("\n")[0] + "\n", "rows"),
    "garbled": (lambda text: replace_words(text, 300, set_word(3, "1.2345e-0x")), "not numbers"),
    "short_line": (lambda text: replace_words(text, 300, lambda words: words[:-10]), "width"),
    "time_back": (lambda text: replace_words(text, 300, set_word(0, "1.00000000e-09")),
                  "time does not increase"),
    "nan": (lambda text: replace_words(text, 300, set_word(2, "nan")), "nan"),
    "minus_nan": (lambda text: replace_words(text, 300, set_word(5, "-nan")), "nan"),
    "inf": (lambda text: replace_words(text, 300, set_word(7, "inf")), "inf"),
    "no_time": (lambda text: text.replace("time", "t", 1), "not time"),
    "no_vector": (lambda text: text.replace("v(xdut.wl3)", "v(xdut.wlx)", 1), "no vector v(xdut.wl3)"),
    "no_vddd_current": (lambda text: text.replace("i(vsddd)", "i(vsdx)", 1), "no vector i(vsddd)"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_data_fails_with_a_clear_message(tmp_path, capsys, good_text, case):
    make, message = BAD_FILES[case]
    data = tmp_path / "burst.txt"
    if make is not None:
        bad = make(good_text)
        assert bad != good_text
        data.write_text(bad)
    code, out, err = run_main(capsys, data)
    assert code != 0
    assert "errors = " not in out
    assert "cannot measure" in err and message in err, err


def test_unreadable_schedule_fails(tmp_path, capsys, good_text):
    data = tmp_path / "burst.txt"
    data.write_text(good_text)
    schedule = tmp_path / "schedule.json"
    schedule.write_text('{"period": 1e-8, "cycles": [')
    code, out, err = run_main(capsys, data, schedule)
    assert code != 0 and "cannot measure" in err


def test_schedule_without_idle_cycle_prints_no_idle_bounce(tmp_path, capsys, short, good_text):
    data = tmp_path / "burst.txt"
    data.write_text(good_text)
    schedule = json.loads(json.dumps(short))
    for cycle in schedule["cycles"]:
        if cycle.get("role") == "idle_toggle":
            cycle["role"] = "idle"
    path = tmp_path / "schedule.json"
    path.write_text(json.dumps(schedule))
    code, out, err = run_main(capsys, data, path)
    assert code == 0 and "bounce_mv = " in out and "t_access_ns = " in out
    assert "idle_bounce_mv" not in out


@pytest.mark.parametrize("drop", ["burst", "en"])
def test_malformed_schedule_fails_with_a_clear_message(tmp_path, capsys, short, good_text, drop):
    data = tmp_path / "burst.txt"
    data.write_text(good_text)
    schedule = json.loads(json.dumps(short))
    for cycle in schedule["cycles"]:
        if drop == "idle_toggle" and cycle.get("role") == "idle_toggle":
            cycle["role"] = "idle"
        elif drop == "burst":
            cycle.pop("burst", None)
        elif drop == "en":
            cycle["en"] = 0
    path = tmp_path / "schedule.json"
    path.write_text(json.dumps(schedule))
    code, out, err = run_main(capsys, data, path)
    assert code != 0 and "cannot measure" in err


# ---- d_lead_ns: D at the write drivers against the wordline ---------------------------------
# make_table's wordlines cross half VDDL EDGE / 2 + 0.5 ns - EDGE / 2 = 0.5 ns after each edge.

WL_AT = 0.5e-9


def with_d_pairs(d, schedule, settle=0.2e-9, late=()):
    """The 16 D pairs at the write drivers: each write's word EDGE-long ramps centred settle
    after its edge; late: (k, c, extra) pairs, pair c of write k settles extra later."""
    period, cycles = schedule["period"], schedule["cycles"]
    t = d["time"]
    for c in range(COLS):
        changes, level = [], 0
        for k, cycle in enumerate(cycles):
            if not (cycle["en"] and cycle["we"]):
                continue
            new = (cycle["d"] >> c) & 1
            extra = sum(x for kk, cc, x in late if (kk, cc) == (k, c))
            changes.append((burst_post.edge_time(k, period) + settle + extra, new))
            level = new
        d[f"v(xdut.d{c}lt)"] = steps_wave(t, 0.0, [(tc, v * VDDL) for tc, v in changes])
        d[f"v(xdut.d{c}lc)"] = steps_wave(t, VDDL, [(tc, (1 - v) * VDDL) for tc, v in changes])
    return d


def writes(schedule):
    return [k for k, c in enumerate(schedule["cycles"]) if c["en"] and c["we"]]


def test_write_lead_is_the_wordline_less_the_data(short):
    ahead, label = burst_post.write_lead(with_d_pairs(make_table(short), short), short)
    assert near(ahead, WL_AT - 0.2e-9), ahead


def test_write_lead_goes_negative_when_data_trails_the_wordline(short):
    k = writes(short)[0]
    ahead, label = burst_post.write_lead(with_d_pairs(make_table(short), short, late=[(k, 3, 0.5e-9)]), short)
    assert near(ahead, WL_AT - 0.7e-9), ahead
    assert label == f"edge {k} D3"


@pytest.mark.parametrize("order", [0, 1])
def test_write_lead_takes_the_least_in_either_order(order):
    schedule = json.loads((ROOT / "benches" / "inc" / "stim_burst_fast.json").read_text())
    first, second = writes(schedule)[:2]
    late = [(first, 1, 0.05e-9), (second, 2, 0.15e-9)] if order == 0 else [(first, 1, 0.15e-9), (second, 2, 0.05e-9)]
    ahead, label = burst_post.write_lead(with_d_pairs(make_table(schedule), schedule, late=late), schedule)
    assert near(ahead, WL_AT - 0.35e-9), ahead
    assert label == (f"edge {second} D2" if order == 0 else f"edge {first} D1")


def test_write_lead_without_the_pairs_is_none(short):
    assert burst_post.write_lead(make_table(short), short) is None


def test_write_lead_without_a_wordline_fails(short):
    k = writes(short)[0]
    with pytest.raises(burst_post.DataError, match="wordline rises"):
        burst_post.write_lead(with_d_pairs(make_table(short, drop_wl=k), short), short)


def test_write_lead_with_no_pair_moving_fails(short):
    d = make_table(short)
    for c in range(COLS):
        d[f"v(xdut.d{c}lt)"] = np.zeros_like(d["time"])
        d[f"v(xdut.d{c}lc)"] = np.full_like(d["time"], VDDL)
    with pytest.raises(burst_post.DataError, match="no D pair moves"):
        burst_post.write_lead(d, short)


@pytest.mark.parametrize("errors_only", [False, True])
def test_main_prints_d_lead_in_either_mode(tmp_path, capsys, short, errors_only):
    d = with_d_pairs(make_table(short), short)
    names = ORDER + [f"v(xdut.d{c}l{s})" for c in range(COLS) for s in "tc"]
    data = tmp_path / "burst.txt"
    data.write_text(table_text(d, names))
    args = ["burst_post.py"] + (["--errors-only"] if errors_only else []) + [str(SHORT), str(data)]
    code = burst_post.main(args)
    out, err = capsys.readouterr()
    assert code == 0, err
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("note"))
    assert near(float(lines["d_lead_ns"]), 1e9 * (WL_AT - 0.2e-9))
