import copy
import itertools
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.special import erfc

import latrel
from latrel.model import (SETTINGS, LaneModel, check_blocks, filtered, interference_distribution, main, per_ui,
                          read_blocks, superpose, unsettled_window_mv, window_share, write_eye_table)

UI = 800e-12
STEP = 1e-12
SPAN = 800                  # time steps a UI
LENGTH = 16 * SPAN + 1
CASES = Path(__file__).resolve().parent / "cases" / "model"
TIME = STEP * np.arange(LENGTH)


def staircase(values):
    """A response that holds each value for one whole UI, so any delay in a UI samples the same values."""
    response = np.zeros(LENGTH)
    for k, value in enumerate(values):
        response[k * SPAN:(k + 1) * SPAN] = value
    return response


def triangle(peak, centre, half_width):
    return peak * np.clip(1 - np.abs(TIME - centre) / half_width, 0.0, None)


def tent(peak, centre, half_width):
    """A triangle that carries on below zero for 50 ps, so the eye crosses zero between grid points."""
    line = peak * (1 - np.abs(TIME - centre) / half_width)
    return np.where(np.abs(TIME - centre) <= half_width + 50e-12, line, 0.0)


def plateau(height, centre, half_width):
    return np.where(np.abs(TIME - centre) <= half_width, height, 0.0)


def make_blocks(victim=None, victim_odd=None, a=None, b=None, tap=None, lsb=3.5):
    victim = staircase([0, 300, 60, -20, 10]) if victim is None else victim
    victim_odd = victim if victim_odd is None else victim_odd
    quiet = np.zeros(LENGTH)
    a = quiet if a is None else a
    b = quiet if b is None else b
    record = {"victim_mv_per_v": {"e": victim.tolist(), "o": victim_odd.tolist()},
              "aggressor_a_mv_per_v": {"e": a.tolist(), "o": a.tolist()},
              "aggressor_b_mv_per_v": {"e": b.tolist(), "o": b.tolist()},
              "ctle_cm_v": 1.3}
    curve = (lsb * np.arange(-128, 128)).tolist()
    return {"format": "latrel-blocks-2", "corner": "tt", "vdd": 1.8, "unit_interval_s": UI,
            "outer_level_v": 0.5, "time_step_s": STEP, "boosts": [copy.deepcopy(record) for _ in range(4)],
            "tap_outer_mv": (2.0 * np.arange(32) if tap is None else np.asarray(tap)).tolist(),
            "thresholds_mv": {"e": [curve] * 4, "o": [curve] * 4}, "dac_tau_s": 1.9e-9,
            "offsets_mv": {"e": [5.0, -3.0, 0.0, 2.0], "o": [0.0, 1.0, -2.0, 4.0]},
            "clock_insertion_s": 100e-12, "sampling_instant_s": 30e-12, "aperture_s": 20e-12,
            "term_code": 3, "term_ohm": 100.0, "lfeq_ratio": unit_ratios(),
            "trip_ratio": {"codes": [40, 100], "e": [1.0, 1.0], "o": [1.0, 1.0]}}


def unit_ratios(frequency=(1e6, 2e10)):
    ones = {"re": [1.0] * len(frequency), "im": [0.0] * len(frequency)}
    return {"frequency_hz": list(frequency), "boosts": [[copy.deepcopy(ones) for _ in range(4)] for _ in range(4)]}


def q_tail(x):
    return 0.5 * erfc(x / np.sqrt(2))


# SAMPLING

def test_samples_once_a_ui():
    response = staircase([0, 300, 60, -20, 10])
    samples, cursor = per_ui(response, STEP, UI, 1.3e-9)
    assert cursor == 1
    assert samples.size == 16
    assert np.allclose(samples[:5], [0, 300, 60, -20, 10]) and not np.any(samples[5:])


def test_skew_moves_the_crosstalk_later():
    spike = triangle(40.0, 2.0e-9, 50e-12)
    on_time, cursor = per_ui(spike, STEP, UI, 1.2e-9, skew=0.0)
    late, _ = per_ui(spike, STEP, UI, 1.2e-9, skew=400e-12)
    early_spike, _ = per_ui(spike, STEP, UI, 1.6e-9, skew=400e-12)
    assert cursor == 1
    assert on_time[cursor + 1] == pytest.approx(40.0)
    assert np.max(np.abs(late)) == pytest.approx(0.0)
    assert early_spike[cursor + 1] == pytest.approx(0.0) and early_spike[cursor] == pytest.approx(0.0)
    assert per_ui(spike, STEP, UI, 1.6e-9, skew=0.0)[0][cursor + 1] == pytest.approx(0.0)
    assert per_ui(spike, STEP, UI, 2.4e-9, skew=400e-12)[0][3] == pytest.approx(40.0)


@pytest.mark.parametrize("delay, skew", [(-1e-12, 0.0), (20e-9, 0.0), (1e-9, UI), (1e-9, -1e-12), (np.nan, 0.0)])
def test_sampling_outside_the_record_is_refused(delay, skew):
    with pytest.raises(ValueError):
        per_ui(staircase([0, 300]), STEP, UI, delay, skew)


def test_superposition_holds_the_ends():
    pulse = np.array([1.0, 10.0, 100.0])
    levels = np.array([1.0, 2.0, 3.0, 4.0])
    output = superpose(pulse, 1, levels)
    expected = [1 * 2 + 10 * 1 + 100 * 1, 1 * 3 + 10 * 2 + 100 * 1, 1 * 4 + 10 * 3 + 100 * 2, 1 * 4 + 10 * 4 + 100 * 3]
    assert np.allclose(output, expected)


# PEAK DISTORTION

def test_known_peak_distortion_budget():
    # Outer cursor 150 mV, levels 100 mV apart, tap code 15 cancels the 30 mV post-cursor, 30 mV of ISI left
    model = LaneModel(make_blocks())
    budget = model.budget((0, 0), 0.0, 0.0, 1.2e-9)
    assert budget.phase.tap_codes == {"e": 15, "o": 15}
    assert budget.cursor_mv["e"] == pytest.approx(150.0)
    assert budget.postcursor_ratio["o"] == pytest.approx(0.2)
    assert budget.residual_isi_mv["e"] == pytest.approx(30.0)
    assert np.allclose(budget.eyes_mv, 70.0)
    assert budget.smallest_mv == pytest.approx(70.0)
    assert budget.offset_residual_mv == pytest.approx(7.0)
    assert budget.threshold_lsb_mv == pytest.approx(7.0)
    assert budget.kickback_mv == pytest.approx(17.0)
    assert budget.eye_after_fixed_mv == pytest.approx(39.0)
    assert budget.phase.clock_phase == pytest.approx(1.2e-9 - 130e-12)


