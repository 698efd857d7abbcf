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


# replica trials

def trial_log(decision, draws_from="cal_trial.txt"):
    """A captured trial log with its echoed decision replaced."""
    return text(draws_from).replace("decision 0.699992", "decision %g" % decision)


def test_decision_from_log():
    assert cal.read_decision(text("cal_trial.txt"), VDD) == 1
    assert cal.read_decision(trial_log(2.4e-6), VDD) == 0


@pytest.mark.parametrize("log", [
    text("cal_trial.txt").replace("decision 0.699992\n", ""),
    text("cal_trial.txt").replace("decision 0.699992", "decision 0.699992\ndecision 0.699992"),
    text("cal_trial.txt").replace("decision 0.699992", "decision 0.33"),
    text("cal_trial.txt").replace("decision 0.699992", "decision high"),
])
def test_decision_bad_log(log):
    with pytest.raises(measure.BenchError):
        cal.read_decision(log, VDD)


def test_trial_control_probes():
    high = "\n".join(cal.trial_control(1))
    low = "\n".join(cal.trial_control(0))
    assert "find v(cmp_hi) at=2.4e-09" in high and "cmp_lo" not in high
    assert "find v(cmp_lo) at=2.4e-09" in low and "cmp_hi" not in low
    assert [line.split()[0] for line in cal.trial_control(1)].count("tran") == 1
    assert "draw xcal.xhi.n4" in high


def sequencer_run(monkeypatch, calrtl_binary, tmp_path, logs):
    """cal.search at tt with spicerun.run answering from LOGS(deck)."""
    monkeypatch.setattr(cal.spicerun, "deck", lambda cor, title, body, control, levels, seed: body + "\n".join(control))
    monkeypatch.setattr(cal.spicerun, "run", lambda deck, folder, name: logs(deck))
    cor = {"vdd": VDD, "dir": tmp_path}
    return cal.search(cor, 1, calrtl_binary)


def replica_logs(pu_unit, pd_unit):
    def logs(deck):
        codes = {line.split()[0]: "{vdd}" in line for line in deck.splitlines() if line[:2] in ("vp", "vn")}
        pu = sum(1 << bit for bit in range(6) if codes["vp%d" % bit])
        pd = sum(1 << bit for bit in range(6) if codes["vn%d" % bit])
        if "vdir rep_dir 0 {vdd}" in deck:
            assert "v(cmp_hi)" in deck
            pad = VDD / 2 + VDD / 2 * 50 / (50 + (pu_unit / pu if pu else 1e12))
            return trial_log(VDD if pad > 0.75 * VDD else 0.0)
        assert "v(cmp_lo)" in deck
        pad = VDD / 2 - VDD / 2 * 50 / (50 + (pd_unit / pd if pd else 1e12))
        return trial_log(VDD if pad > 0.25 * VDD else 0.0)
    return logs


def test_search_known_answer(monkeypatch, calrtl_binary, tmp_path):
    pu, pd, result, drawn = sequencer_run(monkeypatch, calrtl_binary, tmp_path, replica_logs(1730.0, 2060.0))
    assert (pu, pd) == (34, 41)
    assert result["cal_word_clocks"] == 61
    assert drawn == cal.read_draws(text("cal_trial.txt"))


def test_search_fails_at_a_range_end(monkeypatch, calrtl_binary, tmp_path):
    with pytest.raises(measure.BenchError, match="pu search ended at code 63"):
        sequencer_run(monkeypatch, calrtl_binary, tmp_path, replica_logs(6000.0, 2060.0))


def test_search_trial_with_another_draw(monkeypatch, calrtl_binary, tmp_path):
    calls = []
    plain = replica_logs(1730.0, 2060.0)

    def logs(deck):
        calls.append(deck)
        log = plain(deck)
        return log if len(calls) < 3 else log.replace("draw xcal.xhi.n5 0.0002629", "draw xcal.xhi.n5 0.0003")
    with pytest.raises(measure.BenchError, match="other offsets for xcal.xhi.n5"):
        sequencer_run(monkeypatch, calrtl_binary, tmp_path, logs)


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
    # a trial and the measurement of the same seed, from one run of the bench at tt and 0 C
    assert cal.read_draws(text("cal_trial.txt")) == cal.read_draws(text("cal_measure_seed01.txt"))
    assert cal.read_draws(text("cal_trial.txt")) != cal.read_draws(text("cal_measure.txt"))


def test_draws_missing():
    with pytest.raises(measure.BenchError):
        cal.read_draws(text("cal_measure.txt").replace("draw xcal.xhi.n4", "drawn xcal.xhi.n4"))


def test_deck_bodies():
    search = cal.body()
    measured = cal.body((35, 9), loads=True)
    # the replica part is the same text, so the draws follow in the same order
    assert measured.startswith(search.split("vp0 p0")[0])
    assert "xdrv " not in search and "xterm " not in search
    assert "vdir rep_dir 0 {vdd}" in search and "vdir rep_dir 0 {vdd}" in measured
    assert "vdir rep_dir 0 0" in cal.body(rep_dir=0)
    assert "xdrv din pad p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 vdd vss tx_driver" in measured
    # 35 = 100011, 9 = 001001
    assert "vp0 p0 0 {vdd}" in measured and "vp2 p2 0 0" in measured and "vp5 p5 0 {vdd}" in measured
    assert "vn3 n3 0 {vdd}" in measured and "vn4 n4 0 0" in measured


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
