import numpy as np
import pytest

from latrel.pam4 import decode, gray_decode, gray_encode, levels, precode
from latrel.prbs import prbs7


def test_gray_map_with_msb_first():
    assert list(gray_encode([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    assert list(gray_encode([1, 0, 0, 1])) == [3, 1]


def test_gray_round_trip():
    bits = prbs7(254)
    assert np.array_equal(gray_decode(gray_encode(bits)), bits)


def test_levels():
    assert list(levels([0, 1, 2, 3, 0])) == [-3, -1, 1, 3, -3]


def test_precoder_known_answer():
    assert list(precode([1, 2, 3, 0])) == [1, 1, 2, 2]
    assert list(precode([1, 2, 3, 0], previous=3)) == [2, 0, 3, 1]


def test_decoder_known_answer():
    assert list(decode([1, 1, 2, 2])) == [1, 2, 3, 0]
    assert list(decode([2, 0, 3, 1], previous=3)) == [1, 2, 3, 0]


@pytest.mark.parametrize("state", [0, 1, 2, 3])
def test_decoder_undoes_precoder(state):
    symbols = gray_encode(prbs7(254, seed=0x11))
    assert np.array_equal(decode(precode(symbols, state), state), symbols)


def test_one_line_error_gives_two_decoded_errors():
    symbols = gray_encode(prbs7(254))
    line = precode(symbols)
    line[50] = (line[50] + 1) % 4
    wrong = np.flatnonzero(decode(line) != symbols)
    assert list(wrong) == [50, 51]


def test_wrong_carried_symbol_spoils_only_the_first():
    symbols = gray_encode(prbs7(40))
    wrong = np.flatnonzero(decode(precode(symbols, 2), previous=1) != symbols)
    assert list(wrong) == [0]


@pytest.mark.parametrize("call", [
    lambda: gray_encode([0, 1, 1]),
    lambda: gray_encode([0, 2]),
    lambda: gray_encode([]),
    lambda: gray_decode([4]),
    lambda: precode([0, -1]),
    lambda: precode([1, 2], previous=4),
    lambda: decode([1.5]),
    lambda: decode(None),
    lambda: levels([0, np.nan]),
])
def test_bad_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
