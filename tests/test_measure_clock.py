import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = measure.CLOCK_PERIOD


def square(time, delay=0.0, high=0.5, rise=20e-12):
    """0 to 1 V clock, linear edges, crossing 0.5 V at delay + k*PERIOD (rise) and
    delay + high*PERIOD + k*PERIOD (fall)."""
    phase = np.mod(time - delay + rise / 2, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high * PERIOD) / rise, 0, 1)
    return up - down


TIME = np.arange(0, 1e-9, 0.7e-12)


def test_rising_and_falling_crossings():
    wave = square(TIME, delay=30e-12, high=0.4)
    rise = measure.crossings(TIME, wave, 0.5, "rise")
    fall = measure.crossings(TIME, wave, 0.5, "fall")
    assert rise[:3] == pytest.approx([30e-12, 155e-12, 280e-12], abs=0.05e-12)
    assert fall[:3] == pytest.approx([80e-12, 205e-12, 330e-12], abs=0.05e-12)


def test_crossing_is_interpolated_between_samples():
    time = np.array([0.0, 10e-12])
    wave = np.array([0.0, 1.0])
    assert measure.crossings(time, wave, 0.25, "rise") == pytest.approx([2.5e-12])
    assert measure.crossings(time, wave, 0.25, "fall").size == 0


def test_both_edges_in_time_order():
    wave = square(TIME, delay=30e-12, high=0.4)
    both = measure.crossings(TIME, wave, 0.5, "both")
    assert both[:4] == pytest.approx([30e-12, 80e-12, 155e-12, 205e-12], abs=0.05e-12)
    assert both.size == (measure.crossings(TIME, wave, 0.5, "rise").size
                         + measure.crossings(TIME, wave, 0.5, "fall").size)


def test_sample_at_the_level_is_one_crossing():
    time = np.arange(5) * 1e-12
    assert measure.crossings(time, [0.0, 0.5, 1.0, 0.5, 0.0], 0.5, "rise") == pytest.approx([1e-12])
    assert measure.crossings(time, [0.0, 0.5, 1.0, 0.5, 0.0], 0.5, "fall") == pytest.approx([3e-12])


def test_delay_and_its_edges():
    reference = square(TIME, delay=10e-12)
    wave = square(TIME, delay=47e-12, high=0.3)
    assert measure.delay(TIME, reference, wave, 0.5, 0.5, "rise") == pytest.approx(37e-12, abs=0.05e-12)
    # falling edges: the reference falls at half a period, the wave at 0.3 of one
    assert measure.delay(TIME, reference, wave, 0.5, 0.5, "fall") == pytest.approx(37e-12 - 25e-12, abs=0.05e-12)
    assert measure.delay(TIME, wave, reference, 0.5, 0.5, "rise") == pytest.approx(PERIOD - 37e-12, abs=0.05e-12)


def test_duty():
    assert measure.duty(TIME, square(TIME, high=0.4), 0.5) == pytest.approx(0.4, abs=1e-3)
    assert measure.duty(TIME, 1 - square(TIME, high=0.4), 0.5) == pytest.approx(0.6, abs=1e-3)


def test_table_figures():
    figures = measure.table_figures(np.array([100.0, 103.0, 104.0, 110.25]) * 1e-12)
    assert figures["range_ui"] == pytest.approx(10.25 / 62.5)
    assert figures["max_step_ui"] == pytest.approx(6.25 / 62.5)
    assert figures["min_step_ui"] == pytest.approx(1.0 / 62.5)


def test_table_figures_in_another_unit():
    figures = measure.table_figures([100.0, 103.0, 104.0, 110.25], ui=125.0)
    assert figures["max_step_ui"] == pytest.approx(6.25 / 125)


@pytest.mark.parametrize("table", [[100.0, 104.0, 102.0, 106.0], [100.0, 98.0, 102.0, 106.0]])
def test_non_monotonic_table_gives_negative_min_step(table):
    figures = measure.table_figures(np.array(table) * 1e-12)
    assert figures["min_step_ui"] == pytest.approx(-2.0 / 62.5)


def test_falling_table_gives_negative_range():
    figures = measure.table_figures(np.array([106.0, 100.0]) * 1e-12)
    assert figures["range_ui"] == pytest.approx(-6.0 / 62.5)


def test_garbled_trace_raises():
    data = np.loadtxt(CASES / "clock_garbled.txt")
    with pytest.raises(measure.BenchError):
        measure.crossings(data[:, 0], data[:, 1], 0.35, "rise")


@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0.0, 1e-12, 2e-12], [0.0, 1.0]),
    ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
])
def test_bad_trace_raises(time, wave):
    with pytest.raises(measure.BenchError):
        measure.crossings(time, wave, 0.5, "rise")


def test_bad_edge_name_raises():
    with pytest.raises(measure.BenchError):
        measure.crossings(TIME, square(TIME), 0.5, "rising")
    with pytest.raises(measure.BenchError):
        measure.crossings(TIME, square(TIME), 0.5, None)


def test_missing_edges_raise():
    flat = np.zeros_like(TIME)
    with pytest.raises(measure.BenchError):
        measure.delay(TIME, square(TIME), flat, 0.5, 0.5)
    with pytest.raises(measure.BenchError):
        measure.duty(TIME, flat, 0.5)


@pytest.mark.parametrize("table", [[], [100.0], [100.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_bad_table_raises(table):
    with pytest.raises(measure.BenchError):
        measure.table_figures(table)


def test_skew_takes_the_worse_edge_in_either_order():
    ck = square(TIME, delay=20e-12)
    # complement rises 3 ps after ck falls and falls 1 ps before ck rises
    ckb = 1 - square(TIME, delay=19e-12, high=66.5e-12 / PERIOD)
    assert measure.skew(TIME, ck, ckb, 0.5) == pytest.approx(3e-12, abs=0.05e-12)
    # complement falls 4 ps after ck rises and rises 1 ps before ck falls
    ckb = 1 - square(TIME, delay=24e-12, high=57.5e-12 / PERIOD)
    assert measure.skew(TIME, ck, ckb, 0.5) == pytest.approx(4e-12, abs=0.05e-12)
    assert measure.skew(TIME, ckb, ck, 0.5) == pytest.approx(-4e-12, abs=0.05e-12)


# spacing of CKB after CK

def test_following_spacing_takes_the_next_crossing_of_the_second_wave():
    ck = np.array([100e-12, 225e-12, 350e-12])
    ckb = np.array([40e-12, 163.5e-12, 290e-12, 414e-12])
    spacing = measure.following_spacing(ck, ckb, 125e-12)
    assert spacing == pytest.approx([63.5e-12, 65e-12, 64e-12])


def test_following_spacing_is_not_symmetric_in_its_waves():
    ck = np.array([100e-12, 225e-12, 350e-12])
    ckb = np.array([163.5e-12, 290e-12, 414e-12])
    assert measure.following_spacing(ckb[:2], ck, 125e-12) == pytest.approx([61.5e-12, 60e-12])


def test_following_spacing_without_a_later_crossing_fails():
    with pytest.raises(measure.BenchError):
        measure.following_spacing(np.array([100e-12, 225e-12]), np.array([163.5e-12]), 125e-12)


def test_following_spacing_past_a_period_fails():
    with pytest.raises(measure.BenchError, match="within"):
        measure.following_spacing(np.array([100e-12, 225e-12]), np.array([163.5e-12, 360e-12]), 125e-12)
