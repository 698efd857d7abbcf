import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import calrtl  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def replica(pu_unit, pd_unit):
    """Replica with unit legs of pu_unit and pd_unit ohm against 50 ohm to mid-rail."""
    def decide(rep_dir, pu, pd):
        if rep_dir:
            z = pu_unit / pu if pu else float("inf")
            return int(VDD / 2 + VDD / 2 * 50 / (50 + z) > 0.75 * VDD)
        z = pd_unit / pd if pd else float("inf")
        return int(VDD / 2 - VDD / 2 * 50 / (50 + z) > 0.25 * VDD)
    return decide


# the sequencer in Verilator

@pytest.mark.parametrize("pu_unit, pd_unit, expected", [
    (1730.0, 2060.0, (34, 41)),
    (2060.0, 1730.0, (41, 34)),
    (1255.0, 1320.0, (25, 26)),
])
def test_known_answer(calrtl_binary, tmp_path, pu_unit, pd_unit, expected):
    result = calrtl.search(replica(pu_unit, pd_unit), calrtl_binary, tmp_path)
    assert (result["pu_code"], result["pd_code"]) == expected
    assert (result["found_pu"], result["found_pd"]) == expected
    assert result["cal_fail"] == 0
    assert result["cal_word_clocks"] == 61
    assert len(result["trials"]) == 12


def test_trials_msb_first(calrtl_binary, tmp_path):
    trials = calrtl.search(replica(1730.0, 2060.0), calrtl_binary, tmp_path)["trials"]
    # pull-up first with the pull-down code at 0, then pull-down at the found pull-up code
    assert [state for state, _ in trials[:6]] == [(1, code, 0) for code in (32, 48, 40, 36, 34, 35)]
    assert [decision for _, decision in trials[:6]] == [0, 1, 1, 1, 0, 1]
    assert [state for state, _ in trials[6:]] == [(0, 34, code) for code in (32, 48, 40, 44, 42, 41)]
    assert [decision for _, decision in trials[6:]] == [1, 0, 1, 0, 0, 1]


def test_search_at_the_top_fails(calrtl_binary, tmp_path):
    # 6 kohm unit legs reach only 95 ohm at code 63, so the driver keeps its reset codes
    result = calrtl.search(replica(6000.0, 2060.0), calrtl_binary, tmp_path)
    assert result["cal_fail"] == 1
    assert (result["found_pu"], result["found_pd"]) == (63, 41)
    assert (result["pu_code"], result["pd_code"]) == (32, 32)


def test_search_at_the_bottom_fails(calrtl_binary, tmp_path):
    result = calrtl.search(replica(1730.0, 40.0), calrtl_binary, tmp_path)
    assert result["cal_fail"] == 1
    assert (result["found_pu"], result["found_pd"]) == (34, 0)


def test_sequencer_that_never_finishes(calrtl_binary, tmp_path):
    with pytest.raises(measure.BenchError, match="still asking after 5 trials"):
        calrtl.search(replica(1730.0, 2060.0), calrtl_binary, tmp_path, max_trials=5)


def test_decision_not_a_logic_level(calrtl_binary, tmp_path):
    with pytest.raises(measure.BenchError, match="not 0 or 1"):
        calrtl.search(lambda rep_dir, pu, pd: 0.5, calrtl_binary, tmp_path)


def test_testbench_rejects_a_bad_decision_file(calrtl_binary, tmp_path):
    with pytest.raises(measure.BenchError, match="exit"):
        calrtl.simulate(calrtl_binary, [0, 2], tmp_path)


def test_missing_binary(tmp_path):
    with pytest.raises(measure.BenchError, match="missing"):
        calrtl.simulate(tmp_path / "nothing", [], tmp_path)


# reading the testbench's output

def text(name):
    return (CASES / name).read_text()


def test_read_trial():
    assert calrtl.read_output(text("calrtl_trial.txt")) == ("trial", (1, 36, 0))


def test_read_result():
    kind, result = calrtl.read_output(text("calrtl_result.txt"))
    assert kind == "result"
    assert result == {"pu_code": 34, "pd_code": 41, "found_pu": 34, "found_pd": 41, "cal_fail": 0,
                      "cal_word_clocks": 61, "decisions_used": 12}


@pytest.mark.parametrize("case", ["calrtl_result_cut.txt", "calrtl_result_garbled.txt", "calrtl_trial_short.txt",
                                  "calrtl_trial_and_result.txt"])
def test_bad_output(case):
    with pytest.raises(measure.BenchError):
        calrtl.read_output(text(case))


@pytest.mark.parametrize("output", ["", "trial = 2 32 0", "trial = 1 64 0", "trial = 1 32 0\ntrial = 1 48 0",
                                    text("calrtl_result.txt").replace("cal_fail = 0", "cal_fail = 2")])
def test_out_of_range_output(output):
    with pytest.raises(measure.BenchError):
        calrtl.read_output(output)


def test_result_before_every_decision_was_used(monkeypatch, tmp_path):
    # a sequencer that loads while decisions are still listed for it
    outputs = iter([text("calrtl_trial.txt"), text("calrtl_result.txt")])
    monkeypatch.setattr(calrtl, "simulate", lambda binary, decisions, folder: next(outputs))
    with pytest.raises(measure.BenchError, match="after 12 of 1 decisions"):
        calrtl.search(lambda rep_dir, pu, pd: 1, "unused", tmp_path)


def test_same_trial_twice_in_a_row(monkeypatch, tmp_path):
    monkeypatch.setattr(calrtl, "simulate", lambda binary, decisions, folder: text("calrtl_trial.txt"))
    with pytest.raises(measure.BenchError, match="twice in a row"):
        calrtl.search(lambda rep_dir, pu, pd: 1, "unused", tmp_path)
