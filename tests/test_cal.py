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
    # 2 ps print step, 2.42 ns, 3 ps largest step
    assert "tran 2e-12 2.42e-09 0 3e-12" in high
    assert "draw xcal.xhi.n4" in high


def joined_deck(cor, title, body, control, levels, seed):
    """spicerun.deck reduced to the bench's body and control lines."""
    return body + "\n".join(control)


def sequencer_run(monkeypatch, calrtl_binary, tmp_path, logs):
    """cal.search at tt with spicerun.run answering from LOGS(deck)."""
    monkeypatch.setattr(cal.spicerun, "deck", joined_deck)
    monkeypatch.setattr(cal.spicerun, "run", lambda deck, folder, name: logs(deck))
    cor = {"vdd": VDD, "dir": tmp_path}
    return cal.search(cor, 1, calrtl_binary, PARTS)


def replica_logs(pu_unit, pd_unit):
    def logs(deck):
        if "itest 0 cal_pad 0" in deck:
            return text("cal_replica_sweep.txt")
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
    expected = cal.read_draws(text("cal_trial.txt"), cal.SENSE_DRAWN)
    expected.update(cal.read_draws(text("cal_replica_sweep.txt"), cal.REPLICA_DRAWN))
    assert drawn == expected and sorted(drawn) == sorted(cal.DRAWN)


# the lines of a replica sweep whose operating point failed in source stepping (seed 8 at tt, 0 C)
STOPPED_SWEEP = """Warning: singular matrix:  check node xcal.xrep.x32.xpu.x
Error: Transient op failed, timestep too small
doAnalyses: DC:  Timestep too small;  itest = -2e-05: trouble with node "cal_pad"
dc simulation(s) aborted
"""


def test_search_reruns_a_failed_replica_sweep(monkeypatch, calrtl_binary, tmp_path):
    plain = replica_logs(1730.0, 2060.0)
    names = []

    def run(deck, folder, name):
        names.append(name)
        # the third trial's sweep fails with source stepping alone
        if name == "trial_seed01_hi_pu40_pd00_legs":
            assert "gminsteps=0" in deck
            (folder / (name + ".log")).write_text(STOPPED_SWEEP)
            raise measure.BenchError("%s: ngspice exit 1" % name)
        if name.endswith("_legs_gmin"):
            assert "gminsteps" not in deck
        return plain(deck)
    monkeypatch.setattr(cal.spicerun, "deck", joined_deck)
    monkeypatch.setattr(cal.spicerun, "run", run)
    rerun = []
    pu, pd, result, _ = cal.search({"vdd": VDD, "dir": tmp_path}, 1, calrtl_binary, PARTS, rerun)
    assert (pu, pd) == (34, 41)
    assert rerun == ["trial_seed01_hi_pu40_pd00"]
    assert names[4:7] == ["trial_seed01_hi_pu40_pd00_legs", "trial_seed01_hi_pu40_pd00_legs_gmin",
                          "trial_seed01_hi_pu40_pd00"]
    assert sum(name.endswith("_legs_gmin") for name in names) == 1


def test_search_rerun_that_fails_ends_the_search(monkeypatch, calrtl_binary, tmp_path):
    def run(deck, folder, name):
        if "_legs" in name:
            (folder / (name + ".log")).write_text(STOPPED_SWEEP)
            raise measure.BenchError("%s: ngspice exit 1" % name)
        raise AssertionError("no trial may run without its sweep")
    monkeypatch.setattr(cal.spicerun, "deck", joined_deck)
    monkeypatch.setattr(cal.spicerun, "run", run)
    with pytest.raises(measure.BenchError, match="pu32_pd00_legs_gmin: ngspice exit 1"):
        cal.search({"vdd": VDD, "dir": tmp_path}, 1, calrtl_binary, PARTS, [])


def test_search_other_sweep_failure_is_not_rerun(monkeypatch, calrtl_binary, tmp_path):
    names = []

    def run(deck, folder, name):
        names.append(name)
        (folder / (name + ".log")).write_text("Error: no such vector cal_pad\n")
        raise measure.BenchError("%s: ngspice exit 1" % name)
    monkeypatch.setattr(cal.spicerun, "deck", joined_deck)
    monkeypatch.setattr(cal.spicerun, "run", run)
    with pytest.raises(measure.BenchError, match="pu32_pd00_legs: ngspice exit 1"):
        cal.search({"vdd": VDD, "dir": tmp_path}, 1, calrtl_binary, PARTS, [])
    assert names == ["trial_seed01_hi_pu32_pd00_legs"]


def test_search_fails_at_a_range_end(monkeypatch, calrtl_binary, tmp_path):
    with pytest.raises(measure.BenchError, match="pu search ended at code 63"):
        sequencer_run(monkeypatch, calrtl_binary, tmp_path, replica_logs(6000.0, 2060.0))


