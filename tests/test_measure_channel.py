import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU = 10e-12
UI = measure.UI


def rc_transfer(freq, tau=TAU):
    return 1 / (1 + 2j * np.pi * freq * tau)


def rc_ramp(t, tau=TAU):
    """RC response to a ramp of unit slope starting at t = 0."""
    t = np.maximum(t, 0)
    return t - tau * (1 - np.exp(-t / tau))


def rc_trapezoid(t, width, edge, delay, tau=TAU):
    """Closed-form RC response to the unit trapezoid of measure.trapezoid_spectrum."""
    start = t - delay
    return (rc_ramp(start, tau) - rc_ramp(start - edge, tau)
            - rc_ramp(start - width, tau) + rc_ramp(start - width - edge, tau)) / edge


def rc_rectangle(t, width, delay, tau):
    """RC response to a unit rectangle, and the same waveform's long step."""
    rise = np.where(t > delay, 1 - np.exp(-np.maximum(t - delay, 0) / tau), 0.0)
    fall = np.where(t > delay + width, 1 - np.exp(-np.maximum(t - delay - width, 0) / tau), 0.0)
    return rise - fall, rise


# loss

def test_loss_of_rc_at_its_corner_and_above():
    freq = np.linspace(0, 100e9, 2001)
    corner = 1 / (2 * np.pi * TAU)
    assert measure.loss_db(freq, rc_transfer(freq), corner) == pytest.approx(3.0103, abs=0.01)
    assert measure.loss_db(freq, rc_transfer(freq), 3 * corner) == pytest.approx(10.0, abs=0.01)


def test_loss_is_positive_for_a_gain_below_one():
    freq = np.array([0.0, 4e9, 8e9, 12e9])
    h = np.full(4, 0.5 + 0j)
    assert measure.loss_db(freq, h, 8e9) == pytest.approx(6.0206, abs=1e-4)
    assert measure.loss_db(freq, 2 * h, 8e9) == pytest.approx(0.0, abs=1e-9)


def test_loss_ignores_a_zero_away_from_the_point():
    freq = np.array([0.0, 4e9, 8e9, 12e9])
    h = np.array([0, 0.1, 0.1, 0.1], dtype=complex)
    assert measure.loss_db(freq, h, 8e9) == pytest.approx(20.0)


@pytest.mark.parametrize("freq, h, at", [
    ([0.0, 4e9, 8e9], [1, 0.5, 0.4], 9e9),
    ([0.0, 4e9, 8e9], [1, 0.5], 4e9),
    ([0.0, 8e9, 4e9], [1, 0.5, 0.4], 4e9),
    ([0.0, 4e9, 8e9], [1, np.nan, 0.4], 4e9),
    ([0.0, 4e9, 8e9], [1, 0, 0], 8e9),
    (["0", "4G", "8G"], [1, 0.5, 0.4], 4e9),
    (None, [1, 0.5, 0.4], 4e9),
    ([], [], 4e9),
])
def test_loss_refuses_bad_input(freq, h, at):
    with pytest.raises(BenchError):
        measure.loss_db(freq, h, at)


def test_loss_refuses_a_garbled_ac_file():
    columns = ["long_re", "long_im"]
    data = spicerun.read_wrdata(CASES / "channel_ac_nan.dat", columns)
    with pytest.raises(BenchError):
        measure.loss_db(data["scale"], data["long_re"] + 1j * data["long_im"], 8e9)


# pulse by FFT

def test_fft_pulse_matches_rc_closed_form():
    freq = np.arange(0, 2e12 + 1e9, 1e9)
    time, pulse = measure.fft_pulse(freq, rc_transfer(freq), UI, 15e-12, 20e-12)
    exact = rc_trapezoid(time, UI, 15e-12, 20e-12)
    assert np.max(np.abs(pulse - exact)) < 0.005 * exact.max()
    assert time[np.argmax(pulse)] == pytest.approx(time[np.argmax(exact)], abs=1e-12)


def test_fft_pulse_of_a_flat_channel_is_the_trapezoid():
    freq = np.arange(0, 1e12 + 1e9, 1e9)
    time, pulse = measure.fft_pulse(freq, np.full(freq.size, 0.5 + 0j), UI, 15e-12, 40e-12)
    half = time[pulse > 0.25]
    assert pulse.max() == pytest.approx(0.5, abs=0.01)
    assert half[0] == pytest.approx(40e-12 + 7.5e-12, abs=1e-12)
    assert half[-1] - half[0] == pytest.approx(UI, abs=1e-12)


