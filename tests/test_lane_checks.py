import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import prbs  # noqa: E402

UI = 62.5e-12
SENT = prbs.prbs7(320, seed=0x5A)
FIRST = 3.0e-9
LATENCY = 0.9e-9
BOUND = (0.87e-9, 0.93e-9)


def record(stream, skip=16, rows=19, latency=LATENCY):
    """Words as the flops hold them, row 0 starting at stream[skip], and its capture edge."""
    words = prbs.words(np.asarray(stream)[skip:skip + 8 * rows])
    return words, FIRST + skip * UI + latency


# bit check

def test_bit_check_passes_the_sent_stream_and_gives_its_latency():
    words, edge = record(SENT)
    check = measure.bit_check(words, SENT, edge, FIRST, UI, BOUND)
    assert (check.errors, check.compared, check.lag) == (0, 152, -16)
    assert check.latency == pytest.approx(LATENCY)


def test_bit_check_counts_errors_at_the_right_lag():
    stream = SENT.copy()
    stream[[20, 75, 140]] ^= 1
    words, edge = record(stream)
    check = measure.bit_check(words, SENT, edge, FIRST, UI, BOUND)
    assert (check.errors, check.lag) == (3, -16)


@pytest.mark.parametrize("shift", [1, -1, 8, 16])
def test_bit_check_fails_a_stream_outside_the_latency_bound(shift):
    # the same words captured SHIFT bits early or late against the edge
    words, edge = record(SENT, skip=16 + shift)
    with pytest.raises(measure.BenchError):
        measure.bit_check(words, SENT, edge - shift * UI, FIRST, UI, BOUND)


@pytest.mark.parametrize("stream", [
    prbs.prbs9(320, seed=0x1FF),
    prbs.prbs15(320, seed=0x7FFF),
    prbs.prbs7(320, seed=0x2B),     # the victim's polynomial, shifted by another seed
])
def test_bit_check_fails_an_aggressor_stream(stream):
    words, edge = record(stream)
    with pytest.raises(measure.BenchError):
        measure.bit_check(words, SENT, edge, FIRST, UI, BOUND)


@pytest.mark.parametrize("bound", [(0.93e-9, 0.87e-9), (-0.1e-9, 0.9e-9), (0.901e-9, 0.91e-9)])
def test_bit_check_refuses_an_empty_or_negative_bound(bound):
    words, edge = record(SENT)
    with pytest.raises(measure.BenchError):
        measure.bit_check(words, SENT, edge, FIRST, UI, bound)


def test_bit_check_refuses_garbled_words():
    with pytest.raises(measure.BenchError):
        measure.bit_check(np.full((4, 8), 2), SENT, FIRST + LATENCY, FIRST, UI, BOUND)
    with pytest.raises(measure.BenchError):
        measure.bit_check(np.zeros((0, 8)), SENT, FIRST + LATENCY, FIRST, UI, BOUND)


# worst aggressor skew

STEP = 0.5e-12
TIME = np.arange(0, 1.5e-9, STEP)


def triangle(peak_time, height, half_width):
    return height * np.clip(1 - np.abs(TIME - peak_time) / half_width, 0, None)


# a victim cursor with no ISI at its peak, and two narrow aggressors that hurt most
# 20 and 40 ps after the victim's edges
VICTIM = triangle(400e-12, 0.3, UI) + 0.1
LARGE = triangle(380e-12, 0.02, 10e-12) + 0.1
SMALL = triangle(360e-12, 0.01, 10e-12) + 0.1


def test_worst_skew_of_one_aggressor():
    result = measure.worst_aggressor_skew(TIME, VICTIM, [LARGE], UI, samples=125)
    assert result.skew == pytest.approx(20e-12, abs=0.6e-12)
    assert result.worst_mv == pytest.approx(280, abs=0.5)
    assert result.aligned_mv == pytest.approx(300, abs=0.5)
    assert result.quiet_mv == pytest.approx(300, abs=0.5)


