"""The model bench: the blocks' delays and event currents at the run's corner, the model and the
estimator on the short LN checkerboard burst and on a long one, and the transistors' own short
burst. Prints model.bounce_error_pct and model.tone_dbv."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
import bist  # noqa: E402
import blocks  # noqa: E402
import estimator  # noqa: E402
import island  # noqa: E402
import transistors  # noqa: E402

# Long record for the tone: the checkerboard's write-write-read-read repeated
TONE_REPEATS = 4


def long_schedule(plan):
    """The short burst's accesses repeated TONE_REPEATS times after its idle; window in ns."""
    cycles, period = plan["cycles"], plan["period"]
    burst = [k for k, c in enumerate(cycles) if c["en"]]
    body = [dict(cycles[k]) for k in range(burst[0], burst[-1] + 1)]
    repeated = cycles[:burst[0]] + body * TONE_REPEATS + [dict(cycles[-1])]
    start = (burst[0] + 0.5) * period
    return dict(plan, cycles=repeated), (start * 1e9, (start + len(body) * TONE_REPEATS * period) * 1e9)


def error_pct(model_mv, transistor_mv):
    """The model's bounce against the transistors', in % of the transistors'."""
    if not transistor_mv > 0 or not model_mv >= 0:
        raise estimator.EstimateError(f"bounces of {model_mv} and {transistor_mv} mV cannot be compared")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT.parent / "build" / "model" / "bench")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    waveforms, delays = blocks.measure(work / "blocks")

    plan = transistors.schedule()
    bounce, t0, t1 = transistors.run(work / "transistors")
    own = island.run(work / "island")
    record = bist.model_record(plan, work / "model", delays=delays, corner=corner)
    short = estimator.estimate(record, waveforms, (t0 * 1e9, t1 * 1e9), work / "estimate", tone=False,
                               island=own)

    plan_long, window = long_schedule(plan)
    record_long = bist.model_record(plan_long, work / "model_long", delays=delays, corner=corner)
    long = estimator.estimate(record_long, waveforms, window, work / "estimate_long", tone=True,
                              island=own)

    print(estimator.NOTE)
    print(f"island_r_ohm = {own[0]:.6g}")
    print(f"island_c_pf = {own[1] * 1e12:.6g}")
    print(f"transistor_bounce_mv = {bounce:.6g}")
    print(f"model_bounce_mv = {short['bounce_mv']:.6g}")
    print(f"bounce_error_pct = {error_pct(short['bounce_mv'], bounce):.6g}")
    print(f"long_bounce_mv = {long['bounce_mv']:.6g}")
    print(f"tone_dbv = {long['tone_dbv']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bist.BenchError, estimator.EstimateError, transistors.BenchError, blocks.BlockError,
            island.IslandError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
