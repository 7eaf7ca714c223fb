import numpy as np

from latrel.checks import as_bits, as_indices

# Gray code 00, 01, 11, 10 for indices 0..3, the first bit of each pair is the MSB
INDEX_MSB = np.array([0, 0, 1, 1], dtype=np.uint8)
INDEX_LSB = np.array([0, 1, 1, 0], dtype=np.uint8)


def gray_encode(bits):
    """Map bit pairs to level indices 0..3 (levels -3, -1, +1, +3)."""
    array = as_bits(bits, minimum_length=2)
    if array.size % 2:
        raise ValueError(f"an even number of bits is needed, got {array.size}")
    msb = array[0::2].astype(np.int64)
    lsb = array[1::2].astype(np.int64)
    return 2 * msb + (msb ^ lsb)


def gray_decode(indices):
    """Map level indices back to bits, MSB of each pair first."""
    symbols = as_indices(indices)
    bits = np.empty(2 * symbols.size, dtype=np.uint8)
    bits[0::2] = INDEX_MSB[symbols]
    bits[1::2] = INDEX_LSB[symbols]
    return bits


def precode(symbols, previous=0):
    """1/(1+D) mod 4 precoder, p[n] = (s[n] - p[n-1]) mod 4.

    previous is p[-1], the precoder state before the first symbol.
    """
    source = as_indices(symbols)
    state = int(as_indices([previous], "previous precoded symbol")[0])
    out = np.empty_like(source)
    for n, symbol in enumerate(source):
        state = (int(symbol) - state) % 4
        out[n] = state
    return out


def decode(precoded, previous=0):
    """1+D mod 4 decoder, s[n] = (p[n] + p[n-1]) mod 4.

    previous is p[-1], the last precoded symbol carried from before.
    """
    received = as_indices(precoded, "precoded symbols")
    carried = int(as_indices([previous], "previous precoded symbol")[0])
    earlier = np.concatenate(([carried], received[:-1]))
    return (received + earlier) % 4


def levels(indices):
    """Signed PAM4 levels -3, -1, +1, +3 from level indices 0..3."""
    return 2 * as_indices(indices) - 3