@pytest.mark.parametrize("aggressors", [[LARGE, SMALL], [SMALL, LARGE]])
def test_worst_skew_follows_the_larger_aggressor_in_either_order(aggressors):
    result = measure.worst_aggressor_skew(TIME, VICTIM, aggressors, UI, samples=125)
    assert result.skew == pytest.approx(20e-12, abs=0.6e-12)
    assert result.worst_mv == pytest.approx(280, abs=0.5)


def test_worst_skew_of_the_smaller_aggressor_alone():
    result = measure.worst_aggressor_skew(TIME, VICTIM, [SMALL], UI, samples=125)
    assert result.skew == pytest.approx(40e-12, abs=0.6e-12)
    assert result.worst_mv == pytest.approx(290, abs=0.5)


def test_worst_skew_counts_isi_and_both_lobes_of_a_doublet():
    # post-cursor of 0.05 one UI after the peak, and lobes of +-15 mV one UI apart
    victim = VICTIM + triangle(400e-12 + UI, 0.05, 10e-12)
    doublet = triangle(370e-12, 0.015, 8e-12) - triangle(370e-12 + UI, 0.015, 8e-12)
    result = measure.worst_aggressor_skew(TIME, victim, [doublet], UI, samples=125)
    assert result.quiet_mv == pytest.approx(250, abs=0.5)
    assert result.worst_mv == pytest.approx(220, abs=0.5)
    assert result.skew == pytest.approx(30e-12, abs=0.6e-12)


def garble(kind):
    time, victim, aggressors = TIME.copy(), VICTIM.copy(), [LARGE.copy()]
    if kind == "nan":
        victim[100] = np.nan
    elif kind == "length":
        aggressors = [LARGE[:-5]]
    elif kind == "none":
        aggressors = []
    elif kind == "inverted":
        victim = -VICTIM
    elif kind == "truncated":
        keep = TIME < 420e-12
        time, victim, aggressors = TIME[keep], VICTIM[keep], [LARGE[keep]]
    elif kind == "time":
        time = time[::-1]
    return time, victim, aggressors


@pytest.mark.parametrize("kind", ["nan", "length", "none", "inverted", "truncated", "time"])
def test_worst_skew_refuses_garbled_input(kind):
    time, victim, aggressors = garble(kind)
    with pytest.raises(measure.BenchError):
        measure.worst_aggressor_skew(time, victim, aggressors, UI, samples=125)


# clock phase in code windows

PERIOD = 125e-12


def clock(phases, windows, drift=0.0, step=0.5e-12, edge=20e-12):
    """8 GHz clock whose rising edges sit at k PERIOD + PHASES[w] inside window w."""
    time = np.arange(0, windows[-1][1], step)
    rises = []
    for (start, stop), phase in zip(windows, phases):
        k = np.arange(np.ceil((start - phase) / PERIOD), np.floor((stop - phase) / PERIOD) + 1)
        rises += list(k * PERIOD + phase + drift * np.arange(k.size))
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1)
        wave -= np.clip((time - rise - PERIOD / 2) / edge + 0.5, 0, 1)
    return time, 0.7 * wave


WINDOWS = [(0.0, 1.0e-9), (1.0e-9, 1.75e-9), (1.75e-9, 2.5e-9)]

@pytest.mark.parametrize("aggressors", [[LARGE, SMALL], [SMALL, LARGE]])
def test_skew_table_holds_the_eye_and_best_phase_at_every_skew(aggressors):
    result = measure.worst_aggressor_skew(TIME, VICTIM, aggressors, UI, samples=125)
    assert len(result.eyes_mv) == len(result.phases) == 125
    worst = round(result.skew / UI * 125)
    assert result.eyes_mv[worst] == pytest.approx(result.worst_mv)
    assert min(result.eyes_mv) == pytest.approx(result.worst_mv)
    assert result.eyes_mv[0] == pytest.approx(result.aligned_mv)
    # with the edges in step the aggressors hurt 20 and 40 ps ahead of the victim's peak,
    # which stays the best phase: 400 ps is 50 steps of 0.5 ps past a whole UI
    assert result.phases[0] == 50
    assert max(result.eyes_mv) == pytest.approx(300, abs=0.5)
