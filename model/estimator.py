#!/usr/bin/env python3
"""Cowslip's switched-capacitance estimator: an event record and a waveform table into VSS bounce.

Usage: estimator.py RECORD WAVEFORMS --window START_NS STOP_NS [--workdir DIR] [--slot-ps PS] [--tone]

After the time-series divided parasitic capacitance model (Nagata et al., "Physical Design
Guides for Substrate Noise Reduction in CMOS Digital Circuits", section IV-C): every event of
the record draws its block's measured current triangle times its count, the triangles are
summed on a grid of short slots into the island's current (VDDL to VSS) and the crossings'
current (the digital domain into VSS at the return node), and both drive rsb_rail and the
package network in ngspice. The result is an estimate of switched-capacitance current only.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

EVENTS = ("launch", "crossing", "wordline", "bitline", "sae", "precharge", "write", "q")
SPEEDS = ("fast", "ln")
DOMAINS = ("vddl", "cross")

MAX_SLOT_PS = 50.0
TONE_PERIOD_NS = 40.0
TONE_MIN_PERIODS = 4
STEP_PS = 5.0
SETTLE_NS = 5.0
PROBES = ("v(vss)", "i(vbvdd)")

# The start-up lines that signoff gives ngspice.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

NOTE = ("note: an estimate of the switched-capacitance current of the recorded events through "
        "rsb_rail and the package; device noise is not in it (ngspice's devices are silent in transient)")


class EstimateError(Exception):
    pass


# ---- The two input files ---------------------------------------------------------------------

def read_header(path, kind):
    """Lines of a table with its two header lines checked; returns (corner, [(number, fields)])."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != f"# cowslip {kind} v1":
        raise EstimateError(f"{path}: the first line is not '# cowslip {kind} v1'")
    if len(lines) < 2 or len(lines[1].split()) != 3 or lines[1].split()[:2] != ["#", "corner"]:
        raise EstimateError(f"{path}: the second line is not '# corner NAME'")
    corner = lines[1].split()[2]
    body = []
    for number, line in enumerate(lines[2:], start=3):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        body.append((number, text.split()))
    return corner, body


def number(path, line, word, what):
    try:
        value = float(word)
    except ValueError:
        raise EstimateError(f"{path}:{line}: {what} is not a number ({word!r})") from None
    if not math.isfinite(value):
        raise EstimateError(f"{path}:{line}: {what} is not finite ({word!r})")
    return value


def read_record(path):
    """(corner, [(time_ns, event, speed, count)]) from the model's event record."""
    corner, body = read_header(path, "events")
    events = []
    last = -math.inf
    for line, fields in body:
        if len(fields) != 4:
            raise EstimateError(f"{path}:{line}: {len(fields)} fields, not 4")
        time = number(path, line, fields[0], "the time")
        event, speed = fields[1], fields[2]
        if event not in EVENTS:
            raise EstimateError(f"{path}:{line}: unknown event {event!r}")
        if speed not in SPEEDS:
            raise EstimateError(f"{path}:{line}: unknown speed {speed!r}")
        try:
            count = int(fields[3])
        except ValueError:
            raise EstimateError(f"{path}:{line}: the count is not a whole number ({fields[3]!r})") from None
        if count < 0:
            raise EstimateError(f"{path}:{line}: negative count {count}")
        if time < 0 or time < last:
            raise EstimateError(f"{path}:{line}: time {time} ns is negative or goes back")
        last = time
        events.append((time, event, speed, count))
    if not events:
        raise EstimateError(f"{path}: holds no event")
    return corner, events


def read_waveforms(path):
    """(corner, {(event, speed): [(domain, delay_ns, peak_ua, rise_ns, fall_ns), ...]}): an event
    may have several triangles (a doublet's two lobes, or one in each domain), which add."""
    corner, body = read_header(path, "waveforms")
    table = {}
    for line, fields in body:
        if len(fields) != 7:
            raise EstimateError(f"{path}:{line}: {len(fields)} fields, not 7")
        event, speed, domain = fields[:3]
        if event not in EVENTS:
            raise EstimateError(f"{path}:{line}: unknown event {event!r}")
        if speed not in SPEEDS:
            raise EstimateError(f"{path}:{line}: unknown speed {speed!r}")
        if domain not in DOMAINS:
            raise EstimateError(f"{path}:{line}: unknown domain {domain!r}")
        delay, peak, rise, fall = (number(path, line, word, what) for word, what in
                                   zip(fields[3:], ("delay_ns", "peak_ua", "rise_ns", "fall_ns")))
        if rise < 0 or fall < 0 or rise + fall <= 0:
            raise EstimateError(f"{path}:{line}: rise {rise} and fall {fall} ns make no triangle")
        table.setdefault((event, speed), []).append((domain, delay, peak, rise, fall))
    if not table:
        raise EstimateError(f"{path}: holds no waveform")
    return corner, table


