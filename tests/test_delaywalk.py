import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PERIOD = 125e-12
INF = np.inf


# edges through a chain

def test_follow_edges_adds_each_section():
    launch = PERIOD * np.arange(5)
    first = launch + 20e-12
    second = first + 90e-12
    table = measure.follow_edges(launch, [first, second])
    assert table[:, 0] == pytest.approx(first)
    assert table[:, 1] - launch == pytest.approx(np.full(5, 110e-12))


def test_follow_edges_takes_the_next_crossing_not_the_nearest():
    launch = np.array([0.0, PERIOD])
    node = np.array([-5e-12, 120e-12, 245e-12])
    table = measure.follow_edges(launch, [node])
    assert table[:, 0] == pytest.approx([120e-12, 245e-12])


def test_follow_edges_drops_edges_that_leave_the_record():
    launch = PERIOD * np.arange(3)
    node = launch[:2] + 30e-12
    assert measure.follow_edges(launch, [node]).shape == (2, 1)


@pytest.mark.parametrize("launch, stages", [
    (np.array([]), [np.array([1e-12])]),
    (np.array([0.0, np.nan]), [np.array([1e-12])]),
    (np.array([0.0]), []),
    (np.array([0.0]), [np.array([np.inf])]),
])
def test_follow_edges_refuses_bad_input(launch, stages):
    with pytest.raises(measure.BenchError):
        measure.follow_edges(launch, stages)


# settings seen by each edge

def test_settings_count_lines_switched_before_the_edge_passed():
    on = np.array([100e-12, 350e-12, 600e-12])
    off = np.full(3, INF)
    passage = np.array([[50e-12] * 3, [200e-12] * 3, [450e-12] * 3, [900e-12] * 3])
    settings, clean = measure.settings_seen(passage, on, off, 30e-12)
    assert list(settings) == [0, 1, 2, 3]
    assert clean.all()


def test_a_line_switched_off_counts_only_before():
    on = np.array([100e-12, 200e-12])
    off = np.array([INF, 500e-12])
    passage = np.array([[400e-12] * 2, [700e-12] * 2])
    settings, clean = measure.settings_seen(passage, on, off, 30e-12)
    assert list(settings) == [2, 1]
    assert clean.all()


def test_an_edge_near_a_switching_line_is_not_clean():
    on = np.array([100e-12, 350e-12])
    off = np.full(2, INF)
    passage = np.array([[110e-12, 200e-12], [200e-12, 340e-12], [200e-12, 200e-12]])
    settings, clean = measure.settings_seen(passage, on, off, 30e-12)
    assert list(clean) == [False, False, True]
    assert settings[2] == 1


def test_a_pattern_that_is_not_a_prefix_fails():
    on = np.array([500e-12, 100e-12])
    off = np.full(2, INF)
    with pytest.raises(measure.BenchError):
        measure.settings_seen(np.array([[300e-12, 300e-12]]), on, off, 30e-12)


def test_settings_refuse_mismatched_shapes():
    with pytest.raises(measure.BenchError):
        measure.settings_seen(np.zeros((2, 3)), np.zeros(2), np.zeros(2), 1e-12)


# table and figures

def test_setting_table_averages_clean_edges_only():
    delays = np.array([100.0, 102.0, 500.0, 110.0])
    settings = np.array([0, 0, 1, 1])
    clean = np.array([True, True, False, True])
    assert measure.setting_table(delays, settings, clean, 1) == pytest.approx([101.0, 110.0])


def test_setting_table_needs_every_setting():
    with pytest.raises(measure.BenchError):
        measure.setting_table(np.array([1.0, 2.0]), np.array([0, 2]), np.array([True, True]), 2)


@pytest.mark.parametrize("periods, worst", [
    ([PERIOD, PERIOD + 3e-12, PERIOD - 1e-12], 3e-12),
    ([PERIOD, PERIOD + 1e-12, PERIOD - 3e-12], -3e-12),
])
def test_period_error_picks_the_largest_magnitude_with_its_sign(periods, worst):
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.period_error(edges, PERIOD) == pytest.approx(worst, abs=1e-16)


def test_period_error_needs_two_edges():
    with pytest.raises(measure.BenchError):
        measure.period_error(np.array([1e-9]), PERIOD)


@pytest.mark.parametrize("table, middle", [
    ([0.0, 10.0, 40.0, 60.0, 100.0], 2),
    ([0.0, 45.0, 70.0, 90.0, 100.0], 1),
])
def test_nearest_middle(table, middle):
    assert measure.nearest_middle(table) == middle


def test_nearest_middle_refuses_nan():
    with pytest.raises(measure.BenchError):
        measure.nearest_middle([0.0, np.nan, 1.0])


# rerun after a time-step abort

def test_a_stopped_run_keeps_its_log_beside_the_rerun(tmp_path, monkeypatch):
    import delay
    calls = []

    def fake_run(text, folder, name, timeout_min=60):
        calls.append(text)
        log = Path(folder) / ("%s.log" % name)
        if len(calls) == 1:
            log.write_text("doAnalyses: TRAN:  Timestep too small; trouble with node \"pad\"\n")
            raise measure.BenchError("%s: timestep too small" % name)
        log.write_text("second run\n")
        raise measure.BenchError("%s: singular matrix" % name)

    monkeypatch.setattr(delay.spicerun, "run", fake_run)
    cor = {"name": "tt", "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(measure.BenchError, match="singular"):
        delay.simulate(cor, tmp_path, "walk", 0.7, "", 1e-9, step=2e-12)
    assert len(calls) == 2
    assert "tran 2e-12" in calls[0] and "tran 1e-12" in calls[1]
    assert "trouble with node \"pad\"" in (tmp_path / "walk_aborted.log").read_text()
    assert (tmp_path / "walk.log").read_text() == "second run\n"


def test_a_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    import delay
    calls = []

    def fake_run(text, folder, name, timeout_min=60):
        calls.append(text)
        (Path(folder) / ("%s.log" % name)).write_text("Error: unknown subckt rx_delay\n")
        raise measure.BenchError("%s: unknown subckt" % name)

    monkeypatch.setattr(delay.spicerun, "run", fake_run)
    cor = {"name": "tt", "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(measure.BenchError, match="unknown subckt"):
        delay.simulate(cor, tmp_path, "walk", 0.7, "", 1e-9, step=2e-12)
    assert len(calls) == 1
    assert not (tmp_path / "walk_aborted.log").exists()