@pytest.mark.parametrize("freq", [
    np.arange(1e9, 100e9, 1e9),
    np.concatenate([np.arange(0, 50e9, 1e9), np.arange(50e9, 100e9, 2e9)]),
])
def test_fft_pulse_needs_a_uniform_grid_from_zero(freq):
    with pytest.raises(BenchError):
        measure.fft_pulse(freq, rc_transfer(freq), UI, 15e-12)


def test_trapezoid_edge_longer_than_width_is_refused():
    with pytest.raises(BenchError):
        measure.trapezoid_spectrum(np.arange(4) * 1e9, 10e-12, 15e-12)


# pulse comparison

def test_pulse_error_takes_the_largest_deviation_in_either_order():
    time = np.linspace(0, 400e-12, 401)
    reference = rc_trapezoid(time, UI, 15e-12, 20e-12)
    first = reference.copy()
    first[100] += 0.05
    first[200] -= 0.02
    second = reference.copy()
    second[100] += 0.02
    second[200] -= 0.05
    peak = reference.max()
    assert measure.pulse_error_pct(time, first, time, reference) == pytest.approx(5 / peak)
    assert measure.pulse_error_pct(time, second, time, reference) == pytest.approx(5 / peak)


def test_pulse_error_is_relative_to_the_reference_peak():
    time = np.linspace(0, 400e-12, 401)
    reference = 2 * rc_trapezoid(time, UI, 15e-12, 20e-12)
    shifted = reference + 0.01
    assert measure.pulse_error_pct(time, shifted, time, reference) == pytest.approx(
        1 / reference.max(), rel=1e-9)


def test_pulse_error_compares_only_the_overlap():
    time = np.linspace(0, 400e-12, 401)
    reference = rc_trapezoid(time, UI, 15e-12, 20e-12)
    longer = np.linspace(0, 800e-12, 801)
    response = rc_trapezoid(longer, UI, 15e-12, 20e-12)
    response[600] = 5.0
    assert measure.pulse_error_pct(longer, response, time, reference) < 1e-6


@pytest.mark.parametrize("ref_time, reference", [
    (np.linspace(1e-9, 2e-9, 11), np.ones(11)),
    (np.linspace(0, 400e-12, 11), -np.ones(11)),
    (np.linspace(0, 400e-12, 11), np.ones(10)),
])
def test_pulse_error_refuses_bad_reference(ref_time, reference):
    time = np.linspace(0, 400e-12, 401)
    with pytest.raises(BenchError):
        measure.pulse_error_pct(time, np.zeros(401), ref_time, reference)


# cursors and p0/H0

def test_cursors_sample_at_the_peak_phase():
    time = np.arange(0, 500e-12, 0.5e-12)
    pulse = np.interp(time, [0, 100e-12, 162.5e-12, 225e-12, 500e-12], [0, 0, 0.8, 0.1, 0])
    samples, main = measure.cursors(time, pulse, UI)
    assert samples[main] == pytest.approx(0.8)
    assert samples[main + 1] == pytest.approx(0.1)
    assert samples[main - 1] == pytest.approx(0.0)


@pytest.mark.parametrize("heights", [(0.9, 0.6), (0.6, 0.9)])
def test_cursors_pick_the_larger_peak_in_either_order(heights):
    time = np.arange(0, 500e-12, 0.5e-12)
    pulse = np.interp(time, [0, 100e-12, 130e-12, 160e-12, 300e-12, 500e-12],
                      [0, heights[0], 0, 0, heights[1], 0])
    samples, main = measure.cursors(time, pulse, UI)
    assert samples[main] == pytest.approx(0.9)


def test_main_cursor_share_of_rc():
    tau = 30e-12
    time = np.arange(0, 1e-9, 0.1e-12)
    pulse, step = rc_rectangle(time, UI, 50e-12, tau)
    share = measure.main_cursor_share(time, 0.2 + 0.35 * pulse, time, 0.2 + 0.35 * step,
                                       UI, 0.2e-9)
    assert share == pytest.approx(1 - np.exp(-UI / tau), abs=1e-3)


def test_main_cursor_share_refuses_an_unsettled_step():
    tau = 300e-12
    time = np.arange(0, 1e-9, 0.1e-12)
    pulse, step = rc_rectangle(time, UI, 50e-12, tau)
    with pytest.raises(BenchError):
        measure.main_cursor_share(time, pulse, time, step, UI, 0.2e-9)


@pytest.mark.parametrize("step", [np.zeros(100), -np.linspace(0, 1, 100), [0.0] * 99])
def test_main_cursor_share_refuses_a_flat_negative_or_short_step(step):
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(BenchError):
        measure.main_cursor_share(time, np.sin(time / 1e-9), time, step, UI, 0.2e-9)
