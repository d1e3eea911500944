"""The model bench's own LN burst on the transistors: benches/burst_ln.sp on the short schedule
benches/inc/stim_model_ln.json, simulated through signoff's header and netlist."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import burst_post  # noqa: E402
from estimator import SPICEINIT  # noqa: E402


STOP_AFTER = 0.1e-9


class BenchError(Exception):
    pass


def schedule():
    return json.loads((ROOT / "benches" / "inc" / "stim_model_ln.json").read_text())


def stimulus(process):
    """The short stimulus whose fine steps cover the events of the run's process corner: those
    of tt and ff alone there, every corner's elsewhere (benches/gen_stim.py)."""
    return "stim_model_ln_tt_ff.inc" if process in ("tt", "ff") else "stim_model_ln.inc"


def deck(header, netlist, stop_ns, process=""):
    """burst_ln.sp with the short stimulus, its includes made absolute."""
    text = (ROOT / "benches" / "burst_ln.sp").read_text()
    for old, new in (("inc/stim_burst_ln.inc", "inc/" + stimulus(process)),
                     (".tran 10p 520n 0 100p", f".tran 10p {stop_ns:g}n 0 100p")):
        if old not in text:
            raise BenchError(f"benches/burst_ln.sp has no '{old}'")
        text = text.replace(old, new)
    text = re.sub(r"^\.include \.\./", f".include {ROOT}/", text, flags=re.M)
    text = re.sub(r"^\.include inc/", f".include {ROOT}/benches/inc/", text, flags=re.M)
    lines = text.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def window(plan):
    """The burst window (t0, t1) in s, from 0.5 ns before the first burst edge to one period
    after the last, as burst_post.py reads burst_ln's bounce."""
    period, cycles = plan["period"], plan["cycles"]
    burst = [k for k, c in enumerate(cycles) if c.get("burst")]
    if not burst:
        raise BenchError("the schedule has no burst cycle")
    return burst_post.edge_time(burst[0], period) - 0.5e-9, burst_post.edge_time(burst[-1], period) + period


def run(workdir):
    """Simulates the short burst; returns (bounce_mv, t0, t1) over its burst window."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    plan = schedule()
    t0, t1 = window(plan)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    # The run stops just after the burst window, since the tail cycle's edge and its comb hold
    # no figure and no check.
    (workdir / "transistors.sp").write_text(deck(header, netlist, (t1 + STOP_AFTER) * 1e9,
                                                 os.environ.get("SIGNOFF_PROCESS", "")))
    with open(workdir / "transistors.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "transistors.sp"], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT, env=dict(os.environ, HOME=str(workdir)))
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on the transistor burst (transistors.log)")
    data = burst_post.load(workdir / "burst.txt")
    errors, notes, _ = burst_post.check(data, plan, with_figures=False)
    if errors:
        raise BenchError(f"the transistor burst has {errors} errors: " + "; ".join(notes[:5]))
    t = burst_post.need(data, "time")
    vss = burst_post.need(data, "v(vss)")
    return 1e3 * burst_post.peak_to_peak(t, vss, t0, t1), t0, t1


if __name__ == "__main__":
    bounce, t0, t1 = run(os.environ.get("SIGNOFF_DIR", "."))
    print(f"transistor_bounce_mv = {bounce:.6g}")