def test_unsigned_tap_cannot_cancel_a_negative_postcursor():
    positive = LaneModel(make_blocks(victim=staircase([0, 300, 60]))).budget((0, 0), 0.0, 0.0, 1.2e-9)
    negative = LaneModel(make_blocks(victim=staircase([0, 300, -60]))).budget((0, 0), 0.0, 0.0, 1.2e-9)
    assert positive.smallest_mv == pytest.approx(100.0)
    assert negative.phase.tap_codes["e"] == 0
    assert negative.smallest_mv == pytest.approx(40.0)


def test_crosstalk_takes_both_sides_of_the_eye():
    aggressor = staircase([0, 0, 20, -10])
    budget = LaneModel(make_blocks(a=aggressor, b=0.5 * aggressor)).budget((0, 0), 0.0, 0.0, 1.2e-9)
    assert budget.crosstalk_mv["a"]["e"] == pytest.approx(30.0)
    assert budget.crosstalk_mv["b"]["o"] == pytest.approx(15.0)
    assert budget.smallest_mv == pytest.approx(70.0 - 45.0)


@pytest.mark.parametrize("smaller", ["e", "o"])
def test_smaller_half_limits_in_either_order(smaller):
    weak = staircase([0, 240, 48, -20, 10])
    strong = staircase([0, 300, 60, -20, 10])
    victims = {"victim": weak, "victim_odd": strong} if smaller == "e" else {"victim": strong, "victim_odd": weak}
    budget = LaneModel(make_blocks(**victims)).budget((0, 0), 0.0, 0.0, 1.2e-9)
    assert budget.limiting_half == smaller
    assert budget.smallest_mv == pytest.approx(80.0 - 30.0)


def test_timing_span_of_a_triangular_pulse():
    # Eye open wherever the single triangle is above zero: 2 half-widths, centred on the peak
    model = LaneModel(make_blocks(victim=tent(300.0, 1.0e-9, 200.5e-12)))
    phase = model.best_phase((0, 0), 0.0, 0.0)
    budget = model.budget((0, 0), 0.0, 0.0, phase.delay)
    assert phase.delay == pytest.approx(1.0e-9, abs=1e-12)
    assert phase.eye_mv == pytest.approx(100.0)
    assert budget.timing_span == pytest.approx(401e-12, abs=0.01e-12)
    assert budget.early_margin == pytest.approx(200.5e-12, abs=0.01e-12)
    assert budget.late_margin == pytest.approx(200.5e-12, abs=0.01e-12)
    assert phase.clock_phase == pytest.approx(1.0e-9 - 130e-12, abs=1e-12)


@pytest.mark.parametrize("order", ["even first", "odd first"])
def test_best_phase_balances_the_halves(order):
    early, late = triangle(300.0, 1.0e-9, 300e-12), triangle(300.0, 1.1e-9, 300e-12)
    victims = (early, late) if order == "even first" else (late, early)
    phase = LaneModel(make_blocks(victim=victims[0], victim_odd=victims[1])).best_phase((0, 0), 0.0, 0.0)
    assert phase.delay == pytest.approx(1.05e-9, abs=1e-12)
    assert phase.eye_mv == pytest.approx(100.0 * (1 - 50 / 300), abs=0.5)