@pytest.mark.parametrize("deck_mark, old, new, device", [
    ("find v(", "draw xcal.xhi.n5 -0.000364812", "draw xcal.xhi.n5 0.0003", "xcal.xhi.n5"),
    ("itest 0 cal_pad 0", "draw xcal.xrep.x1.xpre.n1 -0.00309147", "draw xcal.xrep.x1.xpre.n1 -0.003",
     "xcal.xrep.x1.xpre.n1"),
])
def test_search_trial_with_another_draw(monkeypatch, calrtl_binary, tmp_path, deck_mark, old, new, device):
    calls = []
    plain = replica_logs(1730.0, 2060.0)

    def logs(deck):
        calls.append(deck)
        log = plain(deck)
        # the second trial's pair of decks
        if len(calls) in (3, 4) and deck_mark in deck:
            assert old in log
            return log.replace(old, new)
        return log
    with pytest.raises(measure.BenchError, match="other offsets for %s" % device):
        sequencer_run(monkeypatch, calrtl_binary, tmp_path, logs)


# replica and comparator decks

PARTS = cal.split_tx_cal(cal.TX_CAL.read_text())


def test_split_tx_cal():
    nets, replica, sense = PARTS
    assert nets == ["rep_dir", "cal_pad", "rp5", "rp4", "rp3", "rp2", "rp1", "rp0", "rn5", "rn4", "rn3", "rn2",
                    "rn1", "rn0", "vdd", "vss"]
    assert replica.splitlines()[0] == ".subckt cal_replica " + " ".join(nets)
    assert replica.splitlines()[1].startswith("xrep rep_dir cal_pad rp5") and replica.endswith(".ends")
    assert sense.splitlines()[0].startswith(".subckt tx_cal_sense cal_pad rep_dir cal_ck cmp_hi cmp_lo rp5")
    assert "\nxrep " not in sense
    for line in ("xladder vhi vlo vdd vss cal_ladder", "rhi cal_pad pad_hi {750*rfactor}",
                 "xhi pad_hi vhi cal_ck cmp_hi vdd vss cal_cmp_p", "xlo pad_lo vlo cal_ck cmp_lo vdd vss cal_cmp"):
        assert line in sense.splitlines() and line not in replica


@pytest.mark.parametrize("garble", [
    lambda source: source.replace(".subckt tx_cal ", ".subckt tx_cal_old "),
    lambda source: source.replace("xrep ", "xreplica "),
    lambda source: source.replace("xladder ", "xrep rep_dir cal_pad rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 "
                                              "rn0 vdd vss tx_driver\nxladder "),
    lambda source: source.replace("xrep rep_dir cal_pad", "xrep rep_dir rep_pad"),
    lambda source: source.replace("vdd vss tx_driver", "vdd vss tx_driver_old"),
    lambda source: source.replace("xladder vhi vlo vdd", "xladder vhi vlo\n+ vdd"),
])
def test_split_tx_cal_refuses(garble):
    with pytest.raises(measure.BenchError):
        cal.split_tx_cal(garble(cal.TX_CAL.read_text()))


def test_top_net():
    assert [cal.top_net(port) for port in ("rp5", "rn0", "cal_pad", "rep_dir", "vdd")] == \
        ["p5", "n0", "cal_pad", "rep_dir", "vdd"]


def test_deck_bodies():
    replica = cal.replica_body(PARTS, (35, 9), 1)
    assert ".option klu rshunt=1e10 gminsteps=0\n" in replica
    assert ".option klu rshunt=1e10\n" in cal.replica_body(PARTS, (35, 9), 1, gmin_stepping=True)
    assert "gminsteps=0" in cal.measure_body((35, 9))
    sense = cal.sense_body(PARTS, (35, 9), 0, (0.5262043, 24.9455))
    measured = cal.measure_body((35, 9))
    assert "xcal rep_dir cal_pad p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 vdd vss cal_replica" in replica
    assert "rcal cal_pad half 50" in replica and "itest 0 cal_pad 0" in replica and "xhi " not in replica
    assert "vdir rep_dir 0 {vdd}" in replica and "vdir rep_dir 0 0" in sense
    assert "xcal cal_pad rep_dir cal_ck cmp_hi cmp_lo p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 vdd vss tx_cal_sense" in sense
    assert "vthevenin thevenin 0 0.5262043" in sense and "rthevenin thevenin cal_pad 24.9455" in sense
    assert "rcal " not in sense and "xrep " not in sense
    assert "xdrv din pad p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 vdd vss tx_driver" in measured
    assert "xterm rx_pad term_en p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 vdd vss rx_term" in measured
    assert "xcal " not in measured and "cal_pad" not in measured
    # 35 = 100011, 9 = 001001
    for body in (replica, sense, measured):
        assert "vp0 p0 0 {vdd}" in body and "vp2 p2 0 0" in body and "vp5 p5 0 {vdd}" in body
        assert "vn3 n3 0 {vdd}" in body and "vn4 n4 0 0" in body


