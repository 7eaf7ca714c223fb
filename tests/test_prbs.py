import numpy as np
import pytest

from latrel.prbs import PERIOD, check_prbs7, prbs7


def test_all_ones_seed_starts_with_known_bits():
    bits = prbs7(21)
    assert "".join(map(str, bits)) == "000000100000110000101"


def test_recurrence_is_x7_plus_x6_plus_1():
    bits = prbs7(300, seed=0x5A).astype(int)
    n = np.arange(7, bits.size)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_period_and_balance():
    bits = prbs7(3 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert all(not np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], shift)) for shift in range(1, PERIOD))
    assert int(bits[:PERIOD].sum()) == 64


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, None])
def test_bad_seed_is_refused(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_checker_counts_each_flipped_bit_once():
    bits = prbs7(254, seed=0x33)
    assert check_prbs7(bits) == (0, 247)
    damaged = bits.copy()
    damaged[[20, 100, 200]] ^= 1
    assert check_prbs7(damaged) == (3, 247)


def test_checker_seeds_from_any_phase():
    bits = prbs7(400)
    assert check_prbs7(bits[123:323]) == (0, 193)


def test_inverted_stream_does_not_pass():
    bits = prbs7(254) ^ 1
    errors, checked = check_prbs7(bits)
    assert errors > checked // 4


@pytest.mark.parametrize("bits", [[], [1, 0, 1], [0] * 20, [1, 2, 1, 0, 1, 1, 0, 1, 0], [1.0, np.nan] * 6,
                                  ["a"] * 9, None])
def test_checker_refuses_bad_input(bits):
    with pytest.raises(ValueError):
        check_prbs7(bits)