@pytest.mark.parametrize("heights", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_skew_pair_lands_both_aggressors_on_the_cursor(heights):
    # A sharp victim peak and wide crosstalk plateaus leave the phase no room to dodge them
    centre = 1.0e-9
    model = LaneModel(make_blocks(victim=triangle(300.0, centre, 60e-12),
                                  a=plateau(heights[0], 2.1e-9, 100e-12), b=plateau(heights[1], 2.3e-9, 100e-12)),
                      timing_window_ui=0)
    sweep = model.skew_sweep((0, 0))
    worst = sweep.worst
    assert worst.eye_mv == pytest.approx(100.0 - 60.0 - 30.0, abs=0.5)
    assert worst.eye_mv == pytest.approx(sweep.eyes_mv.min())
    assert sweep.eyes_mv.max() == pytest.approx(100.0)
    for skew, arrival in ((worst.skew_a, 2.1e-9), (worst.skew_b, 2.3e-9)):
        miss = (worst.delay - skew - arrival) % UI
        assert min(miss, UI - miss) <= 100e-12
    assert sweep.skews.size == 32 and sweep.skews[1] == pytest.approx(25e-12)

    # A alone on the cursor, B well away from it
    index_a = int(round(((centre - 2.1e-9) % UI) / 25e-12))
    index_b = int(round(((centre - 2.3e-9 + UI / 2) % UI) / 25e-12))
    assert sweep.eyes_mv[index_a, index_b] == pytest.approx(100.0 - heights[0], abs=0.5)


def test_best_setting_is_the_one_with_the_largest_worst_eye():
    blocks = make_blocks()
    blocks["boosts"][2]["victim_mv_per_v"]["e"] = staircase([0, 360, 72, -20, 10]).tolist()
    blocks["boosts"][2]["victim_mv_per_v"]["o"] = staircase([0, 360, 72, -20, 10]).tolist()
    blocks["boosts"][3]["victim_mv_per_v"]["o"] = staircase([0, 400, 80, -60, 10]).tolist()
    sweeps, best = LaneModel(blocks).setting_sweep(steps=4)
    # Every lfeq passes the pulse unchanged, so the first lfeq of the best boost wins the tie
    assert best == (2, 0)
    assert [round(sweeps[boost, 3].worst.eye_mv, 6) for boost in range(4)] == [70.0, 70.0, 90.0, 63.333333]


# EYE ON THE LANE'S SYMBOLS

def lane_symbols(seed, count=175):
    return np.random.default_rng(seed).integers(0, 4, count)


def test_lane_eye_with_matching_tap_is_the_level_spacing():
    model = LaneModel(make_blocks(victim=staircase([0, 300, 60])))
    sent = lane_symbols(1)
    quiet = {"a": None, "b": None}
    matched = model.lane_eye((0, 0), 1.2e-9, sent, quiet, {"e": 15, "o": 15}, 32, 127)
    untapped = model.lane_eye((0, 0), 1.2e-9, sent, quiet, {"e": 0, "o": 0}, 32, 127)
    assert matched.eyes.middle == pytest.approx(100.0)
    assert np.allclose(matched.eyes.heights, 100.0)
    assert untapped.eyes.middle == pytest.approx(100.0 - 60.0)


def test_lane_eye_matches_a_direct_sum():
    victim = staircase([0, 300, 60, -20, 10])
    odd = staircase([0, 280, 50, -10])
    aggressor_a, aggressor_b = staircase([0, 5, 20, -8]), staircase([3, -12, 6])
    model = LaneModel(make_blocks(victim=victim, victim_odd=odd, a=aggressor_a, b=aggressor_b))
    sent, stream_a, stream_b = lane_symbols(1), lane_symbols(2), lane_symbols(3)
    result = model.lane_eye((0, 0), 1.2e-9, sent, {"a": (stream_a, 0.0), "b": (stream_b, 0.0)}, {"e": 12, "o": 10},
                            32, 127, first_half="o")

    levels = lambda indices: 0.5 * (2 * indices - 3) / 3    # noqa: E731
    pulses = {"e": [0, 300, 60, -20, 10], "o": [0, 280, 50, -10]}
    taps = {"e": 24.0, "o": 20.0}
    expected = []
    for n in range(32, 159):
        half = "o" if n % 2 == 0 else "e"
        value = sum(pulses[half][k] * levels(sent[n - k + 1]) for k in range(len(pulses[half])))
        value += sum([0, 5, 20, -8][k] * levels(stream_a[n - k + 1]) for k in range(4))
        value += sum([3, -12, 6][k] * levels(stream_b[n - k + 1]) for k in range(3))
        expected.append(value - taps[half] * (2 * sent[n - 1] - 3) / 3)
    assert np.allclose(result.samples_mv, expected)
    assert np.array_equal(result.indices, sent[32:159])


def test_lane_eye_refuses_bad_symbols():
    model = LaneModel(make_blocks())
    sent = lane_symbols(1)
    with pytest.raises(ValueError):
        model.lane_eye((0, 0), 1.2e-9, np.append(sent[:-1], 4), {"a": None, "b": None}, {"e": 0, "o": 0}, 32, 127)
    with pytest.raises(ValueError):
        model.lane_eye((0, 0), 1.2e-9, sent, {"a": (sent[:-3], 0.0), "b": None}, {"e": 0, "o": 0}, 32, 127)
    with pytest.raises(ValueError):
        model.lane_eye((0, 0), 1.2e-9, sent, {"a": None}, {"e": 0, "o": 0}, 32, 127)
    with pytest.raises(ValueError):
        model.lane_eye((0, 0), 1.2e-9, sent, {"a": None, "b": None}, {"e": 0, "o": 0}, 100, 127)
    with pytest.raises(ValueError):
        model.lane_eye((0, 0), 1.2e-9, sent, {"a": None, "b": None}, {"e": 32, "o": 0}, 32, 127)
    with pytest.raises(ValueError):
        model.lane_eye((0, 0), 1.2e-9, sent, {"a": None, "b": None}, {"e": 3}, 32, 127)


# FIRST-TAP TRANSIENT

def tap_step(charge_mv=-20.0, rise_ps=300, length=700):
    """Step records with a 100 ps charge pulse from 200 ps and the code-31 current rising linearly from 0."""
    after = np.arange(length)
    charge = np.where((after >= 200) & (after < 300), charge_mv, 0.0)
    current = 62.0 * np.clip(after / rise_ps, 0.0, 1.0)
    return {"code": 31, "at_code_mv": (charge + current).tolist(), "at_zero_mv": charge.tolist()}


def tapped_blocks(step=None):
    blocks = make_blocks(victim=staircase([0, 300, 60, -20, 10]))
    blocks["tap_step"] = tap_step() if step is None else step
    return blocks


def test_tap_course_known_answer():
    model = LaneModel(tapped_blocks())
    course = model.tap_course(10, np.array([-5, 0, 150, 250, 450, 699, 700, 2000]) * 1e-12)
    # Code 10 is 20 mV on the tap curve, so the current's share rises to 20 mV over 300 ps
    assert np.allclose(course, [0.0, 0.0, 10.0, -20.0 + 250 / 15, 20.0, 20.0, 20.0, 20.0])


def test_lane_eye_at_its_edge_keeps_the_settled_tap():
    model = LaneModel(tapped_blocks())
    sent, quiet = lane_symbols(1), {"a": None, "b": None}
    settled = model.lane_eye((0, 0), 1.2e-9, sent, quiet, {"e": 12, "o": 10}, 32, 127)
    timed = model.lane_eye((0, 0), 1.2e-9, sent, quiet, {"e": 12, "o": 10}, 32, 127, edge=1.2e-9)
    assert np.allclose(timed.samples_mv, settled.samples_mv, atol=1e-9)


@pytest.mark.parametrize("offset_ps, share", [(-830, 0.0), (-630, None), (-330, 1.0)])
def test_lane_eye_off_its_edge_follows_the_other_half(offset_ps, share):
    model = LaneModel(tapped_blocks())
    sent, quiet = lane_symbols(1), {"a": None, "b": None}
    delay = 1.2e-9 + 1e-12 * offset_ps
    timed = model.lane_eye((0, 0), delay, sent, quiet, {"e": 12, "o": 12}, 32, 127, edge=1.2e-9)
    plain = model.lane_eye((0, 0), delay, sent, {"a": None, "b": None}, {"e": 0, "o": 0}, 32, 127)

    # The other half's crossing lies 830 ps before this half's sampling instant (30 ps after its own)
    since = offset_ps + 830
    level = lambda index: (2 * index - 3) / 3       # noqa: E731
    tap = 24.0
    course = {0.0: 0.0, 1.0: tap}.get(share)
    if course is None:
        course = -20.0 + tap * since / 300
    index = np.arange(32, 159)
    expected = plain.samples_mv - (tap * level(sent[index - 3])
                                   + course * (level(sent[index - 1]) - level(sent[index - 3])))
    assert np.allclose(timed.samples_mv, expected)


def test_lane_eye_after_the_next_flip_takes_the_next_symbol():
    model = LaneModel(tapped_blocks())
    sent, quiet = lane_symbols(1), {"a": None, "b": None}
    delay = 1.2e-9 + 920e-12
    timed = model.lane_eye((0, 0), delay, sent, quiet, {"e": 12, "o": 12}, 32, 127, edge=1.2e-9)
    plain = model.lane_eye((0, 0), delay, sent, quiet, {"e": 0, "o": 0}, 32, 127)
    level = lambda index: (2 * index - 3) / 3       # noqa: E731
    index = np.arange(32, 159)
    # 150 ps after the other half's next crossing: no charge yet and half of the current
    expected = plain.samples_mv - (24.0 * level(sent[index - 1])
                                   + 12.0 * (level(sent[index + 1]) - level(sent[index - 1])))
    assert np.allclose(timed.samples_mv, expected)


def test_lane_eye_off_its_edge_needs_the_tap_step():
    model = LaneModel(make_blocks())
    sent = lane_symbols(1)
    with pytest.raises(ValueError, match="tap step"):
        model.lane_eye((0, 0), 1.0e-9, sent, {"a": None, "b": None}, {"e": 1, "o": 1}, 32, 127, edge=1.2e-9)
    with pytest.raises(ValueError, match="edge"):
        LaneModel(tapped_blocks()).lane_eye((0, 0), 1.0e-9, sent, {"a": None, "b": None}, {"e": 1, "o": 1}, 32,
                                            127, edge=float("nan"))


@pytest.mark.parametrize("case", ["code", "short", "unequal", "NaN", "missing", "settles elsewhere", "wrong sign"])
def test_garbled_tap_step_is_refused(case):
    step = tap_step()
    if case == "code":
        step["code"] = 32
    elif case == "short":
        step = {key: value[:300] if isinstance(value, list) else value for key, value in step.items()}
    elif case == "unequal":
        step["at_zero_mv"] = step["at_zero_mv"][:-1]
    elif case == "NaN":
        step["at_code_mv"][650] = float("nan")
    elif case == "missing":
        del step["at_zero_mv"]
    elif case == "settles elsewhere":
        step["at_code_mv"] = [5 * value for value in step["at_code_mv"]]
    elif case == "wrong sign":
        step["at_code_mv"] = [-value for value in step["at_code_mv"]]
    with pytest.raises(ValueError):
        check_blocks(tapped_blocks(step))


# PRECODED EVENTS

class FakeBurst:
    """Stand-in burst counter: each (ratio, sign of tap) gives a set share of long events."""

    def __init__(self, over_two, noiseless_ser=0.0):
        self.over_two = over_two            # ratio: events with more than two decoded errors, of 100
        self.noiseless_ser = noiseless_ser
        self.calls = []

    def simulate(self, pulse, cursor, tap, noise_rms, symbols, seed, precoded):
        ratio = round(pulse[cursor + 1] / pulse[cursor], 2)
        self.calls.append((ratio, tap, noise_rms, precoded))
        raw = int(self.noiseless_ser * symbols) if noise_rms == 0 else int(1e-3 * symbols)
        per_event = np.array([3] * self.over_two[ratio] + [2] * (100 - self.over_two[ratio]))
        return SimpleNamespace(raw_errors=raw, symbols=symbols, events=per_event.size,
                               decoded_errors_per_event=per_event, run_lengths=np.ones(per_event.size, int))

    def noise_for_ser(self, pulse, cursor, tap, target_ser, symbols, seed):
        return 0.1 * pulse[cursor]


def use_burst(monkeypatch, fake):
    monkeypatch.setitem(sys.modules, "latrel.burst", fake)
    monkeypatch.setattr(latrel, "burst", fake, raising=False)


@pytest.mark.parametrize("over_two, worst_ratio", [({0.75: 9, 0.85: 2, 1.0: 4}, 0.75),
                                                    ({0.75: 2, 0.85: 4, 1.0: 9}, 1.0)])
def test_worst_postcursor_ratio_is_reported(monkeypatch, over_two, worst_ratio):
    fake = FakeBurst(over_two)
    use_burst(monkeypatch, fake)
    events = LaneModel(make_blocks()).precoded_events((0, 0), 1.2e-9, symbols=100_000)
    assert events.over_two_pct == pytest.approx(9.0)
    assert events.worst.ratio == worst_ratio
    assert events.worst.events == 100
    assert {case.ratio for case in events.cases} == {0.75, 0.85, 1.0}
    # pulse per unit of level is 50 mV at the cursor, and the healthy tap matches the post-cursor
    assert all(precoded and tap == pytest.approx(50.0 * ratio) for ratio, tap, _, precoded in fake.calls)
    assert events.worst.noise_mv == pytest.approx(5.0)


def test_falling_tap_curve_adds_the_postcursor(monkeypatch):
    fake = FakeBurst({0.75: 0, 0.85: 0, 1.0: 0}, noiseless_ser=0.2)
    use_burst(monkeypatch, fake)
    events = LaneModel(make_blocks(tap=-2.0 * np.arange(32))).precoded_events((0, 0), 1.2e-9, symbols=100_000)
    assert all(tap == pytest.approx(-50.0 * ratio) for ratio, tap, _, _ in fake.calls)
    assert all(case.noise_mv == 0.0 and case.raw_errors == 20_000 for case in events.cases)


def test_precoded_events_with_the_burst_counter():
    healthy = LaneModel(make_blocks(victim=staircase([0, 300, 60, 6])))
    events = healthy.precoded_events((0, 0), 1.2e-9, symbols=1 << 17)
    assert events.worst.events >= 30
    assert events.over_two_pct <= 5.0
    assert all(abs(case.raw_errors / case.symbols - 1e-3) < 3e-4 for case in events.cases)


def test_swapped_tap_switch_fails_the_precoded_events():
    swapped = LaneModel(make_blocks(victim=staircase([0, 300, 60, 6]), tap=-2.0 * np.arange(32)))
    events = swapped.precoded_events((0, 0), 1.2e-9, symbols=1 << 17)
    assert events.over_two_pct > 5.0



@pytest.mark.parametrize("worse", ["e", "o"])
def test_trained_events_take_the_route_pulse_and_the_trained_codes(monkeypatch, worse):
    fake = FakeBurst({0.2: 3, 0.4: 7})
    use_burst(monkeypatch, fake)
    steep, shallow = staircase([0, 300, 120, 6]), staircase([0, 300, 60, 6])
    victims = {"victim": steep, "victim_odd": shallow} if worse == "e" else {"victim": shallow, "victim_odd": steep}
    codes = {"e": 30, "o": 15} if worse == "e" else {"e": 15, "o": 30}
    events = LaneModel(make_blocks(**victims)).trained_events((0, 0), 1.2e-9, codes, symbols=100_000)
    assert events.worst.half == worse
    assert events.over_two_pct == pytest.approx(7.0)
    assert events.worst.ratio == pytest.approx(0.4)
    # 300 mV per V at the cursor is 50 mV per unit of level, and code 30 puts 60 mV on an outer symbol
    assert sorted((ratio, tap) for ratio, tap, _, _ in fake.calls)[-1] == (0.4, pytest.approx(20.0))
    assert events.worst.tap == pytest.approx(20.0)
    assert events.worst.noise_mv == pytest.approx(5.0)


def test_trained_events_with_the_burst_counter():
    model = LaneModel(make_blocks(victim=staircase([0, 300, 60, 6])))
    matched = model.trained_events((0, 0), 1.2e-9, {"e": 15, "o": 15}, symbols=1 << 17)
    assert matched.worst.events >= 30
    assert matched.over_two_pct <= 5.0
    assert all(abs(case.raw_errors / case.symbols - 1e-3) < 3e-4 for case in matched.cases)
    assert all(case.tap == pytest.approx(10.0) for case in matched.cases)


@pytest.mark.parametrize("sign", [1, -1])
def test_trained_events_of_a_dominant_tap_and_its_swapped_curve(sign):
    model = LaneModel(make_blocks(victim=staircase([0, 300, 225, 6]), tap=sign * 7.5 * np.arange(32)))
    events = model.trained_events((0, 0), 1.2e-9, {"e": 15, "o": 15}, symbols=1 << 17)
    assert events.worst.tap == pytest.approx(sign * 37.5)
    assert events.worst.ratio == pytest.approx(0.75)
    assert (events.over_two_pct <= 5.0) == (sign > 0)


@pytest.mark.parametrize("codes", [{"e": 15}, {"e": 15, "o": 32}, {"e": -1, "o": 3}, {"e": "x", "o": 3}])
def test_trained_events_refuse_garbled_codes(codes):
    with pytest.raises(ValueError):
        LaneModel(make_blocks()).trained_events((0, 0), 1.2e-9, codes, symbols=100_000)


def test_trained_events_refuse_a_negative_cursor():
    model = LaneModel(make_blocks(victim=staircase([0, -300, 60])))
    with pytest.raises(ValueError, match="cursor"):
        model.trained_events((0, 0), 1.2e-9, {"e": 15, "o": 15}, symbols=100_000)

@pytest.mark.parametrize("larger", ["e", "o"])
def test_reach_is_code_31_over_the_largest_cursor(larger):
    large, small = triangle(300.0, 1.0e-9, 300e-12), triangle(240.0, 1.1e-9, 300e-12)
    victims = {"victim": large, "victim_odd": small} if larger == "e" else {"victim": small, "victim_odd": large}
    assert LaneModel(make_blocks(**victims)).reach((0, 0)) == pytest.approx(62.0 / 150.0)


# DETECTOR ERROR RATIO

def test_error_ratio_of_a_clean_eye():
    model = LaneModel(make_blocks(victim=staircase([0, 300])))
    ratio = model.detector_error_ratio((0, 0), 1.2e-9, 0.0, 0.0, noise_mv=10.0)
    assert ratio == pytest.approx(1.5 * q_tail(5.0), rel=1e-6)


def test_error_ratio_counts_crosstalk_at_its_skew():
    aggressor = plateau(60.0, 2.0e-9, 100e-12)
    model = LaneModel(make_blocks(victim=staircase([0, 300]), b=aggressor))
    interference = np.array([-30.0, -10.0, 10.0, 30.0])
    expected = 1.5 * np.mean(q_tail((50.0 - interference) / 10.0))
    assert model.detector_error_ratio((0, 0), 1.2e-9, 0.0, 0.0, noise_mv=10.0) == pytest.approx(expected, rel=1e-3)
    # skewed by half a UI, the crosstalk moves off the sampled instants
    assert model.detector_error_ratio((0, 0), 1.2e-9, 0.0, 400e-12, noise_mv=10.0) == pytest.approx(
        1.5 * q_tail(5.0), rel=1e-6)


def test_jitter_on_a_triangular_pulse():
    # Outer levels fall below their threshold a third of the way down the slope, 100 ps from the peak,
    # and inner levels never do, so half the symbols err with probability 2 Q(100 ps / sigma)
    model = LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12)))
    steady = model.detector_error_ratio((0, 0), 1.0e-9, 0.0, 0.0, noise_mv=0.01, jitter_ui=0.0)
    jittered = model.detector_error_ratio((0, 0), 1.0e-9, 0.0, 0.0, noise_mv=0.01, jitter_ui=0.05)
    assert steady == 0.0
    assert jittered == pytest.approx(q_tail(100.0 / 40.0), rel=0.05)