def test_thevenin_from_sweep():
    volts, ohms = cal.read_thevenin(text("cal_replica_sweep.txt"), VDD)
    # pad at 0.528414762, 0.528906003 and 0.529397227 V for -20, 0 and +20 uA
    assert volts == pytest.approx(0.52890600291, abs=1e-10)
    assert ohms == pytest.approx((0.52939722654 - 0.52841476218) / 40e-6, rel=1e-9)
    assert ohms == pytest.approx(24.5616, abs=1e-3)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("pad_low = 5.2841476218e-01", "pad_low = 5.2939722654e-01\nx = 0").replace(
        "pad_high = 5.2939722654e-01", "pad_high = 5.2841476218e-01"),
    lambda log: log.replace("pad_open = 5.2890600291e-01\n", ""),
    lambda log: log.replace("pad_open = 5.2890600291e-01", "pad_open = 5.2890600291e-01\npad_open = 0.5289"),
    lambda log: log.replace("sweep_points = 3.0000000000e+00", "sweep_points = 2.0000000000e+00"),
    lambda log: log.replace("pad_high = 5.2939722654e-01", "pad_high = nan"),
    lambda log: log.replace("pad_open = 5.2890600291e-01", "pad_open = 7.2890600291e-01"),
    lambda log: "",
])
def test_thevenin_bad_sweep(garble):
    with pytest.raises(measure.BenchError):
        cal.read_thevenin(garble(text("cal_replica_sweep.txt")), VDD)


def test_trial_draws_by_seed():
    # two trials of seed 1 at other codes share the draw, a trial of seed 2 does not
    first = cal.read_draws(text("cal_trial.txt"), cal.SENSE_DRAWN)
    assert first == cal.read_draws(trial_log(0.0), cal.SENSE_DRAWN)
    assert first["xcal.xhi.n4"] == pytest.approx(0.000591067)
    other = cal.read_draws(text("cal_trial_seed02.txt"), cal.SENSE_DRAWN)
    assert all(other[device] != first[device] for device in cal.SENSE_DRAWN)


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


def test_measured_draws():
    log = text("cal_measure_seed01.txt")
    draws = cal.read_measured_draws(log)
    assert sorted(draws) == sorted(cal.MEASURED_DRAWN)
    assert draws["xdrv.x1.xpre.n1"] == pytest.approx(0.0130745)
    assert cal.read_values(log)["termination_ohm"] == pytest.approx(49.3762)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("draw xterm.xu5.n1 0.000285707", "draw xterm.xu5.n1 0"),
    lambda log: log.replace("draw xterm.xu5.n1", "drawn xterm.xu5.n1"),
    lambda log: log.replace("draw xterm.xu5.n1 0.000285707", "draw xterm.xu5.n1 high"),
    lambda log: log + "draw xcal.xhi.n4 0.000591067\n",
])
def test_measured_draws_bad_log(garble):
    with pytest.raises(measure.BenchError):
        cal.read_measured_draws(garble(text("cal_measure_seed01.txt")))


def test_draws_missing():
    with pytest.raises(measure.BenchError):
        cal.read_draws(text("cal_trial.txt").replace("draw xcal.xhi.n4", "drawn xcal.xhi.n4"), cal.SENSE_DRAWN)


# CPU profile

def test_cpu_profile():
    ledger = [("trial_seed01_hi_pu32_pd00_legs_devices", 0.01), ("trial_seed01_hi_pu32_pd00_legs", 0.5),
              ("trial_seed01_hi_pu32_pd00_devices", 0.02), ("trial_seed01_hi_pu32_pd00", 1.25),
              ("trial_seed01_hi_pu48_pd00_legs", 0.25), ("trial_seed01_hi_pu48_pd00", 2.0),
              ("trial_seed01_hi_pu48_pd00_legs_gmin_devices", 0.04), ("trial_seed01_hi_pu48_pd00_legs_gmin", 4.0),
              ("measure_seed01_devices", 0.03), ("measure_seed01", 1.5)]
    expected = {"search replica DC listing": (2, 0.05), "search replica DC": (3, 4.75),
                "search transient listing": (1, 0.02), "search transient": (2, 3.25),
                "measurement listing": (1, 0.03), "measurement": (1, 1.5)}
    for order in (ledger, ledger[::-1]):
        found = cal.cpu_profile(order)
        assert sorted(found) == sorted(expected)
        for kind, (count, seconds) in expected.items():
            assert found[kind][0] == count and found[kind][1] == pytest.approx(seconds)


def test_cpu_profile_unknown_run():
    with pytest.raises(measure.BenchError, match="no known kind"):
        cal.cpu_profile([("trial_seed01_hi_pu32_pd00", 1.0), ("replica_seed01", 0.5)])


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
