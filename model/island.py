"""The island's own admittance between VDDL and VSS, for the estimator's deck: an AC run of the
whole macro at idle in LN at the run's corner, with rsb_rail replaced by a DC feed, so that only
the devices and wires of the island are measured. Fitted as a series R and C at FIT_HZ, after
the conductance at the lowest frequency (leakage and the weak start-state hold) is taken out."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from estimator import SPICEINIT  # noqa: E402

FIT_HZ = 1e9
START_HZ, STOP_HZ = 1e7, 1e10
# The start state's hold at 100 Mohm a node, not 100 ohm, so that its conductance is negligible
# and the same at every frequency. Whether it still sets every latch's side in the operating
# point was not checked: that point leaves about 20 mS between VDDL and VSS (design note 57).
PRESET_HOLD = "DC 1u"


class IslandError(Exception):
    pass


def netlist_without_rail(netlist):
    """signoff's netlist with the drawn rsb_rail renamed, and a DC feed in its place."""
    text = Path(netlist).read_text()
    text, count = re.subn(r"^\.subckt rsb_rail ", ".subckt rsb_rail_drawn ", text, flags=re.M | re.I)
    if count != 1:
        raise IslandError(f"{netlist}: {count} definitions of rsb_rail, not one")
    feed = [".subckt rsb_rail VDD VDDL VSS", "Lfeed VDD VDDL 1", ".ends rsb_rail"]
    return "\n".join(feed) + "\n" + text


def weak_preset():
    """benches/inc/preset_ln.inc with its hold left on at 100 Mohm a node."""
    text = (ROOT / "benches" / "inc" / "preset_ln.inc").read_text()
    text, count = re.subn(r"^(Vpreset preset 0) PWL\(.*\)$", rf"\1 {PRESET_HOLD}", text, flags=re.M)
    if count != 1:
        raise IslandError("benches/inc/preset_ln.inc has no Vpreset line")
    return text


def deck(header):
    lines = ["* island: admittance of the idle macro between VDDL and VSS, the rail a DC feed",
             f".include {header}",
             ".include netlist.spice",
             f".include {ROOT}/spice/array.spice",
             f".include {ROOT}/spice/cowslip.spice",
             f".include {ROOT}/benches/inc/harness.inc",
             ".include preset.inc",
             f".include {ROOT}/benches/inc/stim_model_ln.inc",
             "Vbvdd bvdd 0 {vdd}",
             "Vbvdig VDIG 0 {vdig}",
             "Iac VSS xdut.vddl DC 0 AC 1",
             ".control",
             "set num_threads=1",
             f"ac dec 10 {START_HZ:g} {STOP_HZ:g}",
             "let y = 1/(v(xdut.vddl) - v(vss))",
             "let g = real(y)",
             "let b = imag(y)",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata island.txt g b",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def read_admittance(path):
    """(frequency in Hz, complex admittance in S) from ngspice's wrdata of g and b."""
    path = Path(path)
    if not path.is_file():
        raise IslandError(f"{path}: ngspice wrote no admittance")
    rows = path.read_text().split("\n")
    names = rows[0].split() if rows else []
    if names[:3] != ["frequency", "g", "b"]:
        raise IslandError(f"{path}: header {' '.join(names[:3]) or 'missing'}, not frequency g b")
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise IslandError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise IslandError(f"{path}: too few or garbled rows")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def fit(frequency, admittance, at_hz=FIT_HZ):
    """Series (R in ohm, C in F) of the admittance at at_hz, less the conductance at the lowest
    frequency."""
    order = np.argsort(frequency)
    frequency, admittance = frequency[order], admittance[order]
    if not frequency[0] < at_hz <= frequency[-1]:
        raise IslandError(f"{at_hz:g} Hz is outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    y = np.interp(at_hz, frequency, admittance.real) - admittance.real[0]
    y = y + 1j * np.interp(at_hz, frequency, admittance.imag)
    z = 1 / y
    if not (y.imag > 0 and z.real >= 0):
        raise IslandError(f"the admittance at {at_hz:g} Hz, {y:.4g} S, is not a lossy capacitance")
    return float(z.real), float(-1 / (2 * math.pi * at_hz * z.imag))


def run(workdir, timeout_s=1800):
    """Runs the AC deck through signoff's header and netlist; returns (R in ohm, C in F)."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise IslandError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "netlist.spice").write_text(netlist_without_rail(netlist))
    (workdir / "preset.inc").write_text(weak_preset())
    (workdir / "island.sp").write_text(deck(header))
    (workdir / "island.txt").unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "island.sp"], cwd=workdir, text=True, timeout=timeout_s,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise IslandError(f"ngspice did not finish the island's AC run within {timeout_s} s") from None
    (workdir / "island.log").write_text(done.stdout)
    bad = [line for line in done.stdout.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or bad:
        raise IslandError(f"ngspice failed on the island's AC run (exit {done.returncode}): " + "; ".join(bad[:3]))
    return fit(*read_admittance(workdir / "island.txt"))


if __name__ == "__main__":
    try:
        r, c = run(os.environ.get("SIGNOFF_DIR", "."))
    except IslandError as error:
        print(f"island: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"island_r_ohm = {r:.6g}")
    print(f"island_c_pf = {c * 1e12:.6g}")
