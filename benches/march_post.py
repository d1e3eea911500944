#!/usr/bin/env python3
"""The whole-circuit March's verdict, from the vectors that benches/march.sp wrote.

Usage: march_post.py [DATA]   (DATA defaults to $SIGNOFF_DIR/march.txt)

Prints `pass = 1` only when, at the end of the run, DONE is high and FAIL low, and every row's
wordline pulsed once per access the March made on it (10 each on rows 0-3 for March C- over
4 words; none elsewhere). Otherwise `pass = 0`, with a note for each fault. A missing or garbled
file is no verdict: it exits 1."""

import os
import sys
from pathlib import Path

import numpy as np

from burst_post import DataError, crossings, load, need

WORDS, ROWS, OPS_PER_WORD = 4, 16, 10     # March C-: w0, r0 w1, r1 w0, r0 w1, r1 w0, r0


def verdict(data):
    t = need(data, "time")
    vdig = float(np.median(need(data, "v(vdig)")))
    vddl = need(data, "v(xdut.vddl)")
    notes = []
    done, fail = need(data, "v(done)")[-1], need(data, "v(fail)")[-1]
    if done < vdig / 2:
        notes.append(f"DONE is {done:.2f} V at the end: the March did not finish")
    if fail > vdig / 2:
        notes.append(f"FAIL is {fail:.2f} V at the end: a read miscompared")
    for r in range(ROWS):
        want = OPS_PER_WORD if r < WORDS else 0
        wl = need(data, f"v(xdut.wl{r})")
        if wl[0] > vddl[0] / 2:
            notes.append(f"row {r}: the wordline is high at the start of the run")
        got = len(crossings(t, wl - vddl / 2, 0.0, rising=True))
        if got != want:
            notes.append(f"row {r}: {got} wordline pulses for {want} accesses")
    return (0 if notes else 1), notes


def main(argv):
    try:
        data = load(argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "march.txt")
        passed, notes = verdict(data)
    except (DataError, OSError, ValueError) as error:
        print(f"march_post: cannot judge: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    print(f"pass = {passed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
