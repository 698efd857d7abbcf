"""Clock crossing times, delays between clocks, and delay-table figures."""

import numpy as np

UI_PS = 62.5


class MeasureError(ValueError):
    pass


def _trace(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be 1-D and of equal length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("time or wave holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, wave


def crossings(time, wave, level, edge="rise"):
    """Times at which WAVE crosses LEVEL, interpolated linearly between samples.

    EDGE is "rise" or "fall". A sample exactly at the level counts once, on the
    interval that leaves it.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError("edge must be 'rise' or 'fall', not %r" % (edge,))
    time, wave = _trace(time, wave)
    above = wave >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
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
        raise MeasureError("no %s edge of the wave follows a reference edge after %g" % (edge, after))
    return float(np.mean(pairs))


def duty(time, wave, level, after=0.0):
    """High fraction of WAVE over its whole periods after time AFTER (0 to 1)."""
    rise = crossings(time, wave, level, "rise")
    fall = crossings(time, wave, level, "fall")
    rise = rise[rise >= after]
    if rise.size < 2:
        raise MeasureError("fewer than two rising edges after %g" % after)
    high = 0.0
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError("period from %g to %g has %d falling edges" % (start, stop, inside.size))
        high += inside[0] - start
    return high / (rise[-1] - rise[0])


def table_figures(delays_ps, ui_ps=UI_PS):
    """Range, largest and smallest step of a delay table ordered by code, in UI."""
    table = np.asarray(delays_ps, dtype=float)
    if table.ndim != 1 or table.size < 2:
        raise MeasureError("a delay table needs at least two codes")
    if not np.all(np.isfinite(table)):
        raise MeasureError("delay table holds NaN or inf")
    steps = np.diff(table)
    return {
        "range_ui": (table[-1] - table[0]) / ui_ps,
        "max_step_ui": float(steps.max()) / ui_ps,
        "min_step_ui": float(steps.min()) / ui_ps,
    }


def skew(time, wave, complement, level, after=0.0):
    """Worst signed time from a crossing of WAVE to the nearest opposite crossing of COMPLEMENT.

    Rising edges of WAVE are paired with falling edges of COMPLEMENT and falling
    with rising; the mean of each pairing is taken and the larger in magnitude returned.
    """
    worst = None
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        mine = crossings(time, wave, level, edge)
        theirs = crossings(time, complement, level, other)
        mine = mine[mine >= after]
        if not mine.size or not theirs.size:
            raise MeasureError("no %s edges to pair after %g" % (edge, after))
        nearest = theirs[np.abs(theirs[None, :] - mine[:, None]).argmin(axis=1)]
        value = float(np.mean(nearest - mine))
        if worst is None or abs(value) > abs(worst):
            worst = value
    return worst
