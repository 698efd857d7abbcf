import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import prbs  # noqa: E402

UI = measure.UI
VREF = 0.35
AMPLITUDE = 0.15
RISE = 30e-12


def nrz(bits, delay, post=0.0, rise=RISE, step=0.25e-12):
    """Raised-cosine NRZ about VREF with a post-cursor POST of the main one.

    Bit n is centred at delay + (n + 0.5) UI. Between edges the level is
    VREF + A (s[n] + POST s[n-1]), so the eye is 2 A (1 - POST) high. The
    worst leading edge (a 1 after 0, 0) crosses VREF rise * (acos(-POST)/pi - 1/2)
    late, while every trailing edge holds until the bit boundary.
    """
    signs = 2.0 * np.asarray(bits) - 1
    time = np.arange(0, (len(bits) + 2) * UI, step)

    def edges(start):
        wave = np.full_like(time, signs[0])
        for n in np.nonzero(np.diff(signs))[0] + 1:
            begin = start + n * UI - rise / 2
            x = np.clip((time - begin) / rise, 0, 1)
            wave[time > begin] += (signs[n] - signs[n - 1]) * (0.5 - 0.5 * np.cos(np.pi * x[time > begin]))
        return wave

    return time, VREF + AMPLITUDE * (edges(delay) + post * edges(delay + UI))


def expected_width(post, rise=RISE):
    return 1 - rise * (np.arccos(-post) / np.pi - 0.5) / UI


SENT = prbs.prbs7(200, seed=3)


# align

WIDE = (-200, 200)


def test_align_finds_a_positive_lag():
    received = np.concatenate(([1, 0, 0, 1, 1], SENT[:150]))
    assert measure.align(received, SENT, WIDE) == (0, 150, 5)


def test_align_finds_a_negative_lag():
    received = SENT[40:190]
    assert measure.align(received, SENT, WIDE) == (0, 150, -40)


def test_align_counts_flipped_bits():
    received = SENT[10:170].copy()
    received[[3, 50, 51, 140]] ^= 1
    assert measure.align(received, SENT, WIDE) == (4, 160, -10)


def test_align_prefers_the_longest_overlap_of_a_repeating_pattern():
    # an alias 127 bits away matches too, over fewer bits
    received = SENT[:190].copy()
    received[2] ^= 1
    assert measure.align(received, SENT, WIDE) == (1, 190, 0)


def test_align_tries_only_the_lags_of_the_bound():
    received = SENT[40:190]
    assert measure.align(received, SENT, (-42, -38)) == (0, 150, -40)
    with pytest.raises(measure.BenchError):
        measure.align(received, SENT, (-38, -30))
    with pytest.raises(measure.BenchError):
        measure.align(received, SENT, (-50, -41))


@pytest.mark.parametrize("received", [
    np.zeros(150, dtype=int),
    1 - SENT[:150],
    prbs.prbs7(150, seed=3)[::-1],
    prbs.prbs9(150, seed=3),
    prbs.prbs15(150, seed=3),
])
def test_align_rejects_stuck_inverted_or_unrelated_streams(received):
    with pytest.raises(measure.BenchError):
        measure.align(received, SENT, WIDE)


@pytest.mark.parametrize("received", [[], SENT[:20], np.full(150, 2), SENT[:150].reshape(10, 15)])
def test_align_rejects_garbled_input(received):
    with pytest.raises(measure.BenchError):
        measure.align(received, SENT, WIDE)


def test_words_to_bits_puts_q0_first():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]])
    assert list(measure.words_to_bits(words)) == [1] + [0] * 13 + [1, 1]
    with pytest.raises(measure.BenchError):
        measure.words_to_bits([1, 0, 1])
    with pytest.raises(measure.BenchError):
        measure.words_to_bits([[0, 3]])


# flip-flop capture

def flop_bank(data, period=500e-12, vdd=0.7, clock_to_q=45e-12, step=1e-12):
    """Clock rising at (k + 1/2) periods, and QN of flops taking row k of DATA there."""
    time = np.arange(0, (len(data) + 1.5) * period, step)
    since = (time - period / 2) % period
    clock = vdd * np.clip(0.5 + np.minimum(since, period / 2 - since) / 20e-12, 0, 1)
    clock[time < period / 2] = 0
    waves = np.full((data.shape[1], time.size), vdd)
    for row, word in enumerate(data):
        start = period * (row + 0.5) + clock_to_q
        ramp = np.clip((time - start) / 20e-12, 0, 1)
        target = vdd * (1 - word[:, None])
        waves = np.where(time >= start, waves[:, [np.searchsorted(time, start) - 1]]
                         + (target - waves[:, [np.searchsorted(time, start) - 1]]) * ramp, waves)
    return time, clock, waves


