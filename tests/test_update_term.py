import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import update  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def pwl_sources(text):
    """Every PWL source of a deck body as node -> (times, values)."""
    sources = {}
    for node, points in re.findall(r"^V\S+ (\S+) 0 PWL\(([^)]*)\)", text, re.MULTILINE):
        pairs = points.split()
        times = [float(t.rstrip("p")) * 1e-12 for t in pairs[0::2]]
        sources[node] = (np.array(times), np.array([float(v) for v in pairs[1::2]]))
    return sources


def level(sources, node, time):
    times, values = sources[node]
    return float(np.interp(time, times, values))


def code_at(sources, prefix, time):
    return sum(1 << bit for bit in range(update.BITS) if level(sources, "%s%d" % (prefix, bit), time) > VDD / 2)


# stimulus of the termination steps

def test_term_loads_follow_the_driver_steps():
    times = update.term_load_times()
    assert times[0] == update.FIRST_LOAD
    assert times[1] == pytest.approx(update.load_times()[-1] + update.INTERVAL)
    assert np.diff(times[1:]) == pytest.approx([update.INTERVAL] * (len(update.TERM_LOADS) - 1))
    assert update.stop_time() == pytest.approx(times[-1] + update.INTERVAL)


def test_term_register_sees_each_code_at_its_load():
    # calibrated codes 40 and 23 differ from 31 and 32 in every bit that matters
    sources = pwl_sources(update.body({"vdd": VDD}, 40, 23))
    expected = [(40, 23), (40, 31), (40, 32), (40, 31), (31, 23), (32, 23), (31, 23)]
    for time, (pu, pd) in zip(update.term_load_times(), expected):
        assert level(sources, "term_ld", time - update.EDGE) < 0.01
        assert level(sources, "term_ld", time + update.EDGE) > VDD - 0.01
        assert (code_at(sources, "rtu", time), code_at(sources, "rtd", time)) == (pu, pd)


def test_term_register_idle_during_driver_steps():
    sources = pwl_sources(update.body({"vdd": VDD}, 40, 23))
    for time in update.load_times()[1:]:
        assert level(sources, "term_ld", time + update.EDGE) < 0.01
        assert level(sources, "code_ld", time + update.EDGE) > VDD - 0.01


def test_driver_stimulus_keeps_its_own_names():
    text = update.body({"vdd": VDD}, 40, 23)
    assert text.count("Vld code_ld 0 PWL(") == 1
    assert text.count("Vtld term_ld 0 PWL(") == 1
    assert update.load_pwl([1e-9], VDD).startswith("Vld code_ld 0 PWL(")


# measurement of one termination step

STEP = 1e-12


def ramp(time, at, rising):
    edge = np.clip((time - at) / 10e-12 + 0.5, 0, 1)
    return VDD * (edge if rising else 1 - edge)


def step_data(load, pu_spread, pd_spread, bump):
    """Run data around LOAD: PU gates PU_SPREAD apart, PD gates PD_SPREAD apart."""
    time = np.arange(load - 200e-12, load + update.INTERVAL + 50e-12, STEP)
    far = 0.211 - 0.002 / (1 + np.exp(-(time - load - 100e-12) / 5e-12))
    far = far + bump * np.exp(-0.5 * ((time - load - 60e-12) / 10e-12) ** 2)
    data = {"v(rxd_pad)": far}
    for side, spread in (("pu", pu_spread), ("pd", pd_spread)):
        for bit in range(update.BITS):
            at = load + 40e-12 + (spread if bit == 5 else 0.0)
            data["v(t%s%d)" % (side, bit)] = ramp(time, load + 20e-12 + (spread if bit == 0 else 0.0), bit == 5)
            data["v(xterm.g%s%d)" % (side[1], bit)] = ramp(time, at, (bit == 5) == (side == "pd"))
    return time, data


def test_step_reads_its_own_side():
    load = 9e-9
    time, data = step_data(load, 7e-12, 3e-12, 0.008)
    glitch, enable_skew, leg_skew = update.term_step(time, data, load, "pd", VDD)
    assert glitch.excursion == pytest.approx(0.008, abs=3e-4)
    assert glitch.old == pytest.approx(0.211, abs=1e-5)
    assert glitch.new == pytest.approx(0.209, abs=1e-5)
    assert leg_skew == pytest.approx(3e-12, abs=1e-14)
    assert enable_skew == pytest.approx(3e-12, abs=1e-14)
    assert update.term_step(time, data, load, "pu", VDD)[2] == pytest.approx(7e-12, abs=1e-14)


def test_step_spread_in_both_orders():
    load = 9e-9
    for pu_spread, pd_spread in ((7e-12, 3e-12), (3e-12, 7e-12), (-4e-12, 2e-12)):
        time, data = step_data(load, pu_spread, pd_spread, 0.0)
        assert update.term_step(time, data, load, "pu", VDD)[2] == pytest.approx(abs(pu_spread), abs=1e-14)
        assert update.term_step(time, data, load, "pd", VDD)[2] == pytest.approx(abs(pd_spread), abs=1e-14)


def test_step_dip_counts_from_the_lower_level():
    # 6 mV under the old 211 mV is 4 mV under the new 209 mV
    load = 9e-9
    time, data = step_data(load, 1e-12, 1e-12, -0.006)
    assert update.term_step(time, data, load, "pd", VDD)[0].excursion == pytest.approx(0.004, abs=3e-4)


def test_step_bad_input_fails():
    load = 9e-9
    time, data = step_data(load, 1e-12, 1e-12, 0.0)
    with pytest.raises(measure.BenchError, match="neither"):
        update.term_step(time, data, load, "up", VDD)
    missing = dict(data)
    del missing["v(xterm.gd3)"]
    with pytest.raises(measure.BenchError, match="no vector"):
        update.term_step(time, missing, load, "pd", VDD)
    short = dict(data, **{"v(tpd2)": data["v(tpd2)"][:-5]})
    with pytest.raises(measure.BenchError, match="not as long"):
        update.term_step(time, short, load, "pd", VDD)
    flat = dict(data, **{"v(xterm.gd0)": np.zeros_like(time)})
    with pytest.raises(measure.BenchError, match="does not cross"):
        update.term_step(time, flat, load, "pd", VDD)
    garbled = np.loadtxt(CASES / "update_far_end_nan.txt")
    nan_data = dict(data, **{"v(rxd_pad)": np.interp(time, garbled[:, 0] + load - 0.5e-9, garbled[:, 1])})
    with pytest.raises(measure.BenchError):
        update.term_step(time, nan_data, load, "pd", VDD)
