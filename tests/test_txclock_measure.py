import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = 62.5e-12
VDD = 0.7
STEP = 0.25e-12
TIME = np.arange(0, 1e-9, STEP)

# a leg is on past these gate levels
PU_ON_BELOW = 0.45
PD_ON_ABOVE = 0.25
SWING = 10e-12


def clock(high, period=2 * UI, start=20e-12, edge=10e-12, drift=0.0):
    """0 to VDD clock with linear edges, rising through VDD/2 at start + k period and
    falling HIGH later; DRIFT stretches each high time by that much more than the last."""
    points = [(0.0, 0.0)]
    k = 0
    while start + k * period < TIME[-1]:
        rise = start + k * period
        fall = rise + high + k * drift
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
        k += 1
    t, v = zip(*points)
    return np.interp(TIME, t, v)


def ramps(edges):
    """Gate wave from (start, from, to) ramps of SWING each, held between them."""
    points = [(0.0, edges[0][1])]
    for start, low, high in edges:
        points += [(start, low), (start + SWING, high)]
    t, v = zip(*points)
    return np.interp(TIME, t, v)


def segment(pu_lag, pd_lag):
    """Gates of one segment over three clock cycles.

    On rising pad edge k both gates fall from VDD, gn at the edge and gp PU_LAG[k]
    later; on falling edge k both rise from 0, gp at the edge and gn PD_LAG[k] later.
    The pull-down turns off 6.43 ps into its ramp, the pull-up on 3.57 ps into its
    own, so the rising overlap is 2.857 ps - PU_LAG, and the falling one 2.857 ps -
    PD_LAG.
    """
    gp, gn = [], []
    for k, (a, b) in enumerate(zip(pu_lag, pd_lag)):
        rise = 100e-12 + k * 2 * UI
        fall = rise + UI
        gn += [(rise, VDD, 0.0), (fall + b, 0.0, VDD)]
        gp += [(rise + a, VDD, 0.0), (fall, 0.0, VDD)]
    return ramps(gp), ramps(gn)


OVERLAP_AT_ZERO_LAG = SWING * (1 - PD_ON_ABOVE / VDD) - SWING * (1 - PU_ON_BELOW / VDD)


# clock_uis

def test_high_and_low_times_of_a_clock():
    high, low = measure.clock_uis(TIME, clock(56.25e-12), VDD / 2)
    assert high == pytest.approx(56.25e-12, abs=0.05e-12)
    assert low == pytest.approx(68.75e-12, abs=0.05e-12)


def test_high_and_low_times_in_the_other_order():
    high, low = measure.clock_uis(TIME, clock(66e-12), VDD / 2)
    assert high == pytest.approx(66e-12, abs=0.05e-12)
    assert low == pytest.approx(59e-12, abs=0.05e-12)


def test_a_clock_still_moving_raises():
    with pytest.raises(measure.BenchError, match="not settled"):
        measure.clock_uis(TIME, clock(60e-12, drift=0.5e-12), VDD / 2)


def test_a_clock_that_never_crosses_raises():
    with pytest.raises(measure.BenchError, match="two full cycles"):
        measure.clock_uis(TIME, clock(60e-12), 0.9)


def test_garbled_clock_raises():
    data = np.loadtxt(CASES / "clock_garbled.txt")
    with pytest.raises(measure.BenchError):
        measure.clock_uis(data[:, 0], data[:, 1], VDD / 2)


# leg_overlap

def test_overlap_of_each_edge_and_the_worst_one():
    gp, gn = segment(pu_lag=[5e-12, 3e-12, 4e-12], pd_lag=[1e-12, 2e-12, 1.5e-12])
    rising, falling = measure.leg_overlap(TIME, gp, gn, PU_ON_BELOW, PD_ON_ABOVE)
    assert OVERLAP_AT_ZERO_LAG == pytest.approx(2.857e-12, abs=0.001e-12)
    assert rising == pytest.approx(OVERLAP_AT_ZERO_LAG - 3e-12, abs=0.05e-12)
    assert falling == pytest.approx(OVERLAP_AT_ZERO_LAG - 1e-12, abs=0.05e-12)


def test_overlap_with_the_edges_swapped():
    gp, gn = segment(pu_lag=[1e-12, 2e-12, 1.5e-12], pd_lag=[5e-12, 3e-12, 4e-12])
    rising, falling = measure.leg_overlap(TIME, gp, gn, PU_ON_BELOW, PD_ON_ABOVE)
    assert rising == pytest.approx(OVERLAP_AT_ZERO_LAG - 1e-12, abs=0.05e-12)
    assert falling == pytest.approx(OVERLAP_AT_ZERO_LAG - 3e-12, abs=0.05e-12)
    assert rising > 0 > falling


def test_a_gate_that_never_switches_raises():
    gp, gn = segment(pu_lag=[5e-12] * 3, pd_lag=[1e-12] * 3)
    with pytest.raises(measure.BenchError):
        measure.leg_overlap(TIME, np.full_like(gp, VDD), gn, PU_ON_BELOW, PD_ON_ABOVE)


def test_an_edge_without_its_partner_raises():
    gp, gn = segment(pu_lag=[40e-12, 3e-12, 4e-12], pd_lag=[1e-12] * 3)
    with pytest.raises(measure.BenchError, match="no partner"):
        measure.leg_overlap(TIME, gp, gn, PU_ON_BELOW, PD_ON_ABOVE, window=20e-12)


