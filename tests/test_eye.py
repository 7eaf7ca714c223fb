import numpy as np
import pytest

from latrel.eye import eye_heights, phase_scan, sampling_error, scan_disagreement, slicer_trip, timing_margins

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


# PHASE SCAN

def ramp_lane(slope_early, slope_late):
    """Two halves whose samples spread away from their levels linearly with the shift from the edge."""
    time = np.linspace(0.0, 10e-9, 10001)
    edges = np.array([2e-9, 4e-9, 6e-9, 8e-9])
    levels = np.array([0, 1, 2, 3])
    centre = {0: -300.0, 1: -100.0, 2: 100.0, 3: 300.0}
    waveform = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        near = np.abs(time - edge) < 0.9e-9
        shift = time[near] - edge
        spread = np.where(shift < 0, -slope_early * shift, slope_late * shift)
        # Inner levels move towards the middle eye, so it closes first
        towards = -1.0 if level >= 2 else 1.0
        waveform[near] = centre[level] + towards * spread
    return time, waveform, edges, levels


def test_phase_scan_finds_the_known_eye():
    time, waveform, edges, levels = ramp_lane(0.5e12, 0.25e12)
    offsets = np.array([-200e-12, 0.0, 200e-12])
    smallest = phase_scan(time, [waveform, waveform], [edges, edges], [levels, levels], offsets)
    # Middle eye 200 mV, minus both inner levels' spread
    assert smallest == pytest.approx([200 - 2 * 100, 200.0, 200 - 2 * 50], abs=0.5)


def test_timing_margins_each_side():
    offsets = np.linspace(-400e-12, 400e-12, 81)
    smallest = np.where(offsets < 0, 50 + 0.5e12 * offsets, 50 - 0.25e12 * offsets)
    early, late = timing_margins(offsets, smallest)
    assert early == pytest.approx(100e-12, rel=1e-6)
    assert late == pytest.approx(200e-12, rel=1e-6)
    early, late = timing_margins(offsets, smallest[::-1])
    assert early == pytest.approx(200e-12, rel=1e-6)
    assert late == pytest.approx(100e-12, rel=1e-6)


def test_timing_margins_of_a_closed_eye_are_zero():
    offsets = np.array([-100e-12, 0.0, 100e-12])
    assert timing_margins(offsets, [-5.0, -1.0, -5.0]) == (0.0, 0.0)


@pytest.mark.parametrize("offsets, smallest", [
    ([-100e-12, 0.0, 100e-12], [10.0, 20.0, 5.0]),
    ([0.0, 100e-12, 200e-12], [20.0, 10.0, -1.0]),
    ([100e-12, 0.0, -100e-12], [-1.0, 20.0, -1.0]),
    ([-100e-12, 0.0, 100e-12], [-1.0, 20.0]),
    ([-100e-12, 0.0, 100e-12], [-1.0, np.nan, -1.0]),
])
def test_timing_margins_refuse_bad_scans(offsets, smallest):
    with pytest.raises(ValueError):
        timing_margins(offsets, smallest)


def test_phase_scan_refuses_mismatched_halves():
    time, waveform, edges, levels = ramp_lane(0.5e12, 0.25e12)
    with pytest.raises(ValueError):
        phase_scan(time, [waveform, waveform], [edges], [levels, levels], [0.0])
    with pytest.raises(ValueError):
        phase_scan(time, [waveform], [edges + 5e-9], [levels], [0.0])


def test_scan_disagreement_finds_the_largest_open_difference():
    offsets = np.array([-20e-12, -10e-12, 0.0, 10e-12, 20e-12])
    lane = np.array([-5.0, 20.0, 40.0, 30.0, 10.0])
    model = np.array([30.0, 22.0, 38.0, 24.0, 11.0])
    result = scan_disagreement(offsets, lane, model)
    assert result.offset == 10e-12
    assert result.pct == pytest.approx(15.0)
    assert result.compared == 4
    # the closed point at -20 ps differs by 35 mV and must not count
    swapped = scan_disagreement(offsets, lane, np.array([30.0, 22.0, 38.0, 30.0, 1.0]))
    assert swapped.offset == 20e-12
    assert swapped.pct == pytest.approx(22.5)


