"""PRBS7 (x^7 + x^6 + 1) bit streams and 8-bit words for the lane benches."""

import numpy as np

ORDER = 7
PERIOD = (1 << ORDER) - 1


def prbs7(count, seed=0x7F):
    """COUNT bits of PRBS7 from a nonzero 7-bit SEED, earliest bit first.

    Each bit is b[n-6] xor b[n-7], with the seed holding the seven bits before
    the first one (bit 0 of the seed is b[-1]), so the self-synchronising
    checker predicts every bit from the seven received before it.
    """
    seed = int(seed)
    if not 0 < seed <= PERIOD:
        raise ValueError("PRBS7 seed must be 1..127, got %d" % seed)
    count = int(count)
    if count < 0:
        raise ValueError("negative bit count %d" % count)

    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & PERIOD
        bits[n] = bit
    return bits


def words(bits, width=8):
    """Split BITS into rows of WIDTH; column 0 holds the earliest bit of a word."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % width:
        raise ValueError("%d bits do not make whole %d-bit words" % (bits.size, width))
    return bits.reshape(-1, width)
