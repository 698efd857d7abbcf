import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PERIOD = 125e-12
UI = PERIOD / 2


def clock(count, first=0.0, period=PERIOD):
    return first + period * np.arange(count)


# missed clock edges

def test_missed_edges_none_on_a_running_clock():
    assert measure.missed_edges(clock(40), 1e-9, 4e-9, PERIOD) == 0


def test_missed_edges_counts_a_gap_of_three_periods_as_two():
    edges = np.delete(clock(40), [20, 21])
    assert measure.missed_edges(edges, 1e-9, 4e-9, PERIOD) == 2


def test_missed_edges_counts_a_clock_that_stops_before_the_end():
    edges = clock(24)
    assert measure.missed_edges(edges, 1e-9, 4.875e-9, PERIOD) == 16


def test_missed_edges_counts_every_period_of_a_dead_clock():
    assert measure.missed_edges(np.array([]), 1e-9, 2e-9, PERIOD) == 8


def test_missed_edges_ignores_a_short_period_jitter():
    edges = clock(40) + np.where(np.arange(40) % 2, 20e-12, -20e-12)
    assert measure.missed_edges(edges, 1e-9, 4e-9, PERIOD) == 0


@pytest.mark.parametrize("edges, start, stop", [
    (np.array([0.0, np.nan]), 0.0, 1e-9),
    (np.array([2e-10, 1e-10]), 0.0, 1e-9),
    (clock(8), 0.0, 2e-10),
])
def test_missed_edges_refuses_bad_input(edges, start, stop):
    with pytest.raises(measure.BenchError):
        measure.missed_edges(edges, start, stop, PERIOD)


# CK to CKB spacing

def test_spacing_error_of_a_late_ckb():
    ck = clock(20)
    ckb = ck + UI + 3e-12
    assert measure.spacing_error(ck, ckb, 0.0, 3e-9) == pytest.approx(3e-12)


def test_spacing_error_changes_sign_when_ck_and_ckb_swap():
    ck = clock(20)
    ckb = ck + UI + 3e-12
    assert measure.spacing_error(ckb, ck, 0.0, 3e-9) == pytest.approx(-3e-12)


def test_spacing_error_reads_only_its_window():
    ck = clock(40)
    ckb = ck + UI + np.where(ck < 2e-9, 8e-12, 1e-12)
    assert measure.spacing_error(ck, ckb, 2.2e-9, 4e-9) == pytest.approx(1e-12)


def test_spacing_error_refuses_a_ckb_that_stops():
    ck = clock(20)
    ckb = ck[:2] + UI
    with pytest.raises(measure.BenchError):
        measure.spacing_error(ck, ckb, 0.0, 3e-9)


def test_spacing_error_refuses_garbled_edges():
    ck = clock(20)
    ckb = ck + UI
    ckb[5] = np.nan
    with pytest.raises(measure.BenchError):
        measure.spacing_error(ck, ckb, 0.0, 3e-9)


# offset of one clock from another

def test_edge_offset_of_a_late_clock():
    ck = clock(20)
    assert measure.edge_offset(ck, ck + 8.7e-12, 0.0, 3e-9, PERIOD) == pytest.approx(8.7e-12)


def test_edge_offset_of_an_early_clock_is_negative():
    ck = clock(20)
    assert measure.edge_offset(ck, ck - 2e-12, 0.0, 3e-9, PERIOD) == pytest.approx(-2e-12)


def test_edge_offset_refuses_a_clock_half_a_period_away():
    ck = clock(20)
    with pytest.raises(measure.BenchError):
        measure.edge_offset(ck, ck + UI, 0.0, 3e-9, PERIOD)


def test_edge_offset_refuses_a_missing_clock():
    with pytest.raises(measure.BenchError):
        measure.edge_offset(clock(20), np.array([]), 0.0, 3e-9, PERIOD)


# worst of several

@pytest.mark.parametrize("values, key, worst", [
    ({"a": 1.0, "b": -2.0}, "b", 2.0),
    ({"b": -2.0, "a": 1.0}, "b", 2.0),
    ({"a": 3.0, "b": -2.0}, "a", 3.0),
    ({"b": -2.0, "a": 3.0}, "a", 3.0),
])
def test_worst_magnitude_in_either_order(values, key, worst):
    assert measure.worst_magnitude(values) == (key, worst)


@pytest.mark.parametrize("values", [{}, {"a": np.nan}, {"a": 1.0, "b": np.inf}])
def test_worst_magnitude_refuses_bad_input(values):
    with pytest.raises(measure.BenchError):
        measure.worst_magnitude(values)


# bisection of the settings that stop the clock

@pytest.mark.parametrize("first", [65, 96, 127])
def test_first_stopping_finds_the_lowest_stopping_setting(first):
    tried = []

    def stops(setting):
        tried.append(setting)
        return setting >= first

    assert measure.first_stopping(stops, 64, 127) == first
    assert len(tried) <= 9


def test_first_stopping_refuses_a_top_that_passes():
    with pytest.raises(measure.BenchError):
        measure.first_stopping(lambda setting: False, 64, 127)


def test_first_stopping_refuses_a_bottom_that_stops():
    with pytest.raises(measure.BenchError):
        measure.first_stopping(lambda setting: True, 64, 127)