@pytest.mark.parametrize("around", [0.87e-9, 1.15e-9])
def test_least_estimate_phase_finds_the_peak(around):
    # Jitter alone moves a symmetric triangle's samples off its peak, so the least estimate lies on it
    model = LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12)))
    search = model.least_estimate_phase((0, 0), 0.0, 0.0, around)
    assert search.coarse_delays.size == 13 and search.fine_delays.size == 9
    assert search.coarse_delays[0] == pytest.approx(around - 300e-12)
    assert search.delay == pytest.approx(1.0e-9, abs=1e-13)
    assert search.error_ratio == pytest.approx(model.detector_error_ratio((0, 0), 1.0e-9, 0.0, 0.0))
    assert search.error_ratio == min(search.fine_error_ratios) <= min(search.coarse_error_ratios)
    assert np.all(search.fine_error_ratios > 0)


@pytest.mark.parametrize("around", [0.87e-9, 1.15e-9])
def test_coarse_least_phase_is_where_the_fine_search_starts(around):
    model = LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12)))
    least, delays, ratios = model.coarse_least_phase((0, 0), 0.0, 0.0, around)
    assert delays.size == 13 and np.allclose(np.diff(delays), 50e-12)
    assert least == delays[int(np.argmin(ratios))]
    assert abs(least - 1.0e-9) <= 25e-12
    search = model.least_estimate_phase((0, 0), 0.0, 0.0, around)
    assert search.fine_delays[4] == pytest.approx(least)
    assert model.least_estimate_phase((0, 0), 0.0, 0.0, around, fine=False).delay == least
    with pytest.raises(ValueError):
        model.coarse_least_phase((0, 0), 0.0, 0.0, float("inf"))