def test_crossings_interpolate_each_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert np.allclose(measure.crossings(time, v, 0.25, "rise"), [0.25, 3.5])
    assert np.allclose(measure.crossings(time, v, 0.25, "fall"), [2.75])
    assert np.allclose(measure.crossings(time, v, 0.25, "both"), [0.25, 2.75, 3.5])


def test_sample_flops_reads_each_cycle_and_undoes_qn():
    data = prbs.words(SENT[:48])
    time, clock, waves = flop_bank(data)
    assert np.array_equal(measure.sample_flops(time, waves, clock, 0.7), data)
    assert np.array_equal(measure.sample_flops(time, 0.7 - waves, clock, 0.7, inverted=False), data)


def test_sample_flops_rejects_an_unsettled_output():
    data = prbs.words(SENT[:48])
    time, clock, waves = flop_bank(data, clock_to_q=475e-12)
    with pytest.raises(measure.BenchError, match="not settled"):
        measure.sample_flops(time, waves, clock, 0.7)


def test_sample_flops_rejects_garbled_input():
    data = prbs.words(SENT[:48])
    time, clock, waves = flop_bank(data)
    with pytest.raises(measure.BenchError):
        measure.sample_flops(time, waves[:, :-1], clock, 0.7)
    with pytest.raises(measure.BenchError):
        measure.sample_flops(time, waves, np.zeros_like(time), 0.7)


# clock phase and settling

def test_phase_of_averages_on_the_circle():
    assert measure.phase_of([3.1, 12.9, 23.0], 10) == pytest.approx(3.0)
    assert measure.phase_of([9.8, 20.4], 10) == pytest.approx(0.1)
    assert measure.phase_of([20.4, 9.8], 10) == pytest.approx(0.1)
    with pytest.raises(measure.BenchError):
        measure.phase_of([], 10)


def test_settled_from_finds_the_last_stray_edge():
    period = 125e-12
    edges = 20e-12 + period * np.arange(30)
    drift = np.zeros(30)
    drift[:6] = [30e-12, 12e-12, -5e-12, 3e-12, 0.5e-12, -1e-12]
    assert measure.settled_from(edges + drift, period, 2e-12) == pytest.approx(edges[4] + drift[4])
    drift[10] = 4e-12
    assert measure.settled_from(edges + drift, period, 2e-12) == pytest.approx(edges[11])
    assert measure.settled_from(edges, period, 2e-12) == pytest.approx(edges[0])


def test_settled_from_rejects_a_clock_still_moving():
    period = 125e-12
    edges = period * np.arange(30) + np.linspace(0, 20e-12, 30)
    with pytest.raises(measure.BenchError):
        measure.settled_from(edges, period, 2e-12)
    with pytest.raises(measure.BenchError):
        measure.settled_from(edges[:5], period, 2e-12)


# eye

@pytest.mark.parametrize("post", [0.2, 0.5])
def test_eye_height_width_and_centre(post):
    delay = 13e-12
    time, v = nrz(SENT, delay, post)
    result = measure.eye(time, v, UI, SENT, VREF, t_start=20 * UI, t_stop=180 * UI)
    assert result.height_mv == pytest.approx(2e3 * AMPLITUDE * (1 - post), abs=1)
    assert result.width_ui == pytest.approx(expected_width(post), abs=0.01)

    # the late leading edge pushes the centre after the middle of the bit
    late = (1 - expected_width(post)) / 2
    assert result.first_centre / UI == pytest.approx(delay / UI + 0.5 + late, abs=0.01)
    assert result.centre_ui == pytest.approx((delay / UI + 0.5 + late) % 1, abs=0.01)


def test_eye_follows_the_pattern_one_ui_later():
    early = measure.eye(*nrz(SENT, 5e-12, 0.3), UI, SENT, VREF, t_start=20 * UI, t_stop=180 * UI)
    late = measure.eye(*nrz(SENT, 5e-12 + UI, 0.3), UI, SENT, VREF, t_start=20 * UI, t_stop=180 * UI)
    assert (late.first_centre - early.first_centre) / UI == pytest.approx(1, abs=0.01)
    assert late.centre_ui == pytest.approx(early.centre_ui, abs=0.01)


