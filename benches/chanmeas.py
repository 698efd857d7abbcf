"""Channel measurements on ngspice ac and transient data."""

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError("%s is not numeric" % name)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError("%s needs at least two samples" % name)
    if not np.all(np.isfinite(array)):
        raise MeasureError("%s holds NaN or infinite values" % name)
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise MeasureError("%s is not strictly increasing" % name)
    return array


def _pair(x, y, x_name, y_name, dtype=float):
    x = _increasing(x, x_name)
    y = _vector(y, y_name, dtype)
    if x.size != y.size:
        raise MeasureError("%s and %s differ in length" % (x_name, y_name))
    return x, y


def loss_db(freq, h, at):
    """Positive loss in dB of the transfer H at frequency AT."""
    freq, h = _pair(freq, h, "frequency", "transfer", complex)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError("%g Hz lies outside the swept range" % at)
    upper = min(int(np.searchsorted(freq, at)), freq.size - 1)
    around = slice(max(upper - 1, 0), upper + 1)
    magnitude = np.abs(h[around])
    if np.any(magnitude == 0):
        raise MeasureError("transfer is zero next to %g Hz" % at)
    return -float(np.interp(at, freq[around], 20 * np.log10(magnitude)))


def trapezoid_spectrum(freq, width, edge, delay=0.0):
    """Spectrum of a unit pulse: linear edges of EDGE (0 to 100%), WIDTH at half height.

    The rising edge starts at DELAY.
    """
    if not 0 < edge <= width:
        raise MeasureError("pulse edge must be positive and no longer than its width")
    freq = np.asarray(freq, dtype=float)
    return (width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-1j * np.pi * freq * (2 * delay + width + edge)))


def fft_pulse(freq, h, width, edge, delay=0.0, oversample=4):
    """Pulse response of H by inverse FFT; returns (time, response).

    FREQ must be a uniform grid from 0 Hz. The time window is 1/df, so the
    response must have settled well within it. Zeros above the last frequency
    give OVERSAMPLE times finer time steps, so that linear interpolation of
    the result stays accurate.
    """
    freq, h = _pair(freq, h, "frequency", "transfer", complex)
    if freq[0] != 0:
        raise MeasureError("the frequency grid must start at 0 Hz")
    step = freq[1]
    if int(oversample) < 1:
        raise MeasureError("oversample must be at least 1")
    if not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise MeasureError("the frequency grid is not uniform")
    points = 2 * (freq.size - 1) * int(oversample)
    response = np.fft.irfft(h * trapezoid_spectrum(freq, width, edge, delay), points)
    return np.arange(points) / (points * step), response * points * step


def pulse_error_pct(time, response, ref_time, ref_response):
    """Largest |response - reference| in % of the reference peak.

    The reference is interpolated onto TIME; the part of TIME beyond the
    reference window is not compared.
    """
    time, response = _pair(time, response, "time", "response")
    ref_time, ref_response = _pair(ref_time, ref_response, "reference time", "reference")
    inside = (time >= ref_time[0]) & (time <= ref_time[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("response and reference do not overlap")
    peak = ref_response.max()
    if peak <= 0:
        raise MeasureError("reference pulse has no positive peak")
    reference = np.interp(time[inside], ref_time, ref_response)
    return float(np.max(np.abs(response[inside] - reference)) / peak * 100)


def cursors(time, response, ui):
    """UI-spaced samples of a pulse response at the phase of its largest sample.

    Returns (samples, index of the main cursor). The response is taken from a
    zero baseline.
    """
    time, response = _pair(time, response, "time", "response")
    if ui <= 0:
        raise MeasureError("UI must be positive")
    peak_time = time[np.argmax(response)]
    first = peak_time - np.floor((peak_time - time[0]) / ui) * ui
    instants = np.arange(first, time[-1] + ui * 1e-9, ui)
    samples = np.interp(instants, time, response)
    return samples, int(np.argmin(np.abs(instants - peak_time)))


def main_cursor_share(pulse_time, pulse, step_time, step, ui, settle):
    """p0/H0: main cursor of a 1 UI pulse over the final level of a long step.

    Both waveforms are measured from their first sample. H0 is the mean of the
    step over its last SETTLE seconds, which must be flat within 1% of H0.
    """
    pulse_time, pulse = _pair(pulse_time, pulse, "pulse time", "pulse")
    step_time, step = _pair(step_time, step, "step time", "step")
    tail = step_time >= step_time[-1] - settle
    if np.count_nonzero(tail) < 2:
        raise MeasureError("step settling window holds too few samples")
    level = step[tail] - step[0]
    h0 = level.mean()
    if h0 <= 0:
        raise MeasureError("step has no positive final level")
    if np.ptp(level) > 0.01 * h0:
        raise MeasureError("step has not settled within 1%% in its last %g s" % settle)
    samples, main = cursors(pulse_time, pulse - pulse[0], ui)
    return float(samples[main] / h0)
