import numpy as np
import pytest

from latrel.codes import cursor_timing, half_codes

UI = 800e-12
PULSE = np.array([10.0, 500.0, 100.0, 20.0])     # mV per volt of transmitted level
TAP = np.linspace(0.0, 240.0, 32)
OFFSETS = np.array([10.0, -6.0, 4.0, -12.0])


def dac_curves(lsb=(3.5, 3.5, 3.5, 2.5)):
    codes = np.arange(-128, 128)
    return np.array([step * codes for step in lsb])


def uneven_axis(stop, count=4000, seed=3):
    inside = np.sort(np.random.default_rng(seed).uniform(0.0, stop, count))
    return np.concatenate(([0.0], inside, [stop]))


# SAMPLING PHASE

def test_peak_of_skewed_pulse():
    time = uneven_axis(8e-9)
    start, tau = 0.5e-9, 0.6e-9
    shifted = np.clip(time - start, 0.0, None)
    response = 300.0 * shifted / tau * np.exp(1 - shifted / tau)
    cursor = cursor_timing(time, response, start, precursors=0, postcursors=3)
    assert cursor.delay == pytest.approx(tau, abs=2e-12)
    assert cursor.time == pytest.approx(start + tau, abs=2e-12)
    assert cursor.cursor == 0
    expected = 300.0 * (1 + np.arange(4) * UI / tau) * np.exp(-np.arange(4) * UI / tau)
    assert np.allclose(cursor.samples, expected, rtol=2e-3)


def test_cursors_around_a_symmetric_pulse():
    time = uneven_axis(8e-9)
    response = 200.0 * np.exp(-((time - 1.9e-9) / 0.3e-9) ** 2 / 2)
    cursor = cursor_timing(time, response, 0.5e-9, precursors=1, postcursors=2)
    assert cursor.delay == pytest.approx(1.4e-9, abs=2e-12)
    assert cursor.cursor == 1
    side = 200.0 * np.exp(-(UI / 0.3e-9) ** 2 / 2)
    assert np.allclose(cursor.samples, [side, 200.0, side, 200.0 * np.exp(-(2 * UI / 0.3e-9) ** 2 / 2)],
                       rtol=1e-2, atol=1e-3)


@pytest.mark.parametrize("case", ["inverted", "rising at end", "short", "start outside", "garbled",
                                  "no post-cursor", "fractional count"])
def test_bad_pulse_is_refused(case):
    time = uneven_axis(8e-9)
    response = 200.0 * np.exp(-((time - 1.9e-9) / 0.3e-9) ** 2 / 2)
    start, postcursors = 0.5e-9, 3
    if case == "inverted":
        response = -response
    elif case == "rising at end":
        response = time * 1e9
    elif case == "short":
        postcursors = 9
    elif case == "start outside":
        start = 9e-9
    elif case == "garbled":
        response = response[:-5]
    elif case == "no post-cursor":
        postcursors = 0
    elif case == "fractional count":
        postcursors = 2.5
    with pytest.raises(ValueError):
        cursor_timing(time, response, start, postcursors=postcursors)


# CODES

def test_known_codes():
    codes = half_codes(PULSE, 1, 0.5, TAP, dac_curves(), OFFSETS)
    assert codes.dlev_mv == pytest.approx(250.0)
    assert codes.tap_target_mv == pytest.approx(50.0)
    assert codes.tap_code == 6 and not codes.tap_saturated
    assert codes.tap_mv == pytest.approx(6 * 240.0 / 31)
    assert np.allclose(codes.threshold_targets_mv, [-500 / 3, 0.0, 500 / 3, 250.0])
    assert codes.threshold_codes.tolist() == [-50, 2, 46, 105]
    assert np.allclose(codes.decision_points_mv, [-165.0, 1.0, 165.0, 250.5])


def test_tap_saturates_high_and_low():
    high = half_codes([10.0, 500.0, 600.0], 1, 0.5, TAP, dac_curves(), OFFSETS)
    low = half_codes([10.0, 500.0, -40.0], 1, 0.5, TAP, dac_curves(), OFFSETS)
    assert (high.tap_code, high.tap_saturated) == (31, True)
    assert (low.tap_code, low.tap_saturated) == (0, True)


@pytest.mark.parametrize("lsb", [(3.5, 3.5, 3.5, 2.0), (3.5, 3.5, 3.5, 1.5), (1.3, 3.5, 3.5, 2.5),
                                 (1.0, 3.5, 3.5, 2.5)])
