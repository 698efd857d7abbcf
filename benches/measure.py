"""Lane measurements: bit alignment and errors, captured words, eye, energy."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _bits(name, values):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("%s must be a non-empty 1-D bit array" % name)
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("%s holds values other than 0 and 1" % name)
    return bits.astype(np.int8)


def _waveform(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be a 1-D array of two or more points")
    if values.shape[-1:] != time.shape:
        raise MeasureError("%s has %s points against %d time points"
                           % (name, values.shape[-1:], time.size))
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("%s or time holds NaN or inf" % name)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, values


# bit streams

def align(received_bits, sent_bits, min_bits=32, max_error_rate=0.1):
    """Line up a received stream with the sent one and count the errors.

    received[j] is taken to carry sent[j - lag]. Every lag that leaves at least
    MIN_BITS of overlap is tried, and the one with the most matches net of
    mismatches wins, which prefers the longest overlap when the pattern repeats.
    Returns (errors, bits_compared, lag). A best match with more than
    MAX_ERROR_RATE of its bits wrong is no match (a stuck, inverted or
    unrelated stream), and raises.
    """
    received = _bits("received bits", received_bits)
    sent = _bits("sent bits", sent_bits)
    if min(received.size, sent.size) < min_bits:
        raise MeasureError("streams of %d and %d bits are shorter than %d"
                           % (received.size, sent.size, min_bits))

    best = None
    for lag in range(min_bits - sent.size, received.size - min_bits + 1):
        first = max(lag, 0)
        last = min(received.size, sent.size + lag)
        errors = int(np.count_nonzero(received[first:last] != sent[first - lag:last - lag]))
        compared = last - first
        score = compared - 2 * errors
        if best is None or score > best[0]:
            best = (score, errors, compared, lag)

    _, errors, compared, lag = best
    if errors > max_error_rate * compared:
        raise MeasureError("no lag matches: best has %d errors in %d bits at lag %d"
                           % (errors, compared, lag))
    return errors, compared, lag


def words_to_bits(words):
    """Flatten captured words (rows, column 0 = q0, the earliest bit) to a stream."""
    words = np.asarray(words)
    if words.ndim != 2 or words.size == 0:
        raise MeasureError("words must be a non-empty 2-D array (word, bit)")
    return _bits("words", words.ravel())


# clock edges and flip-flop capture

def rising_edges(time, v, threshold):
    """Times at which V crosses THRESHOLD upward, interpolated linearly."""
    time, v = _waveform(time, v, "clock")
    above = v > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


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
        raise MeasureError("flop outputs must be a 2-D array (flop, time)")

    edges = rising_edges(time, clock, vdd / 2)
    points = edges[1:] - guard
    points = points[points > time[0]]
    if points.size == 0:
        raise MeasureError("fewer than two rising clock edges")

    levels = np.array([np.interp(points, time, wave) for wave in waves]).T
    unsettled = (levels > settle * vdd) & (levels < (1 - settle) * vdd)
    if unsettled.any():
        row, flop = np.argwhere(unsettled)[0]
        raise MeasureError("flop %d at %.1f ps reads %.3f V, not settled"
                           % (flop, points[row] * 1e12, levels[row, flop]))
    bits = (levels > vdd / 2).astype(np.int8)
    return 1 - bits if inverted else bits


def phase_of(times, period):
    """Circular mean of TIMES modulo PERIOD, in [0, PERIOD)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.isfinite(times).all():
        raise MeasureError("no finite times to take a phase from")
    angles = 2 * np.pi * (times % period) / period
    mean = np.angle(np.exp(1j * angles).mean())
    return float((mean / (2 * np.pi) * period) % period)


