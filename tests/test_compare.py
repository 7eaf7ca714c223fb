import numpy as np
import pytest

from latrel.compare import compare
from latrel.pam4 import gray_encode
from latrel.prbs import prbs7

SENT = gray_encode(prbs7(350))


def delayed(latency, flips=()):
    received = np.concatenate((np.zeros(latency, dtype=int), SENT, np.zeros(20, dtype=int)))
    for index in flips:
        received[index + latency] = (received[index + latency] + 1) % 4
    return received


def test_finds_latency_and_counts_errors():
    result = compare(SENT, delayed(5, flips=[40, 90]), first=32, count=127, max_latency=12)
    assert (result.errors, result.symbols_checked, result.latency) == (2, 127, 5)


def test_errors_outside_the_window_are_not_counted():
    result = compare(SENT, delayed(3, flips=[10, 170]), first=32, count=127, max_latency=12)
    assert result.errors == 0


def test_best_latency_wins_in_either_order():
    mixed = delayed(2)
    mixed[60:100] = delayed(4)[60:100]
    early = compare(SENT, mixed, first=32, count=127, max_latency=8)
    assert early.latency == 2
    mixed = delayed(4)
    mixed[60:100] = delayed(2)[60:100]
    late = compare(SENT, mixed, first=32, count=127, max_latency=8)
    assert late.latency == 4


def test_latency_outside_the_range_shows_errors():
    result = compare(SENT, delayed(9), first=32, count=127, max_latency=6)
    assert result.errors > 50


def test_works_on_bits():
    bits = prbs7(300)
    received = np.concatenate(([1, 0, 1], bits))
    assert compare(bits, received, first=10, count=254, max_latency=5).latency == 3


@pytest.mark.parametrize("received, options", [
    (delayed(0)[:150], dict(first=32, count=127, max_latency=0)),
    (delayed(0), dict(first=32, count=127, max_latency=200)),
    (delayed(0), dict(first=300, count=127, max_latency=2)),
    (delayed(0), dict(first=32, count=0, max_latency=2)),
    (delayed(0), dict(first=32, count=127, max_latency=2, min_latency=3)),
    (delayed(0), dict(first=2, count=127, max_latency=2, min_latency=-3)),
    (delayed(0), dict(first=32.0, count=127, max_latency=2)),
    (np.array([]), dict(first=32, count=127, max_latency=2)),
    (None, dict(first=32, count=127, max_latency=2)),
    (np.array(["x"] * 400), dict(first=32, count=127, max_latency=2)),
])
def test_short_or_bad_input_is_refused(received, options):
    with pytest.raises(ValueError):
        compare(SENT, received, **options)


def test_tie_goes_to_the_smallest_latency():
    sent = np.tile([1, 2], 100)
    result = compare(sent, sent, first=10, count=100, max_latency=6)
    assert (result.errors, result.latency) == (0, 0)
