import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

UI = 62.5e-12


def grid(phase, count):
    starts = phase - UI + UI * np.arange(count)
    starts[0] = 0.0
    return starts


def test_aligned_stream_starts_at_the_bit_nearest_the_launch():
    bits = np.arange(20) % 2
    bits[7] = 1
    bits[8] = 1
    starts = grid(10e-12, 20)
    # bit 7 starts at 10 ps + 6 UI
    got = measure.aligned_stream(starts, bits, 10e-12 + 6 * UI + 3e-12, 5, UI)
    assert list(got) == list(bits[7:12])


def test_aligned_stream_moves_by_whole_bits_with_the_launch():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0])
    starts = grid(20e-12, bits.size)
    early = measure.aligned_stream(starts, bits, 20e-12 + 2 * UI, 4, UI)
    late = measure.aligned_stream(starts, bits, 20e-12 + 3 * UI, 4, UI)
    assert list(early) == list(bits[3:7])
    assert list(late) == list(bits[4:8])


def test_aligned_stream_refuses_a_launch_off_the_grid():
    starts = grid(0.0, 12)
    with pytest.raises(measure.BenchError):
        measure.aligned_stream(starts, np.zeros(12), 2 * UI + 0.4 * UI, 4, UI)


def test_aligned_stream_refuses_a_short_or_garbled_stream():
    starts = grid(0.0, 12)
    with pytest.raises(measure.BenchError):
        measure.aligned_stream(starts, np.zeros(12), 9 * UI, 6, UI)
    with pytest.raises(measure.BenchError):
        measure.aligned_stream(starts, np.zeros(11), 2 * UI, 4, UI)
    with pytest.raises(measure.BenchError):
        measure.aligned_stream(starts, np.full(12, 2), 2 * UI, 4, UI)
    with pytest.raises(measure.BenchError):
        measure.aligned_stream(starts, np.zeros(12), np.nan, 4, UI)


def test_height_error_is_a_share_of_the_transistor_eye_either_way():
    assert measure.height_error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert measure.height_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert measure.height_error_pct(200.0, 100.0) == pytest.approx(100.0)
    assert measure.height_error_pct(100.0, 200.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [(100.0, 0.0), (100.0, -5.0), (np.nan, 100.0),
                                               (100.0, np.inf)])
def test_height_error_refuses_a_closed_or_missing_eye(model, transistor):
    with pytest.raises(measure.BenchError):
        measure.height_error_pct(model, transistor)