def settled_from(edges, period, tolerance, last=8):
    """First edge from which every edge lies within TOLERANCE of the grid of the LAST edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < last:
        raise MeasureError("%d edges, fewer than the %d that set the grid" % (edges.size, last))
    phase = phase_of(edges[-last:], period)
    error = (edges - phase + period / 2) % period - period / 2
    wrong = np.nonzero(np.abs(error) > tolerance)[0]
    if wrong.size == 0:
        return float(edges[0])
    if wrong[-1] >= edges.size - last:
        raise MeasureError("edges still move %.1f ps at %.3g s"
                           % (np.abs(error[-last:]).max() * 1e12, edges[-1]))
    return float(edges[wrong[-1] + 1])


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
        raise MeasureError("UI must be positive")
    t_start = time[0] if t_start is None else t_start
    t_stop = time[-1] if t_stop is None else t_stop
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError("eye window %.3g..%.3g s lies outside the waveform %.3g..%.3g s"
                           % (t_start, t_stop, time[0], time[-1]))
    count = int(np.floor((t_stop - t_start) / ui + 1e-9))
    if count < 16:
        raise MeasureError("eye window holds %d UI, fewer than 16" % count)
    if count > sent.size:
        raise MeasureError("eye window of %d UI is longer than the %d sent bits"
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
        raise MeasureError("the waveform does not follow the sent pattern (correlation %.2f)"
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
        raise MeasureError("a phase of the eye holds no 1 or no 0")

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

def nearest_code(arrival, delays, centre, ui):
    """Smallest delay code whose clock edge lands nearest the eye centre, modulo 1 UI.

    ARRIVAL is the clock edge at code 0, DELAYS the clock path delay at each
    code and CENTRE the eye centre, all in seconds. Codes are walked up from 0
    and the first one within half the largest code step of the centre is
    followed while the distance keeps falling, as a trainer walking one code
    at a time would stop. When no code gets that close the nearest one is taken.
    Returns (code, distance in s).
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.isfinite(delays).all():
        raise MeasureError("the delay table needs two or more finite entries")
    edge = arrival + delays - delays[0]
    distance = (edge - centre + ui / 2) % ui - ui / 2
    reach = np.abs(np.diff(delays)).max() / 2

    close = np.nonzero(np.abs(distance) <= reach)[0]
    if close.size == 0:
        code = int(np.argmin(np.abs(distance)))
    else:
        code = int(close[0])
        while code + 1 < delays.size and abs(distance[code + 1]) < abs(distance[code]):
            code += 1
    return code, float(distance[code])


# first bit

def first_launch(found, launch, latency_max, period):
    """Time of the first sent bit, from a time FOUND that places it modulo PERIOD.

    A repeating pattern places its bit 0 only modulo its period. The first bit
    leaves at LAUNCH and arrives no later than LATENCY_MAX after it, which is
    shorter than the period, so exactly one image of FOUND can be the first.
    """
    if not 0 < latency_max < period:
        raise MeasureError("latency bound %g s must lie inside the pattern period %g s"
                           % (latency_max, period))
    first = found - period * np.floor((found - launch) / period)
    if first > launch + latency_max:
        raise MeasureError("first bit %.3g s after its launch, beyond the %.3g s latency bound"
                           % (first - launch, latency_max))
    return float(first)


# energy

def energy_pj_per_bit(time, powers, t0, t1, bit_rate):
    """Mean of the summed supply POWERS (W) over [T0, T1] over BIT_RATE, in pJ.

    POWERS is a sequence of waveforms on TIME, each the power delivered by one
    supply. A negative mean means a supply current of the wrong sign, and raises.
    """
    time, powers = _waveform(time, np.atleast_2d(np.asarray(powers, dtype=float)), "powers")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError("window %.3g..%.3g s lies outside the waveform" % (t0, t1))
    if not bit_rate > 0:
        raise MeasureError("bit rate must be positive")

    total = powers.sum(axis=0)
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    p = np.concatenate(([np.interp(t0, time, total)], total[inside], [np.interp(t1, time, total)]))
    mean = float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (t1 - t0))
    if mean < 0:
        raise MeasureError("mean supply power %.3g W is negative" % mean)
    return mean / bit_rate * 1e12