# ---- Currents on the grid --------------------------------------------------------------------

def triangle_charge(t, start, peak, rise, fall):
    """Charge of one triangle from its start up to each time in t (same units as peak x time)."""
    x = np.clip(t - start, 0.0, rise + fall)
    q = np.zeros_like(x)
    if rise > 0:
        up = np.minimum(x, rise)
        q += peak * up * up / (2 * rise)
    if fall > 0:
        down = np.clip(x - rise, 0.0, fall)
        q += peak * (down - down * down / (2 * fall))
    return q


def build_currents(events, table, slot_ns, t_stop=None):
    """Slot-average currents on a uniform grid.

    Returns (edges_ns, {domain: current_ua per slot}). Each slot holds the charge that the
    triangles put into it divided by its width, so the grid keeps every event's charge exactly,
    however short its triangle is against the slot.
    """
    if not 0 < slot_ns <= MAX_SLOT_PS / 1000:
        raise EstimateError(f"slot of {slot_ns * 1000:g} ps: it must be above 0 and at most {MAX_SLOT_PS:g} ps")
    triangles = []
    for time, event, speed, count in events:
        if (event, speed) not in table:
            raise EstimateError(f"the waveform table has no line for {event} {speed}")
        if count:
            for domain, delay, peak, rise, fall in table[(event, speed)]:
                triangles.append((domain, time + delay, peak * count, rise, fall))
    first = min([0.0] + [start for _, start, _, _, _ in triangles])
    last = max([t_stop or 0.0] + [start + rise + fall for _, start, _, rise, fall in triangles])
    origin = math.floor(first / slot_ns) * slot_ns
    slots = int(math.ceil((last - origin) / slot_ns)) + 1
    edges = origin + slot_ns * np.arange(slots + 1)
    currents = {domain: np.zeros(slots) for domain in DOMAINS}
    for domain, start, peak, rise, fall in triangles:
        lo = max(int((start - origin) // slot_ns), 0)
        hi = min(int((start + rise + fall - origin) // slot_ns) + 1, slots)
        q = triangle_charge(edges[lo:hi + 1], start, peak, rise, fall)
        currents[domain][lo:hi] += np.diff(q) / slot_ns
    return edges, currents


def pwl(edges, current_ua):
    """PWL points (ns, A) through the slot averages at slot centres, with runs of zero left out.
    The trapezoids through the centres hold exactly the slots' charge."""
    centres = 0.5 * (edges[:-1] + edges[1:])
    nonzero = np.flatnonzero(current_ua)
    if nonzero.size == 0:
        return [(centres[0], 0.0), (centres[-1], 0.0)]
    keep = np.zeros(current_ua.size, dtype=bool)
    keep[nonzero] = True
    keep[np.clip(nonzero - 1, 0, None)] = True
    keep[np.clip(nonzero + 1, None, current_ua.size - 1)] = True
    keep[0] = keep[-1] = True
    return [(centres[k], current_ua[k] * 1e-6) for k in np.flatnonzero(keep)]


# ---- The deck --------------------------------------------------------------------------------

def pwl_lines(name, plus, minus, points):
    words = [f"{t:.6g}n {i:.6e}" for t, i in points]
    lines = [f"{name} {plus} {minus} PWL("]
    for k in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[k:k + 6]))
    lines.append("+ )")
    return lines


# The interface's devices that tie the controller's domain (VDDD, VSSD) to itself and to the
# island: the deep n-well's two junctions, the decoupling and its plate's coupling to the substrate.
DOMAIN_DEVICES = ("Xdpw", "Xdps", "XCdec", "XCdec2", "Cbp_dec")
DOMAIN_NODES = {"VSS", "VDDD", "VSSD"}


def domain_lines():
    """The domain's devices as the interface's schematic holds them. Besides the VSS package
    the deep n-well's junction to the substrate is the island's main path to the board, and it
    sets the island's ring; VDDD and VSSD reach the board through packages of their own."""
    path = ROOT / "spice" / "interface.spice"
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in DOMAIN_DEVICES:
            if len(fields) < 4 or not set(fields[1:3]) <= DOMAIN_NODES or fields[1] == fields[2]:
                raise EstimateError(f"{path}: {fields[0]} is not between two of the domain's nodes: {line}")
            found[fields[0]] = line.strip()
    missing = [name for name in DOMAIN_DEVICES if name not in found]
    if missing:
        raise EstimateError(f"{path}: no {', '.join(missing)} in the interface")
    return [found[name] for name in DOMAIN_DEVICES]


def island_lines(island):
    """The island's own admittance (model/island.py), a series R and C from VDDL to VSS."""
    if island is None:
        return []
    r_ohm, c_f = island
    if not (r_ohm >= 0 and c_f > 0):
        raise EstimateError(f"the island's R {r_ohm} ohm and C {c_f} F are not a lossy capacitance")
    return ["* the island's own devices and wires (model/island.py)",
            f"Cisl VDDL nisl {c_f:.6g}", f"Risl nisl VSS {max(r_ohm, 1e-3):.6g}"]


def model_lines():
    """The kit's typical models and the schematic rail, for runs outside signoff."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise EstimateError("PDK_ROOT is not set and SIGNOFF_HEADER is not given: no models")
    lib = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.is_file():
        raise EstimateError(f"no sky130A models at {lib}")
    return [f".lib {lib} tt", ".temp 27", ".param vdd=1.8 vdig=1.8",
            f".include {ROOT / 'spice' / 'rsb_rail.spice'}"]


def write_deck(workdir, edges, currents, t_stop_ns, probes=PROBES, island=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise EstimateError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    if header:
        for path in (header, netlist):
            if not Path(path).is_file():
                raise EstimateError(f"{path}: no such file")
        setup = [f".include {header}", f".include {netlist}"]
    else:
        setup = model_lines()
    lines = ["* cowslip estimator: recorded switched-capacitance currents into rsb_rail and the package",
             *setup,
             f".include {ROOT / 'benches' / 'inc' / 'package.inc'}",
             "Vbvdd bvdd 0 {vdd}",
             "Vbvdig VDIG 0 {vdig}",
             "Xpv bvdd VDD package",
             "Xpg 0 VSS package",
             "Xpdv VDIG VDDD package",
             "Xpdg 0 VSSD package",
             "Xrail VDD VDDL VSS rsb_rail",
             *island_lines(island),
             *domain_lines(),
             "",
             "* island current, VDDL to VSS",
             *pwl_lines("Ivddl", "VDDL", "VSS", pwl(edges, currents["vddl"])),
             "",
             "* crossing current, from the digital domain into VSS",
             *pwl_lines("Icross", "VDDD", "VSS", pwl(edges, currents["cross"])),
             "",
             # A 5 ps cap and reltol 1e-3: gear with a coarse step damps the island's ring.
             # minbreak: the PWL corners fall a rounding error off the step grid, and the 20 fs
             # steps they forced gave single points of volts across the domain's packages.
             # gear as signoff's header sets it: the trapezoidal rule stalls on the packages.
             ".options reltol=1e-3 minbreak=1p method=gear",
             f".tran {STEP_PS:g}p {t_stop_ns:.6g}n 0 {STEP_PS:g}p",
             ".control",
             "set num_threads=1",
             "save " + " ".join(probes),
             "run",
             "linearize",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata estimate.txt " + " ".join(probes),
             ".endc",
             ".end", ""]
    deck = Path(workdir) / "estimate.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_deck(deck, timeout_s, probes=PROBES):
    if not shutil.which("ngspice"):
        raise EstimateError("ngspice is not on PATH")
    workdir = deck.parent
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "estimate.txt").unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise EstimateError(f"ngspice did not finish {deck} within {timeout_s} s") from None
    (workdir / "estimate.log").write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines()
           if line.lstrip().lower().startswith("error") or "fatal" in line.lower()]
    if done.returncode != 0 or bad:
        raise EstimateError(f"ngspice failed on {deck} (exit {done.returncode}): "
                            + "; ".join(bad[:3] or done.stdout.splitlines()[-3:]))
    return read_vectors(workdir / "estimate.txt", probes)


def read_vectors(path, probes=PROBES):
    if not path.is_file():
        raise EstimateError(f"{path}: ngspice wrote no vectors")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if [name.lower() for name in names] != ["time", *probes]:
        raise EstimateError(f"{path}: unexpected columns {names}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise EstimateError(f"{path}: a line that is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(probes) + 1 \
            or not np.all(np.isfinite(table)):
        raise EstimateError(f"{path}: garbled vectors")
    return (table[:, 0] * 1e9, *(table[:, k + 1] for k in range(len(probes))))


# ---- Figures ---------------------------------------------------------------------------------

def peak_to_peak(t_ns, v, start_ns, stop_ns):
    inside = (t_ns >= start_ns) & (t_ns <= stop_ns)
    if inside.sum() < 2:
        raise EstimateError(f"no simulated point inside the window {start_ns} to {stop_ns} ns")
    return float(v[inside].max() - v[inside].min())


def tone_dbv(t_ns, vss, start_ns, stop_ns):
    """The 25 MHz line of VSS in dBV (RMS), over the whole 40 ns periods that fit from start_ns.

    A Hann window, its coherent gain taken out. Over whole periods the line falls on bin N,
    and the window keeps a burst's edges from leaking into it."""
    periods = int((stop_ns - start_ns) // TONE_PERIOD_NS + 1e-9)
    if periods < TONE_MIN_PERIODS:
        raise EstimateError(f"the window holds {periods} whole 40 ns periods; the tone needs {TONE_MIN_PERIODS}")
    samples = int(round(periods * TONE_PERIOD_NS / (STEP_PS / 1000)))
    grid = start_ns + np.arange(samples) * (periods * TONE_PERIOD_NS / samples)
    v = np.interp(grid, t_ns, vss)
    v = v - v.mean()
    window = np.hanning(samples + 1)[:-1]
    spectrum = np.fft.rfft(v * window)
    amplitude = 2 * abs(spectrum[periods]) / window.sum()
    if not amplitude > 0:
        raise EstimateError("the 25 MHz line is exactly zero: no activity reached VSS")
    return 20 * math.log10(amplitude / math.sqrt(2))


def estimate(record, waveforms, window, workdir, slot_ps=10.0, tone=None, timeout_s=1800, island=None):
    """Figures of one record: bounce_mv over window (start_ns, stop_ns), tone_dbv when the
    window holds at least four 40 ns periods (tone=True requires it, False leaves it out), the
    charges on the grid and through the VDD pin, and the peak currents. island is the island's
    own series (R, C) from model/island.py, or None for the rail alone."""
    start_ns, stop_ns = (float(value) for value in window)
    if not stop_ns > start_ns >= 0:
        raise EstimateError(f"window {start_ns} to {stop_ns} ns is empty")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    record_corner, events = read_record(record)
    table_corner, table = read_waveforms(waveforms)
    if record_corner != table_corner:
        raise EstimateError(f"the record is of corner {record_corner}, the waveforms of {table_corner}")
    run_corner = os.environ.get("SIGNOFF_CORNER")
    if run_corner and run_corner != table_corner:
        raise EstimateError(f"the waveforms are of corner {table_corner}, the run's corner is {run_corner}")
    if not os.environ.get("SIGNOFF_HEADER") and table_corner != "tt":
        raise EstimateError(f"corner {table_corner} needs signoff's header; alone the estimator has tt only")

    slot_ns = slot_ps / 1000
    edges, currents = build_currents(events, table, slot_ns, stop_ns)
    t_stop = max(stop_ns, edges[-1]) + SETTLE_NS
    deck = write_deck(workdir, edges, currents, t_stop, island=island)
    t, vss, i_vdd = run_deck(deck, timeout_s)
    out = {
        "bounce_mv": peak_to_peak(t, vss, start_ns, stop_ns) * 1e3,
        "q_vddl_pc": float(currents["vddl"].sum() * slot_ns * 1e-3),
        "q_cross_pc": float(currents["cross"].sum() * slot_ns * 1e-3),
        "q_vdd_pin_pc": float(-np.trapezoid(i_vdd, t) * 1e3),
        "i_vddl_peak_ua": float(currents["vddl"].max()),
        "i_cross_peak_ua": float(abs(currents["cross"]).max()),
        "slot_ps": float(slot_ps),
        "events": len(events),
    }
    long_enough = (stop_ns - start_ns) >= TONE_MIN_PERIODS * TONE_PERIOD_NS
    if tone or (tone is None and long_enough):
        out["tone_dbv"] = tone_dbv(t, vss, start_ns, stop_ns)
    return out


def main(argv):
    parser = argparse.ArgumentParser(description="Cowslip switched-capacitance estimator")
    parser.add_argument("record")
    parser.add_argument("waveforms")
    parser.add_argument("--window", nargs=2, type=float, required=True, metavar=("START_NS", "STOP_NS"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "model" / "estimator"))
    parser.add_argument("--slot-ps", type=float, default=10.0)
    parser.add_argument("--tone", action="store_true", help="fail unless tone_dbv can be read")
    args = parser.parse_args(argv[1:])
    try:
        figures = estimate(args.record, args.waveforms, args.window, args.workdir,
                           slot_ps=args.slot_ps, tone=True if args.tone else None)
    except EstimateError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(NOTE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
