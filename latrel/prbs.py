import numpy as np

from latrel.checks import as_bits, as_count

PERIOD = 127
ALL_ONES = 0x7F


def _next_bits(state, count):
    # x^7 + x^6 + 1: new bit = b[n-7] xor b[n-6], newest bit shifted in at the LSB
    out = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out[n] = bit
        state = ((state << 1) | bit) & 0x7F
    return out


def prbs7(count, seed=ALL_ONES):
    """Return count PRBS7 bits from a nonzero 7-bit seed state.

    The seed holds the seven bits before the first output, the oldest in
    bit 6, so the all-ones seed starts 0000001.
    """
    seed = as_count(seed, "seed")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit state, got {seed}")
    return _next_bits(seed, as_count(count, "count"))


def check_prbs7(bits):
    """Seed from the first seven received bits and count errors in the rest.

    Returns (errors, bits_checked). The checker never reseeds, so an error
    inside the seed bits gives a burst of errors rather than one.
    """
    received = as_bits(bits, minimum_length=8)

    seed = 0
    for bit in received[:7]:
        seed = (seed << 1) | int(bit)
    if seed == 0:
        raise ValueError("the first seven bits are all zero, so the checker cannot seed")

    expected = _next_bits(seed, received.size - 7)
    errors = int(np.count_nonzero(expected != received[7:]))
    return errors, int(received.size - 7)
