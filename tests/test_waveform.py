import numpy as np
import pytest

from latrel.waveform import FALLING, RISING, crossings, logic_values, value_at

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
WAVE = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])


def test_value_at_interpolates():
    assert np.allclose(value_at(TIME, WAVE, [0.25, 2.5, 5.0]), [0.45, 0.9, 1.8])


def test_crossings_with_direction():
    times, senses = crossings(TIME, WAVE, 0.9)
    assert np.allclose(times, [0.5, 2.5, 4.5])
    assert senses.tolist() == [RISING, FALLING, RISING]
    assert np.allclose(crossings(TIME, WAVE, 0.45, direction=FALLING)[0], [2.75])
    assert np.allclose(crossings(TIME, WAVE, 0.45, direction=RISING)[0], [0.25, 4.25])


def test_sample_on_the_threshold_counts_once():
    times, senses = crossings([0, 1, 2], [0.0, 0.9, 1.8], 0.9)
    assert times.tolist() == [1.0] and senses.tolist() == [RISING]


def test_logic_values_and_undecided_band():
    assert logic_values(TIME, WAVE, [1.5, 3.5, 4.9], vdd=1.8).tolist() == [1, 0, 1]
    assert logic_values(TIME, WAVE, [0.2, 2.9], vdd=1.8).tolist() == [0, 0]
    with pytest.raises(ValueError, match="undecided"):
        logic_values(TIME, WAVE, [1.5, 4.5], vdd=1.8, band=0.2)


@pytest.mark.parametrize("call", [
    lambda: value_at(TIME, WAVE, [6.0]),
    lambda: value_at(TIME, WAVE[:5], [1.0]),
    lambda: value_at(TIME[::-1], WAVE, [1.0]),
    lambda: value_at(TIME, np.where(WAVE > 1, np.nan, 0), [1.0]),
    lambda: crossings(TIME, WAVE, 0.9, direction=2),
    lambda: crossings(TIME, WAVE, np.nan),
    lambda: logic_values(TIME, WAVE, [1.0], vdd=0.0),
    lambda: logic_values(TIME, WAVE, [1.0], vdd=1.8, band=-0.1),
    lambda: logic_values(None, WAVE, [1.0], vdd=1.8),
])
def test_bad_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