def test_least_estimate_phase_stays_in_the_record():
    model = LaneModel(make_blocks(victim=triangle(300.0, 0.2e-9, 300e-12)))
    search = model.least_estimate_phase((0, 0), 0.0, 0.0, 0.1e-9)
    assert search.coarse_delays.min() >= 0 and search.coarse_delays.size == 9
    with pytest.raises(ValueError):
        model.least_estimate_phase((0, 0), 0.0, 0.0, float("nan"))


def test_interference_distribution_of_two_terms():
    values, probability = interference_distribution([30.0, 90.0], np.array([-0.5, -1 / 6, 1 / 6, 0.5]), 0.5)
    assert probability.sum() == pytest.approx(1.0)
    assert values.max() == pytest.approx(60.0) and values.min() == pytest.approx(-60.0)
    assert probability[values == 60.0] == pytest.approx(1 / 16)



@pytest.mark.parametrize("weights", [[12.0, -40.0, 0.01, 7.0], [7.0, 0.01, -40.0, 12.0]])
def test_interference_distribution_matches_every_combination(weights):
    levels = np.array([-0.5, -1 / 6, 1 / 6, 0.5])
    sums = {}
    for combination in itertools.product(levels, repeat=len(weights)):
        value = 0.5 * sum(np.rint(weight * level / 0.5) for weight, level in zip(weights, combination))
        sums[value] = sums.get(value, 0.0) + 0.25 ** len(weights)
    values, probability = interference_distribution(weights, levels, 0.5)
    assert dict(zip(values.tolist(), probability.tolist())) == pytest.approx(sums)
    assert values.min() == pytest.approx(-29.5) and values.max() == pytest.approx(29.5)

