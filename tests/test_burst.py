import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from latrel import burst
from latrel.burst import (Bursts, markov_chain, markov_run_ratio, markov_symbol_error_ratio, noise_for_ser,
                          simulate, stationary)
from latrel.pam4 import precode


def injected(tap, precoded=False, symbols=40_000, pulse=None):
    pulse = [1.0, tap] if pulse is None else pulse
    return simulate(pulse, 0, tap, 0.0, symbols, 1, precoded, inject_gap=4)


# NOISELESS RUN RATIO

def test_tap_0p4_never_propagates():
    result = injected(0.4)
    assert result.events == result.injected > 1000
    assert np.all(result.run_lengths == 1)
    assert result.run_ratio == 0.0


@pytest.mark.parametrize("tap", [1.0, 0.7])
def test_dominant_tap_gives_three_quarters(tap):
    result = injected(tap)
    assert result.events > 3000
    assert 0.73 <= result.run_ratio <= 0.77
    assert result.run_lengths.mean() == pytest.approx(4.0, rel=0.05)


def test_without_forced_errors_a_noiseless_link_never_errs():
    result = simulate([1.0, 1.0], 0, 1.0, 0.0, 10_000, 1, True)
    assert result.raw_errors == result.decoded_errors == result.events == 0
    with pytest.raises(ValueError, match="undefined"):
        result.run_ratio


def test_run_ratio_estimator():
    result = Bursts(100, 4, 4, 0, np.array([1, 3]), np.array([1, 3]))
    assert result.events == 2
    assert result.run_ratio == pytest.approx(0.5)
    assert result.symbol_error_ratio == pytest.approx(0.04)


# PRECODING

def test_precoding_bounds_long_bursts_to_two_decoded_errors():
    result = injected(1.0, precoded=True)
    assert result.run_lengths.max() >= 10
    assert result.decoded_errors_per_event.max() == 2
    assert np.all(result.decoded_errors_per_event[:-1] == 2)
    assert result.decoded_errors == result.decoded_errors_per_event.sum()


def test_without_precoding_every_raw_error_is_decoded():
    result = injected(1.0)
    assert np.array_equal(result.decoded_errors_per_event, result.run_lengths)
    assert result.decoded_errors == result.raw_errors


def test_tap_of_wrong_sign_breaks_the_bound():
    result = simulate([1.0, 0.8], 0, -0.8, 0.0, 20_000, 1, True, inject_gap=4)
    assert result.decoded_errors_per_event.max() > 2
    assert np.mean(result.decoded_errors_per_event > 2) > 0.5


def test_negative_post_cursor_errs_the_same_way_twice():
    result = injected(-0.8, precoded=True, pulse=[1.0, -0.8])
    assert result.run_lengths.max() >= 5
    assert result.decoded_errors_per_event.max() > 2


def test_kernel_precoder_matches_reference():
    source = np.random.default_rng(5).integers(0, 4, 200)
    for previous in range(4):
        assert np.array_equal(burst._precode(source, previous), precode(source, previous))


def test_blocks_carry_history_and_events(monkeypatch):
    monkeypatch.setattr(burst, "BLOCK", 7)
    clean = simulate([0.1, 1.0, 0.9, 0.05], 1, 0.9, 0.0, 1000, 3, True)
    assert clean.raw_errors == clean.decoded_errors == 0

    result = injected(1.0, precoded=True, symbols=2000)
    assert result.run_lengths.sum() == result.raw_errors
    assert result.run_lengths.max() > 7
    assert np.all(result.decoded_errors_per_event[:-1] == 2)


def test_same_seed_same_result():
    first = simulate([1.0, 0.7], 0, 0.7, 0.4, 50_000, 9, False)
    again = simulate([1.0, 0.7], 0, 0.7, 0.4, 50_000, 9, False)
    other = simulate([1.0, 0.7], 0, 0.7, 0.4, 50_000, 10, False)
    assert np.array_equal(first.run_lengths, again.run_lengths)
    assert other.raw_errors != first.raw_errors


# MARKOV CHAIN

def test_markov_chain_hand_case():
    # tap 0.5, noise 1: leaving "none" takes 0.75 Q(1) each way, an error shifts the next sample by 1
    matrix = markov_chain(0.5, 1.0)
    leave = 0.11899144
    assert matrix[0] == pytest.approx([1 - 2 * leave, leave, leave], abs=1e-7)
    assert matrix[1] == pytest.approx([0.6079374, 0.0170626, 0.375], abs=1e-7)
    assert matrix[2] == pytest.approx([0.6079374, 0.375, 0.0170626], abs=1e-7)

    # share in error x = leave * pi_none / (1 - 0.3920626), pi_none = 1 / (1 + 2 x / pi_none)
    assert stationary(matrix) == pytest.approx([0.7186698, 0.1406651, 0.1406651], abs=1e-6)
    assert markov_run_ratio(0.5, 1.0) == pytest.approx(0.3920626, abs=1e-7)
    assert markov_symbol_error_ratio(0.5, 1.0) == pytest.approx(0.2813302, abs=1e-6)


