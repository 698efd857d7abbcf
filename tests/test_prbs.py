import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import prbs  # noqa: E402


def test_first_bits_of_seed_1():
    # seed 1 holds b[-1] = 1 and b[-2..-7] = 0, so the first 1 is b[5]
    bits = prbs.prbs7(40, seed=1)
    assert "".join(map(str, bits)) == "0000011000010100011110010001011001110101"


def test_recurrence():
    bits = prbs.prbs7(300, seed=0x55)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_period_and_balance():
    bits = prbs.prbs7(254, seed=0x2A)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:254 - period], bits[period:]), period


def test_seeds_give_shifts_of_one_sequence():
    one = prbs.prbs7(254, seed=1)
    other = prbs.prbs7(127, seed=0x40)
    assert any(np.array_equal(one[k:k + 127], other) for k in range(127))
    assert not np.array_equal(one[:127], other)


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


def test_words_put_the_earliest_bit_in_column_0():
    bits = prbs.prbs7(24, seed=1)
    rows = prbs.words(bits)
    assert rows.shape == (3, 8)
    assert list(rows[0]) == [0, 0, 0, 0, 0, 1, 1, 0]
    assert list(rows[2]) == list(bits[16:24])
    with pytest.raises(ValueError):
        prbs.words(bits[:20])


# PRBS9 and PRBS15 for the aggressors

def test_first_bits_of_prbs9_from_all_ones():
    # b[n] = b[n-9] xor b[n-5] worked by hand from nine ones
    assert "".join(map(str, prbs.prbs9(20))) == "00000111101111100010"


def test_first_bits_of_prbs15_from_all_ones():
    # b[n] = b[n-15] xor b[n-14]: fourteen zeros, then the seed's last one comes back
    assert "".join(map(str, prbs.prbs15(31))) == "0" * 14 + "1" + "0" * 13 + "110"


@pytest.mark.parametrize("order, generate, tap", [(9, prbs.prbs9, 5), (15, prbs.prbs15, 14)])
def test_recurrence_and_period(order, generate, tap):
    period = (1 << order) - 1
    bits = generate(period + 40, seed=0x5A)
    assert np.array_equal(bits[order:], bits[order - tap:-tap] ^ bits[:-order])
    assert np.array_equal(bits[:40], bits[period:])
    assert bits[:period].sum() == (period + 1) // 2


@pytest.mark.parametrize("order, generate", [(9, prbs.prbs9), (15, prbs.prbs15)])
def test_one_run_of_order_ones_a_period(order, generate):
    period = (1 << order) - 1
    bits = generate(period)
    text = "".join(map(str, np.concatenate((bits, bits[:order]))))[:period + order - 1]
    assert text.count("1" * order) == 1
    assert "1" * (order + 1) not in text


@pytest.mark.parametrize("seed", [0, 512])
def test_bad_prbs9_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs9(10, seed=seed)


def test_unknown_degree_raises():
    with pytest.raises(ValueError):
        prbs.lfsr(10, 8, 1)
