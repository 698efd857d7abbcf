"""PRBS bit streams and 8-bit words for the lane benches."""

import numpy as np

ORDER = 7
PERIOD = (1 << ORDER) - 1

# polynomial x^order + x^tap + 1 of each pattern
POLYNOMIALS = {7: 6, 9: 5, 15: 14}


def lfsr(count, order, seed):
    """COUNT bits of the PRBS of degree ORDER from a nonzero SEED, earliest bit first.

    Each bit is b[n-tap] xor b[n-order], with the seed holding the ORDER bits
    before the first one (bit 0 of the seed is b[-1]), so the self-synchronising
    checker predicts every bit from the ORDER received before it.
    """
    if order not in POLYNOMIALS:
        raise ValueError("no PRBS polynomial of degree %r" % (order,))
    tap = POLYNOMIALS[order]
    mask = (1 << order) - 1
    seed = int(seed)
    if not 0 < seed <= mask:
        raise ValueError("PRBS%d seed must be 1..%d, got %d" % (order, mask, seed))
    count = int(count)
    if count < 0:
        raise ValueError("negative bit count %d" % count)

    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[n] = bit
    return bits


def prbs7(count, seed=0x7F):
    return lfsr(count, 7, seed)


def prbs9(count, seed=0x1FF):
    return lfsr(count, 9, seed)


def prbs15(count, seed=0x7FFF):
    return lfsr(count, 15, seed)


def words(bits, width=8):
    """Split BITS into rows of WIDTH; column 0 holds the earliest bit of a word."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size % width:
        raise ValueError("%d bits do not make whole %d-bit words" % (bits.size, width))
    return bits.reshape(-1, width)