# plot

def plot_eye(result, path, title="", dpi=80):
    """Folded eye as a small PNG, ones and zeros in two colours, VREF dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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


# TX clock symmetry and pre-driver overlap

def _crossings(time, v, threshold):
    """Rising and falling crossings of THRESHOLD, linearly interpolated."""
    time, v = _waveform(time, v, "waveform")
    if v.ndim != 1:
        raise MeasureError("waveform must be 1-D")
    rising = rising_edges(time, v, threshold)
    falling = rising_edges(time, -v, -threshold)
    return rising, falling


def clock_uis(time, v, threshold, tolerance=1e-12):
    """Mean high and low time of a clock, each one UI of a half-rate clock.

    Every full cycle inside the record counts. High times, or low times, that
    spread by more than TOLERANCE mean the clock had not settled, and raise.
    """
    rising, falling = _crossings(time, v, threshold)
    highs = [f - r for r in rising for f in falling[falling > r][:1]]
    lows = [r - f for f in falling for r in rising[rising > f][:1]]
    if len(highs) < 2 or len(lows) < 2:
        raise MeasureError("fewer than two full cycles cross %.3f V" % threshold)
    highs, lows = np.array(highs), np.array(lows)
    for name, times in (("high", highs), ("low", lows)):
        if np.ptp(times) > tolerance:
            raise MeasureError("%s times spread %.2f ps, clock not settled"
                               % (name, np.ptp(times) * 1e12))
    return float(highs.mean()), float(lows.mean())


def _paired(events, partners, window, start, stop):
    """Nearest partner of every event that lies WINDOW clear of the record's ends."""
    inside = events[(events > start + window) & (events < stop - window)]
    if inside.size == 0:
        raise MeasureError("no edges inside the record")
    if partners.size == 0:
        raise MeasureError("an edge has no partner")
    nearest = partners[np.abs(partners[None, :] - inside[:, None]).argmin(axis=1)]
    if np.any(np.abs(nearest - inside) > window):
        raise MeasureError("an edge has no partner within %.1f ps" % (window * 1e12))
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
    found = rising_edges(x, y, level)
    if found.size == 0:
        raise MeasureError("the sweep never rises through %g" % level)
    return float(found[0])


def edge_delays(time, reference, reference_level, wave, level):
    """Mean delay from each rising and each falling REFERENCE crossing to the next
    crossing of WAVE in the same direction. Returns (rising, falling)."""
    ref_rising, ref_falling = _crossings(time, reference, reference_level)
    rising, falling = _crossings(time, wave, level)
    found = []
    for starts, ends in ((ref_rising, rising), (ref_falling, falling)):
        delays = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if not delays:
            raise MeasureError("no output edge follows a reference edge")
        found.append(float(np.mean(delays)))
    return tuple(found)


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
        raise MeasureError("no enabled pull-up or pull-down leg")
    return leg_overlap(time, gates_pu.min(axis=0), gates_pd.max(axis=0), pu_on_below, pd_on_above,
                       window)


def transition_times(time, v, low=0.2, high=0.8):
    """Mean rise and fall times of V between the LOW and HIGH fractions of its swing.

    The swing runs from the record's minimum to its maximum. Returns (rise, fall).
    """
    time, v = _waveform(time, v, "waveform")
    bottom, top = v.min(), v.max()
    if not top > bottom:
        raise MeasureError("the waveform does not switch")
    lower, upper = bottom + low * (top - bottom), bottom + high * (top - bottom)
    up_low, down_low = _crossings(time, v, lower)
    up_high, down_high = _crossings(time, v, upper)
    found = []
    for starts, ends in ((up_low, up_high), (down_high, down_low)):
        spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if not spans:
            raise MeasureError("no complete edge between %.0f%% and %.0f%% of the swing"
                               % (100 * low, 100 * high))
        found.append(float(np.mean(spans)))
    return tuple(found)
