#!/usr/bin/env python3
"""Plots a burst bench's main curves (chip-side VSS bounce, the local rail VDDL, CLK and Q0)
from the vectors the deck wrote, into a small PNG for the README.

Usage: plot_burst.py BURST.txt SCHEDULE.json OUT.png TITLE"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from burst_post import load, need  # noqa: E402


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    data = load(argv[1])
    schedule = json.loads(Path(argv[2]).read_text())
    t = need(data, "time") * 1e9
    fig, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True, dpi=80)
    axes[0].plot(t, need(data, "v(vss)") * 1e3, lw=0.7)
    axes[0].set_ylabel("VSS (mV)")
    axes[1].plot(t, need(data, "v(xdut.vddl)"), lw=0.7)
    axes[1].set_ylabel("VDDL (V)")
    axes[2].plot(t, need(data, "v(clk)"), lw=0.6, label="CLK")
    axes[2].plot(t, need(data, "v(q0)"), lw=0.8, label="Q0")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=7)
    axes[2].set_xlabel("time (ns)")
    period = schedule["period"] * 1e9
    for k, cycle in enumerate(schedule["cycles"]):
        if cycle.get("burst"):
            for ax in axes:
                ax.axvspan((k + 0.5) * period, (k + 1.5) * period, color="0.93", lw=0)
    axes[0].set_title(argv[4], fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
