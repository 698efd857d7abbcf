"""Sampling instants of the lane's CK and CKB samplers, and the eye's opening at them."""

import math
from dataclasses import dataclass

import numpy as np

import measure
from measure import CLOCK_PERIOD, UI, BenchError

# A sampler clock must run at 8 GHz over the edges taken: one dropped or doubled edge
# moves a period by a whole UI, far outside this.
PERIOD_TOLERANCE = 0.1 * UI
MIN_EDGES = 8

APERTURES = ("aperture", "aperture_ckb")


@dataclass
class Margins:
    transistor_mv: float        # worse of CK and CKB, at the transistor lane's instants
    model_mv: float             # worse of CK and CKB, at the model's own instants
    error_pct: float
    transistor_each_mv: tuple   # (CK, CKB)
    model_each_mv: tuple
    model_offsets: tuple        # model's instants from its own eye centre, s


def apertures(fitted):
    """Apertures of the die's CK and CKB samplers, each after its own clock crossing, in s."""
    values = []
    for name in APERTURES:
        if name not in fitted:
            raise BenchError("the fit gives no %s" % name)
        try:
            value = float(fitted[name])
        except (TypeError, ValueError):
            raise BenchError("the fit's %s is not a number: %r" % (name, fitted[name])) from None
        if not math.isfinite(value) or abs(value) >= UI:
            raise BenchError("the fit's %s of %s s is not a sampler aperture" % (name, value))
        values.append(value)
    return tuple(values)


def sampler_instants(time, clock, aperture, level, after):
    """Sampling instants of one sampler: its clock's rising crossings after AFTER plus its aperture."""
    edges = measure.crossings(time, clock, level, "rise")
    edges = edges[edges > after]
    if edges.size < MIN_EDGES:
        raise BenchError("the sampler clock has %d rising edges after %.3g s, fewer than %d"
                         % (edges.size, after, MIN_EDGES))
    periods = np.diff(edges)
    wrong = np.abs(periods - CLOCK_PERIOD) > PERIOD_TOLERANCE
    if wrong.any():
        raise BenchError("the sampler clock has a period of %.1f ps at %.4g s"
                         % (periods[wrong][0] * 1e12, edges[1:][wrong][0]))
    return edges + aperture


def offset(instants, centre, ui=UI):
    """Signed time from the eye centre CENTRE to the mean phase of INSTANTS, later positive.

    The phase is taken modulo one UI, so the result lies from -UI/2 to UI/2.
    """
    instants = np.asarray(instants, dtype=float)
    if not math.isfinite(centre):
        raise BenchError("the eye centre is not a finite time")
    phase = measure.phase_of(instants - centre, ui)
    return (phase + ui / 2) % ui - ui / 2


def sampling_offsets(time, ck, ckb, sampler_apertures, centre, level, after):
    """CK and CKB sampling instants from the eye centre, each its crossing plus its aperture."""
    if len(sampler_apertures) != 2:
        raise BenchError("two apertures are needed, CK's and CKB's")
    return tuple(offset(sampler_instants(time, clock, aperture, level, after), centre)
                 for clock, aperture in zip((ck, ckb), sampler_apertures))


def offset_ui(offsets, ui=UI):
    """The worse magnitude of the CK and CKB offsets, in UI."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (2,) or not np.isfinite(offsets).all():
        raise BenchError("two finite sampling offsets are needed, not %s" % (offsets,))
    return float(np.abs(offsets).max() / ui)


def opening_at(eye, at, ui=UI):
    """Lowest 1 minus highest 0 of a folded eye, AT seconds from its centre, in V."""
    phase = np.asarray(eye.phase_ui, dtype=float)
    lowest_one = np.asarray(eye.lowest_one, dtype=float)
    highest_zero = np.asarray(eye.highest_zero, dtype=float)
    if phase.ndim != 1 or phase.size < 4 or not lowest_one.shape == highest_zero.shape == phase.shape:
        raise BenchError("the folded eye has no opening at each phase")
    opening = lowest_one - highest_zero
    if not (np.isfinite(phase).all() and np.isfinite(opening).all()):
        raise BenchError("the folded eye holds NaN or inf")
    if np.any(np.diff(phase) <= 0) or phase[0] < -0.5 or phase[-1] >= 0.5:
        raise BenchError("the folded eye's phases do not rise from -0.5 to 0.5 UI")
    if not math.isfinite(at):
        raise BenchError("the sampling instant is not a finite time")
    middle = float(getattr(eye, "middle_ui", 0.0))
    if not math.isfinite(middle) or abs(middle) > 0.5:
        raise BenchError("the folded eye's centre lies off its phases")
    x = (at / ui + middle + 0.5) % 1.0 - 0.5
    return float(np.interp(x, phase, opening, period=1.0))


def error_pct(model, transistor):
    """The model's margin against the transistors', as a percentage of the transistors'."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise BenchError("margins must be finite")
    if transistor <= 0:
        raise BenchError("the transistor eye is closed at its sampling instants (%.2f mV)"
                         % (transistor * 1e3))
    return 100.0 * abs(model - transistor) / transistor


def margins(eye, offsets, model_eye, model_instants, ui=UI):
    """Openings of the transistor eye at its instants and of the model's eye at the model's.

    OFFSETS are the transistor lane's CK and CKB instants from its eye centre. MODEL_INSTANTS
    are the model's own CK and CKB instants in the time of its waveform, in which its eye
    centre lies at MODEL_EYE.first_centre.
    """
    if len(offsets) != 2 or len(model_instants) != 2:
        raise BenchError("margins need the CK and CKB instants of both lanes")
    transistor = tuple(opening_at(eye, at, ui) for at in offsets)
    model_offsets = tuple(offset([at], model_eye.first_centre, ui) for at in model_instants)
    model = tuple(opening_at(model_eye, at, ui) for at in model_offsets)
    return Margins(
        transistor_mv=min(transistor) * 1e3,
        model_mv=min(model) * 1e3,
        error_pct=error_pct(min(model), min(transistor)),
        transistor_each_mv=tuple(value * 1e3 for value in transistor),
        model_each_mv=tuple(value * 1e3 for value in model),
        model_offsets=model_offsets,
    )