@pytest.mark.parametrize("offsets, lane, model", [
    ([0.0, 1e-11], [10.0, 5.0], [10.0]),
    ([1e-11, 2e-11], [10.0, 5.0], [10.0, 5.0]),
    ([0.0, -1e-11], [10.0, 5.0], [10.0, 5.0]),
    ([-1e-11, 0.0, 1e-11], [5.0, -1.0, 5.0], [5.0, 5.0, 5.0]),
    ([-1e-11, 0.0, 1e-11], [5.0, float("nan"), 5.0], [5.0, 5.0, 5.0]),
])
def test_scan_disagreement_refuses_bad_scans(offsets, lane, model):
    with pytest.raises(ValueError):
        scan_disagreement(offsets, lane, model)


def test_scan_disagreement_by_side():
    offsets = np.array([-20e-12, -10e-12, 0.0, 10e-12, 20e-12])
    lane = np.array([10.0, 30.0, 40.0, 30.0, 10.0])
    model = np.array([14.0, 30.0, 40.0, 30.0, 22.0])
    assert scan_disagreement(offsets, lane, model, side=-1).offset == -20e-12
    assert scan_disagreement(offsets, lane, model, side=-1).pct == pytest.approx(10.0)
    assert scan_disagreement(offsets, lane, model, side=1).offset == 20e-12
    assert scan_disagreement(offsets, lane, model, side=1).pct == pytest.approx(30.0)
    assert scan_disagreement(offsets, lane, model).pct == pytest.approx(30.0)
    with pytest.raises(ValueError):
        scan_disagreement(offsets, lane, model, side=2)


def test_sampling_error_known_offset_either_sign():
    ui = 800e-12
    arrival = 3e-9
    late = arrival + ui * np.array([2, 3, 5, 8]) + 21e-12
    assert sampling_error(late, arrival, ui) == pytest.approx(21e-12)
    early = arrival + ui * np.array([2, 3, 5, 8]) - 17e-12
    assert sampling_error(early, arrival, ui) == pytest.approx(-17e-12)
    mixed = np.concatenate([late, early[:1]])
    assert sampling_error(mixed, arrival, ui) == pytest.approx(21e-12)


@pytest.mark.parametrize("instants, arrival, ui", [
    ([], 0.0, 8e-10),
    ([1e-9, float("nan")], 0.0, 8e-10),
    ([1e-9], float("nan"), 8e-10),
    ([1e-9], 0.0, 0.0),
])
def test_sampling_error_refuses_bad_input(instants, arrival, ui):
    with pytest.raises(ValueError):
        sampling_error(instants, arrival, ui)


# SLICER TRIP

def test_slicer_trip_in_the_gap_of_the_decisions():
    trip = slicer_trip([40.0, -120.0, 10.0, -35.0, 90.0, -60.0], [1, 0, 1, 0, 1, 0])
    assert (trip.below, trip.above, trip.disagreements) == (-35.0, 10.0, 0)
    assert trip.middle == pytest.approx(-12.5) and trip.span == pytest.approx(45.0)


def test_slicer_trip_counts_a_contradicting_decision():
    # 15 decided 0 above 10 decided 1: splitting at either side of it contradicts one decision,
    # and the wider of the two splits is taken
    trip = slicer_trip([40.0, -120.0, 10.0, -35.0, 90.0, -60.0, 15.0], [1, 0, 1, 0, 1, 0, 0])
    assert (trip.below, trip.above, trip.disagreements) == (-35.0, 10.0, 1)


@pytest.mark.parametrize("inputs, decisions", [
    ([1.0, 2.0, 3.0], [1, 1, 1]),           # never flips
    ([1.0, 2.0, 3.0], [1, 0, 0]),           # flips the wrong way
    ([1.0, 2.0], [1, 0, 1]),                # lengths differ
    ([1.0, np.nan, 3.0], [0, 1, 1]),
    ([1.0, 2.0, 3.0], [0, 2, 1]),
    ([1.0], [1]),
    (None, [0, 1]),
])
def test_slicer_trip_refuses_bad_input(inputs, decisions):
    with pytest.raises(ValueError):
        slicer_trip(inputs, decisions)
