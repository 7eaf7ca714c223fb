import copy
import json

import numpy as np
import pytest

from latrel.pam4 import gray_decode, precode
from latrel.prbs import check_prbs7
from latrel.symbol_lane import (Codes, SymbolLane, Transmitter, check_parameters, decision_point_mv,
                                first_postcursor_mv, level_code, load_parameters, matching_tap, outer_cursor_mv,
                                peak_distortion_eye_mv, precode_block, zero_code)

UNIT = 1e-3


def record(victim):
    return {"cursor": 1, "victim_mv_per_v": {"e": list(victim), "o": list(victim)},
            "aggressor_a_mv_per_v": {"e": [0.0] * 4, "o": [0.0] * 4},
            "aggressor_b_mv_per_v": {"e": [0.0] * 4, "o": [0.0] * 4}}


def simple_parameters(postcursor=120.0, noise=0.0, tau=1e-12, ctle_offset=0.0):
    """Victim 300 mV per V at the cursor (150 mV outer), thresholds 2 mV a code, tap 5 mV a code."""
    setting = record([0.0, 300.0, postcursor, 0.0])
    curve = list(2.0 * np.arange(-128, 128))
    return {"format": "latrel-lane-model-2", "corner": "test", "generated_by": "test",
            "unit_interval_s": 8e-10, "outer_level_v": 0.5, "boost_reset": 0, "lfeq_reset": 0,
            "responses": [[copy.deepcopy(setting) for _ in range(4)] for _ in range(4)],
            "tap_outer_mv": [5.0 * code for code in range(32)],
            "thresholds_mv": {"e": [curve] * 4, "o": [curve] * 4},
            "offsets_mv": {"e": [0.0] * 4, "o": [0.0] * 4},
            "dac_tau_s": tau, "noise_mv_rms": noise, "ctle_offset_mv": ctle_offset}


def codes(tap=0, thresholds=(-50, 0, 50, 70), cal=0, boost=0, lfeq=0):
    return Codes(cal, boost, lfeq, {"e": tap, "o": tap}, {"e": list(thresholds), "o": list(thresholds)})


def unpack(word):
    """Level indices and error bits of one half's dout word, symbol 0 first."""
    return [(word >> (3 * k + 1)) & 3 for k in range(4)], [(word >> (3 * k)) & 1 for k in range(4)]


def run_lane(lane, lane_codes, cycles):
    """Decided levels and error bits in symbol order against the line symbols they belong to.

    The first cycle is left out, because its first decision follows a made-up previous one.
    """
    decided, errors, sent = [], [], []
    previous_line = None
    for cycle in range(cycles):
        dout_e, dout_o, _, _ = lane.step(lane_codes)
        if cycle >= 2:
            levels_e, errors_e = unpack(dout_e)
            levels_o, errors_o = unpack(dout_o)
            for k in range(4):
                decided += [levels_e[k], levels_o[k]]
                errors += [errors_e[k], errors_o[k]]
            sent += list(previous_line)
        previous_line = lane.decided_line()
    return np.array(decided), np.array(errors), np.array(sent)


# TRANSMITTER

@pytest.mark.parametrize("state", [0, 1, 2, 3])
def test_block_precoder_matches_the_reference(state):
    symbols = np.random.default_rng(4).integers(0, 4, 200)
    assert np.array_equal(precode_block(symbols, state), precode(symbols, state))


def test_transmitter_is_quiet_then_sends_prbs7():
    transmitter = Transmitter(np.random.default_rng(1), False, 0, start_symbol=10)
    line, active = transmitter.send(300)
    assert not active[:10].any() and active[10:].all()
    more, _ = transmitter.send(5000)                    # across the generator's chunk of 4096
    errors, checked = check_prbs7(gray_decode(np.concatenate((line[10:], more))))
    assert errors == 0 and checked > 10000


