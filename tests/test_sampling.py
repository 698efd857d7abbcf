import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import prbs  # noqa: E402
import sampling  # noqa: E402
from measure import BenchError  # noqa: E402

UI = measure.UI
VDD = 0.7
VREF = 0.35
AMPLITUDE = 0.15
POST = 0.2
RISE = 30e-12
DELAY = 10e-12
STEP = 0.25e-12
LATE = RISE * np.arcsin(POST) / np.pi    # worst leading edge after the bit boundary
CENTRE = DELAY + UI / 2 + LATE / 2       # eye centre, modulo 1 UI
CK_APERTURE = 3.7e-12
CKB_APERTURE = 4.9e-12


def nrz(bits, amplitude=AMPLITUDE, delay=DELAY):
    """Raised-cosine NRZ about VREF with a post-cursor POST of the main one.

    Bit n starts at delay + n UI, and every edge takes RISE, centred on its boundary.
    Between edges the level is VREF + A (s[n] + POST s[n-1]). Trailing edges hold the
    eye open until the boundary, and the worst leading edge crosses VREF LATE after it.
    """
    signs = 2.0 * np.asarray(bits) - 1
    time = np.arange(0, (len(bits) + 2) * UI, STEP)

    def edges(start):
        wave = np.full_like(time, signs[0])
        for n in np.nonzero(np.diff(signs))[0] + 1:
            begin = start + n * UI - RISE / 2
            x = np.clip((time - begin) / RISE, 0, 1)
            wave += np.where(time > begin, (signs[n] - signs[n - 1]) * (0.5 - 0.5 * np.cos(np.pi * x)), 0)
        return wave

    return time, VREF + amplitude * (edges(delay) + POST * edges(delay + UI))


def expected_opening(at, amplitude=AMPLITUDE):
    """Opening AT from the eye centre: 2 A (1 - POST) flat, less on the two edges.

    On the trailing side it is 2 A (1 - POST) sin(pi d / RISE), d before the boundary;
    on the leading side 2 A (sin(pi d / RISE) - POST), d after it.
    """
    if at >= 0:
        distance = UI / 2 - LATE / 2 - at
        if distance >= RISE / 2:
            return 2 * amplitude * (1 - POST)
        return 2 * amplitude * (1 - POST) * np.sin(np.pi * distance / RISE)
    distance = UI / 2 + LATE / 2 + at
    if distance >= RISE / 2:
        return 2 * amplitude * (1 - POST)
    return 2 * amplitude * (np.sin(np.pi * distance / RISE) - POST)


def clock(time, first_rise):
    """8 GHz sine about mid-rail, rising through it at FIRST_RISE + k 2 UI."""
    return VDD / 2 * (1 + np.sin(np.pi * (time - first_rise) / UI))


def instants_clocks(time, ck_offset, ckb_offset, ck_aperture=CK_APERTURE, ckb_aperture=CKB_APERTURE):
    """CK and CKB whose crossing plus aperture lies the given offsets from the eye centre."""
    ck = clock(time, CENTRE + 20 * UI + ck_offset - ck_aperture)
    ckb = clock(time, CENTRE + 21 * UI + ckb_offset - ckb_aperture)
    return ck, ckb


@pytest.fixture(scope="module")
def lane_eye():
    bits = prbs.prbs7(200, 0x5A)
    time, v = nrz(bits)
    return time, measure.eye(time, v, UI, bits, VREF, t_start=4 * UI, t_stop=190 * UI)


# sampling instants

def test_instants_are_signed_and_each_takes_its_own_aperture(lane_eye):
    time, eye = lane_eye
    assert eye.centre_ui * UI == pytest.approx(CENTRE, abs=0.3e-12)
    ck, ckb = instants_clocks(time, 4e-12, -7e-12)
    offsets = sampling.sampling_offsets(time, ck, ckb, (CK_APERTURE, CKB_APERTURE),
                                        eye.first_centre, VDD / 2, 10 * UI)
    assert offsets[0] == pytest.approx(4e-12, abs=0.3e-12)
    assert offsets[1] == pytest.approx(-7e-12, abs=0.3e-12)

    # swapped clocks or swapped apertures give other instants
    swapped = sampling.sampling_offsets(time, ckb, ck, (CK_APERTURE, CKB_APERTURE),
                                        eye.first_centre, VDD / 2, 10 * UI)
    assert swapped[0] == pytest.approx(-8.2e-12, abs=0.3e-12)
    assert swapped[1] == pytest.approx(5.2e-12, abs=0.3e-12)
    crossed = sampling.sampling_offsets(time, ck, ckb, (CKB_APERTURE, CK_APERTURE),
                                        eye.first_centre, VDD / 2, 10 * UI)
    assert crossed[0] == pytest.approx(5.2e-12, abs=0.3e-12)
    assert crossed[1] == pytest.approx(-8.2e-12, abs=0.3e-12)