def test_garbled_gates_raise():
    data = np.loadtxt(CASES / "txclock_gates_truncated.txt")
    with pytest.raises(measure.BenchError):
        measure.leg_overlap(data[:, 0], data[:, 1], data[:, 2], PU_ON_BELOW, PD_ON_ABOVE)
    gp, gn = segment(pu_lag=[5e-12] * 3, pd_lag=[1e-12] * 3)
    gn[1000] = np.nan
    with pytest.raises(measure.BenchError, match="NaN"):
        measure.leg_overlap(TIME, gp, gn, PU_ON_BELOW, PD_ON_ABOVE)


# threshold_crossing

def test_threshold_of_a_sweep():
    gate = np.linspace(0, VDD, 71)
    current = 1e-6 * np.exp((gate - 0.3) / 0.03)
    assert measure.threshold_crossing(gate, current, 1e-6) == pytest.approx(0.3, abs=1e-3)


def test_a_sweep_that_never_reaches_the_level_raises():
    gate = np.linspace(0, VDD, 71)
    with pytest.raises(measure.BenchError, match="never"):
        measure.threshold_crossing(gate, 1e-9 * gate, 1e-6)


# edge_delays

def test_rising_and_falling_delays():
    reference = clock(60e-12)
    later = clock(60e-12 - 3e-12, start=20e-12 + 40e-12)
    rising, falling = measure.edge_delays(TIME, reference, VDD / 2, later, VDD / 2)
    assert rising == pytest.approx(40e-12, abs=0.05e-12)
    assert falling == pytest.approx(37e-12, abs=0.05e-12)


def test_delays_in_the_other_order():
    reference = clock(60e-12)
    later = clock(60e-12 + 3e-12, start=20e-12 + 40e-12)
    rising, falling = measure.edge_delays(TIME, reference, VDD / 2, later, VDD / 2)
    assert rising == pytest.approx(40e-12, abs=0.05e-12)
    assert falling == pytest.approx(43e-12, abs=0.05e-12)


def test_delay_without_output_edges_raises():
    with pytest.raises(measure.BenchError, match="no output edge"):
        measure.edge_delays(TIME, clock(60e-12), VDD / 2, np.zeros_like(TIME), VDD / 2)


# driver_overlap

def test_overlap_between_segments_is_the_worst_pair():
    early_gp, early_gn = segment(pu_lag=[5e-12] * 3, pd_lag=[5e-12] * 3)
    late_gp, late_gn = segment(pu_lag=[1e-12] * 3, pd_lag=[2e-12] * 3)
    rising, falling = measure.driver_overlap(TIME, [early_gp, late_gp], [early_gn, late_gn],
                                             PU_ON_BELOW, PD_ON_ABOVE)
    assert rising == pytest.approx(OVERLAP_AT_ZERO_LAG - 1e-12, abs=0.05e-12)
    assert falling == pytest.approx(OVERLAP_AT_ZERO_LAG - 2e-12, abs=0.05e-12)


def test_overlap_between_segments_in_the_other_order():
    early_gp, early_gn = segment(pu_lag=[5e-12] * 3, pd_lag=[5e-12] * 3)
    late_gp, late_gn = segment(pu_lag=[1e-12] * 3, pd_lag=[2e-12] * 3)
    rising, falling = measure.driver_overlap(TIME, [late_gp, early_gp], [late_gn, early_gn],
                                             PU_ON_BELOW, PD_ON_ABOVE)
    assert rising == pytest.approx(OVERLAP_AT_ZERO_LAG - 1e-12, abs=0.05e-12)
    assert falling == pytest.approx(OVERLAP_AT_ZERO_LAG - 2e-12, abs=0.05e-12)


def test_pull_up_of_one_segment_against_pull_down_of_another():
    gp_only, _ = segment(pu_lag=[0.0] * 3, pd_lag=[5e-12] * 3)
    _, gn_only = segment(pu_lag=[5e-12] * 3, pd_lag=[0.0] * 3)
    rising, falling = measure.driver_overlap(TIME, [gp_only], [gn_only], PU_ON_BELOW, PD_ON_ABOVE)
    assert rising == pytest.approx(OVERLAP_AT_ZERO_LAG, abs=0.05e-12)
    assert falling == pytest.approx(OVERLAP_AT_ZERO_LAG, abs=0.05e-12)


def test_no_enabled_legs_raises():
    gp, gn = segment(pu_lag=[5e-12] * 3, pd_lag=[1e-12] * 3)
    with pytest.raises(measure.BenchError, match="no enabled"):
        measure.driver_overlap(TIME, np.empty((0, TIME.size)), [gn], PU_ON_BELOW, PD_ON_ABOVE)


# transition_times

def test_rise_and_fall_times():
    wave = clock(60e-12, edge=10e-12)
    rise, fall = measure.transition_times(TIME, wave)
    assert rise == pytest.approx(6e-12, abs=0.05e-12)
    assert fall == pytest.approx(6e-12, abs=0.05e-12)


def test_unequal_rise_and_fall_in_both_orders():
    slow_rise = np.interp(TIME, [0, 100e-12, 120e-12, 200e-12, 205e-12, 300e-12, 320e-12, 400e-12,
                                 405e-12, 1e-9], [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    rise, fall = measure.transition_times(TIME, slow_rise)
    assert rise == pytest.approx(12e-12, abs=0.05e-12)
    assert fall == pytest.approx(3e-12, abs=0.05e-12)
    rise, fall = measure.transition_times(TIME, 1 - slow_rise)
    assert rise == pytest.approx(3e-12, abs=0.05e-12)
    assert fall == pytest.approx(12e-12, abs=0.05e-12)


def test_flat_or_garbled_waveform_raises():
    with pytest.raises(measure.BenchError, match="does not switch"):
        measure.transition_times(TIME, np.full_like(TIME, 0.3))
    data = np.loadtxt(CASES / "clock_garbled.txt")
    with pytest.raises(measure.BenchError):
        measure.transition_times(data[:, 0], data[:, 1])