def test_precoder_switches_on_the_next_symbol():
    transmitter = Transmitter(np.random.default_rng(2), False, 0, start_symbol=0)
    first, _ = transmitter.send(50)
    transmitter.set_precoding(True, 3)
    second, _ = transmitter.send(50)
    plain = Transmitter(np.random.default_rng(2), False, 0, start_symbol=0)
    source, _ = plain.send(100)
    assert np.array_equal(first, source[:50])
    assert np.array_equal(second, precode(source[50:], 3))


def test_transmitter_refuses_a_bad_pattern_or_state():
    with pytest.raises(ValueError):
        Transmitter(np.random.default_rng(1), False, 0, 0, pattern="prbs9")
    with pytest.raises(ValueError):
        Transmitter(np.random.default_rng(1), True, 4, 0)


# DECISIONS

def test_matched_tap_leaves_no_error_and_no_tap_leaves_some():
    parameters = simple_parameters(postcursor=120.0)
    decided, errors, sent = run_lane(SymbolLane(parameters, seed=3, start_symbol=0), codes(tap=12), 200)
    assert np.array_equal(decided, sent)
    assert np.array_equal(errors, (sent == 3).astype(int))

    decided, _, sent = run_lane(SymbolLane(parameters, seed=3, start_symbol=0), codes(tap=0), 200)
    assert np.count_nonzero(decided != sent) > 20

    # A tap twice as large as the post-cursor fails too, so the tap scale is checked both ways
    decided, _, sent = run_lane(SymbolLane(parameters, seed=3, start_symbol=0), codes(tap=24), 200)
    assert np.count_nonzero(decided != sent) > 20


def distinct_settings():
    """First post-cursor of 10 * boost + lfeq codes (5 mV each at the outer level), so every pair differs."""
    parameters = simple_parameters()
    for boost in range(4):
        for lfeq in range(4):
            parameters["responses"][boost][lfeq] = record([0.0, 300.0, 100.0 * boost + 10.0 * lfeq, 0.0])
    return parameters


@pytest.mark.parametrize("boost, lfeq", [(1, 2), (2, 1), (0, 3), (3, 0)])
def test_lane_runs_the_boost_and_lfeq_it_is_given(boost, lfeq):
    # Only this pair has the post-cursor that tap 12 cancels, every other one the opposite sign
    parameters = simple_parameters(postcursor=-120.0)
    parameters["responses"][boost][lfeq] = record([0.0, 300.0, 120.0, 0.0])
    decided, _, sent = run_lane(SymbolLane(parameters, seed=3, start_symbol=0), codes(12, boost=boost, lfeq=lfeq), 100)
    assert np.array_equal(decided, sent)
    for other_boost, other_lfeq in ((lfeq, boost), (boost, (lfeq + 2) % 4)):
        other = codes(12, boost=other_boost, lfeq=other_lfeq)
        decided, _, sent = run_lane(SymbolLane(parameters, seed=3, start_symbol=0), other, 100)
        assert np.count_nonzero(decided != sent) > 20


def test_dout_holds_each_cycle_for_one_cycle():
    lane = SymbolLane(simple_parameters(), seed=3, start_symbol=0)
    first = lane.step(codes(tap=12))
    assert first == (0, 0, 0, 0)
    lane.step(codes(tap=12))
    line = lane.decided_line()
    dout_e, dout_o, _, _ = lane.step(codes(tap=12))
    assert unpack(dout_e)[0] == list(line[0::2])
    assert unpack(dout_o)[0] == list(line[1::2])


def test_calibration_shows_only_the_offset():
    parameters = simple_parameters(ctle_offset=7.0)
    lane = SymbolLane(parameters, seed=3, start_symbol=0)
    for threshold, expected in ((3, 1), (4, 0)):
        for _ in range(3):
            dout_e, dout_o, _, _ = lane.step(codes(cal=1, thresholds=(127, threshold, -128, threshold)))
        levels_e, errors_e = unpack(dout_e)
        assert levels_e == [1 + expected] * 4 and errors_e == [expected] * 4


