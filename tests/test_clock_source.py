import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delay  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import CLOCK_PERIOD  # noqa: E402

LOW, HIGH = 0.1, 0.6
STOP = 1e-9


def run_against_pulse(folder):
    """The B source and the pulse source it stands for, side by side in one run."""
    body = "\n".join([
        delay.clock_source(LOW, HIGH),
        "rsrc src 0 1k",
        "vref ref 0 pulse(%g %g %g %g %g %g %g)" % (LOW, HIGH, delay.START, delay.EDGE, delay.EDGE,
                                                   CLOCK_PERIOD / 2 - delay.EDGE, CLOCK_PERIOD),
        "rref ref 0 1k",
    ])
    deck = "\n".join(["* clock source against a pulse source", body, ".control", "set wr_singlescale",
                      "tran 1p %g 0 1p" % STOP, "wrdata clock.dat v(src) v(ref)", ".endc", ".end", ""])
    spicerun.run(deck, folder, "clock")
    return spicerun.read_wrdata(Path(folder) / "clock.dat", ["v(src)", "v(ref)"], stop=STOP)


def test_clock_source_follows_the_pulse_source(tmp_path):
    data = run_against_pulse(tmp_path)
    assert np.abs(data["v(src)"] - data["v(ref)"]).max() < 1e-6
    # low before the start, both levels reached, and the first rise where the pulse has it
    assert data["v(src)"][data["scale"] < delay.START].max() == pytest.approx(LOW)
    assert data["v(src)"].max() == pytest.approx(HIGH)
    middle = delay.START + delay.EDGE / 2
    assert np.interp(middle, data["scale"], data["v(src)"]) == pytest.approx((LOW + HIGH) / 2, abs=1e-6)


def test_clock_source_sets_no_breakpoints(tmp_path):
    # the pulse source would add short steps at each of its corners, after the first point
    def short_steps(time):
        later = time[time > delay.START / 2]
        return int(np.sum(np.diff(later)[:-1] < 0.5e-12))

    assert short_steps(run_against_pulse(tmp_path / "with")["scale"]) >= 4 * 6
    folder = tmp_path / "alone"
    deck = "\n".join(["* clock source alone", delay.clock_source(LOW, HIGH), "rsrc src 0 1k", ".control",
                      "set wr_singlescale", "tran 1p %g 0 1p" % STOP, "wrdata clock.dat v(src)", ".endc",
                      ".end", ""])
    spicerun.run(deck, folder, "clock")
    alone = spicerun.read_wrdata(folder / "clock.dat", ["v(src)"], stop=STOP)
    assert short_steps(alone["scale"]) == 0


def test_clock_source_swing_from_its_low_level():
    assert delay.clock_source(0.2, 0.5).startswith("bclk src 0 V = 0.2 + 0.3*")


@pytest.mark.parametrize("low, high", [(0.5, 0.2), (0.3, 0.3), (float("nan"), 0.5)])
def test_clock_source_refuses_levels_that_do_not_rise(low, high):
    with pytest.raises(measure.BenchError):
        delay.clock_source(low, high)


def test_clock_deck_carries_the_step_options():
    text = delay.body({"name": "tt"}, 0.7, "")
    assert ".option xmu=0.49 chgtol=1e-16 klu" in text
    assert "bclk src 0 V =" in text and "pulse(" not in text.lower()
