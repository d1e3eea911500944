#!/usr/bin/env python3
"""Start-up figures of Cowslip, from the vectors that benches/startup.sp wrote.

Usage: startup_post.py [DATA]   (DATA defaults to $SIGNOFF_DIR/startup.txt)

The schedule is benches/inc/stim_startup.json. The supply ramp ends at RAMP_END. Prints
settle_ns (from the end of the ramp to the last time VDDL is more than 10 mV from its level
just before the first access) and pass = 1 only when VDDL has settled before the first access,
within 50 mV of the board's supply; at the end of the ramp ctrl is idle
(act and WLEN low) and RBL high; just before the first access every data latch and Q pin sits
near a rail; and the write and read of the schedule pass the checks of benches/burst_post.py
(Q at the read, one wordline pulse per enabled edge). Otherwise pass = 0 with notes. A missing
or garbled file is no verdict: it exits 1."""

import json
import os
import sys
from pathlib import Path

import numpy as np

import burst_post
from burst_post import DataError, load, need, value_at

RAMP_END = 1e-6
SETTLE_BAND = 0.010
DC_DROP = 0.050          # the rail's DC drop budget
SCHEDULE = Path(__file__).resolve().parent / "inc" / "stim_startup.json"


def settle_time(t, vddl, t_end, t_ref):
    """From t_end, the last time |vddl - vddl(t_ref)| > SETTLE_BAND before t_ref; 0 if never."""
    final = value_at(t, vddl, t_ref)
    inside = (t >= t_end) & (t <= t_ref)
    outside = np.abs(vddl[inside] - final) > SETTLE_BAND
    if not outside.any():
        return 0.0
    return float(t[inside][np.nonzero(outside)[0][-1]] - t_end)


def verdict(data, schedule):
    t = need(data, "time")
    vddl = need(data, "v(xdut.vddl)")
    notes = []
    rail = value_at(t, vddl, RAMP_END)
    if rail <= 0:
        raise DataError(f"VDDL is {rail:.3g} V at the end of the ramp")
    for name, want in (("v(xdut.xctl.act)", 0), ("v(xdut.wlen)", 0), ("v(xdut.rbl)", 1)):
        level = value_at(t, need(data, name), RAMP_END) / rail
        if abs(level - want) > 0.1:
            notes.append(f"end of ramp: {name} at {level:.2f} of the rail, not {want}")
    errors, more, _ = burst_post.check(data, schedule, with_figures=False)
    notes += more if errors else []
    first = next(k for k, c in enumerate(schedule["cycles"]) if c["en"])
    t_ref = burst_post.edge_time(first, schedule["period"]) - 1e-9
    settle = settle_time(t, vddl, RAMP_END, t_ref)
    # the rail must have settled before the first access, within DC_DROP of the board's supply
    if settle >= t_ref - RAMP_END:
        notes.append(f"VDDL had not settled within {SETTLE_BAND * 1e3:.0f} mV by the first access")
    drop = value_at(t, need(data, "v(bvdd)"), t_ref) - value_at(t, vddl, t_ref)
    if abs(drop) > DC_DROP:
        notes.append(f"VDDL sits {drop * 1e3:.1f} mV from the board's supply before the first access")
    return (0 if notes else 1), settle, notes


def main(argv):
    try:
        schedule = json.loads(SCHEDULE.read_text())
        data = load(argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt")
        passed, settle, notes = verdict(data, schedule)
    except (DataError, OSError, ValueError, KeyError) as error:
        print(f"startup_post: cannot judge: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    print(f"pass = {passed}")
    print(f"settle_ns = {settle * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
