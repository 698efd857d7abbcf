import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import calrtl  # noqa: E402
import calsearch  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
COR = {"vdd": VDD, "header": Path("header.spice"), "netlist": Path("cells.spice")}


def replica(pu_unit, pd_unit, reversed_sense=False):
    """Replica with unit legs of pu_unit and pd_unit ohm against 50 ohm to mid-rail."""
    def decide(cor, folder, rep_dir, pu, pd):
        if rep_dir:
            z = pu_unit / pu if pu else float("inf")
            pad = VDD / 2 + VDD / 2 * 50 / (50 + z)
            out = int(pad > 0.75 * VDD)
        else:
            z = pd_unit / pd if pd else float("inf")
            pad = VDD / 2 - VDD / 2 * 50 / (50 + z)
            out = int(pad > 0.25 * VDD)
        return 1 - out if reversed_sense else out
    return decide


def fake_run(case):
    def run(deck, folder, name):
        return (CASES / case).read_text()
    return run


@pytest.fixture
def sequencer(monkeypatch, calrtl_binary):
    """find_codes on the session's step testbench, with the replica set by each test."""
    monkeypatch.setattr(calrtl, "build", lambda folder: calrtl_binary)

    def use(decide):
        monkeypatch.setattr(calsearch, "replica_decision", decide)
    return use


@pytest.mark.parametrize("pu_unit, pd_unit, expected", [
    (1730.0, 2060.0, (34, 41)),
    (2060.0, 1730.0, (41, 34)),
    (1255.0, 1320.0, (25, 26)),
])
def test_codes_known_answer(sequencer, tmp_path, pu_unit, pd_unit, expected):
    sequencer(replica(pu_unit, pd_unit))
    pu, pd, steps = calsearch.find_codes(COR, tmp_path)
    assert (pu, pd) == expected
    assert len(steps) == 12


def test_steps_msb_first(sequencer, tmp_path):
    sequencer(replica(1730.0, 2060.0))
    _, _, steps = calsearch.find_codes(COR, tmp_path)
    assert [code for side, code, _ in steps if side == "pu"] == [32, 48, 40, 36, 34, 35]
    assert [out for side, _, out in steps if side == "pu"] == [0, 1, 1, 1, 0, 1]
    assert [code for side, code, _ in steps if side == "pd"] == [32, 48, 40, 44, 42, 41]


def test_reversed_sense_is_caught(sequencer, tmp_path):
    # with the decisions inverted every bit is dropped and both searches end at code 0
    sequencer(replica(1730.0, 2060.0, reversed_sense=True))
    with pytest.raises(measure.BenchError, match="pu search ended at code 0, pd search ended at code 0"):
        calsearch.find_codes(COR, tmp_path)


def test_legs_too_weak_end_at_63(sequencer, tmp_path):
    # 6 kohm unit legs reach only 95 ohm at code 63, so every bit is kept
    sequencer(replica(6000.0, 2060.0))
    with pytest.raises(measure.BenchError, match="pu search ended at code 63$"):
        calsearch.find_codes(COR, tmp_path)


def test_legs_too_strong_end_at_0(sequencer, tmp_path):
    sequencer(replica(1730.0, 40.0))
    with pytest.raises(measure.BenchError, match="failed: pd search ended at code 0$"):
        calsearch.find_codes(COR, tmp_path)


def test_sequencer_codes_of_a_failed_result():
    result = {"cal_fail": 1, "found_pu": 34, "found_pd": 41, "pu_code": 32, "pd_code": 32}
    with pytest.raises(measure.BenchError, match="no search ended at a range end"):
        calsearch.sequencer_codes(result)
    assert calsearch.sequencer_codes(dict(result, cal_fail=0)) == (32, 32)


def test_decision_levels():
    assert calsearch.decision([0.69, 0.70], VDD) == 1
    assert calsearch.decision([0.01], VDD) == 0


@pytest.mark.parametrize("values", [[], [None], [0.35], [0.7, 0.0]])
def test_decision_rejects_bad_samples(values):
    with pytest.raises(measure.BenchError):
        calsearch.decision(values, VDD)


def test_replica_decision_from_log(monkeypatch):
    monkeypatch.setattr(spicerun, "run", fake_run("calsearch_decision_high.txt"))
    assert calsearch.replica_decision(COR, "unused", 1, 32, 0) == 1


@pytest.mark.parametrize("case", ["calsearch_decision_missing.txt", "calsearch_decision_midrail.txt"])
def test_replica_decision_bad_log(monkeypatch, case):
    monkeypatch.setattr(spicerun, "run", fake_run(case))
    with pytest.raises(measure.BenchError):
        calsearch.replica_decision(COR, "unused", 1, 32, 0)


def test_driver_impedance_from_log(monkeypatch):
    monkeypatch.setattr(spicerun, "run", fake_run("calsearch_impedance.txt"))
    z_pu, z_pd = calsearch.driver_impedance(COR, "unused", 32, 32)
    assert z_pu == pytest.approx(49.9139)
    assert z_pd == pytest.approx(49.8398)


@pytest.mark.parametrize("case", ["calsearch_impedance_reversed.txt", "calsearch_decision_missing.txt"])
def test_driver_impedance_bad_log(monkeypatch, case):
    monkeypatch.setattr(spicerun, "run", fake_run(case))
    with pytest.raises(measure.BenchError):
        calsearch.driver_impedance(COR, "unused", 32, 32)


def test_sample_after_decision_edge():
    times = calsearch.sample_times()
    assert len(times) == len(calsearch.sample_names()) == calsearch.CAL_EDGES - 1
    assert times == pytest.approx([2.4e-9])
    assert calsearch.stop_time() > times[-1]


def test_samples_stay_in_their_cycle(monkeypatch):
    monkeypatch.setattr(calsearch, "CAL_EDGES", 3)
    times = calsearch.sample_times()
    assert times == pytest.approx([2.4e-9, 4.4e-9])
    for edge, at in zip((2, 3), times):
        rising = calsearch.CAL_START + (edge - 1) * calsearch.CAL_PERIOD
        assert rising + 200e-12 < at < rising + calsearch.CAL_PERIOD / 2


def test_replica_deck_timing(monkeypatch):
    monkeypatch.setattr(spicerun, "includes", lambda cor, levels: "* includes")
    deck = calsearch.replica_deck(COR, 1, 32, 0, "cmp_hi")
    assert "pulse(0 {vdd} 1e-10 30p 30p" in deck
    assert ".tran 2e-12 %g" % calsearch.stop_time() in deck
    assert "meas tran cmp2 find v(cmp_hi) at=2.4e-09" in deck
