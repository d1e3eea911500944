"""The model bench: its comparison, its schedules and the fine-step windows of its decks."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import transistors  # noqa: E402
from estimator import EstimateError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_error_in_either_direction():
    assert bench.error_pct(3.0, 2.0) == pytest.approx(50.0)
    assert bench.error_pct(1.0, 2.0) == pytest.approx(50.0)
    # against the transistors' figure, not the model's: swapped arguments give 33 %
    assert bench.error_pct(2.0, 3.0) == pytest.approx(100 / 3)


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (1.0, float("nan")), (float("nan"), 1.0)])
def test_error_without_a_figure_fails(model, transistors):
    with pytest.raises(EstimateError):
        bench.error_pct(model, transistors)


def test_long_schedule_repeats_the_accesses():
    idle = {"en": 0, "we": 0, "a": 0, "d": 0}
    access = {"en": 1, "we": 1, "a": 0, "d": 0x5555}
    plan = {"period": 40e-9, "cycles": [idle, access, dict(access, a=1), dict(idle, role="tail")]}
    long, (start, stop) = bench.long_schedule(plan)
    enabled = [c for c in long["cycles"] if c["en"]]
    assert len(enabled) == 2 * bench.TONE_REPEATS
    assert len(long["cycles"]) == 1 + 2 * bench.TONE_REPEATS + 1
    assert start == pytest.approx(60.0) and stop == pytest.approx(60.0 + 80.0 * bench.TONE_REPEATS)


def test_transistor_window_spans_the_burst():
    idle = {"en": 0, "we": 0, "a": 0, "d": 0}
    write = {"en": 1, "we": 1, "a": 0, "d": 0x5555, "burst": 1}
    read = {"en": 1, "we": 0, "a": 0, "d": 0, "q": 0x5555}
    plan = {"period": 40e-9, "cycles": [idle, write, dict(read, burst=1), read, dict(idle, role="tail")]}
    t0, t1 = transistors.window(plan)
    # from 0.5 ns before edge 1 to one period after edge 2, not to the unmarked read at edge 3
    assert t0 == pytest.approx(59.5e-9) and t1 == pytest.approx(140e-9)
    assert transistors.window(transistors.schedule()) == pytest.approx((59.5e-9, 220e-9))


def test_transistor_window_needs_a_burst():
    idle = {"en": 0, "we": 0, "a": 0, "d": 0}
    with pytest.raises(transistors.BenchError):
        transistors.window({"period": 40e-9, "cycles": [idle, dict(idle, en=1), idle]})


def test_transistor_deck_stops_after_the_window():
    text = transistors.deck("header.spice", "cells.spice", 220.1)
    assert ".tran 10p 220.1n 0 100p" in text and "stim_model_ln.inc" in text
    assert "stim_burst_ln.inc" not in text and "520n" not in text


@pytest.mark.parametrize("process, stim", [("tt", "stim_model_ln_tt_ff.inc"), ("ff", "stim_model_ln_tt_ff.inc"),
                                           ("ss", "stim_model_ln.inc"), ("sf", "stim_model_ln.inc"),
                                           ("fs", "stim_model_ln.inc"), ("", "stim_model_ln.inc")])
def test_transistor_deck_takes_its_corners_comb(process, stim):
    text = transistors.deck("header.spice", "cells.spice", 220.1, process)
    assert f"/benches/inc/{stim}" in text
    other = {"stim_model_ln.inc", "stim_model_ln_tt_ff.inc"} - {stim}
    assert not any(f"/{name}" in text for name in other)


def comb_spans(inc):
    """The spans in ns over which a stimulus's Vcomb source sets breakpoints (gaps over 0.1 ns end a span)."""
    line = next(line for line in inc.read_text().splitlines() if line.startswith("Vcomb "))
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    times = [float(words[k].rstrip("n")) for k in range(2, len(words), 2)]
    spans, start = [], times[0]
    for a, b in zip(times, times[1:]):
        if b - a > 0.1:
            spans.append((start, a))
            start = b
    return spans + [(start, times[-1])]


def test_tt_ff_comb_is_the_whole_combs_shorter_part():
    inc = ROOT / "benches" / "inc"
    whole, tt_ff = comb_spans(inc / "stim_model_ln.inc"), comb_spans(inc / "stim_model_ln_tt_ff.inc")
    # both start at each access's CLK rise - 0.1 ns; the tt/ff windows lie within the whole comb's
    assert [a for a, _ in tt_ff][:2] == [a for a, _ in whole][:2]
    assert all(any(a >= c - 1e-9 and b <= d + 1e-9 for c, d in whole) for a, b in tt_ff)
    assert sum(b - a for a, b in tt_ff) < 0.6 * sum(b - a for a, b in whole)


def fine_spans(deck):
    """The spans in ns where a deck's Vfine window source is at 1."""
    line = next(line for line in deck.read_text().splitlines() if line.startswith("Vfine "))
    words = line[line.index("PWL(") + 4:line.rindex(")")].split()
    points = [(float(words[k].rstrip("n")), float(words[k + 1])) for k in range(0, len(words), 2)]
    spans, start = [], None
    for time, level in points:
        if level == 1 and start is None:
            start = time
        elif level == 0 and start is not None:
            spans.append((start, previous))
            start = None
        previous = time
    if start is not None:
        spans.append((start, math.inf))
    return spans


def test_fine_spans_of_a_window_source(tmp_path):
    deck = tmp_path / "x.sp"
    deck.write_text("* x\nVfine fine 0 PWL(0 0 1.99n 0 2n 1 5n 1 5.01n 0 8n 0 8.01n 1)\n")
    assert fine_spans(deck) == [(2.0, 5.0), (8.01, math.inf)]


def test_pair_deck_steps_finely_over_every_window():
    spans = fine_spans(blocks.DECKS / "pair.sp")
    for edge in blocks.PAIR_EDGES_NS:
        # the CLK pin crosses within 0.5 ns of its source edge; the baseline is the 0.3 ns before
        lo, hi = edge - 0.3, edge + 0.5 + max(blocks.PAIR_WINDOW_NS.values())
        assert any(a <= lo and hi <= b for a, b in spans), (edge, spans)