@pytest.mark.parametrize("tap, ratio", [(1.0, 0.75), (0.7, 0.75), (0.4, 0.0)])
def test_markov_chain_low_noise_limit(tap, ratio):
    assert markov_run_ratio(tap, 0.05) == pytest.approx(ratio, abs=1e-4)


@pytest.mark.parametrize("tap, noise_rms", [(0.7, 0.4), (0.4, 0.5), (1.0, 0.5)])
def test_burst_counter_agrees_with_markov_chain(tap, noise_rms):
    result = simulate([1.0, tap], 0, tap, noise_rms, 1_000_000, 2, False)
    assert result.raw_errors > 20_000
    assert result.run_ratio == pytest.approx(markov_run_ratio(tap, noise_rms), abs=0.015)
    assert result.symbol_error_ratio == pytest.approx(markov_symbol_error_ratio(tap, noise_rms), rel=0.05)


# NOISE FOR A SYMBOL ERROR RATIO

def test_noise_for_ser_without_isi():
    # three of four levels err each way past a threshold one cursor away: SER = 1.5 Q(1 / noise)
    expected = 1.0 / norm.isf(1e-2 / 1.5)
    assert noise_for_ser([2.0, 0.0], 0, 0.0, 1e-2, 200_000, 4) == pytest.approx(2.0 * expected, rel=0.02)


def test_noise_for_ser_counts_propagated_errors():
    expected = brentq(lambda noise: markov_symbol_error_ratio(1.0, noise) - 1e-2, 0.1, 1.0)
    found = noise_for_ser([1.0, 1.0], 0, 1.0, 1e-2, 200_000, 4)
    assert found == pytest.approx(expected, rel=0.02)
    assert found < 0.9 * 1.0 / norm.isf(1e-2 / 1.5)



def test_noise_search_matches_a_search_on_fresh_draws(monkeypatch):
    # Three blocks, so the symbols and noise drawn once must carry across blocks as simulate's do
    monkeypatch.setattr(burst, "BLOCK", 4096)
    pulse, tap = [0.2, 1.0, 0.6, -0.1], 0.6

    def ratio(noise_rms):
        return simulate(pulse, 1, tap, noise_rms, 10_000, 5, False).symbol_error_ratio

    low, high = 1e-3, 10.0
    for _ in range(40):
        middle = np.sqrt(low * high)
        if ratio(middle) > 1e-2:
            high = middle
        else:
            low = middle
        if high < 1.0001 * low:
            break
    assert noise_for_ser(pulse, 1, tap, 1e-2, 10_000, 5) == np.sqrt(low * high)
    assert noise_for_ser(pulse, 1, tap, 1e-2, 10_000, 6) != np.sqrt(low * high)

# GARBLED INPUT

@pytest.mark.parametrize("call", [
    lambda: simulate([1.0, 0.5], 2, 0.5, 0.1, 100, 1, False),
    lambda: simulate([1.0, 0.5], -1, 0.5, 0.1, 100, 1, False),
    lambda: simulate([1.0, 0.5], 1.0, 0.5, 0.1, 100, 1, False),
    lambda: simulate([-1.0, 0.5], 0, 0.5, 0.1, 100, 1, False),
    lambda: simulate([1.0, np.nan], 0, 0.5, 0.1, 100, 1, False),
    lambda: simulate([], 0, 0.5, 0.1, 100, 1, False),
    lambda: simulate(None, 0, 0.5, 0.1, 100, 1, False),
    lambda: simulate([1.0, 0.5], 0, 0.5, -0.1, 100, 1, False),
    lambda: simulate([1.0, 0.5], 0, 0.5, np.inf, 100, 1, False),
    lambda: simulate([1.0, 0.5], 0, "half", 0.1, 100, 1, False),
    lambda: simulate([1.0, 0.5], 0, None, 0.1, 100, 1, False),
    lambda: simulate([1.0, 0.5], 0, 0.5, 0.1, 0, 1, False),
    lambda: simulate([1.0, 0.5], 0, 0.5, 0.1, 100, -1, False),
    lambda: simulate([1.0, 0.5], 0, 0.5, 0.1, 100, 1, 1),
    lambda: simulate([1.0, 0.5], 0, 0.5, 0.1, 100, 1, False, inject_gap=-2),
    lambda: noise_for_ser([1.0, 0.5], 0, 0.5, 0.0, 100_000, 1),
    lambda: noise_for_ser([1.0, 0.5], 0, 0.5, 0.6, 100_000, 1),
    lambda: noise_for_ser([1.0, 0.5], 0, 0.5, 1e-3, 1000, 1),
    lambda: noise_for_ser([1.0, 0.5], 3, 0.5, 1e-3, 100_000, 1),
    lambda: noise_for_ser([1.0, 1.2], 0, 0.0, 1e-3, 100_000, 1),
    lambda: noise_for_ser([1.0, 0.5], 0, None, 1e-2, 100_000, 1),
    lambda: noise_for_ser([1.0, 0.5], 0, 0.5, 1e-2, 100_000, -1),
    lambda: markov_chain(0.7, 0.0),
    lambda: markov_chain(0.7, -0.3),
    lambda: markov_chain(np.nan, 0.3),
    lambda: markov_run_ratio(0.7, 0.01),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
