"""Bench measurements: clocks, channel, bit streams, eye and energy."""

from dataclasses import dataclass

import matplotlib
import numpy as np

# Load the plot library with the benches, so that a missing one stops a bench before
# its simulations and not after them.
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# lane timing
UI = 62.5e-12
BIT_RATE = 1 / UI
CLOCK_PERIOD = 2 * UI       # forwarded 8 GHz clock
WORD_PERIOD = 8 * UI        # word clock ck2
NYQUIST = 1 / CLOCK_PERIOD
EDGE = 15e-12               # bench sources, 0 to 100%


class BenchError(Exception):
    pass


def _bits(name, values):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise BenchError("%s must be a non-empty 1-D bit array" % name)
    if not np.isin(bits, (0, 1)).all():
        raise BenchError("%s holds values other than 0 and 1" % name)
    return bits.astype(np.int8)


def _waveform(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise BenchError("time must be a 1-D array of two or more points")
    if values.shape[-1:] != time.shape:
        raise BenchError("%s has %s points against %d time points"
                         % (name, values.shape[-1:], time.size))
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise BenchError("%s or time holds NaN or inf" % name)
    if np.any(np.diff(time) < 0):
        raise BenchError("time is not monotonic")
    return time, values


# bit streams

def align(received_bits, sent_bits, lags, min_bits=32, max_error_rate=0.1):
    """Line up a received stream with the sent one and count the errors.

    received[j] is taken to carry sent[j - lag], and only the lags from
    LAGS[0] to LAGS[1] are tried, the ones that the latency bound allows. The
    lag with the most matches net of mismatches wins, which prefers the
    longest overlap when the pattern repeats. Returns (errors, bits_compared,
    lag). A best match with more than MAX_ERROR_RATE of its bits wrong is no
    match (a stuck, inverted or unrelated stream, or one outside the bound),
    and raises.
    """
    received = _bits("received bits", received_bits)
    sent = _bits("sent bits", sent_bits)
    if min(received.size, sent.size) < min_bits:
        raise BenchError("streams of %d and %d bits are shorter than %d"
                           % (received.size, sent.size, min_bits))
    lowest, highest = (int(lag) for lag in lags)
    lowest = max(lowest, min_bits - sent.size)
    highest = min(highest, received.size - min_bits)
    if lowest > highest:
        raise BenchError("no lag from %d to %d leaves %d bits of overlap"
                           % (lags[0], lags[1], min_bits))

    best = None
    for lag in range(lowest, highest + 1):
        first = max(lag, 0)
        last = min(received.size, sent.size + lag)
        errors = int(np.count_nonzero(received[first:last] != sent[first - lag:last - lag]))
        compared = last - first
        score = compared - 2 * errors
        if best is None or score > best[0]:
            best = (score, errors, compared, lag)

    _, errors, compared, lag = best
    if errors > max_error_rate * compared:
        raise BenchError("no lag from %d to %d matches: best has %d errors in %d bits at lag %d"
                           % (lowest, highest, errors, compared, lag))
    return errors, compared, lag


def words_to_bits(words):
    """Flatten captured words (rows, column 0 = q0, the earliest bit) to a stream."""
    words = np.asarray(words)
    if words.ndim != 2 or words.size == 0:
        raise BenchError("words must be a non-empty 2-D array (word, bit)")
    return _bits("words", words.ravel())


# clock edges, delays and flip-flop capture

def crossings(time, wave, level, edge):
    """Times at which WAVE crosses LEVEL, interpolated linearly between samples.

    EDGE is "rise", "fall" or "both". A sample exactly at the level counts as
    above it, so a crossing through it is found once.
    """
    if edge not in ("rise", "fall", "both"):
        raise BenchError("edge must be 'rise', 'fall' or 'both', not %r" % (edge,))
    time, wave = _waveform(time, wave, "wave")
    if wave.ndim != 1:
        raise BenchError("wave must be 1-D")
    above = wave >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delay(time, reference, wave, level_ref, level, edge="rise", after=0.0, edge_ref=None):
    """Mean delay from REFERENCE crossings to the next WAVE crossing, after time AFTER.

    Only reference edges whose next wave edge falls inside the record are used.
    """
    ref = crossings(time, reference, level_ref, edge_ref or edge)
    out = crossings(time, wave, level, edge)
    ref = ref[ref >= after]
    pairs = []
    for start in ref:
        later = out[out > start]
        if later.size:
            pairs.append(later[0] - start)
    if not pairs:
        raise BenchError("no %s edge of the wave follows a reference edge after %g" % (edge, after))
    return float(np.mean(pairs))


def duty(time, wave, level, after=0.0):
    """High fraction of WAVE over its whole periods after time AFTER (0 to 1)."""
    rise = crossings(time, wave, level, "rise")
    fall = crossings(time, wave, level, "fall")
    rise = rise[rise >= after]
    if rise.size < 2:
        raise BenchError("fewer than two rising edges after %g" % after)
    high = 0.0
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise BenchError("period from %g to %g has %d falling edges" % (start, stop, inside.size))
        high += inside[0] - start
    return high / (rise[-1] - rise[0])


def skew(time, wave, complement, level, after=0.0):
    """Worst signed time from a crossing of WAVE to the nearest opposite crossing of COMPLEMENT.

    Rising edges of WAVE are paired with falling edges of COMPLEMENT and falling
    with rising. The mean of each pairing is taken and the larger in magnitude returned.
    """
    worst = None
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        mine = crossings(time, wave, level, edge)
        theirs = crossings(time, complement, level, other)
        mine = mine[mine >= after]
        if not mine.size or not theirs.size:
            raise BenchError("no %s edges to pair after %g" % (edge, after))
        nearest = theirs[np.abs(theirs[None, :] - mine[:, None]).argmin(axis=1)]
        value = float(np.mean(nearest - mine))
        if worst is None or abs(value) > abs(worst):
            worst = value
    return worst


def table_figures(delays, ui=UI):
    """Range, largest and smallest step of a delay table ordered by code, in UI."""
    table = np.asarray(delays, dtype=float)
    if table.ndim != 1 or table.size < 2:
        raise BenchError("a delay table needs at least two codes")
    if not np.all(np.isfinite(table)):
        raise BenchError("delay table holds NaN or inf")
    steps = np.diff(table)
    return {
        "range_ui": float(table[-1] - table[0]) / ui,
        "max_step_ui": float(steps.max()) / ui,
        "min_step_ui": float(steps.min()) / ui,
    }


def sample_flops(time, waves, clock, vdd, guard=20e-12, settle=0.2, inverted=True):
    """Words captured by a bank of flip-flops, one row for each clock cycle.

    Each output is read GUARD before every rising edge of CLOCK after the first,
    so row k holds what the flops took at edge k. Every sample must sit within
    SETTLE x VDD of a rail, or the flop had not settled and this raises.
    Kit DFFHQN flops give QN, so INVERTED turns the reading back into D.
    WAVES is (flop, time) with flop 0 as word bit 0.
    """
    time, clock = _waveform(time, clock, "clock")
    time, waves = _waveform(time, waves, "flop outputs")
    if waves.ndim != 2:
        raise BenchError("flop outputs must be a 2-D array (flop, time)")

    edges = crossings(time, clock, vdd / 2, "rise")
    points = edges[1:] - guard
    points = points[points > time[0]]
    if points.size == 0:
        raise BenchError("fewer than two rising clock edges")

    levels = np.array([np.interp(points, time, wave) for wave in waves]).T
    unsettled = (levels > settle * vdd) & (levels < (1 - settle) * vdd)
    if unsettled.any():
        row, flop = np.argwhere(unsettled)[0]
        raise BenchError("flop %d at %.1f ps reads %.3f V, not settled"
                         % (flop, points[row] * 1e12, levels[row, flop]))
    bits = (levels > vdd / 2).astype(np.int8)
    return 1 - bits if inverted else bits


def capture_inputs(time, waves, clock, vdd, setup, hold, settle=0.2):
    """Words that flip-flops on CLOCK would take from WAVES, with the edge of each row.

    Each input is read SETUP before and HOLD after every rising edge of CLOCK whose
    window lies inside the record. Both readings must sit within SETTLE x VDD of a rail
    and agree, or the input moved inside the flop's window and this raises. WAVES is
    (input, time) with input 0 as word bit 0. Returns (edges, bits).
    """
    time, clock = _waveform(time, clock, "clock")
    time, waves = _waveform(time, waves, "flop inputs")
    if waves.ndim != 2:
        raise BenchError("flop inputs must be a 2-D array (input, time)")
    if not (setup >= 0 and hold >= 0):
        raise BenchError("setup and hold must not be negative")

    edges = crossings(time, clock, vdd / 2, "rise")
    edges = edges[(edges - setup > time[0]) & (edges + hold < time[-1])]
    if edges.size == 0:
        raise BenchError("no rising clock edge with its setup and hold window in the record")

    readings = []
    for points in (edges - setup, edges + hold):
        levels = np.array([np.interp(points, time, wave) for wave in waves]).T
        unsettled = (levels > settle * vdd) & (levels < (1 - settle) * vdd)
        if unsettled.any():
            row, flop = np.argwhere(unsettled)[0]
            raise BenchError("input %d at %.1f ps reads %.3f V, not settled"
                             % (flop, points[row] * 1e12, levels[row, flop]))
        readings.append((levels > vdd / 2).astype(np.int8))
    moved = np.argwhere(readings[0] != readings[1])
    if moved.size:
        row, flop = moved[0]
        raise BenchError("input %d changes inside the setup and hold window of the edge at %.1f ps"
                         % (flop, edges[row] * 1e12))
    return edges, readings[0]


def phase_of(times, period):
    """Circular mean of TIMES modulo PERIOD, in [0, PERIOD)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.isfinite(times).all():
        raise BenchError("no finite times to take a phase from")
    angles = 2 * np.pi * (times % period) / period
    mean = np.angle(np.exp(1j * angles).mean())
    return float((mean / (2 * np.pi) * period) % period)


def settled_from(edges, period, tolerance, last=8):
    """First edge from which every edge lies within TOLERANCE of the grid of the LAST edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < last:
        raise BenchError("%d edges, fewer than the %d that set the grid" % (edges.size, last))
    phase = phase_of(edges[-last:], period)
    error = (edges - phase + period / 2) % period - period / 2
    wrong = np.nonzero(np.abs(error) > tolerance)[0]
    if wrong.size == 0:
        return float(edges[0])
    if wrong[-1] >= edges.size - last:
        raise BenchError("edges still move %.1f ps at %.3g s"
                         % (np.abs(error[-last:]).max() * 1e12, edges[-1]))
    return float(edges[wrong[-1] + 1])


# channel

def _vector(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise BenchError("%s is not numeric" % name)
    if array.ndim != 1 or array.size < 2:
        raise BenchError("%s needs at least two samples" % name)
    if not np.all(np.isfinite(array)):
        raise BenchError("%s holds NaN or infinite values" % name)
    return array


def _increasing(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise BenchError("%s is not strictly increasing" % name)
    return array


def _pair(x, y, x_name, y_name, dtype=float):
    x = _increasing(x, x_name)
    y = _vector(y, y_name, dtype)
    if x.size != y.size:
        raise BenchError("%s and %s differ in length" % (x_name, y_name))
    return x, y


def loss_db(freq, h, at):
    """Positive loss in dB of the transfer H at frequency AT."""
    freq, h = _pair(freq, h, "frequency", "transfer", complex)
    if not freq[0] <= at <= freq[-1]:
        raise BenchError("%g Hz lies outside the swept range" % at)
    upper = min(int(np.searchsorted(freq, at)), freq.size - 1)
    around = slice(max(upper - 1, 0), upper + 1)
    magnitude = np.abs(h[around])
    if np.any(magnitude == 0):
        raise BenchError("transfer is zero next to %g Hz" % at)
    return -float(np.interp(at, freq[around], 20 * np.log10(magnitude)))


def trapezoid_spectrum(freq, width, edge, delay=0.0):
    """Spectrum of a unit pulse: linear edges of EDGE (0 to 100%), WIDTH at half height.

    The rising edge starts at DELAY.
    """
    if not 0 < edge <= width:
        raise BenchError("pulse edge must be positive and no longer than its width")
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
        raise BenchError("the frequency grid must start at 0 Hz")
    step = freq[1]
    if int(oversample) < 1:
        raise BenchError("oversample must be at least 1")
    if not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise BenchError("the frequency grid is not uniform")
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
        raise BenchError("response and reference do not overlap")
    peak = ref_response.max()
    if peak <= 0:
        raise BenchError("reference pulse has no positive peak")
    reference = np.interp(time[inside], ref_time, ref_response)
    return float(np.max(np.abs(response[inside] - reference)) / peak * 100)


def cursors(time, response, ui):
    """UI-spaced samples of a pulse response at the phase of its largest sample.

    Returns (samples, index of the main cursor). The response is taken from a
    zero baseline.
    """
    time, response = _pair(time, response, "time", "response")
    if ui <= 0:
        raise BenchError("UI must be positive")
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
        raise BenchError("step settling window holds too few samples")
    level = step[tail] - step[0]
    h0 = level.mean()
    if h0 <= 0:
        raise BenchError("step has no positive final level")
    if np.ptp(level) > 0.01 * h0:
        raise BenchError("step has not settled within 1%% in its last %g s" % settle)
    samples, main = cursors(pulse_time, pulse - pulse[0], ui)
    return float(samples[main] / h0)


# eye

@dataclass
class Eye:
    height_mv: float
    width_ui: float
    centre_ui: float        # eye centre, phase of absolute time modulo 1 UI
    first_centre: float     # time of the eye centre carrying sent_bits[0], s
    phase_ui: np.ndarray    # phase about the centre of the bit, -0.5 to 0.5
    lowest_one: np.ndarray
    highest_zero: np.ndarray
    folded: np.ndarray      # samples (ui, phase) in V
    bit: np.ndarray         # bit carried by each sample, (ui, phase)
    index: np.ndarray       # its place in sent_bits, -1 outside
    vref: float
    middle_ui: float = 0.0  # first_centre from the phase_ui origin


def eye(time, v, ui, sent_bits, vref, t_start=None, t_stop=None, phases=128, passes=8):
    """Eye at a receiver input from a transient waveform and the sent pattern.

    The waveform between T_START and T_STOP is resampled at PHASES points per
    UI and folded at exactly one UI. The pattern is lined up with it by
    correlating each phase with every shift of the pattern, and every sample is
    given the bit whose centre is nearest in time. Height is the largest, over
    phase, of the lowest 1 minus the highest 0. Width is the span of phase
    around the best height over which every 1 lies above VREF and every 0 below
    it, with the ends interpolated. A closed eye gives a height of zero or less
    and a width of zero.
    """
    time, v = _waveform(time, v, "waveform")
    sent = _bits("sent bits", sent_bits)
    if not ui > 0:
        raise BenchError("UI must be positive")
    t_start = time[0] if t_start is None else t_start
    t_stop = time[-1] if t_stop is None else t_stop
    if t_start < time[0] or t_stop > time[-1]:
        raise BenchError("eye window %.3g..%.3g s lies outside the waveform %.3g..%.3g s"
                         % (t_start, t_stop, time[0], time[-1]))
    count = int(np.floor((t_stop - t_start) / ui + 1e-9))
    if count < 16:
        raise BenchError("eye window holds %d UI, fewer than 16" % count)
    if count > sent.size:
        raise BenchError("eye window of %d UI is longer than the %d sent bits"
                         % (count, sent.size))

    grid = t_start + (np.arange(count)[:, None] + np.arange(phases)[None, :] / phases) * ui
    folded = np.interp(grid, time, v)

    # pattern shift and a first bit centre by correlation
    signs = 2.0 * sent - 1.0
    centred = folded - folded.mean()
    shifts = sent.size - count + 1
    correlation = np.array([signs[shift:shift + count] @ centred for shift in range(shifts)])
    shift, centre = np.unravel_index(np.argmax(correlation), correlation.shape)
    strength = correlation[shift, centre] / (count * max(centred.std(), 1e-12))
    if strength < 0.5:
        raise BenchError("the waveform does not follow the sent pattern (correlation %.2f)"
                         % strength)

    # The correlation is flat across a clean bit, so its peak can sit near
    # one edge of the eye. Recentre on the opening until it stays put.
    for _ in range(passes):
        opened = _fold(folded, sent, shift, centre, vref)
        moved = int(round(opened["middle"] * phases))
        if moved == 0:
            break
        centre += moved
        shift -= centre // phases
        centre %= phases
    else:
        opened = _fold(folded, sent, shift, centre, vref)

    first_centre = t_start + (centre / phases + opened["middle"] - shift) * ui
    return Eye(
        height_mv=opened["height"] * 1e3,
        width_ui=opened["width"],
        centre_ui=float((first_centre / ui) % 1.0),
        first_centre=float(first_centre),
        phase_ui=opened["phase_ui"],
        lowest_one=opened["lowest_one"],
        highest_zero=opened["highest_zero"],
        folded=opened["folded"],
        bit=opened["bit"],
        index=opened["index"],
        vref=vref,
        middle_ui=opened["middle"],
    )


def _fold(folded, sent, shift, centre, vref):
    """Opening of FOLDED with the bit of row 0 at phase CENTRE being sent[SHIFT]."""
    count, phases = folded.shape

    # bit of every sample: the one whose centre is nearest
    offset = np.arange(phases) - centre
    about = (offset + phases // 2) % phases - phases // 2
    index = np.arange(count)[:, None] + shift + ((offset - about) // phases)[None, :]
    valid = (index >= 0) & (index < sent.size)
    index = np.where(valid, index, -1)
    bit = np.where(valid, sent[np.clip(index, 0, sent.size - 1)], -1)

    # phases about the centre, -0.5 to 0.5 UI
    order = np.argsort(about)
    folded, bit, index = folded[:, order], bit[:, order], index[:, order]
    phase_ui = about[order] / phases
    lowest_one = np.where(bit == 1, folded, np.inf).min(axis=0)
    highest_zero = np.where(bit == 0, folded, -np.inf).max(axis=0)
    if not (np.isfinite(lowest_one).all() and np.isfinite(highest_zero).all()):
        raise BenchError("a phase of the eye holds no 1 or no 0")

    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    margin = np.minimum(lowest_one - vref, vref - highest_zero)
    width, middle = _open_span(margin, best, phase_ui)
    if width == 0:
        middle = float(phase_ui[best])
    return {"height": float(opening[best]), "width": width, "middle": middle,
            "phase_ui": phase_ui, "lowest_one": lowest_one, "highest_zero": highest_zero,
            "folded": folded, "bit": bit, "index": index}


def _open_span(margin, best, phase_ui):
    """Width in UI and middle of the run of positive MARGIN around BEST."""
    if margin[best] <= 0:
        positive = np.nonzero(margin > 0)[0]
        if positive.size == 0:
            return 0.0, 0.0
        best = positive[np.argmax(margin[positive])]

    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1

    step = phase_ui[1] - phase_ui[0]
    start = phase_ui[left]
    if left > 0:
        start -= step * margin[left] / (margin[left] - margin[left - 1])
    stop = phase_ui[right]
    if right < margin.size - 1:
        stop += step * margin[right] / (margin[right] - margin[right + 1])
    return float(stop - start), float((start + stop) / 2)


# delay code

def first_launch(found, launch, latency, period):
    """Time of the first sent bit, from a time FOUND that places it modulo PERIOD.

    A repeating pattern places its bit 0 only modulo its period. The first bit
    leaves at LAUNCH and arrives between LATENCY[0] and LATENCY[1] after it, a
    span shorter than the period, so at most one image of FOUND can be the first.
    """
    earliest, latest = latency
    if not 0 <= earliest < latest or latest - earliest >= period:
        raise BenchError("latency bound %g..%g s must be a span shorter than the pattern"
                           " period %g s" % (earliest, latest, period))
    first = found - period * np.floor((found - launch - earliest) / period)
    if first > launch + latest:
        raise BenchError("no image of the first bit lies %.3g..%.3g s after its launch"
                           " (nearest %.3g s)" % (earliest, latest, first - launch))
    return float(first)


# energy

def energy_pj_per_bit(time, powers, t0, t1, bit_rate):
    """Mean of the summed supply POWERS (W) over [T0, T1] over BIT_RATE, in pJ.

    POWERS is a sequence of waveforms on TIME, each the power delivered by one
    supply. A negative mean means a supply current of the wrong sign, and raises.
    """
    time, powers = _waveform(time, np.atleast_2d(np.asarray(powers, dtype=float)), "powers")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise BenchError("window %.3g..%.3g s lies outside the waveform" % (t0, t1))
    if not bit_rate > 0:
        raise BenchError("bit rate must be positive")

    total = powers.sum(axis=0)
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    p = np.concatenate(([np.interp(t0, time, total)], total[inside], [np.interp(t1, time, total)]))
    mean = float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (t1 - t0))
    if mean < 0:
        raise BenchError("mean supply power %.3g W is negative" % mean)
    return mean / bit_rate * 1e12


# plot

def plot_eye(result, path, title="", dpi=80):
    """Folded eye as a small PNG, ones and zeros in two colours, VREF dashed."""
    figure, axes = plt.subplots(figsize=(5, 3.5))
    phase = result.phase_ui

    # one trace a bit, each sample placed by its bit rather than its row
    valid = result.index >= 0
    first = result.index[valid].min()
    traces = np.full((result.index.max() - first + 1, phase.size), np.nan)
    bits = np.zeros(traces.shape[0], dtype=int)
    rows, columns = np.nonzero(valid)
    traces[result.index[rows, columns] - first, columns] = result.folded[rows, columns]
    bits[result.index[rows, columns] - first] = result.bit[rows, columns]
    for trace, value in zip(traces, bits):
        axes.plot(phase, trace * 1e3, color="tab:red" if value else "tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.plot(phase, result.lowest_one * 1e3, color="k", linewidth=1)
    axes.plot(phase, result.highest_zero * 1e3, color="k", linewidth=1)
    axes.axhline(result.vref * 1e3, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("phase about the eye centre (UI)")
    axes.set_ylabel("mV")
    axes.set_title(title or "height %.0f mV, width %.2f UI" % (result.height_mv, result.width_ui))
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    plt.close(figure)


# code updates

@dataclass
class Glitch:
    old: float
    new: float
    excursion: float


def _window(time, values, start, stop, name):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("%s has fewer than two points from %.4g to %.4g s" % (name, start, stop))
    return values[inside]


def update_glitch(time, v, load, next_load, before, after, settle=2e-3):
    """Largest excursion of V beyond its old and new settled levels over one code step.

    The old level is the mean over BEFORE ahead of LOAD, the new one the mean over AFTER
    ahead of NEXT_LOAD. Both windows must be flat within SETTLE (volts), or the levels
    are not settled and the step cannot be judged.
    """
    time, v = _waveform(time, v, "far-end level")
    if not load < next_load:
        raise BenchError("load at %.4g s is not ahead of the next at %.4g s" % (load, next_load))
    levels = []
    for start, stop, name in ((load - before, load, "old level"),
                              (next_load - after, next_load, "new level")):
        values = _window(time, v, start, stop, name)
        if np.ptp(values) > settle:
            raise BenchError("%s moves by %.2f mV, not settled" % (name, 1e3 * np.ptp(values)))
        levels.append(float(values.mean()))
    step = _window(time, v, load, next_load, "step")
    low, high = min(levels), max(levels)
    excursion = max(0.0, float(step.max()) - high, low - float(step.min()))
    return Glitch(levels[0], levels[1], excursion)


def switch_skew(time, signals, threshold, start):
    """Spread of the first THRESHOLD crossings, either way, of SIGNALS after START."""
    crossings = []
    for k, values in enumerate(signals):
        t, v = _waveform(time, values, "signal %d" % k)
        later = t >= start
        t, v = t[later], v[later]
        above = v > threshold
        index = np.nonzero(above[:-1] != above[1:])[0]
        if index.size == 0:
            raise BenchError("signal %d does not cross %.3f V after %.4g s" % (k, threshold, start))
        i = index[0]
        crossings.append(t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    if len(crossings) < 2:
        raise BenchError("skew needs two or more signals, got %d" % len(crossings))
    return max(crossings) - min(crossings)


# lane bit check and aggressor phase

@dataclass
class BitCheck:
    errors: int
    compared: int
    lag: int            # received[j] carries sent[j - lag]
    latency: float      # sampler input to the word edge that captures it, first bit of a word, s


def bit_check(words, sent_bits, word_edge, first_centre, ui, latency):
    """Errors of captured WORDS against the sent stream, aligned inside a latency bound.

    Row 0 of WORDS is taken by the flops at WORD_EDGE, and sent bit 0 crosses the
    sampler input at FIRST_CENTRE. The first bit of a word must have crossed it
    between LATENCY[0] and LATENCY[1] before the edge that captures it, and only
    the lags that this allows are tried, so a stream that matches the sent one
    at another delay, or not at all, fails.
    """
    received = words_to_bits(words)
    earliest, latest = latency
    if not 0 <= earliest < latest:
        raise BenchError("latency bound %g..%g s is empty" % (earliest, latest))
    if not (np.isfinite(word_edge) and np.isfinite(first_centre) and ui > 0):
        raise BenchError("word edge, first bit and UI must be finite")
    offset = word_edge - first_centre
    lags = (int(np.ceil((earliest - offset) / ui - 1e-6)),
            int(np.floor((latest - offset) / ui + 1e-6)))
    if lags[0] > lags[1]:
        raise BenchError("no whole bit lies %.3g..%.3g s before the word edge"
                           % (earliest, latest))
    errors, compared, lag = align(received, sent_bits, lags)
    return BitCheck(errors, compared, lag, float(offset + lag * ui))


@dataclass
class Crosstalk:
    skew: float         # aggressor edges after the victim's at their sources, s, 0 to 1 UI
    worst_mv: float     # peak-distortion eye at that skew
    aligned_mv: float   # with the edges in step
    quiet_mv: float     # aggressors quiet
    eyes_mv: tuple = ()     # eye at each skew step, 1/SAMPLES UI apart
    phases: tuple = ()      # best sampling phase at each skew step, in 1/SAMPLES UI


def _pulse(time, response, name):
    time, response = _waveform(time, response, name)
    if response.ndim != 1:
        raise BenchError("%s must be one waveform" % name)
    return response - response[0]


def worst_aggressor_skew(time, victim, aggressors, ui, samples=64, settle=0.02):
    """Aggressor skew that closes the peak-distortion eye most, with that eye.

    VICTIM is the far-end response to a 1 UI pulse on the victim and each of
    AGGRESSORS the far-end response on the victim to the same pulse on one
    aggressor, all on TIME and at rest at its start. Every aggressor carries
    its own uncorrelated data, so its worst bits add the sum of its cursors'
    magnitudes at the sampling instant. One skew is shared by the aggressors,
    swept over 1 UI in SAMPLES steps, and the eye at each skew is the best one
    over the sampling instant. Every response must come back within SETTLE of
    the victim's peak over its last tenth, or the window was too short.
    """
    victim = _pulse(time, victim, "victim pulse")
    if len(aggressors) == 0:
        raise BenchError("no aggressor pulse")
    crosstalk = [_pulse(time, wave, "aggressor pulse %d" % k) for k, wave in enumerate(aggressors)]
    time = np.asarray(time, dtype=float)
    if not ui > 0 or int(samples) < 4:
        raise BenchError("UI must be positive and a UI needs at least 4 samples")
    samples = int(samples)

    peak = victim.max()
    if not peak > 0:
        raise BenchError("the victim pulse has no positive peak")
    tail = time > time[0] + 0.9 * (time[-1] - time[0])
    named = [("victim", victim)] + [("aggressor %d" % k, w) for k, w in enumerate(crosstalk)]
    for name, wave in named:
        if np.abs(wave[tail]).max() > settle * peak:
            raise BenchError("the %s pulse has not settled by the end of the window" % name)

    # cursors: rows are whole UIs, columns the sampling phase
    count = int(np.ceil((time[-1] - time[0]) / ui)) + 1
    grid = time[0] + np.arange(count * samples) * ui / samples

    def cursors(wave):
        return np.interp(grid, time, wave, right=0.0).reshape(count, samples)

    main = cursors(victim)
    isi = np.abs(main).sum(axis=0)
    quiet = (main + np.abs(main)).max(axis=0) - isi
    penalty = sum(np.abs(cursors(wave)).sum(axis=0) for wave in crosstalk)

    # penalty at sampling phase c for skew s is penalty[(c - s) mod samples]
    phase = np.arange(samples)
    open_at = np.array([quiet - penalty[(phase - skew) % samples] for skew in range(samples)])
    eyes = open_at.max(axis=1)
    worst = int(np.argmin(eyes))
    return Crosstalk(skew=worst * ui / samples, worst_mv=float(eyes[worst]) * 1e3,
                     aligned_mv=float(eyes[0]) * 1e3, quiet_mv=float(quiet.max()) * 1e3,
                     eyes_mv=tuple(float(eye) * 1e3 for eye in eyes),
                     phases=tuple(int(best) for best in open_at.argmax(axis=1)))


def logic_level(value, vdd):
    """0 or 1 from a sampled logic output; a level between 20% and 80% of VDD raises."""
    if value is None or not np.isfinite(value):
        raise BenchError("logic output missing or not finite: %r" % (value,))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError("output %.3f V is not a logic level at VDD %.3f V" % (value, vdd))


def bisect_trip(steps, span, vdd):
    """Input difference at which a comparator trips, from a bisection over -SPAN to SPAN.

    STEPS holds (tried, output) in the order run, output high meaning the comparator read its
    input above the reference. Each try must halve the bracket that the outputs before it left.
    A trip in the first or last step of the span lies outside it and raises.
    """
    if not steps:
        raise BenchError("no bisection steps")
    low, high = -span, span
    for tried, output in steps:
        if abs(tried - (low + high) / 2) > 1e-6 * span:
            raise BenchError("step at %g is not the middle of %g to %g" % (tried, low, high))
        if logic_level(output, vdd):
            high = tried
        else:
            low = tried
    if low == -span or high == span:
        raise BenchError("trip outside +-%g: bracket %g to %g" % (span, low, high))
    return (low + high) / 2


def sample_sigma(values):
    """Standard deviation of a few draws, with the n - 1 of a sample."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise BenchError("a sigma needs two or more values")
    if not np.isfinite(values).all():
        raise BenchError("values hold NaN or inf")
    return float(np.std(values, ddof=1))


# clock path delay walk

def follow_edges(launch, stages):
    """Crossing times of each launched edge through a chain of nodes.

    LAUNCH holds the launch times and STAGES one array of crossing times for
    each node in order. Every edge is taken to the first crossing of the next
    node after its crossing of the previous one, which is right while each
    section of the chain is shorter than the time between launched edges.
    Returns an array of shape (edges, len(STAGES)); edges that leave the record
    before the last node are dropped.
    """
    times = np.asarray(launch, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.isfinite(times).all():
        raise BenchError("launch times must be a non-empty finite 1-D array")
    if not stages:
        raise BenchError("the chain needs at least one node")
    out = []
    for crossings in stages:
        crossings = np.sort(np.asarray(crossings, dtype=float))
        if crossings.ndim != 1 or not np.isfinite(crossings).all():
            raise BenchError("crossing times must be finite 1-D arrays")
        index = np.searchsorted(crossings, times, side="right")
        valid = index < crossings.size
        times = np.where(valid, crossings[np.minimum(index, crossings.size - 1)], np.nan)
        out.append(times)
    table = np.column_stack(out)
    return table[np.isfinite(table).all(axis=1)]


def settings_seen(passage, switch_on, switch_off, guard):
    """Thermometer setting that each edge saw, and whether it saw it cleanly.

    PASSAGE[i, k] is the time edge i passed the node loaded by line k, and line k
    is high from SWITCH_ON[k] until SWITCH_OFF[k] (inf when it stays high). An edge
    that passed a node within GUARD of its line switching saw part of a unit and is
    not clean. A clean edge must have seen lines 0 to s-1 high and the rest low;
    any other pattern raises. Returns (settings, clean).
    """
    passage = np.asarray(passage, dtype=float)
    on = np.asarray(switch_on, dtype=float)
    off = np.asarray(switch_off, dtype=float)
    if passage.ndim != 2 or passage.shape[1] != on.size or on.shape != off.shape:
        raise BenchError("passage must be edges by lines, with one switch time pair a line")
    if not np.isfinite(passage).all() or np.isnan(on).any() or np.isnan(off).any():
        raise BenchError("passage or switch times hold NaN")
    seen = (passage > on) & (passage < off)
    near = (np.abs(passage - on) < guard) | (np.abs(passage - off) < guard)
    clean = ~near.any(axis=1)
    settings = seen.sum(axis=1)
    prefix = np.arange(on.size)[None, :] < settings[:, None]
    broken = clean & (seen != prefix).any(axis=1)
    if broken.any():
        raise BenchError("edge %d saw lines that are not a thermometer prefix"
                           % int(np.nonzero(broken)[0][0]))
    return settings, clean


def setting_table(delays, settings, clean, count):
    """Mean delay of the clean edges at each setting 0 to COUNT; every setting must appear."""
    delays = np.asarray(delays, dtype=float)
    settings = np.asarray(settings)
    clean = np.asarray(clean, dtype=bool)
    if not (delays.shape == settings.shape == clean.shape) or delays.ndim != 1:
        raise BenchError("delays, settings and clean flags must be 1-D and of equal length")
    table = np.empty(count + 1)
    for setting in range(count + 1):
        picked = delays[clean & (settings == setting)]
        if not picked.size:
            raise BenchError("no clean edge at setting %d" % setting)
        table[setting] = picked.mean()
    return table


def following_spacing(first, second, period):
    """Time from each crossing in FIRST to the next crossing in SECOND, which must come within PERIOD."""
    first = _vector(first, "first crossings")
    second = np.sort(_vector(second, "second crossings"))
    index = np.searchsorted(second, first, side="right")
    if np.any(index >= second.size):
        raise BenchError("a crossing of the first wave has no crossing of the second after it")
    spacing = second[index] - first
    if np.any(spacing > period):
        late = int(np.argmax(spacing > period))
        raise BenchError("no crossing of the second wave within %.1f ps of %.1f ps"
                         % (period * 1e12, first[late] * 1e12))
    return spacing


def period_error(edges, period):
    """Largest deviation of any period between successive EDGES from PERIOD, signed."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.isfinite(edges).all():
        raise BenchError("need two or more finite edge times")
    deviation = np.diff(np.sort(edges)) - period
    return float(deviation[np.argmax(np.abs(deviation))])


def nearest_middle(table):
    """Setting whose delay lies nearest the middle of the table's range."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2 or not np.isfinite(table).all():
        raise BenchError("the delay table needs two or more finite entries")
    return int(np.argmin(np.abs(table - (table[0] + table[-1]) / 2)))


# TX clock symmetry and pre-driver overlap

def _crossings(time, v, threshold):
    """Rising and falling crossings of THRESHOLD, linearly interpolated."""
    return crossings(time, v, threshold, "rise"), crossings(time, v, threshold, "fall")


def clock_uis(time, v, threshold, tolerance=1e-12):
    """Mean high and low time of a clock, each one UI of a half-rate clock.

    Every full cycle inside the record counts. High times, or low times, that
    spread by more than TOLERANCE mean the clock had not settled, and raise.
    """
    rising, falling = _crossings(time, v, threshold)
    highs = [f - r for r in rising for f in falling[falling > r][:1]]
    lows = [r - f for f in falling for r in rising[rising > f][:1]]
    if len(highs) < 2 or len(lows) < 2:
        raise BenchError("fewer than two full cycles cross %.3f V" % threshold)
    highs, lows = np.array(highs), np.array(lows)
    for name, times in (("high", highs), ("low", lows)):
        if np.ptp(times) > tolerance:
            raise BenchError("%s times spread %.2f ps, clock not settled"
                               % (name, np.ptp(times) * 1e12))
    return float(highs.mean()), float(lows.mean())


def _paired(events, partners, window, start, stop):
    """Nearest partner of every event that lies WINDOW clear of the record's ends."""
    inside = events[(events > start + window) & (events < stop - window)]
    if inside.size == 0:
        raise BenchError("no edges inside the record")
    if partners.size == 0:
        raise BenchError("an edge has no partner")
    nearest = partners[np.abs(partners[None, :] - inside[:, None]).argmin(axis=1)]
    if np.any(np.abs(nearest - inside) > window):
        raise BenchError("an edge has no partner within %.1f ps" % (window * 1e12))
    return inside, nearest


def leg_overlap(time, gp, gn, pu_on_below, pd_on_above, window=31.25e-12):
    """Worst overlap of one segment's legs on the rising and on the falling pad edge.

    The pull-up leg is on while its gate GP is below PU_ON_BELOW, the pull-down
    leg while GN is above PD_ON_ABOVE. On a rising edge the overlap is the time
    from the pull-up turning on to the pull-down turning off, on a falling edge
    from the pull-down turning on to the pull-up turning off. It is negative
    when there is a gap. Each turn-on is paired with the nearest turn-off of the
    other leg, which must lie within WINDOW. Returns (rising, falling), the
    largest of each, in seconds.
    """
    time, gp = _waveform(time, gp, "gp")
    time, gn = _waveform(time, gn, "gn")
    pu_off, pu_on = _crossings(time, gp, pu_on_below)
    pd_on, pd_off = _crossings(time, gn, pd_on_above)
    start, stop = time[0], time[-1]

    on, off = _paired(pu_on, pd_off, window, start, stop)
    rising = float((off - on).max())
    on, off = _paired(pd_on, pu_off, window, start, stop)
    falling = float((off - on).max())
    return rising, falling


def threshold_crossing(x, y, level):
    """First X at which Y rises through LEVEL, interpolated linearly."""
    x, y = _waveform(x, y, "sweep")
    found = crossings(x, y, level, "rise")
    if found.size == 0:
        raise BenchError("the sweep never rises through %g" % level)
    return float(found[0])


def edge_delays(time, reference, reference_level, wave, level):
    """Mean delay from each rising and each falling REFERENCE crossing to the next
    crossing of WAVE in the same direction. Returns (rising, falling)."""
    ref_rising, ref_falling = _crossings(time, reference, reference_level)
    rising, falling = _crossings(time, wave, level)
    return tuple(_mean_following(starts, ends, "no output edge follows a reference edge")
                 for starts, ends in ((ref_rising, rising), (ref_falling, falling)))


def _mean_following(starts, ends, missing):
    """Mean time from each start to the first end after it; MISSING when none follows."""
    spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not spans:
        raise BenchError(missing)
    return float(np.mean(spans))


def driver_overlap(time, gates_pu, gates_pd, pu_on_below, pd_on_above, window=31.25e-12):
    """Worst overlap between any enabled pull-up leg and any enabled pull-down leg.

    The legs of all segments meet at the pad, so a pull-up of one segment still on
    while a pull-down of another turns on draws the same current as within one
    segment. GATES_PU and GATES_PD are (segment, time) arrays of the enabled legs;
    the lowest pull-up gate and the highest pull-down gate are judged as one segment.
    """
    gates_pu = np.atleast_2d(np.asarray(gates_pu, dtype=float))
    gates_pd = np.atleast_2d(np.asarray(gates_pd, dtype=float))
    if gates_pu.size == 0 or gates_pd.size == 0:
        raise BenchError("no enabled pull-up or pull-down leg")
    return leg_overlap(time, gates_pu.min(axis=0), gates_pd.max(axis=0), pu_on_below, pd_on_above,
                       window)


def transition_times(time, v, low=0.2, high=0.8):
    """Mean rise and fall times of V between the LOW and HIGH fractions of its swing.

    The swing runs from the record's minimum to its maximum. Returns (rise, fall).
    """
    time, v = _waveform(time, v, "waveform")
    bottom, top = v.min(), v.max()
    if not top > bottom:
        raise BenchError("the waveform does not switch")
    lower, upper = bottom + low * (top - bottom), bottom + high * (top - bottom)
    up_low, down_low = _crossings(time, v, lower)
    up_high, down_high = _crossings(time, v, upper)
    missing = "no complete edge between %.0f%% and %.0f%% of the swing" % (100 * low, 100 * high)
    return tuple(_mean_following(starts, ends, missing)
                 for starts, ends in ((up_low, up_high), (down_high, down_low)))


def aligned_stream(starts, bits, launch, count, ui, tolerance=0.25):
    """COUNT bits of a stream whose bit k starts at STARTS[k], from the bit starting at LAUNCH.

    The stream's bits must lie on a grid through LAUNCH within TOLERANCE of a UI, and the
    stream must hold COUNT bits from there.
    """
    starts = _vector(starts, "stream starts")
    bits = _bits("stream bits", bits)
    if starts.size != bits.size:
        raise BenchError("stream has %d starts and %d bits" % (starts.size, bits.size))
    if not (np.isfinite(launch) and ui > 0 and count > 0):
        raise BenchError("stream alignment needs a finite launch, a positive UI and a count")
    first = int(np.argmin(np.abs(starts - launch)))
    miss = abs(starts[first] - launch)
    if miss > tolerance * ui:
        raise BenchError("no stream bit starts within %.2f UI of %.4g s (nearest %.2f UI off)"
                         % (tolerance, launch, miss / ui))
    if first + count > bits.size:
        raise BenchError("stream holds %d bits from its bit %d, %d asked for"
                         % (bits.size - first, first, count))
    return bits[first:first + count]


def height_error_pct(model_mv, transistor_mv):
    """Model eye height against the transistors', as a percentage of the transistors'."""
    if not (np.isfinite(model_mv) and np.isfinite(transistor_mv)):
        raise BenchError("eye heights must be finite")
    if transistor_mv <= 0:
        raise BenchError("the transistor eye is closed (%.2f mV), so no agreement is defined"
                         % transistor_mv)
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


# lane model fit

def leg_conductances(currents, drop):
    """Leg-array conductance at code 0 and the conductance that each code bit adds.

    CURRENTS holds the array's current at code 0 and then with each single bit
    set, LSB first, all at the same pad voltage, DROP volts from the array's rail.
    Each bit must add a positive conductance between 1.5 and 2.5 times the bit
    below it, as binary weights do, so a swapped pair or a lost bit raises.
    Returns [g0, g for bit 0, ..., g for the MSB] in siemens.
    """
    currents = _vector(currents, "leg currents")
    if currents.size < 3:
        raise BenchError("leg currents need code 0 and two or more bits")
    if not drop > 0:
        raise BenchError("the drop across the legs must be positive, not %g V" % drop)
    conductance = currents / drop
    bits = conductance[1:] - conductance[0]
    if np.any(bits <= 0):
        raise BenchError("bit %d adds no conductance" % int(np.nonzero(bits <= 0)[0][0]))
    ratios = bits[1:] / bits[:-1]
    wrong = np.nonzero((ratios < 1.5) | (ratios > 2.5))[0]
    if wrong.size:
        k = int(wrong[0])
        raise BenchError("bit %d is %.2f times bit %d, not a binary weight" % (k + 1, ratios[k], k))
    if abs(conductance[0]) > 0.5 * bits[0]:
        raise BenchError("code 0 conducts %.3g S, as much as the LSB" % conductance[0])
    return np.concatenate(([conductance[0]], bits))


def conductance_ratios(terminations, drivers):
    """Ratio of each termination array's conductance to the driver array's, and their mean."""
    terminations = np.asarray(terminations, dtype=float)
    drivers = np.asarray(drivers, dtype=float)
    if terminations.shape != drivers.shape or terminations.ndim != 1 or terminations.size == 0:
        raise BenchError("one termination conductance is needed for each driver conductance")
    if not (np.isfinite(terminations).all() and np.isfinite(drivers).all()):
        raise BenchError("conductances hold NaN or inf")
    if np.any(terminations <= 0) or np.any(drivers <= 0):
        raise BenchError("a conductance is not positive: a source or sign is wrong")
    ratios = terminations / drivers
    return ratios, float(ratios.mean())


def held_delays(launch, arrival, windows, skip, spread, last=3):
    """Mean delay of each held setting from the last edges that passed it whole.

    Edge i leaves at LAUNCH[i] and arrives at ARRIVAL[i]. For each (start, stop)
    of WINDOWS the edges launched SKIP or more after its start and arrived before
    its stop are taken, and of those the LAST. They must agree within SPREAD, or
    the path had not settled.
    """
    launch = _vector(launch, "launch times")
    arrival = _vector(arrival, "arrival times")
    if launch.size != arrival.size:
        raise BenchError("launch and arrival times differ in length")
    if np.any(arrival <= launch):
        raise BenchError("an edge arrives before it leaves")
    out = []
    for start, stop in windows:
        picked = (launch >= start + skip) & (arrival < stop)
        delays = (arrival[picked] - launch[picked])[-last:]
        if delays.size < last:
            raise BenchError("%d edges pass the setting held from %.3g to %.3g s, %d needed"
                             % (delays.size, start, stop, last))
        if np.ptp(delays) > spread:
            raise BenchError("delays spread %.2f ps in the window ending at %.3g s"
                             % (np.ptp(delays) * 1e12, stop))
        out.append(float(delays.mean()))
    return np.array(out)


def settled_level(time, wave, start, stop, flat):
    """Mean of WAVE from START to STOP, which must stay within FLAT volts peak to peak."""
    time, wave = _waveform(time, wave, "waveform")
    values = _window(time, wave, start, stop, "settled level")
    if np.ptp(values) > flat:
        raise BenchError("level moves %.2f mV from %.4g to %.4g s, more than %.2f mV"
                         % (np.ptp(values) * 1e3, start, stop, flat * 1e3))
    return float(values.mean())


def launch_reference(time, pad, low, high, after, before):
    """First rising crossing of PAD through the middle of LOW and HIGH between AFTER and BEFORE."""
    if not high > low:
        raise BenchError("the high level %.4g V is not above the low level %.4g V" % (high, low))
    rising = crossings(time, pad, (low + high) / 2, "rise")
    rising = rising[(rising > after) & (rising < before)]
    if rising.size == 0:
        raise BenchError("the pad does not rise through %.4g V from %.4g to %.4g s"
                         % ((low + high) / 2, after, before))
    return float(rising[0])


def pulse_samples(time, wave, start, base, scale, step, count):
    """(WAVE - BASE) / SCALE at START + k STEP for k = 0 .. COUNT - 1, interpolated linearly."""
    time, wave = _waveform(time, wave, "pulse")
    if not scale > 0:
        raise BenchError("the pulse scale must be positive, not %g" % scale)
    if not (step > 0 and int(count) >= 2):
        raise BenchError("samples need a positive step and a count of two or more")
    instants = start + step * np.arange(int(count))
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise BenchError("samples from %.4g to %.4g s leave the record %.4g to %.4g s"
                         % (instants[0], instants[-1], time[0], time[-1]))
    return (np.interp(instants, time, wave) - base) / scale


def bisect_instant(steps, start, stop):
    """Effective sampling instant from a bisection of a data step's time over START to STOP.

    STEPS holds (step time tried, decision) in the order run. A decision of 1 means
    the sampler took the new level, so the step came ahead of its instant and the
    instant lies later. Each try must halve the bracket that the decisions before it
    left, and an instant at either end of the span raises.
    """
    if not steps:
        raise BenchError("no bisection steps")
    if not stop > start:
        raise BenchError("the bisection span %g to %g s is empty" % (start, stop))
    low, high = start, stop
    for tried, decision in steps:
        if abs(tried - (low + high) / 2) > 1e-6 * (stop - start):
            raise BenchError("step at %g s is not the middle of %g to %g s" % (tried, low, high))
        if decision not in (0, 1):
            raise BenchError("decision %r is not 0 or 1" % (decision,))
        if decision:
            low = tried
        else:
            high = tried
    if low == start or high == stop:
        raise BenchError("instant outside %g to %g s: bracket %g to %g s" % (start, stop, low, high))
    return (low + high) / 2


def rise_time(time, wave, low, high, after, lower=0.2, upper=0.8):
    """Time WAVE takes to rise from LOWER to UPPER of the way from LOW to HIGH, first rise after AFTER."""
    if not high > low:
        raise BenchError("the high level %.4g V is not above the low level %.4g V" % (high, low))
    start = crossings(time, wave, low + lower * (high - low), "rise")
    start = start[start > after]
    if start.size == 0:
        raise BenchError("no rise through %.0f%% of the swing after %.4g s" % (100 * lower, after))
    end = crossings(time, wave, low + upper * (high - low), "rise")
    end = end[end > start[0]]
    if end.size == 0:
        raise BenchError("the rise after %.4g s never reaches %.0f%% of the swing" % (after, 100 * upper))
    return float(end[0] - start[0])


# clock path under mismatch: stops, CK to CKB spacing, monitor clock

def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.isfinite(edges).all():
        raise BenchError("%s must be finite 1-D edge times" % name)
    if np.any(np.diff(edges) <= 0):
        raise BenchError("%s edges are not in time order" % name)
    return edges


def missed_edges(edges, start, stop, period, slack=0.5):
    """Count of clock periods missing from rising EDGES between START and STOP.

    A gap of more than 1 + SLACK periods between two edges counts as the periods that
    fit in it less one, and one between an end of the window and the nearest edge as
    the whole periods that fit in it. A clock that never rises in the window misses
    every whole period of it.
    """
    edges = _edges(edges, "clock")
    if not stop - start > 2 * period:
        raise BenchError("window from %g to %g is shorter than two periods" % (start, stop))
    inside = edges[(edges >= start) & (edges <= stop)]
    if not inside.size:
        return int(np.floor((stop - start) / period + 1e-6))
    limit = (1 + slack) * period
    gaps = np.diff(inside)
    missed = int(np.sum(np.where(gaps > limit, np.round(gaps / period) - 1, 0)))
    for end in (inside[0] - start, stop - inside[-1]):
        if end > limit:
            missed += int(np.floor(end / period + 1e-6))
    return missed


def spacing_error(ck, ckb, start, stop, ui=UI, least=4):
    """Mean time from each rising CK edge to the next rising CKB edge, less UI, signed.

    Only CK edges between START and STOP count, and at least LEAST of them must have
    a CKB edge within one period after them.
    """
    ck = _edges(ck, "ck")
    ckb = _edges(ckb, "ckb")
    ck = ck[(ck >= start) & (ck <= stop)]
    index = np.searchsorted(ckb, ck, side="right")
    valid = index < ckb.size
    following = ckb[np.minimum(index, ckb.size - 1)] - ck
    valid &= following < 2 * ui
    if valid.sum() < least:
        raise BenchError("%d CK edges with a following CKB edge from %g to %g, fewer than %d"
                         % (valid.sum(), start, stop, least))
    return float(np.mean(following[valid]) - ui)


def edge_offset(reference, other, start, stop, period, least=4):
    """Mean signed time from each rising REFERENCE edge to the nearest OTHER edge.

    Only reference edges between START and STOP count; a pair further apart than a
    quarter period is no pair, and at least LEAST pairs must be found.
    """
    reference = _edges(reference, "reference")
    other = _edges(other, "other")
    reference = reference[(reference >= start) & (reference <= stop)]
    if not other.size or not reference.size:
        raise BenchError("no edges to pair from %g to %g" % (start, stop))
    nearest = other[np.abs(other[None, :] - reference[:, None]).argmin(axis=1)] - reference
    paired = nearest[np.abs(nearest) < period / 4]
    if paired.size < least:
        raise BenchError("%d edge pairs from %g to %g, fewer than %d" % (paired.size, start, stop, least))
    return float(np.mean(paired))


def worst_magnitude(values):
    """Largest magnitude of VALUES, a dict keyed by what each one was measured on."""
    if not values:
        raise BenchError("no values to take the worst of")
    numbers = np.array(list(values.values()), dtype=float)
    if not np.isfinite(numbers).all():
        raise BenchError("values hold NaN or inf")
    key = list(values)[int(np.argmax(np.abs(numbers)))]
    return key, float(abs(values[key]))


def first_stopping(stops, low, high):
    """Lowest setting in LOW..HIGH at which STOPS(setting) is true, bisecting downward.

    HIGH must stop and LOW must not (both are checked). Stopping is taken to grow
    with the setting, which is how the load on the line grows.
    """
    if not low < high:
        raise BenchError("bisection needs low < high, got %d and %d" % (low, high))
    if not stops(high):
        raise BenchError("setting %d does not stop, nothing to bisect" % high)
    if stops(low):
        raise BenchError("setting %d stops as well, the bisection has no passing end" % low)
    while high - low > 1:
        middle = (low + high) // 2
        if stops(middle):
            high = middle
        else:
            low = middle
    return high
