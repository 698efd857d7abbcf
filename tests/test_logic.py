import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def verdict(name, returncode=0):
    return logic.case_verdict((CASES / name).read_text(), returncode)


def test_clean_run_passes_with_its_figures():
    reason, figures = verdict("logic_case_pass.txt")
    assert reason is None
    assert figures["eye_first"] == 26 and figures["eye_last"] == 58
    assert figures["trained_setting"] == 42


def test_misses_are_joined_in_order():
    reason, figures = verdict("logic_case_miss.txt")
    assert reason.index("EYE reads 37 to 70") < reason.index("1.44 steps")
    assert figures["drift_worst_steps"] == 1.436


def test_exit_status_fails_a_clean_looking_run():
    reason, _ = verdict("logic_case_pass.txt", returncode=1)
    assert reason == "exited with 1"


def test_cut_run_did_not_finish():
    reason, _ = verdict("logic_case_cut.txt")
    assert reason.startswith("did not finish")


def test_fatal_is_a_crash_and_not_a_miss():
    reason, _ = verdict("logic_case_fatal.txt")
    assert reason.startswith("crashed")


def test_garbled_figure_fails():
    reason, _ = verdict("logic_case_garbled.txt")
    assert reason is not None and "not a number" in reason


def test_miss_not_counted_by_the_testbench_fails():
    reason, _ = verdict("logic_case_uncounted.txt")
    assert reason == "counted 0 misses and printed 1"


def test_empty_output_fails():
    reason, _ = logic.case_verdict("", 0)
    assert reason.startswith("did not finish")