def test_offset_wraps_to_half_a_ui_either_side():
    centre = 1e-9 + 5e-12
    assert sampling.offset(centre + 3 * UI + 30e-12, centre) == pytest.approx(30e-12)
    assert sampling.offset(centre + 3 * UI + 33e-12, centre) == pytest.approx(33e-12 - UI)
    assert sampling.offset(centre - 2 * UI - 12e-12, centre) == pytest.approx(-12e-12)


def test_a_wrong_aperture_moves_the_offset_past_a_tenth_of_a_ui(lane_eye):
    # The clocks look centred with the 4 ps the model was fitted with, while the die's own
    # CK sampler decides 8 ps later.
    time, eye = lane_eye
    ck, ckb = instants_clocks(time, 0.0, 0.0, 4e-12, 4e-12)
    die = sampling.apertures({"aperture": 12e-12, "aperture_ckb": 4e-12})
    offsets = sampling.sampling_offsets(time, ck, ckb, die, eye.first_centre, VDD / 2, 10 * UI)
    assert offsets[0] == pytest.approx(8e-12, abs=0.3e-12)
    assert sampling.offset_ui(offsets) > 0.1
    fitted = sampling.sampling_offsets(time, ck, ckb, (4e-12, 4e-12), eye.first_centre,
                                       VDD / 2, 10 * UI)
    assert sampling.offset_ui(fitted) < 0.01


def test_offset_ui_takes_the_worse_of_ck_and_ckb_in_either_order():
    assert sampling.offset_ui((3e-12, -7e-12)) == pytest.approx(7e-12 / UI)
    assert sampling.offset_ui((-7e-12, 3e-12)) == pytest.approx(7e-12 / UI)
    assert sampling.offset_ui((9e-12, -2e-12)) == pytest.approx(9e-12 / UI)
    assert sampling.offset_ui((-2e-12, 9e-12)) == pytest.approx(9e-12 / UI)


# margins

def test_opening_at_a_known_phase(lane_eye):
    _, eye = lane_eye
    for at in (0.0, 24e-12, -24e-12, 27e-12, -27e-12):
        assert sampling.opening_at(eye, at) == pytest.approx(expected_opening(at), abs=2e-3)
    assert sampling.opening_at(eye, 24e-12) == pytest.approx(0.147, abs=2e-3)
    assert sampling.opening_at(eye, -24e-12) == pytest.approx(0.168, abs=2e-3)
    assert sampling.opening_at(eye, 24e-12 + 3 * UI) == pytest.approx(expected_opening(24e-12), abs=2e-3)


def folded(phase, lowest_one, highest_zero):
    return measure.Eye(height_mv=0, width_ui=0, centre_ui=0, first_centre=0, phase_ui=phase,
                       lowest_one=lowest_one, highest_zero=highest_zero, folded=None, bit=None,
                       index=None, vref=VREF)


def test_opening_takes_the_sign_of_the_offset():
    phase = np.arange(-64, 64) / 128
    eye = folded(phase, 0.5 + 0.2 * phase, 0.2 - 0.1 * phase)
    assert sampling.opening_at(eye, 0.25 * UI) == pytest.approx(0.3 + 0.3 * 0.25)
    assert sampling.opening_at(eye, -0.25 * UI) == pytest.approx(0.3 - 0.3 * 0.25)


