"""The model bench's comparison and its long schedule."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
from estimator import EstimateError  # noqa: E402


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