@pytest.mark.parametrize("tau, expected", [(1e-9, [1, 1, 0, 0]), (2e-9, [1, 1, 1, 1])])
def test_threshold_settles_with_its_time_constant(tau, expected):
    # Input 10 mV, t1 stepped from -256 to +20 mV, crossing 10 mV at tau ln(276/10), 3.3 tau, so the
    # even samples at 0.8, 2.4, 4.0 and 5.6 ns see it at 1 ns and miss it at 2 ns
    lane = SymbolLane(simple_parameters(tau=tau, ctle_offset=10.0), seed=3, start_symbol=0)
    for _ in range(3):
        lane.step(codes(cal=1, thresholds=(127, -128, 127, 0)))
    lane.step(codes(cal=1, thresholds=(127, 10, 127, 0)))
    dout_e, _, _, _ = lane.step(codes(cal=1, thresholds=(127, 10, 127, 0)))
    assert unpack(dout_e)[0] == expected


def test_unknown_slicer_marks_its_bits():
    lane = SymbolLane(simple_parameters(), seed=3, start_symbol=0, faults={"e1": "x", "o3": "x"})
    lane.step(codes(tap=12))
    _, _, unknown_e, unknown_o = lane.step(codes(tap=12))
    assert unknown_e == 0b110110110110
    assert unknown_o == 0b001001001001


def test_random_slicer_ignores_its_threshold():
    lane = SymbolLane(simple_parameters(), seed=3, start_symbol=0, faults={"e2": "random"})
    ones = 0
    for _ in range(100):
        dout_e, _, _, _ = lane.step(codes(cal=1, thresholds=(-128, -128, 127, 0)))
        ones += sum(level == 3 for level in unpack(dout_e)[0])
    assert 120 < ones < 280


def test_bad_codes_and_faults_are_refused():
    lane = SymbolLane(simple_parameters(), seed=3)
    with pytest.raises(ValueError):
        lane.step(codes(tap=32))
    with pytest.raises(ValueError):
        lane.step(codes(thresholds=(-129, 0, 100, 140)))
    with pytest.raises(ValueError):
        lane.step(codes(boost=4))
    with pytest.raises(ValueError):
        lane.step(codes(lfeq=4))
    with pytest.raises(ValueError):
        lane.step(codes(lfeq=-1))
    with pytest.raises(ValueError):
        SymbolLane(simple_parameters(), faults={"e4": "x"})
    with pytest.raises(ValueError):
        SymbolLane(simple_parameters(), faults={"o1": "stuck"})


# PARAMETERS

@pytest.mark.parametrize("damage", [
    lambda p: p.update(format="latrel-blocks-1"),
    lambda p: p.update(format="latrel-lane-model-1"),
    lambda p: p.update(boosts=p.pop("responses")),
    lambda p: p.pop("dac_tau_s"),
    lambda p: p.update(dac_tau_s=0.0),
    lambda p: p.update(boost_reset=4),
    lambda p: p.pop("lfeq_reset"),
    lambda p: p.update(lfeq_reset=4),
    lambda p: p.update(lfeq_reset=True),
    lambda p: p["responses"].pop(),
    lambda p: p["responses"][3].pop(),
    lambda p: p["responses"].__setitem__(1, p["responses"][1][0]),
    lambda p: p["responses"][1][3].update(cursor=9),
    lambda p: p["responses"][2][1]["victim_mv_per_v"].pop("o"),
    lambda p: p["responses"][0][2]["aggressor_a_mv_per_v"].update(e=[0.0] * 3),
    lambda p: p.update(tap_outer_mv=[0.0] * 31),
    lambda p: p["thresholds_mv"]["e"].pop(),
    lambda p: p["offsets_mv"].update(o=[0.0, float("nan"), 0.0, 0.0]),
    lambda p: p.update(noise_mv_rms=-1.0),
])
def test_garbled_parameters_fail(damage):
    parameters = simple_parameters()
    damage(parameters)
    with pytest.raises(ValueError):
        check_parameters(parameters)


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(ValueError):
        load_parameters(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"format": ')
    with pytest.raises(ValueError):
        load_parameters(broken)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(simple_parameters()))
    assert load_parameters(good)["outer_level_v"] == 0.5


