#!/usr/bin/env python3
"""Block simulations at the run's corner, into the model's waveform table and delay table.

Usage: blocks.py [--out DIR]   (run by signoff, or with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_VDIG,
SIGNOFF_HEADER and SIGNOFF_NETLIST set; DIR defaults to $SIGNOFF_DIR)

The decks are benches/model/pair.sp, qpair.sp and column.sp; each block that an event stands
for has a supply or a VSS of its own there, so its current is read alone. Every event time
below (the stamp) is the moment the model writes the event at, and each triangle's delay runs
from it:

    launch, crossing   the CLK pin at half VDIG
    wordline, bitline, write   the wordline at half VDDL, rising
    sae, q             SAE at half VDDL, rising
    precharge          the wordline at half VDDL, falling
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from estimator import SPICEINIT  # noqa: E402  (signoff's start-up lines for ngspice)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SPEEDS = ("fast", "ln")


# CLK pin edges of pair.sp that launch D (rising, then falling), and the window after each
PAIR_EDGES_NS = (22.0, 42.0)
PAIR_WINDOW_NS = {"fast": 4.0, "ln": 7.5}
# QW edges of qpair.sp (rising, then falling)
Q_EDGES_NS = (2.0, 22.0)
Q_WINDOW_NS = 12.0
# column.sp: the clock rises of each access, and where its window ends
COLUMN_ACCESSES = {("fast", "write"): (5.0, 14.8), ("fast", "read"): (15.0, 29.8),
                   ("ln", "write"): (30.0, 69.8), ("ln", "read"): (70.0, 109.8)}


# an opposite lobe smaller than this share of the main lobe's charge is left out
LOBE_SHARE = 0.1


class BlockError(Exception):
    pass


# ---- Fitting a triangle ----------------------------------------------------------------------

def main_lobe(t, i):
    """Indices [lo, hi) of the lobe around the largest |i|: it ends where the current has
    turned to the other sign by more than 5 % of the peak."""
    k = int(np.argmax(abs(i)))
    sign = 1.0 if i[k] >= 0 else -1.0
    floor = -0.05 * abs(i[k])
    lo = k
    while lo > 0 and sign * i[lo - 1] > floor:
        lo -= 1
    hi = k + 1
    while hi < i.size and sign * i[hi] > floor:
        hi += 1
    return lo, hi, k


def fit_triangle(t, i, stamp):
    """(delay_ns, peak, rise_ns, fall_ns, charge, left_out) for a current i(t), t in ns.

    The triangle has the main lobe's charge and peak, and its peak at the measured time. Its
    width is then 2 charge / peak, shared between rise and fall as the lobe's own rise (10 % of
    the peak to the peak) and fall (the peak to 10 %). A bipolar current keeps only the lobe
    that holds its peak: left_out is the charge of the rest, which the table notes.
    """
    if t.size < 3 or not np.all(np.isfinite(i)):
        raise BlockError("a current with too few points or with nan")
    lo, hi, k = main_lobe(t, i)
    peak = float(i[k])
    if peak == 0:
        raise BlockError("a current that is zero throughout its window")
    charge = float(np.trapezoid(i[lo:hi], t[lo:hi]))
    total = float(np.trapezoid(i, t))
    if charge * peak <= 0:
        raise BlockError(f"the lobe's charge {charge:g} has not the sign of its peak {peak:g}")
    above = np.flatnonzero((i[lo:hi] / peak) >= 0.1) + lo
    rise0 = t[k] - t[above[0]]
    fall0 = t[above[-1]] - t[k]
    width = 2 * charge / peak
    if rise0 + fall0 <= 0:
        rise, fall = 0.5 * width, 0.5 * width
    else:
        rise = width * rise0 / (rise0 + fall0)
        fall = width - rise
    return float(t[k] - rise - stamp), peak, float(rise), float(fall), charge, total - charge


def fit_lobes(t, i, stamp):
    """fit_triangle, and the opposite lobe of what it leaves out when that holds at least
    LOBE_SHARE of the main lobe's charge: a pair's current into a domain is a doublet whose
    lobes nearly cancel, and its main lobe alone would ring the return as a net charge."""
    main = fit_triangle(t, i, stamp)
    lo, hi, _ = main_lobe(t, i)
    rest = i.copy()
    rest[lo:hi] = 0.0
    if not np.any(rest * main[1] < 0):
        return [main]
    other = fit_triangle(t, np.where(rest * main[1] < 0, rest, 0.0), stamp)
    if abs(other[4]) < LOBE_SHARE * abs(main[4]):
        return [main]
    return [main[:5] + (main[5] - other[4],), other[:5] + (0.0,)]


def both_edges(fits):
    """The lobes of a pair's rising and its falling edge, each at half its current: the record
    counts the pairs that moved, and in a checkerboard half of them rise and half fall."""
    lobes = []
    for fit in fits:
        for lobe in (fit if isinstance(fit, list) else [fit]):
            lobes.append((lobe[0], 0.5 * lobe[1], lobe[2], lobe[3], 0.5 * lobe[4], 0.5 * lobe[5]) + tuple(lobe[6:]))
    return lobes


# ---- Running the decks -----------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDIG", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BlockError(f"{name}: no such file {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def run_deck(name, workdir, params, env, timeout_s=600):
    """Runs benches/model/NAME.sp in workdir with signoff's header and netlist; returns the
    vectors of its wrdata file as {name: array}, time in ns."""
    source = DECKS / f"{name}.sp"
    lines = source.read_text().splitlines()
    extra = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    extra += [f".param {key}={value}" for key, value in params.items()]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines[:1] + extra + lines[1:]) + "\n")
    data = workdir / f"{name}.txt"
    data.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck}: ngspice did not finish within {timeout_s} s") from None
    (workdir / f"{name}.log").write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or bad:
        raise BlockError(f"{deck}: ngspice failed (exit {done.returncode}): " + "; ".join(bad[:3]))
    print(f"# {name} {' '.join(f'{k}={v}' for k, v in params.items())}: {time.monotonic() - start:.0f} s",
          file=sys.stderr)
    return read_vectors(data)


def read_vectors(path):
    if not path.is_file():
        raise BlockError(f"{path}: ngspice wrote no vectors")
    lines = path.read_text().splitlines()
    names = [name.lower() for name in lines[0].split()] if lines else []
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path}: a line that is not numbers") from None
    if not names or names[0] != "time" or table.ndim != 2 or table.shape[1] != len(names) \
            or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: garbled vectors")
    out = {name: table[:, index] for index, name in enumerate(names)}
    out["time"] = out["time"] * 1e9
    return out


def need(data, name):
    if name not in data:
        raise BlockError(f"vector {name} is missing")
    return data[name]


def crossing_time(t, v, level, after, rising, before=math.inf):
    """First time after `after` (and before `before`) at which v crosses level in the given
    direction, linearly interpolated."""
    above = v >= level
    step = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (t[1:] > after) & (t[1:] < before))
    if step.size == 0:
        raise BlockError(f"no {'rising' if rising else 'falling'} crossing of {level:g} between "
                         f"{after:g} and {before:g} ns")
    k = step[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def window(data, names, lo, hi, quiet=None, sign=1.0):
    """The summed currents (uA) of names between lo and hi ns, less each one's median over the
    quiet interval (default the 0.3 ns before lo): leakage and static current."""
    t = data["time"]
    inside = (t >= lo) & (t <= hi)
    quiet = (t >= quiet[0]) & (t < quiet[1]) if quiet else (t >= lo - 0.3) & (t < lo)
    if inside.sum() < 10 or quiet.sum() < 2:
        raise BlockError(f"window {lo:g} to {hi:g} ns holds too few points")
    total = np.zeros(inside.sum())
    for name in names:
        current = need(data, name) * sign * 1e6
        total += current[inside] - np.median(current[quiet])
    return t[inside], total


# ---- The blocks ------------------------------------------------------------------------------

def pair_block(workdir, env, speed, vdig):
    """launch, crossing and the CLK pin to gated clock time of one speed."""
    data = run_deck("pair", workdir / f"pair_{speed}", {"lnv": int(speed == "ln")}, env)
    t = data["time"]
    launches, crossings, gates = [], [], []
    for edge in PAIR_EDGES_NS:
        t_clk = crossing_time(t, need(data, "v(clk)"), vdig / 2, edge - 1, True)
        t_gclk = crossing_time(t, need(data, "v(gclk)"), vdig / 2, t_clk, True)
        gates.append(t_gclk - t_clk)
        hi = t_clk + PAIR_WINDOW_NS[speed]
        launches.append(fit_lobes(*window(data, ["i(vssd)"], t_clk, hi), t_clk))
        crossings.append(fit_triangle(*window(data, ["i(vddd)"], t_clk, hi, sign=-1.0), t_clk))
    return {"launch": both_edges(launches), "crossing": both_edges(crossings)}, max(gates)


def q_block(workdir, env, speed, vdd, vdig):
    """q (the Q pair's current into the digital side, its delay from QW) and QW to the Q pin."""
    data = run_deck("qpair", workdir / f"qpair_{speed}", {"lnv": int(speed == "ln")}, env)
    t = data["time"]
    fits, delays, island = [], [], []
    for edge, rising in zip(Q_EDGES_NS, (True, False)):
        t_qw = crossing_time(t, need(data, "v(qw)"), vdd / 2, edge - 0.5, rising)
        t_q = crossing_time(t, need(data, "v(q)"), vdig / 2, t_qw, rising)
        delays.append(t_q - t_qw)
        fits.append(fit_lobes(*window(data, ["i(vssq)"], t_qw - 0.2, t_qw + Q_WINDOW_NS), t_qw))
        island.append(fit_triangle(*window(data, ["i(vddq)"], t_qw - 0.2, t_qw + Q_WINDOW_NS, sign=-1.0), t_qw))
    return both_edges(fits), max(delays), both_edges(island)


def column_block(data, speed, vdd):
    """wordline, bitline, sae, precharge and write of one speed, and the column's delays."""
    t = data["time"]
    wl, sae, bl, blb = (need(data, name) for name in ("v(wl0)", "v(sae)", "v(bl)", "v(blb)"))
    times = {}
    for kind in ("write", "read"):
        clock, end = COLUMN_ACCESSES[(speed, kind)]
        t_ck = crossing_time(t, need(data, "v(sck)"), float(os.environ["SIGNOFF_VDIG"]) / 2, clock - 0.5, True)
        t_up = crossing_time(t, wl, vdd / 2, t_ck, True, end)
        t_down = crossing_time(t, wl, vdd / 2, t_up, False, end)
        times[kind] = (t_ck, t_up, t_down, end)
    t_ck, t_up, t_down, end = times["read"]
    # Every window's baseline lies before its access: during an LN read the precharge's weak
    # finger feeds the falling bitline, so the level just before a window is not at rest.
    rest = (t_ck - 0.6, t_ck - 0.1)
    t_sae = crossing_time(t, sae, vdd / 2, t_up, True, end)
    qw = need(data, "v(qw)")
    t_qw = crossing_time(t, qw, vdd / 2, t_sae, bool(qw[t <= t_sae][-1] < vdd / 2), end)
    # restore: the lower bitline back within 10 % of VDDL after the wordline ends
    low = bl if bl[(t > t_up) & (t < t_down)].min() < blb[(t > t_up) & (t < t_down)].min() else blb
    t_restored = crossing_time(t, low, 0.9 * vdd, t_down, True, end)
    fits = {
        "wordline": fit_triangle(*window(data, ["i(vs_ctl)", "i(vs_dec)"], t_ck - 0.1, end, rest), t_up),
        "sae": fit_triangle(*window(data, ["i(vs_rep)"], t_ck - 0.1, end, rest), t_sae),
        "precharge": fit_triangle(*window(data, ["i(vs_pc)"], t_down, end, rest), t_down),
    }
    t_read, sense = window(data, ["i(vs_sa)"], t_ck - 0.1, end, rest)
    _, column = window(data, ["i(vs_cell)", "i(vs_pc)"], t_ck - 0.1, end, rest)
    fits["bitline"] = fit_triangle(t_read, sense + np.where(t_read < t_down, column, 0.0), t_up)
    w_ck, w_up, w_down, w_end = times["write"]
    t_write, written = window(data, ["i(vs_cell)", "i(vs_pc)", "i(vs_sa)"], w_ck - 0.1, w_end,
                              (w_ck - 0.6, w_ck - 0.1))
    fits["write"] = fit_triangle(t_write, np.where(t_write < w_down, written, 0.0), w_up)
    delays = {"sck_to_wl": t_up - t_ck, "wl_to_sae": t_sae - t_up, "wl_width": t_down - t_up,
              "precharge": t_restored - t_down, "sae_to_qw": t_qw - t_sae,
              "wl_width_write": w_down - w_up, "sck_to_wl_write": w_up - w_ck}
    return fits, delays


# ---- The tables ------------------------------------------------------------------------------

DOMAIN = {"launch": "cross", "crossing": "vddl", "wordline": "vddl", "bitline": "vddl", "sae": "vddl",
          "precharge": "vddl", "write": "vddl", "q": "cross"}
ORDER = ("launch", "crossing", "wordline", "bitline", "sae", "precharge", "write", "q")


def write_tables(out, corner, fits, delays, notes):
    lines = ["# cowslip waveforms v1", f"# corner {corner}",
             "# Written by model/blocks.py from benches/model/*.sp at this corner; do not edit.",
             *(f"# {note}" for note in notes),
             "# event speed domain delay_ns peak_ua rise_ns fall_ns"]
    for event in ORDER:
        for speed in SPEEDS:
            lobes = fits[(event, speed)]
            lobes = lobes if isinstance(lobes, list) else [lobes]
            charge, left = sum(lobe[4] for lobe in lobes), sum(lobe[5] for lobe in lobes)
            lines.append(f"# {event} {speed}: {charge:.3g} fC in {len(lobes)} triangle(s), {left:.3g} fC of the measured current left out")
            for lobe in lobes:
                delay, peak, rise, fall = lobe[:4]
                domain = lobe[6] if len(lobe) > 6 else DOMAIN[event]
                lines.append(f"{event} {speed} {domain} {delay:.4f} {peak:.4g} {rise:.4f} {fall:.4f}")
    waves = out / "waveforms.txt"
    waves.write_text("\n".join(lines) + "\n")
    lines = ["# cowslip delays v1",
             f"# Written by model/blocks.py from benches/model/*.sp at corner {corner}; do not edit."]
    for name in ("clk_to_wl", "wl_to_sae", "sae_to_q", "wl_width", "precharge", "clk_to_wl_write"):
        for speed in SPEEDS:
            lines.append(f"{name} {speed} {delays[(name, speed)]:.4f}")
    table = out / "delays.txt"
    table.write_text("\n".join(lines) + "\n")
    return waves, table


def measure(out):
    """Runs every block at the corner of the environment and writes the two tables into out;
    returns (waveform table, delay table)."""
    waves, table, _, _ = measure_all(out)
    return waves, table


def measure_all(out):
    """measure, and also the fits and delays: (waves, table, fits, delays)."""
    if not shutil.which("ngspice"):
        raise BlockError("ngspice is not on PATH")
    env = environment()
    vdd, vdig = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDIG"])
    out = Path(out)
    fits, delays, notes = {}, {}, []
    column = run_deck("column", out / "column", {}, env)
    for speed in SPEEDS:
        pair, gate = pair_block(out, env, speed, vdig)
        q, qw_to_q, island = q_block(out, env, speed, vdd, vdig)
        block, times = column_block(column, speed, vdd)
        # q is written at sense enable, and QW moves sae_to_qw after it
        # q also draws qsend's charge from VDDL, as a line of its own
        q = [(lobe[0] + times["sae_to_qw"],) + lobe[1:] for lobe in q + [lobe[:6] + ("vddl",) for lobe in island]]
        for event, fit in {**pair, **block, "q": q}.items():
            fits[(event, speed)] = fit
        delays[("clk_to_wl", speed)] = gate + times["sck_to_wl"]
        delays[("clk_to_wl_write", speed)] = gate + times["sck_to_wl_write"]
        delays[("wl_to_sae", speed)] = times["wl_to_sae"]
        delays[("sae_to_q", speed)] = times["sae_to_qw"] + qw_to_q
        delays[("wl_width", speed)] = times["wl_width"]
        delays[("precharge", speed)] = times["precharge"]
        notes.append(f"{speed}: qsend draws {sum(lobe[4] for lobe in island):.3g} fC a pair from VDDL (q's vddl lines); "
                     f"the write's wordline is {times['wl_width_write']:.3f} ns")
    waves, table = write_tables(out, env["SIGNOFF_CORNER"], fits, delays, notes)
    return waves, table, fits, delays


def main(argv):
    parser = argparse.ArgumentParser(description="Cowslip block simulations into the model's tables")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv[1:])
    try:
        if not args.out:
            raise BlockError("no output folder: give --out or set SIGNOFF_DIR")
        waves, table, fits, delays = measure_all(args.out)
    except BlockError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"# tables: {waves} {table}")
    for (name, speed), value in sorted(delays.items()):
        print(f"{name}_{speed}_ns = {value:.4g}")
    for (event, speed), fit in sorted(fits.items()):
        lobes = fit if isinstance(fit, list) else [fit]
        print(f"{event}_{speed}_fc = {sum(lobe[4] for lobe in lobes):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