def test_eye_width_follows_the_threshold_not_the_height():
    time, v = nrz(SENT, 13e-12, 0.3)
    centred = measure.eye(time, v, UI, SENT, VREF, t_start=20 * UI, t_stop=180 * UI)
    high = measure.eye(time, v, UI, SENT, VREF + 0.08, t_start=20 * UI, t_stop=180 * UI)
    assert high.height_mv == pytest.approx(centred.height_mv, abs=0.5)
    assert high.width_ui < centred.width_ui - 0.1


def test_closed_eye_reads_closed():
    time, v = nrz(SENT, 13e-12, 0.6)
    v = v + np.random.default_rng(1).uniform(-0.09, 0.09, v.size)
    result = measure.eye(time, v, UI, SENT, VREF, t_start=20 * UI, t_stop=180 * UI)
    assert result.height_mv <= 0
    assert result.width_ui == 0


@pytest.mark.parametrize("garble", ["nan", "short", "inverted", "stuck", "window", "bits"])
def test_eye_rejects_garbled_input(garble):
    time, v = nrz(SENT, 13e-12, 0.3)
    sent, t_stop = SENT, 180 * UI
    if garble == "nan":
        v[1000] = np.nan
    elif garble == "short":
        v = v[:-5]
    elif garble == "inverted":
        v = 2 * VREF - v
    elif garble == "stuck":
        v = np.full_like(v, VREF + AMPLITUDE)
    elif garble == "window":
        t_stop = time[-1] + UI
    elif garble == "bits":
        sent = SENT * 2
    with pytest.raises(measure.BenchError):
        measure.eye(time, v, UI, sent, VREF, t_start=20 * UI, t_stop=t_stop)


def test_plot_eye_writes_a_png(tmp_path):
    result = measure.eye(*nrz(SENT, 13e-12, 0.3), UI, SENT, VREF, t_start=20 * UI, t_stop=180 * UI)
    path = tmp_path / "eye.png"
    measure.plot_eye(result, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# delay code

DELAYS = 100e-12 + 2e-12 * np.arange(64)


def test_energy_counts_only_the_window():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    power = np.array([1e-3, 1e-3, 5e-3, 5e-3])
    assert measure.energy_pj_per_bit(time, [power], 1.5e-9, 2e-9, 1e9) == pytest.approx(5.0)
    assert measure.energy_pj_per_bit(time, [power], 0.0, 0.5e-9, 1e9) == pytest.approx(1.0)


@pytest.mark.parametrize("garble", ["negative", "window", "nan", "length"])
def test_energy_rejects_garbled_input(garble):
    time = np.linspace(0, 10e-9, 101)
    power = np.full_like(time, 5e-3)
    t1 = 9e-9
    if garble == "negative":
        power = -power
    elif garble == "window":
        t1 = 11e-9
    elif garble == "nan":
        power[7] = np.nan
    elif garble == "length":
        power = power[:-1]
    with pytest.raises(measure.BenchError):
        measure.energy_pj_per_bit(time, [power], 1e-9, t1, 16e9)


# first bit

PATTERN = 127 * UI


TX_BOUND = (0.5e-9, 1.3e-9)


@pytest.mark.parametrize("periods", [0, 1, 2])
def test_first_launch_folds_back_whole_periods(periods):
    found = 3.0e-9 + periods * PATTERN
    assert measure.first_launch(found, 2.1e-9, TX_BOUND, PATTERN) == pytest.approx(3.0e-9)


def test_first_launch_keeps_a_bit_before_the_launch_out():
    # 0.1 ns before the launch is the image one period later minus the period: beyond the bound
    with pytest.raises(measure.BenchError):
        measure.first_launch(2.0e-9, 2.1e-9, TX_BOUND, PATTERN)


def test_first_launch_refuses_a_late_image():
    with pytest.raises(measure.BenchError):
        measure.first_launch(2.1e-9 + 2.0e-9, 2.1e-9, TX_BOUND, PATTERN)


def test_first_launch_refuses_an_early_image():
    with pytest.raises(measure.BenchError):
        measure.first_launch(2.1e-9 + 0.3e-9, 2.1e-9, TX_BOUND, PATTERN)


def test_first_launch_refuses_a_bound_longer_than_the_period():
    with pytest.raises(measure.BenchError):
        measure.first_launch(3.0e-9, 2.1e-9, (0.0, 2 * PATTERN), PATTERN)
