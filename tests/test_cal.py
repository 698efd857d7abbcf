import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import cal_offset  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def text(name):
    return (CASES / name).read_text()


# replica search replayed from a captured log

def test_search_from_log():
    pu, steps = cal.read_search(text("cal_search.txt"), "pu", VDD)
    assert pu == 32
    assert [trial for trial, _ in steps] == [32, 48, 40, 36, 34, 33]
    pd, steps = cal.read_search(text("cal_search.txt"), "pd", VDD)
    assert pd == 33
    assert [trial for trial, _ in steps] == [32, 48, 40, 36, 34, 33]


def test_search_trial_off_the_sar_path():
    with pytest.raises(measure.BenchError, match="tried 44"):
        cal.read_search(text("cal_search_wrong_trial.txt"), "pu", VDD)


def test_search_ending_at_code_0():
    with pytest.raises(measure.BenchError, match="code 0"):
        cal.read_search(text("cal_search_railed.txt"), "pu", VDD)


def test_search_missing():
    with pytest.raises(measure.BenchError):
        cal.read_search(text("cal_measure.txt"), "pu", VDD)


def test_search_found_disagrees():
    log = text("cal_search.txt").replace("found pd 33", "found pd 32")
    with pytest.raises(measure.BenchError, match="ended at 32"):
        cal.read_search(log, "pd", VDD)


def test_search_midrail_decision():
    log = text("cal_search.txt").replace("search pd 36 2.43237E-06", "search pd 36 0.33")
    with pytest.raises(measure.BenchError):
        cal.read_search(log, "pd", VDD)


# measurement deck

def test_values_from_log():
    values = cal.read_values(text("cal_measure.txt"))
    assert values["pullup_ohm"] == pytest.approx(51.7)
    assert values["pulldown_ohm"] == pytest.approx(49.5754)
    assert values["termination_ohm"] == pytest.approx(53.4208)
    assert values["level_high"] > values["level_low"]


@pytest.mark.parametrize("case", ["cal_measure_missing.txt", "cal_measure_negative.txt"])
def test_values_bad_log(case):
    with pytest.raises(measure.BenchError):
        cal.read_values(text(case))


def test_draws_agree_between_decks():
    assert cal.read_draws(text("cal_search.txt")) == cal.read_draws(text("cal_measure.txt"))


def test_draws_missing():
    with pytest.raises(measure.BenchError):
        cal.read_draws(text("cal_measure.txt").replace("draw xcal.xhi.n4", "drawn xcal.xhi.n4"))


def test_deck_bodies():
    search = cal.body()
    measured = cal.body((35, 9), loads=True)
    # the replica part is the same text, so the draws follow in the same order
    assert measured.startswith(search.split("vp0 p0")[0])
    assert "xdrv " not in search and "xterm " not in search
    assert "xdrv din pad p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 vdd vss tx_driver" in measured
    # 35 = 100011, 9 = 001001
    assert "vp0 p0 0 {vdd}" in measured and "vp2 p2 0 0" in measured and "vp5 p5 0 {vdd}" in measured
    assert "vn3 n3 0 {vdd}" in measured and "vn4 n4 0 0" in measured


def test_search_drops_on_the_right_side():
    pu = "\n".join(cal.search_lines("pu"))
    pd = "\n".join(cal.search_lines("pd"))
    assert "v(cmp_hi)" in pu and "if decision > vdd_value / 2" in pu
    assert "v(cmp_lo)" in pd and "if decision < vdd_value / 2" in pd
    assert pu.count("\ntran ") == pd.count("\ntran ") == cal.BITS


# comparator offset

def test_offset_from_log():
    found = cal_offset.trips(text("cal_offset_tries.txt"), VDD)
    # last tries 0.84375 mV (low) and -1.84375 mV (high) with the bracket 31.25 uV wide
    assert found["hi"] == pytest.approx(0.859375e-3)
    assert found["lo"] == pytest.approx(-1.859375e-3)


@pytest.mark.parametrize("case", ["cal_offset_short.txt", "cal_offset_midrail.txt"])
def test_offset_bad_log(case):
    with pytest.raises((measure.BenchError)):
        cal_offset.trips(text(case), VDD)


def test_bisect_known_trip():
    span = 0.016
    trip = 0.0031
    low, high = -span, span
    steps = []
    for _ in range(10):
        tried = (low + high) / 2
        output = VDD if tried > trip else 0.0
        steps.append((tried, output))
        if output:
            high = tried
        else:
            low = tried
    assert measure.bisect_trip(steps, span, VDD) == pytest.approx(trip, abs=span / 2 ** 10)
    # the same tries read with the output swapped give the mirror image, which is off the path
    with pytest.raises(measure.BenchError):
        measure.bisect_trip([(t, VDD - o) for t, o in steps], span, VDD)


def test_bisect_trip_outside_span():
    span = 0.016
    steps = []
    low, high = -span, span
    for _ in range(6):
        tried = (low + high) / 2
        steps.append((tried, VDD))
        high = tried
    with pytest.raises(measure.BenchError, match="outside"):
        measure.bisect_trip(steps, span, VDD)


def test_bisect_no_steps():
    with pytest.raises(measure.BenchError):
        measure.bisect_trip([], 0.016, VDD)


def test_logic_level():
    assert measure.logic_level(0.69, VDD) == 1
    assert measure.logic_level(0.01, VDD) == 0
    for value in (0.35, None, float("nan")):
        with pytest.raises(measure.BenchError):
            measure.logic_level(value, VDD)


def test_sample_sigma():
    # 1, 2, 3, 4: mean 2.5, squares 5 over 3
    assert measure.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx((5 / 3) ** 0.5)
    assert measure.sample_sigma([4.0, 1.0, 3.0, 2.0]) == pytest.approx((5 / 3) ** 0.5)
    assert measure.sample_sigma([2e-3, -2e-3]) == pytest.approx(2 * 2 ** 0.5 * 1e-3)
    for values in ([1.0], [], [1.0, float("nan")]):
        with pytest.raises(measure.BenchError):
            measure.sample_sigma(values)