# BRING-UP PARAMETERS AND FIGURES

def test_lane_parameters(tmp_path):
    aggressor = staircase([0, 4, 20, -8])
    model = LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12), a=aggressor))
    path = model.write_lane_parameters(tmp_path / "lane_model.json", 200e-12, 600e-12)
    parameters = json.loads(path.read_text())
    assert parameters["format"] == "latrel-lane-model-2"
    assert parameters["boost_reset"] == 0 and parameters["lfeq_reset"] == 0 and parameters["noise_mv_rms"] == 2.0
    assert "boosts" not in parameters
    assert len(parameters["responses"]) == 4 and all(len(row) == 4 for row in parameters["responses"])
    record = parameters["responses"][1][2]
    assert sorted(record) == ["aggressor_a_mv_per_v", "aggressor_b_mv_per_v", "cursor", "victim_mv_per_v"]
    cursor = record["cursor"]
    assert cursor == 1
    assert record["victim_mv_per_v"]["e"][cursor] == pytest.approx(300.0)
    assert len(record["aggressor_a_mv_per_v"]["o"]) == len(record["victim_mv_per_v"]["e"])
    # sampled at 1.0 ns less 200 ps of skew, the aggressor reads its second UI
    assert record["aggressor_a_mv_per_v"]["e"][cursor] == pytest.approx(4.0)
    assert parameters["offsets_mv"]["e"] == [5.0, -3.0, 0.0, 2.0]
    assert np.asarray(parameters["thresholds_mv"]["o"]).shape == (4, 256)
    assert "200 ps" in parameters["generated_by"] and "600 ps" in parameters["generated_by"]


def test_lane_parameters_at_a_fixed_delay():
    model = LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12)))
    parameters = model.lane_parameters(0.0, 0.0, fixed={(2, 1): 0.9e-9})
    # 100 ps down the triangle's slope, the cursor keeps two thirds of its 300 mV per V
    assert parameters["responses"][2][1]["victim_mv_per_v"]["e"][1] == pytest.approx(200.0)
    assert parameters["responses"][2][0]["victim_mv_per_v"]["e"][1] == pytest.approx(300.0)
    with pytest.raises(ValueError):
        model.lane_parameters(0.0, 0.0, fixed={(2, 4): 0.9e-9})


def test_figures_and_command(monkeypatch, tmp_path, capsys):
    use_burst(monkeypatch, FakeBurst({0.75: 1, 0.85: 3, 1.0: 2}))
    blocks = make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12))
    pairs = dict(LaneModel(blocks).figures(symbols=100_000))
    assert pairs["events_over_two_pct"] == pytest.approx(3.0)
    assert pairs["postcursor_ratio_used"] == 0.85
    assert pairs["eye_min_mv"] == pytest.approx(100.0)
    assert pairs["reach_boost3"] == pytest.approx(62.0 / 150.0)
    assert pairs["sampling_delay_ps"] == pytest.approx(1000.0)
    assert pairs["clock_phase_ps"] == pytest.approx(870.0)
    assert {f"eye_boost{boost}_mv" for boost in range(4)} <= set(pairs)
    assert 0 < pairs["der_ppm"] < 1e-3
    assert (pairs["boost"], pairs["lfeq"]) == (0, 0) and pairs["der_ppm"] == pairs["der_l0_ppm"]
    # The triangle ends within a UI of its peak, so every setting has no first post-cursor
    assert {f"h1_b{boost}_l{lfeq}_mv" for boost, lfeq in SETTINGS} <= set(pairs)
    assert pairs["h1_b2_l3_mv"] == pytest.approx(0.0)

    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    assert main([str(tmp_path / "blocks.json"), "--boost", "1", "--lfeq", "2", "--eye-table",
                 str(tmp_path / "eyes.csv"), "--parameters", str(tmp_path / "lane_model.json")]) == 0
    printed = capsys.readouterr().out
    assert "boost = 1\n" in printed and "lfeq = 2\n" in printed and "events_over_two_pct = 3\n" in printed
    table = (tmp_path / "eyes.csv").read_text().splitlines()
    assert len(table) == 1 + 16 * 32 * 32
    assert json.loads((tmp_path / "lane_model.json").read_text())["corner"] == "tt"


def test_eye_table_rows(tmp_path):
    model = LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12)))
    sweep = model.skew_sweep((0, 1), steps=2)
    lines = write_eye_table(tmp_path / "eyes.csv", {(0, 1): sweep}).read_text().splitlines()
    assert lines[0] == "boost,lfeq,skew_a_ps,skew_b_ps,sampling_delay_ps,eye_mv"
    # The eye held over +-48 ps of a 300 ps triangle keeps 1 - 48/300 of its 100 mV
    assert lines[1:] == ["0,1,0.0,0.0,1000.0,84.000", "0,1,0.0,400.0,1000.0,84.000",
                         "0,1,400.0,0.0,1000.0,84.000", "0,1,400.0,400.0,1000.0,84.000"]


@pytest.mark.parametrize("spike_first", [True, False])
def test_timing_window_prefers_a_wide_top_to_a_narrow_spike(spike_first):
    # A tall narrow spike and a lower wide top, far enough apart that neither is the other's cursor
    spike_at, top_at = (0.75e-9, 1.2e-9) if spike_first else (1.2e-9, 0.75e-9)
    blocks = make_blocks(victim=triangle(420.0, spike_at, 30e-12) + plateau(240.0, top_at, 150e-12))
    assert LaneModel(blocks, timing_window_ui=0).best_phase((0, 0), 0.0, 0.0).delay == pytest.approx(spike_at, abs=2e-12)
    held = LaneModel(blocks).best_phase((0, 0), 0.0, 0.0)
    assert abs(held.delay - top_at) <= 150e-12 - 48e-12 + 1e-12
    assert held.held_mv == pytest.approx(held.eye_mv, abs=0.5)


