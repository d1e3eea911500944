#!/usr/bin/env python3
"""Figures of Cowslip's burst benches (burst_fast, burst_ln), from the vectors the deck wrote.

Usage: burst_post.py [--errors-only] SCHEDULE.json [DATA]   (DATA defaults to $SIGNOFF_DIR/burst.txt)

DATA is ngspice `wrdata` output with `set wr_vecnames` and `set wr_singlescale`: a header of
vector names, then rows of time and one column per vector. SCHEDULE is the pin schedule from benches/gen_stim.py.

It checks the data first and prints `errors = N`: the idle state before the first access
(ctrl idle, every data latch and Q pin near a rail), one wordline pulse per enabled edge on
the addressed row and none elsewhere, every Q bit at each read against the word that the
schedule last wrote at that address, and Q held across writes. Only when N is 0 does it print
the figures: bounce_mv (peak to peak of the chip-side VSS over the burst), idle_bounce_mv (the
idle cycle in which A and D move, where the schedule has one), t_access_ns (CLK pin at half swing to the last crossing of
half swing by a Q bit that moves, slowest bit of the slowest burst read), i_vdd_ua (mean
current into the VDD pin over the burst) and i_supply_ua (the same into VDD and the macro's own
VDDD pin together). Otherwise it exits 1. A read that keeps every bit
gives no access time, and a burst whose reads move no Q bit at all is an error.
Where the data holds the D pairs at the write drivers (v(xdut.d0lt) on), it also prints
d_lead_ns, in either mode: the least time, over every write and every pair that moves, from the
pair's last crossing of half VDDL to the wordline's rise through half VDDL.
With --errors-only (ln_switch, whose schedule has no burst) it prints errors alone and exits
0 once the data could be read, so that the row judges the count.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

COLS, ROWS = 16, 16


class DataError(Exception):
    pass


def load(path):
    """{vector name: array}, with 'time'. Fails on a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file (did the deck's wrdata run?)")
    lines = path.read_text().split("\n")
    if not lines or not lines[0].strip():
        raise DataError(f"{path}: empty")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise DataError(f"{path}: a line that is not numbers ({error})") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise DataError(f"{path}: {len(rows)} rows, or rows whose width is not the header's {len(names)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: holds nan or inf")
    if names[0].lower() != "time":
        raise DataError(f"{path}: the first column is {names[0]}, not time")
    out = {name.lower(): table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(out["time"]) <= 0):
        raise DataError(f"{path}: time does not increase")
    return out


def need(data, name):
    if name not in data:
        raise DataError(f"the data has no vector {name}")
    return data[name]


def value_at(t, v, at):
    if not t[0] <= at <= t[-1]:
        raise DataError(f"time {at:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(at, t, v))


def window(t, v, t0, t1):
    """The samples of v in [t0, t1], with the ends interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise DataError(f"window {t0:.4g} to {t1:.4g} s lies outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tt, vv


def peak_to_peak(t, v, t0, t1):
    _, vv = window(t, v, t0, t1)
    return float(vv.max() - vv.min())


def mean(t, v, t0, t1):
    tt, vv = window(t, v, t0, t1)
    return float(np.trapezoid(vv, tt) / (t1 - t0))


def crossings(t, v, level, t0=None, t1=None, rising=None):
    """Times at which v crosses level (linear interpolation); rising True/False/None (both)."""
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        up = bool(above[i + 1])
        if rising is not None and up != rising:
            continue
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if t0 <= tc <= t1:
            out.append(float(tc))
    return out


def worst(values):
    """The largest of (value, label) pairs; fails on none."""
    if not values:
        raise DataError("no value to take the worst of")
    return max(values, key=lambda pair: pair[0])


def edge_time(k, period):
    return (k + 0.5) * period


def word(cycle, key, k):
    value = cycle[key]
    if not isinstance(value, int) or not 0 <= value < 1 << COLS:
        raise DataError(f"edge {k}: {key} = {value!r} is not a {COLS}-bit word")
    return value


def address(cycle, k):
    value = cycle["a"]
    if not isinstance(value, int) or not 0 <= value < ROWS:
        raise DataError(f"edge {k}: a = {value!r} is not a word address")
    return value


def stored(words, cycle, k):
    """The word that the schedule last wrote at the read's address; its q, where given, must agree."""
    a = address(cycle, k)
    given = word(cycle, "q", k) if "q" in cycle else None
    if a not in words:
        if given is None:
            raise DataError(f"edge {k} reads word {a}, which the schedule never writes, and gives no q")
        return given
    if given is not None and given != words[a]:
        raise DataError(f"edge {k}: the schedule's q is {given:04X}, but word {a} was written {words[a]:04X}")
    return words[a]


def check(data, schedule, with_figures=True):
    """Returns (errors, messages, figures); figures only when errors = 0 and with_figures."""
    period, cycles = schedule["period"], schedule["cycles"]
    t = need(data, "time")
    vdig = need(data, "v(vdig)")          # taken where it is used: it may ramp (startup)
    vddl = need(data, "v(xdut.vddl)")
    errors, notes = 0, []
    first = next((k for k, c in enumerate(cycles) if c["en"]), None)
    if first is None:
        raise DataError("the schedule has no enabled cycle")
    # 1. idle state just before the first access
    at = edge_time(first, period) - 1e-9
    rail = value_at(t, vddl, at)
    if rail <= 0:
        raise DataError(f"VDDL is {rail:.3g} V before the first access")
    for name, want in (("v(xdut.wlen)", 0), ("v(xdut.xctl.act)", 0), ("v(xdut.rbl)", 1)):
        level = value_at(t, need(data, name), at) / rail
        if abs(level - want) > 0.1:
            errors += 1
            notes.append(f"idle check: {name} at {level:.2f} of the rail, not {want}")
    for c in range(COLS):
        for name, supply in ((f"v(xdut.xdl{c}.ql)", rail), (f"v(q{c})", value_at(t, vdig, at))):
            level = value_at(t, need(data, name), at) / supply
            if 0.1 < level < 0.9:
                errors += 1
                notes.append(f"idle check: {name} at {level:.2f} of its rail, not near one")
    # 2. one wordline pulse per enabled edge, on the addressed row only
    for r in range(ROWS):
        wl = need(data, f"v(xdut.wl{r})")
        want = sum(1 for c in cycles if c["en"] and c["a"] == r)
        got = len(crossings(t, wl - vddl / 2, 0.0, rising=True))
        if got != want:
            errors += abs(got - want)
            notes.append(f"row {r}: {got} wordline pulses for {want} enabled edges")
    # 3. Q against the written words, held across writes; 4. access time of the burst reads
    q = [need(data, f"v(q{c})") for c in range(COLS)]
    clk = need(data, "v(clk)")
    words, held, accesses, burst_reads = {}, None, [], 0
    for k, cycle in enumerate(cycles):
        if not cycle["en"]:
            continue
        t_edge = edge_time(k, period)
        sample = t_edge + 0.9 * period
        if cycle["we"]:
            words[address(cycle, k)] = word(cycle, "d", k)
            if held is None:
                continue
            want = held
        else:
            want = stored(words, cycle, k)
            held = want
        half = value_at(t, vdig, sample) / 2
        for c in range(COLS):
            bit = value_at(t, q[c], sample) > half
            if bit != bool((want >> c) & 1):
                errors += 1
                notes.append(f"edge {k} ({'write' if cycle['we'] else 'read'}): Q{c} is {int(bit)} at {sample * 1e9:.2f} ns, not {(want >> c) & 1}")
        if not cycle["we"] and cycle.get("burst"):
            burst_reads += 1
            rises = crossings(t, clk, half, t_edge - 0.5 * period, t_edge + 0.5 * period, rising=True)
            if len(rises) != 1:
                raise DataError(f"edge {k}: {len(rises)} CLK rises near {t_edge * 1e9:.2f} ns")
            moved = 0
            for c in range(COLS):
                moves = crossings(t, q[c], half, rises[0], t_edge + period)
                if not moves:
                    continue
                moved += 1
                accesses.append((moves[-1] - rises[0], f"edge {k} Q{c}"))
                # a bit that crosses half swing and comes back is timed too: Q is not valid until it settles
                if len(moves) % 2 == 0:
                    notes.append(f"edge {k}: Q{c} crossed half swing {len(moves)} times and ended where it started")
            if moved == 0:
                notes.append(f"edge {k}: every Q bit keeps its value, so this read gives no access time")
    if burst_reads and not accesses:
        errors += 1
        notes.append("no burst read moves a Q bit, so the burst gives no access time")
    figures = {}
    if errors == 0 and with_figures:
        burst = [k for k, c in enumerate(cycles) if c.get("burst")]
        if not burst:
            raise DataError("the schedule has no burst cycle")
        t0, t1 = edge_time(burst[0], period) - 0.5e-9, edge_time(burst[-1], period) + period
        vss = need(data, "v(vss)")
        figures["bounce_mv"] = 1e3 * peak_to_peak(t, vss, t0, t1)
        idle = next((k for k, c in enumerate(cycles) if c.get("role") == "idle_toggle"), None)
        if idle is not None:
            figures["idle_bounce_mv"] = 1e3 * peak_to_peak(t, vss, edge_time(idle, period), edge_time(idle + 1, period) - 0.2e-9)
        if not burst_reads:
            raise DataError("the schedule has no burst read")
        slowest, label = worst(accesses)
        figures["t_access_ns"] = 1e9 * slowest
        notes.append(f"slowest read bit: {label}")
        # i(vbvdd) flows into the board source, i(vsddd) into the macro's own VDDD pin
        figures["i_vdd_ua"] = -1e6 * mean(t, need(data, "i(vbvdd)"), t0, t1)
        figures["i_supply_ua"] = figures["i_vdd_ua"] + 1e6 * mean(t, need(data, "i(vsddd)"), t0, t1)
    return errors, notes, figures


def write_lead(data, schedule):
    """(time, label): over every write and every D pair at the write drivers that moves, the
    least time from the pair's last crossing of half VDDL to the addressed wordline's rise
    through half VDDL; negative where D settles after the wordline. None when the data holds no
    pair at the write drivers (v(xdut.d0lt))."""
    if "v(xdut.d0lt)" not in data:
        return None
    period, cycles = schedule["period"], schedule["cycles"]
    t = need(data, "time")
    half = need(data, "v(xdut.vddl)") / 2
    leads = []
    for k, cycle in enumerate(cycles):
        if not (cycle["en"] and cycle["we"]):
            continue
        t_edge = edge_time(k, period)
        t_end = min(t_edge + period, t[-1])
        rises = crossings(t, need(data, f"v(xdut.wl{address(cycle, k)})") - half, 0.0, t_edge, t_end, rising=True)
        if len(rises) != 1:
            raise DataError(f"edge {k}: {len(rises)} wordline rises in the write's cycle")
        for c in range(COLS):
            moves = [tc for side in "tc" for tc in crossings(t, need(data, f"v(xdut.d{c}l{side})") - half, 0.0, t_edge, t_end)]
            if moves:
                leads.append((rises[0] - max(moves), f"edge {k} D{c}"))
    if not leads:
        raise DataError("no D pair moves at the write drivers in any write")
    return min(leads, key=lambda pair: pair[0])


def main(argv):
    errors_only = len(argv) > 1 and argv[1] == "--errors-only"
    if errors_only:
        argv = argv[:1] + argv[2:]
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        schedule = json.loads(Path(argv[1]).read_text())
        data = load(argv[2] if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "burst.txt")
        errors, notes, figures = check(data, schedule, with_figures=not errors_only)
        ahead = write_lead(data, schedule)
    except (DataError, OSError, ValueError, KeyError) as error:
        print(f"burst_post: cannot measure: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    print(f"errors = {errors}")
    if ahead is not None:
        print(f"note: D least ahead of the wordline at {ahead[1]}")
        print(f"d_lead_ns = {1e9 * ahead[0]:.6g}")
    if errors_only:
        return 0
    if errors:
        print("burst_post: wrong data, so no figure is printed", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"burst_post: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
