import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flowreports  # noqa: E402
from flowreports import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return flowreports.read(CASES / name)


# global routing

def test_clean_congestion_table_has_no_overflow():
    assert flowreports.grt_overflow(text("flow_grt_clean.log")) == 0


def test_overflow_is_the_total_of_the_final_table():
    assert flowreports.grt_overflow(text("flow_grt_overflow.log")) == 4273


@pytest.mark.parametrize("name", ["flow_grt_cut.log", "flow_grt_sum.log", "flow_grt_missing.log"])
def test_cut_or_inconsistent_congestion_table_fails(name):
    with pytest.raises(ReportError):
        flowreports.grt_overflow(text(name))


def test_missing_log_fails():
    with pytest.raises(ReportError):
        flowreports.read(CASES / "flow_no_such.log")


# detailed routing and antennas

def test_drc_report_counts_each_violation():
    assert flowreports.drc_count(text("flow_drc_two.rpt")) == 2
    assert flowreports.drc_count(text("flow_drc_clean.rpt")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flowreports.drc_count(text("flow_drc_garbled.rpt"))


def test_router_count_and_antennas_are_the_last_ones():
    log = text("flow_drt_clean.log")
    assert flowreports.drt_violations(log) == 0
    assert flowreports.antenna_violations(log) == 0
    log = text("flow_drt_left.log")
    assert flowreports.drt_violations(log) == 2
    assert flowreports.antenna_violations(log) == 1


def test_unfinished_routing_fails():
    log = text("flow_drt_cut.log")
    with pytest.raises(ReportError):
        flowreports.drt_violations(log)
    with pytest.raises(ReportError):
        flowreports.antenna_violations(log)


# timing

@pytest.mark.parametrize("name", ["flow_sta_slow.log", "flow_sta_reversed.log"])
def test_worst_slack_of_the_groups_in_either_order(name):
    log = text(name)
    assert flowreports.worst_slack(log, "setup") == pytest.approx(12.34)
    assert flowreports.worst_slack(log, "hold") == pytest.approx(-3.10)


def test_garbled_or_missing_slack_fails():
    with pytest.raises(ReportError):
        flowreports.worst_slack(text("flow_sta_garbled.log"), "setup")
    with pytest.raises(ReportError):
        flowreports.worst_slack(text("flow_grt_clean.log"), "hold")


# cost

@pytest.mark.parametrize("name", ["flow_steps_rising.log", "flow_steps_falling.log"])
def test_step_cost_sums_time_and_keeps_the_largest_memory(name):
    wall, cpu, peak = flowreports.step_cost(text(name))
    assert wall == pytest.approx(14.93 + 98.15 + 3723.50)
    assert cpu == pytest.approx(38.36 + 0.39 + 153.72 + 19.54 + 9000.0 + 10.0)
    assert peak == pytest.approx(2.0)


def test_step_log_without_time_fails():
    with pytest.raises(ReportError):
        flowreports.step_cost(text("flow_drt_cut.log"))


def test_congestion_error_gives_the_table_overflow():
    assert flowreports.grt_congestion_error(text("flow_grt_congestion_error.log")) == 4273


@pytest.mark.parametrize("name", ["flow_grt_other_error.log", "flow_grt_overflow.log"])
def test_other_or_no_error_is_no_congestion_stop(name):
    with pytest.raises(ReportError):
        flowreports.grt_congestion_error(text(name))


def flow_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_outside_signoff_needs_its_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    bench = flow_bench()
    with pytest.raises(ReportError):
        bench.run_folder([])
    assert bench.run_folder([str(tmp_path / "sta")]) == tmp_path / "sta"
    assert (tmp_path / "sta").is_dir()


def test_overflow_stop_leaves_global_routing_to_run_again(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    run = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run)
    monkeypatch.setattr(run, "RECORD", tmp_path / "record.json")
    record = {"done": {"synth": "a", "floorplan": "b", "place": "b", "cts": "b", "grt": "b"}}
    run.stop_on_overflow(record, 4273)
    saved = json.loads((tmp_path / "record.json").read_text())
    assert saved["stopped"] == "global routing overflow 4273"
    assert "grt" not in saved["done"] and saved["done"]["cts"] == "b"