def test_timing_window_is_refused_outside_half_a_ui():
    for window in (-0.01, 0.5, float("nan")):
        with pytest.raises(ValueError):
            LaneModel(make_blocks(), timing_window_ui=window)


# LOW-FREQUENCY EQUALIZER

ZERO_HZ = 95e6
SHELF = 0.85                # DC gain of the shelf, 1 at high frequency
GRID = np.logspace(6, np.log10(2e10), 88)


def shelf(frequency):
    """SHELF (1 + j f / fz) / (1 + j f / fp) with fp = fz / SHELF."""
    return SHELF * (1 + 1j * frequency / ZERO_HZ) / (1 + 1j * frequency * SHELF / ZERO_HZ)


def test_unit_ratio_returns_the_pulse():
    pulse = triangle(300.0, 1.0e-9, 300e-12) + staircase([0, 0, 40, -20, 10])
    assert np.allclose(filtered(pulse, STEP, GRID, np.ones(GRID.size, dtype=complex)), pulse, atol=1e-9)


@pytest.mark.parametrize("start, width", [(0.5e-9, 0.8e-9), (2.0e-9, 1.6e-9)])
def test_first_order_shelf_on_a_rectangle(start, width):
    # h(t) = delta(t) - (1 - SHELF) wp exp(-wp t), so the response is the pulse less an exponential charge
    height = 200.0
    pulse = np.where((TIME >= start - STEP / 2) & (TIME < start + width - STEP / 2), height, 0.0)
    rate = 2 * np.pi * ZERO_HZ / SHELF
    inside = np.clip(TIME - start, 0.0, width)
    after = np.clip(TIME - start - width, 0.0, None)
    expected = pulse - (1 - SHELF) * height * (np.exp(-rate * after) - np.exp(-rate * (inside + after)))
    result = filtered(pulse, STEP, GRID, shelf(GRID))
    assert np.max(np.abs(result - expected)) < 1e-3 * height
    assert np.max(np.abs(result[TIME < start - 50e-12])) < 1e-4 * height
    # A tenth of a UI into the pulse its tail has taken (1 - SHELF) (1 - exp(-wp t)) of the height
    index = int(round((start + 80e-12) / STEP))
    assert result[index] == pytest.approx(height * (1 - (1 - SHELF) * (1 - np.exp(-rate * 80e-12))), rel=1e-3)


def shelf_blocks(boost, lfeq, victim=None):
    blocks = make_blocks(victim=victim)
    blocks["lfeq_ratio"] = unit_ratios(GRID.tolist())
    ratio = shelf(GRID)
    blocks["lfeq_ratio"]["boosts"][boost][lfeq] = {"re": ratio.real.tolist(), "im": ratio.imag.tolist()}
    return blocks


def test_setting_responses_are_the_records_filtered():
    victim = triangle(300.0, 1.0e-9, 300e-12)
    model = LaneModel(shelf_blocks(1, 2, victim=victim))
    assert model.responses((1, 0))["victim"]["e"] is model.blocks.victim[1]["e"]
    assert np.array_equal(model.responses((1, 2))["victim"]["o"], filtered(victim, STEP, GRID, shelf(GRID)))
    assert np.allclose(model.responses((2, 2))["victim"]["e"], victim, atol=1e-9)
    # The shelf takes its tail off the first post-cursor, so the outer symbol's h1 turns negative
    samples, cursor = model.per_ui((1, 2), 1.0e-9)
    assert samples["victim"]["e"][cursor + 1] < -4.0
    assert model.first_postcursor_mv((1, 2), 1.0e-9) == pytest.approx(0.5 * samples["victim"]["e"][cursor + 1])


def garble_ratio(blocks, case):
    entry = blocks["lfeq_ratio"]
    if case == "no ratio":
        del blocks["lfeq_ratio"]
    elif case == "NaN":
        entry["boosts"][2][1]["re"][3] = float("nan")
    elif case == "short":
        entry["boosts"][0][3]["im"] = entry["boosts"][0][3]["im"][:-1]
    elif case == "missing lfeq":
        entry["boosts"][3] = entry["boosts"][3][:3]
    elif case == "falling grid":
        entry["frequency_hz"] = entry["frequency_hz"][::-1]
    elif case == "reference not 1":
        entry["boosts"][1][0]["re"][0] = 0.95
    elif case == "zero":
        entry["boosts"][1][2]["re"] = [0.0] * len(entry["frequency_hz"])
    return blocks


@pytest.mark.parametrize("case", ["no ratio", "NaN", "short", "missing lfeq", "falling grid", "reference not 1",
                                  "zero"])
def test_garbled_ratio_is_refused(case):
    with pytest.raises(ValueError):
        check_blocks(garble_ratio(shelf_blocks(1, 2), case))


# BAD INPUT

def mutate(blocks, case):
    record = blocks["boosts"][0]
    if case == "format":
        blocks["format"] = "latrel-blocks-0"
    elif case == "missing boost":
        blocks["boosts"] = blocks["boosts"][:3]
    elif case == "missing half":
        del record["victim_mv_per_v"]["o"]
    elif case == "missing aggressor":
        del record["aggressor_b_mv_per_v"]
    elif case == "NaN in response":
        record["victim_mv_per_v"]["e"][900] = float("nan")
    elif case == "short record":
        record["victim_mv_per_v"]["e"] = record["victim_mv_per_v"]["e"][:15 * SPAN]
    elif case == "unequal lengths":
        record["aggressor_a_mv_per_v"]["o"] = record["aggressor_a_mv_per_v"]["o"][:-5]
    elif case == "tap curve length":
        blocks["tap_outer_mv"] = blocks["tap_outer_mv"][:31]
    elif case == "threshold shape":
        blocks["thresholds_mv"]["e"] = blocks["thresholds_mv"]["e"][:3]
    elif case == "flat thresholds":
        blocks["thresholds_mv"] = {half: [[0.0] * 256] * 4 for half in ("e", "o")}
    elif case == "uneven step":
        blocks["time_step_s"] = 0.7e-12
    elif case == "text value":
        blocks["dac_tau_s"] = "1.9e-9"
    elif case == "missing instant":
        del blocks["sampling_instant_s"]
    elif case == "term code":
        blocks["term_code"] = 8
    elif case == "offsets":
        blocks["offsets_mv"]["o"] = [1.0, 2.0]
    elif case == "missing trip":
        del blocks["trip_ratio"]
    elif case == "trip half":
        del blocks["trip_ratio"]["o"]
    elif case == "trip length":
        blocks["trip_ratio"]["e"] = [1.0]
    elif case == "trip codes":
        blocks["trip_ratio"]["codes"] = [100, 40]
    elif case == "trip ratio":
        blocks["trip_ratio"]["e"] = [1.0, 2.0]
    return blocks


