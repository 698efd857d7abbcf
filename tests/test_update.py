import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-12
LOAD = 1e-9
NEXT = 2.2e-9


def far_end(old, new, bump, bump_at=1.06e-9, width=15e-12):
    """Level stepping from OLD to NEW at 1.15 ns with a Gaussian BUMP on top."""
    time = np.arange(0, 2.3e-9, STEP)
    level = old + (new - old) / (1 + np.exp(-(time - 1.15e-9) / 5e-12))
    return time, level + bump * np.exp(-0.5 * ((time - bump_at) / width) ** 2)


# glitch beyond the old and new levels

def test_glitch_above_both_levels():
    time, v = far_end(0.176, 0.171, 0.012)
    result = measure.update_glitch(time, v, LOAD, NEXT, 100e-12, 200e-12)
    assert result.old == pytest.approx(0.176, abs=1e-5)
    assert result.new == pytest.approx(0.171, abs=1e-5)
    assert result.excursion == pytest.approx(0.012, abs=2e-4)


def test_glitch_below_both_levels():
    time, v = far_end(0.171, 0.176, -0.007)
    result = measure.update_glitch(time, v, LOAD, NEXT, 100e-12, 200e-12)
    assert result.excursion == pytest.approx(0.007, abs=2e-4)


def test_glitch_past_the_new_level():
    # 4 mV undershoot after a step down counts from the new, lower level
    time, v = far_end(0.176, 0.171, -0.004, bump_at=1.3e-9)
    assert measure.update_glitch(time, v, LOAD, NEXT, 100e-12, 200e-12).excursion == \
        pytest.approx(0.004, abs=2e-4)


def test_clean_step_has_no_glitch():
    for old, new in ((0.176, 0.171), (0.171, 0.176)):
        time, v = far_end(old, new, 0.0)
        assert measure.update_glitch(time, v, LOAD, NEXT, 100e-12, 200e-12).excursion < 1e-6


def test_glitch_inside_the_step_does_not_count():
    # a 3 mV overshoot on a 5 mV step stays within the two levels once it is past the old one
    time, v = far_end(0.171, 0.176, -0.003, bump_at=1.25e-9)
    assert measure.update_glitch(time, v, LOAD, NEXT, 100e-12, 200e-12).excursion < 1e-6


def test_unsettled_level_fails():
    time, v = far_end(0.176, 0.171, 0.0)
    v = v + 0.01 * (time > 2.1e-9)
    with pytest.raises(measure.BenchError, match="not settled"):
        measure.update_glitch(time, v, LOAD, NEXT, 100e-12, 200e-12)


def test_glitch_garbled_input_fails():
    data = np.loadtxt(CASES / "update_far_end_nan.txt")
    with pytest.raises(measure.BenchError):
        measure.update_glitch(data[:, 0], data[:, 1], 0.5e-9, 1.3e-9, 0.2e-9, 0.2e-9)
    time, v = far_end(0.176, 0.171, 0.0)
    with pytest.raises(measure.BenchError):
        measure.update_glitch(time, v[:-1], LOAD, NEXT, 100e-12, 200e-12)
    with pytest.raises(measure.BenchError):
        measure.update_glitch(time, v, NEXT, LOAD, 100e-12, 200e-12)
    with pytest.raises(measure.BenchError, match="fewer than two"):
        measure.update_glitch(time, v, LOAD, 5e-9, 100e-12, 200e-12)


# skew of the enables

def edge(time, at, rising):
    ramp = np.clip((time - at) / 10e-12 + 0.5, 0, 1)
    return 0.7 * (ramp if rising else 1 - ramp)


def test_skew_of_mixed_edges():
    time = np.arange(0, 200e-12, 0.5e-12)
    signals = [edge(time, 100e-12, True)] + [edge(time, 96e-12 + k * 1e-12, False) for k in range(5)]
    assert measure.switch_skew(time, signals, 0.35, 50e-12) == pytest.approx(4e-12, abs=1e-14)
    assert measure.switch_skew(time, signals[::-1], 0.35, 50e-12) == pytest.approx(4e-12, abs=1e-14)


def test_skew_ignores_edges_before_start():
    time = np.arange(0, 200e-12, 0.5e-12)
    early = edge(time, 20e-12, True) - edge(time, 120e-12, True) + 0.0
    late = edge(time, 123e-12, False)
    assert measure.switch_skew(time, [early, late], 0.35, 50e-12) == pytest.approx(3e-12, abs=1e-14)


def test_skew_missing_edge_fails():
    time = np.arange(0, 200e-12, 0.5e-12)
    with pytest.raises(measure.BenchError, match="does not cross"):
        measure.switch_skew(time, [edge(time, 100e-12, True), np.zeros_like(time)], 0.35, 50e-12)
    with pytest.raises(measure.BenchError):
        measure.switch_skew(time, [edge(time, 100e-12, True)], 0.35, 50e-12)
    with pytest.raises(measure.BenchError):
        measure.switch_skew(time, [edge(time, 100e-12, True), np.full_like(time, np.nan)], 0.35, 50e-12)
