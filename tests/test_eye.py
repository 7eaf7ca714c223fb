import numpy as np
import pytest

from latrel.eye import eye_heights

SAMPLES = {0: [-300.0, -280.0], 1: [-120.0, -90.0], 2: [95.0, 110.0], 3: [290.0, 310.0]}


def flatten(groups):
    samples = [value for level in groups for value in groups[level]]
    indices = [level for level in groups for _ in groups[level]]
    return np.array(samples), np.array(indices)


def test_known_eyes():
    eyes = eye_heights(*flatten(SAMPLES))
    assert np.allclose(eyes.heights, [160.0, 185.0, 180.0])
    assert np.allclose(eyes.centres, [-200.0, 2.5, 200.0])
    assert eyes.smallest == pytest.approx(160.0)
    assert eyes.middle == pytest.approx(185.0)
    assert np.allclose(eyes.centre_offsets([-190.0, 0.0, 190.0]), [-10.0, 2.5, 10.0])


def test_sample_order_does_not_matter():
    samples, indices = flatten(SAMPLES)
    order = np.random.default_rng(7).permutation(samples.size)
    assert eye_heights(samples[order], indices[order]).heights.tolist() == [160.0, 185.0, 180.0]


def test_smallest_is_found_at_either_end():
    low_worst = eye_heights([-300, -250, 0.0, 100, 300], [0, 1, 1, 2, 3])
    high_worst = eye_heights([-300, -100, 0.0, 250, 300], [0, 1, 2, 2, 3])
    assert low_worst.heights.tolist() == [50.0, 100.0, 200.0]
    assert high_worst.heights.tolist() == [200.0, 100.0, 50.0]
    assert low_worst.smallest == high_worst.smallest == 50.0


def test_closed_eye_is_negative():
    eyes = eye_heights([-300, -100, 20, -30, 300], [0, 1, 1, 2, 3])
    assert eyes.heights[1] == pytest.approx(-50.0)
    assert eyes.smallest == pytest.approx(-50.0)


@pytest.mark.parametrize("samples, indices", [
    ([-300, -100, 100], [0, 1, 2]),
    ([-300, -100, 100, 300], [0, 1, 2]),
    ([-300, -100, np.nan, 300], [0, 1, 2, 3]),
    ([-300, -100, 100, 300], [0, 1, 2, 4]),
    ([], []),
    (None, [0, 1, 2, 3]),
])
def test_bad_input_is_refused(samples, indices):
    with pytest.raises(ValueError):
        eye_heights(samples, indices)


def test_bad_thresholds_are_refused():
    eyes = eye_heights(*flatten(SAMPLES))
    with pytest.raises(ValueError):
        eyes.centre_offsets([0.0, 1.0])