def test_threshold_at_a_rail_raises(lsb):
    with pytest.raises(ValueError, match="rail"):
        half_codes(PULSE, 1, 0.5, TAP, dac_curves(lsb), OFFSETS)


def test_one_code_inside_the_rail_is_accepted():
    # error slicer wants 262 mV, code 126 at 262/126 mV a code
    codes = half_codes(PULSE, 1, 0.5, TAP, dac_curves((3.5, 3.5, 3.5, 262 / 126)), OFFSETS)
    assert codes.threshold_codes[3] == 126


def test_garbled_curves_are_refused():
    curves = dac_curves()
    nan_curve = curves.copy()
    nan_curve[2, 40] = np.nan
    for bad in (curves[:3], nan_curve, -curves, curves[:, :255], None, "curves"):
        with pytest.raises(ValueError):
            half_codes(PULSE, 1, 0.5, TAP, bad, OFFSETS)


@pytest.mark.parametrize("pulse, cursor, outer, tap, offsets", [
    (PULSE, 3, 0.5, TAP, OFFSETS),
    (PULSE, -1, 0.5, TAP, OFFSETS),
    (PULSE, 1.0, 0.5, TAP, OFFSETS),
    (-PULSE, 1, 0.5, TAP, OFFSETS),
    (PULSE, 1, 0.0, TAP, OFFSETS),
    (PULSE, 1, 0.5, TAP[:31], OFFSETS),
    (PULSE, 1, 0.5, -TAP, OFFSETS),
    (PULSE, 1, 0.5, TAP, OFFSETS[:3]),
    (PULSE, 1, 0.5, TAP, [np.nan, 0, 0, 0]),
    (None, 1, 0.5, TAP, OFFSETS),
])
def test_bad_inputs_are_refused(pulse, cursor, outer, tap, offsets):
    with pytest.raises(ValueError):
        half_codes(pulse, cursor, outer, tap, dac_curves(), offsets)


def flat_topped(time, start, rise_end, fall_start, stop, height=300.0, bump=(650e-12, 6.0)):
    """Trapezoid from start, flat from rise_end to fall_start, zero at stop, with a small bump."""
    response = np.interp(time, [0.0, start, rise_end, fall_start, stop, time[-1]], [0.0, 0.0, height, height, 0.0, 0.0])
    return response + bump[1] * np.exp(-(((time - start - bump[0]) / 50e-12) ** 2))


def test_plateau_middle_of_a_flat_top():
    time = uneven_axis(8e-9)
    response = flat_topped(time, 1e-9, 1.4e-9, 2.2e-9, 2.8e-9)
    peak = cursor_timing(time, response, 1e-9, precursors=0, postcursors=3)
    middle = cursor_timing(time, response, 1e-9, precursors=0, postcursors=3, plateau=0.95)
    # The bump sets the peak near 650 ps, while the top spans about 380 to 1230 ps
    assert peak.delay == pytest.approx(650e-12, abs=5e-12)
    assert middle.delay == pytest.approx((380e-12 + 1230e-12) / 2, abs=10e-12)
    assert middle.samples[0] == pytest.approx(300.0, abs=7.0)


def test_plateau_follows_an_uneven_top_in_both_directions():
    time = uneven_axis(8e-9)
    early = cursor_timing(time, flat_topped(time, 1e-9, 1.2e-9, 1.6e-9, 2.6e-9), 1e-9, postcursors=2, plateau=0.9)
    late = cursor_timing(time, flat_topped(time, 1e-9, 1.6e-9, 2.0e-9, 2.2e-9), 1e-9, postcursors=2, plateau=0.9)
    assert early.delay < late.delay


def test_plateau_must_be_a_fraction():
    time = uneven_axis(8e-9)
    response = flat_topped(time, 1e-9, 1.4e-9, 2.2e-9, 2.8e-9)
    for bad in (0.0, 1.0, -0.5, float("nan")):
        with pytest.raises(ValueError):
            cursor_timing(time, response, 1e-9, plateau=bad)


def test_plateau_that_never_ends_is_refused():
    time = uneven_axis(4e-9)
    response = np.interp(time, [0.0, 1e-9, 1.5e-9, 4e-9], [0.0, 0.0, 300.0, 300.0])
    with pytest.raises(ValueError, match="top to the end"):
        cursor_timing(time, response, 1e-9, plateau=0.95)
