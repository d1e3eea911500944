#!/usr/bin/env python3
"""The local rail as the estimator's network holds it: one access of the budget's charge on VDDL,
the droop it leaves and the time constant of its recharge. Prints model_rail's figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import estimator  # noqa: E402
from estimator import EstimateError  # noqa: E402

# one write's charge budget from VDDL, drawn as a 1 ns rectangle
CHARGE_PC = 2.0
ACCESS_NS = (5.0, 6.0)
SLOT_NS = 0.01
STOP_NS = 20.0

# The recharge is read 3 ns after the access, once the island's ring has died out, over 8 ns.
RECHARGE_NS = (9.0, 17.0)

PROBES = ("v(vss)", "v(vdd)", "v(vddl)")


def access_currents():
    """(edges_ns, {domain: current_ua per slot}) of the one access."""
    edges = SLOT_NS * np.arange(int(round(STOP_NS / SLOT_NS)) + 1)
    centres = 0.5 * (edges[:-1] + edges[1:])
    start, stop = ACCESS_NS
    inside = (centres > start) & (centres < stop)
    current = np.where(inside, CHARGE_PC * 1e-12 / ((stop - start) * 1e-9) * 1e6, 0.0)
    return edges, {"vddl": current, "cross": np.zeros_like(current)}


def value_at(t_ns, v, at_ns):
    if not t_ns[0] <= at_ns <= t_ns[-1]:
        raise EstimateError(f"{at_ns} ns lies outside the simulated {t_ns[0]:g} to {t_ns[-1]:g} ns")
    return float(np.interp(at_ns, t_ns, v))


def droop_mv(t_ns, rail, start_ns, stop_ns):
    """The rail's fall below its level just before start_ns, at its lowest up to stop_ns."""
    inside = (t_ns >= start_ns) & (t_ns <= stop_ns)
    if inside.sum() < 2:
        raise EstimateError(f"no simulated point between {start_ns} and {stop_ns} ns")
    rest = value_at(t_ns, rail, start_ns - 0.1)
    return 1e3 * (rest - float(rail[inside].min()))


def tau_ns(t_ns, drop, start_ns, stop_ns):
    """Time constant of an exponential recharge from the drop across Md and Rd at two times."""
    first, last = value_at(t_ns, drop, start_ns), value_at(t_ns, drop, stop_ns)
    if not first > last > 0:
        raise EstimateError(f"the drop across Md and Rd does not decay: {first:g} V at {start_ns} ns, "
                            f"{last:g} V at {stop_ns} ns")
    return (stop_ns - start_ns) / math.log(first / last)


def run(workdir, timeout_s=600):
    """(droop_mv, tau_ns) of the rail in the estimator's deck."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    edges, currents = access_currents()
    deck = estimator.write_deck(workdir, edges, currents, STOP_NS, probes=PROBES)
    t, vss, vdd, vddl = estimator.run_deck(deck, timeout_s, probes=PROBES)
    droop = droop_mv(t, vddl - vss, ACCESS_NS[0], RECHARGE_NS[0])
    tau = tau_ns(t, vdd - vddl, *RECHARGE_NS)
    return droop, tau


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build" / "model" / "rail")
    try:
        droop, tau = run(work)
    except EstimateError as error:
        print(f"model rail: {error}", file=sys.stderr)
        return 1
    print(f"note: the estimator's rail network (rsb_rail, the packages, the domain's wells and decoupling) "
          f"after one access of {CHARGE_PC:g} pC on VDDL")
    print(f"droop_mv = {droop:.6g}")
    print(f"tau_ns = {tau:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