# IDEAL CODES

def test_ideal_codes_known_answers():
    parameters = check_parameters(simple_parameters(ctle_offset=3.5))
    parameters["offsets_mv"]["e"][2] = -2.0
    assert zero_code(parameters, "e", 1) == 1          # 2 mV is the last point below 3.5 mV
    assert zero_code(parameters, "e", 2) == 2          # 4 - 2 = 2 mV
    assert matching_tap(parameters, 0, 0, "e") == 12   # 60 mV outer post-cursor at 5 mV a code
    assert level_code(parameters, 0, 0, "o", 1) == 77  # 150 + 3.5 mV, nearest is 154 mV
    assert level_code(parameters, 0, 0, "o", -1) == -73    # -150 + 3.5 mV, nearest is -146 mV
    assert decision_point_mv(parameters, "e", 2, 10) == pytest.approx(18.0)
    with pytest.raises(ValueError):
        decision_point_mv(parameters, "e", 2, 128)


def test_ideal_codes_follow_boost_and_lfeq_in_that_order():
    parameters = distinct_settings()
    parameters["responses"][2][1]["victim_mv_per_v"]["o"] = [0.0, 400.0, 210.0, 0.0]
    parameters = check_parameters(parameters)
    assert matching_tap(parameters, 1, 2, "e") == 12 and matching_tap(parameters, 2, 1, "e") == 21
    assert first_postcursor_mv(parameters, 3, 0, "o") == pytest.approx(150.0)
    assert outer_cursor_mv(parameters, 2, 1, "o") == pytest.approx(200.0)
    assert outer_cursor_mv(parameters, 1, 2, "o") == pytest.approx(150.0)
    assert level_code(parameters, 2, 1, "o", 1) == 100
    with pytest.raises(ValueError):
        matching_tap(parameters, 1, 4, "e")


def test_negative_postcursor_gets_tap_zero():
    parameters = check_parameters(simple_parameters(postcursor=-40.0))
    assert matching_tap(parameters, 0, 0, "e") == 0


def test_peak_distortion_eye_picks_the_better_boost_in_both_orders():
    clean = simple_parameters(postcursor=120.0)
    clean["responses"][1][0] = record([20.0, 300.0, 120.0, 40.0])
    parameters = check_parameters(clean)
    # Boost 0: 2/3 * 150 = 100 mV, the tap cancels 60 mV exactly; boost 1 loses 2 * (10 + 20) mV
    assert peak_distortion_eye_mv(parameters, 0, 0) == pytest.approx(100.0)
    assert peak_distortion_eye_mv(parameters, 1, 0) == pytest.approx(40.0)
    swapped = simple_parameters(postcursor=120.0)
    swapped["responses"][0][0] = clean["responses"][1][0]
    parameters = check_parameters(swapped)
    assert peak_distortion_eye_mv(parameters, 0, 0) < peak_distortion_eye_mv(parameters, 1, 0)


def test_peak_distortion_eye_takes_the_lfeq_index():
    parameters = simple_parameters(postcursor=120.0)
    parameters["responses"][0][3] = record([20.0, 300.0, 120.0, 40.0])
    parameters = check_parameters(parameters)
    assert peak_distortion_eye_mv(parameters, 0, 3) == pytest.approx(40.0)
    assert peak_distortion_eye_mv(parameters, 3, 0) == pytest.approx(100.0)
    assert peak_distortion_eye_mv(parameters, 0, 2) == pytest.approx(100.0)