@pytest.mark.parametrize("case", ["format", "missing boost", "missing half", "missing aggressor", "NaN in response",
                                  "short record", "unequal lengths", "tap curve length", "threshold shape",
                                  "flat thresholds", "uneven step", "text value", "missing instant", "term code",
                                  "offsets", "missing trip", "trip half", "trip length", "trip codes", "trip ratio"])
def test_garbled_blocks_are_refused(case):
    with pytest.raises(ValueError):
        check_blocks(mutate(make_blocks(), case))


def test_missing_or_truncated_file_is_refused(tmp_path, capsys):
    with pytest.raises(ValueError):
        read_blocks(tmp_path / "blocks.json")
    with pytest.raises(ValueError):
        read_blocks(CASES / "blocks_truncated.json")
    assert main([str(CASES / "blocks_truncated.json")]) == 1
    assert "model failed" in capsys.readouterr().err


@pytest.mark.parametrize("call", ["boost 4", "lfeq 4", "bare boost", "skew of a UI", "negative skew", "delay outside",
                                  "bool boost"])
def test_bad_requests_are_refused(call):
    model = LaneModel(make_blocks())
    with pytest.raises(ValueError):
        if call == "boost 4":
            model.best_phase((4, 0), 0.0, 0.0)
        elif call == "lfeq 4":
            model.per_ui((0, 4), 1.2e-9)
        elif call == "bare boost":
            model.best_phase(1, 0.0, 0.0)
        elif call == "skew of a UI":
            model.best_phase((0, 0), UI, 0.0)
        elif call == "negative skew":
            model.budget((0, 0), 0.0, -10e-12, 1.2e-9)
        elif call == "delay outside":
            model.budget((0, 0), 0.0, 0.0, 15 * UI)
        elif call == "bool boost":
            model.skew_sweep((True, 0))


def test_skew_sweep_is_made_once_for_each_boost_and_grid():
    model = LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12)))
    first = model.skew_sweep((0, 0), steps=2)
    assert model.skew_sweep((0, 0), steps=2) is first
    assert model.skew_sweep((0, 0), steps=4) is not first and model.skew_sweep((0, 0), steps=4).skews.size == 4
    assert model.skew_sweep((1, 2), steps=2).setting == (1, 2)
    sweeps, _ = model.setting_sweep(steps=2)
    assert sweeps[0, 0] is first


# STRONGARM TRIP

def test_trip_ratio_scales_each_dac_curve_with_its_sign():
    blocks = make_blocks(lsb=3.5)
    blocks["trip_ratio"] = {"codes": [40, 100], "e": [1.02, 1.04], "o": [1.0, 0.98]}
    curves = check_blocks(blocks).thresholds_mv
    for code, ratio in [(40, 1.02), (-40, 1.02), (10, 1.02), (70, 1.03), (-100, 1.04), (120, 1.04), (-128, 1.04)]:
        assert curves["e"][2][code + 128] == pytest.approx(3.5 * code * ratio)
    assert curves["o"][0][100 + 128] == pytest.approx(3.5 * 100 * 0.98)
    assert curves["o"][0][-40 + 128] == pytest.approx(-3.5 * 40)


def test_model_prints_the_trip_ratio(monkeypatch):
    use_burst(monkeypatch, FakeBurst({0.75: 0, 0.85: 0, 1.0: 0}))
    blocks = make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12))
    blocks["trip_ratio"] = {"codes": [40, 100], "e": [1.02, 1.04], "o": [1.01, 1.03]}
    pairs = dict(LaneModel(blocks).figures(symbols=100_000))
    assert (pairs["trip_ratio_e40"], pairs["trip_ratio_e100"]) == (1.02, 1.04)
    assert (pairs["trip_ratio_o40"], pairs["trip_ratio_o100"]) == (1.01, 1.03)


# FIRST-TAP LOOP AT SMALL OVERDRIVE

LOOP = ((0.5, 2.0, 8.0, 20.0), (626.0, 502.0, 420.0, 386.0))


@pytest.mark.parametrize("ui_ps, window", [(502, 2.0), (420, 8.0), (461, 4.0), (626, 0.5),
                                           (750, 0.125), (352, 50.0)])
def test_loop_window_follows_the_logarithm_of_the_overdrive(ui_ps, window):
    assert unsettled_window_mv(ui_ps * 1e-12, *LOOP) == pytest.approx(window, rel=1e-6)


@pytest.mark.parametrize("settle", [(626.0, 502.0, 502.0, 386.0), (386.0, 420.0, 502.0, 626.0), (626.0, 502.0)])
def test_loop_window_refuses_a_garbled_table(settle):
    with pytest.raises(ValueError):
        unsettled_window_mv(800e-12, LOOP[0], settle)


def test_window_share_counts_samples_on_a_threshold():
    # Half the interference puts a level exactly on a threshold, 6 of the 8 level and interference pairs
    levels = np.array([-30.0, -10.0, 10.0, 30.0])
    share = window_share(levels, [-20.0, 0.0, 20.0], np.array([-10.0, 10.0]), np.array([0.5, 0.5]), 0.01, 1.0)
    assert share == pytest.approx(0.75)
    assert window_share(levels, [-20.0, 0.0, 20.0], np.array([-5.0, 5.0]), np.array([0.5, 0.5]), 0.01, 1.0) == 0.0


def test_tap_unsettled_of_a_clean_eye():
    # Levels +-150 and +-50 mV, thresholds 0 and +-100 mV, each inner level with two neighbours 50 mV away
    model = LaneModel(make_blocks(victim=staircase([0, 300])))
    share = model.tap_unsettled((0, 0), 1.2e-9, 0.0, 0.0, window_mv=2.0, noise_mv=10.0)
    inside = q_tail(4.8) - q_tail(5.2)
    assert share == pytest.approx(1.5 * inside, rel=1e-3)
    assert model.tap_unsettled((0, 0), 1.2e-9, 0.0, 0.0, window_mv=4.0, noise_mv=10.0) == pytest.approx(
        1.5 * (q_tail(4.6) - q_tail(5.4)), rel=1e-3)


def test_tap_unsettled_is_printed(monkeypatch):
    use_burst(monkeypatch, FakeBurst({0.75: 0, 0.85: 0, 1.0: 0}))
    pairs = dict(LaneModel(make_blocks(victim=triangle(300.0, 1.0e-9, 300e-12))).figures(symbols=100_000))
    assert pairs["tap_window_mv"] == pytest.approx(unsettled_window_mv(UI))
    assert 0 <= pairs["tap_unsettled_ppm"] < 1e6