def test_margins_worst_of_ck_and_ckb_in_either_order(lane_eye):
    time, eye = lane_eye
    bits = prbs.prbs7(200, 0x5A)
    # model waveform in its own time, 0.9 of the swing and its bits 7 ps later
    model_time, model_v = nrz(bits, 0.9 * AMPLITUDE, DELAY + 7e-12)
    model = measure.eye(model_time, model_v, UI, bits, VREF, t_start=4 * UI, t_stop=190 * UI)
    model_centre = CENTRE + 7e-12
    for order in ((0.0, 22e-12), (22e-12, 0.0)):
        instants = tuple(model_centre + 10 * UI + at for at in (order[1], order[0]))
        found = sampling.margins(eye, order, model, instants)
        assert found.transistor_mv == pytest.approx(expected_opening(22e-12) * 1e3, abs=3)
        assert found.model_mv == pytest.approx(expected_opening(22e-12, 0.9 * AMPLITUDE) * 1e3, abs=3)
        assert found.error_pct == pytest.approx(10, abs=1)
        assert found.model_offsets[0] == pytest.approx(order[1], abs=0.3e-12)
        assert found.model_offsets[1] == pytest.approx(order[0], abs=0.3e-12)


def test_error_is_a_share_of_the_transistor_margin_either_way():
    assert sampling.error_pct(0.08, 0.1) == pytest.approx(20)
    assert sampling.error_pct(0.12, 0.1) == pytest.approx(20)
    assert sampling.error_pct(-0.01, 0.1) == pytest.approx(110)


# missing or garbled inputs

@pytest.mark.parametrize("fitted", [
    {},
    {"aperture": 3.7e-12},
    {"aperture_ckb": 3.7e-12},
    {"aperture": 3.7e-12, "aperture_ckb": float("nan")},
    {"aperture": "3.7 ps", "aperture_ckb": 3.7e-12},
    {"aperture": None, "aperture_ckb": 3.7e-12},
    {"aperture": 3.7e-12, "aperture_ckb": 3.7},
])
def test_a_missing_or_garbled_aperture_fails(fitted):
    with pytest.raises(BenchError):
        sampling.apertures(fitted)


def test_the_fit_apertures_in_order():
    assert sampling.apertures({"aperture": 3.7e-12, "aperture_ckb": 4.9e-12}) == (3.7e-12, 4.9e-12)


def test_a_clock_that_drops_an_edge_or_stops_fails(lane_eye):
    time, eye = lane_eye
    ck, ckb = instants_clocks(time, 0.0, 0.0)
    dropped = np.where((time > 60 * UI) & (time < 62 * UI), 0.0, ck)
    with pytest.raises(BenchError):
        sampling.sampling_offsets(time, dropped, ckb, (CK_APERTURE, CKB_APERTURE),
                                  eye.first_centre, VDD / 2, 10 * UI)
    stopped = np.where(time > 14 * UI, VDD, ckb)
    with pytest.raises(BenchError):
        sampling.sampling_offsets(time, ck, stopped, (CK_APERTURE, CKB_APERTURE),
                                  eye.first_centre, VDD / 2, 10 * UI)
    with pytest.raises(BenchError):
        sampling.sampling_offsets(time, ck, ckb[:-5], (CK_APERTURE, CKB_APERTURE),
                                  eye.first_centre, VDD / 2, 10 * UI)
    with pytest.raises(BenchError):
        sampling.sampling_offsets(time, ck, ckb, (CK_APERTURE,), eye.first_centre, VDD / 2, 10 * UI)


def test_a_garbled_eye_or_instant_fails(lane_eye):
    _, eye = lane_eye
    phase = np.arange(-64, 64) / 128
    with pytest.raises(BenchError):
        sampling.opening_at(folded(phase, np.full(128, np.nan), np.zeros(128)), 0.0)
    with pytest.raises(BenchError):
        sampling.opening_at(folded(phase[::-1], np.ones(128), np.zeros(128)), 0.0)
    with pytest.raises(BenchError):
        sampling.opening_at(folded(phase, np.ones(100), np.zeros(128)), 0.0)
    with pytest.raises(BenchError):
        sampling.opening_at(eye, float("nan"))
    with pytest.raises(BenchError):
        sampling.offset([float("nan")], 0.0)
    with pytest.raises(BenchError):
        sampling.offset_ui((3e-12,))
    with pytest.raises(BenchError):
        sampling.margins(eye, (0.0, 1e-12), eye, (0.0,))


def test_a_closed_transistor_margin_fails():
    with pytest.raises(BenchError):
        sampling.error_pct(0.05, 0.0)
    with pytest.raises(BenchError):
        sampling.error_pct(0.05, -0.01)
    with pytest.raises(BenchError):
        sampling.error_pct(float("nan"), 0.1)
