import importlib.util
from pathlib import Path

import numpy as np
import pytest

from latrel import bringup
from latrel.bringup import (PRECODE_DECODE, PRECODE_TX, REFUSED, SimulationError, UnknownOutput, bring_up,
                            check_resets, decode_codes, decode_status, run, signed_byte, word_and_unknown)
from latrel.symbol_lane import (HALVES, check_parameters, level_code, load_parameters, matching_tap, response,
                                zero_code)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rtl"


def bench_module():
    spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# REGISTER FIELDS

def test_status_fields():
    word = 6 | (7 << 4) | (1 << 9) | (1 << 10) | REFUSED | (0b101 << 12)
    status = decode_status(word)
    assert status["state"] == "fail" and status["cause"] == "level rail"
    assert status["fail"] and not status["ready"] and status["prbs_lock"] and status["refused"]
    assert status["fail_slicer"] == "o1"
    assert decode_status(5 | (1 << 8))["ready"]
    lfeq = decode_status(7 | (12 << 4) | (1 << 9))
    assert lfeq["state"] == "lfeq choice" and lfeq["cause"] == "lfeq time-out"


def test_status_with_unknown_bits():
    assert decode_status(5, unknown=1 << 10)["prbs_lock"] is None
    with pytest.raises(UnknownOutput):
        decode_status(5, unknown=1 << 2)


def test_unknown_bits_are_found():
    assert word_and_unknown("10X1z0") == (0b100100, 0b001010)
    assert word_and_unknown("0101") == (5, 0)


def test_code_fields():
    words = {"CODES_TAP": 2 | (5 << 8) | (31 << 16), "CODES_LEVEL": 0x2a2b2c2d, "LFEQ": 0b011011,
             "CODES_THR_E": 0xff01e27f, "CODES_THR_O": 0x80000000, "CODES_ZERO_E": 0xfe, "CODES_ZERO_O": 0x01,
             "FIGURES_LOW": (0x8000 | 7) << 16 | 100, "FIGURES_HIGH": 0x7fff,
             "LFEQ_FIGURES_LOW": 42 << 16 | 5, "LFEQ_FIGURES_HIGH": 300 << 16 | 0x8000}
    codes = decode_codes(words)
    assert codes["boost"] == 2 and codes["lfeq"] == 1 and codes["tap"] == {"e": 5, "o": 31}
    assert codes["levels"]["e"] == {"up": 0x2d, "down": 0x2c} and codes["levels"]["o"] == {"up": 0x2b, "down": 0x2a}
    assert codes["thresholds"]["e"] == [127, -30, 1, -1] and codes["thresholds"]["o"] == [0, 0, 0, -128]
    assert codes["zero_codes"]["e"][0] == -2 and codes["zero_codes"]["o"][0] == 1
    assert codes["boost_figures"][0] == {"figure": 100, "refused": False}
    assert codes["boost_figures"][1] == {"figure": 7, "refused": True}
    assert codes["boost_figures"][2]["figure"] == 0x7fff
    assert codes["lfeq_figures"] == [{"figure": 5, "refused": False}, {"figure": 42, "refused": False},
                                     {"figure": 0, "refused": True}, {"figure": 300, "refused": False}]
    assert signed_byte(0x80) == -128 and signed_byte(0x7f) == 127


# ICARUS

def test_reset_leaves_no_unknown_output(tmp_path):
    result = run({"cycles_after": 16}, tmp_path, testcase="reset_outputs", name="reset")
    assert result["unknown"] == []
    assert result["samples"] == 20


def test_precode_register_follows_the_written_tx_precode(tmp_path):
    steps = [{"write": "PRECODE", "value": PRECODE_TX | PRECODE_DECODE}, {"read": "PRECODE", "as": "on"},
             {"write": "PRECODE", "value": PRECODE_DECODE}, {"read": "PRECODE", "as": "off"},
             {"read": "STATUS", "as": "status"}, {"read": "BOOST", "as": "boost"}, {"read": "TERM", "as": "term"},
             {"write": "LFEQ", "value": 0b1101}, {"read": "LFEQ", "as": "lfeq"},
             {"read": "FIGURES_LOW", "as": "lfeq_page"}, {"write": "LFEQ", "value": 0b101},
             {"read": "LFEQ", "as": "boost_page"}]
    job = {"parameters": str(CASES / "lane_tt.json"), "seed": 1, "precoding": True, "steps": steps}
    result = run(job, tmp_path, name="precode")
    record = result["record"]
    assert record["on"] == 0b111
    assert record["off"] == 0b001
    assert record["status"] & REFUSED
    assert record["boost"] == 0 and record["term"] == 4
    assert result["boost_reset"] == 0 and result["lfeq_reset"] == 0
    # An override takes effect at once with the sequencer idle, and the page bit reads back alone
    assert record["lfeq"] == 0b101101 and record["boost_page"] == 0b100101
    assert record["lfeq_page"] == 0


def test_a_broken_job_fails(tmp_path):
    job = {"parameters": str(CASES / "lane_tt.json"), "seed": 1, "precoding": True, "steps": [{"jump": 3}]}
    with pytest.raises(SimulationError):
        run(job, tmp_path, name="broken")
    job = {"parameters": str(tmp_path / "missing.json"), "seed": 1, "precoding": True, "steps": []}
    with pytest.raises(SimulationError):
        run(job, tmp_path, name="missing")


def test_bring_up_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(ValueError):
        bring_up(tmp_path / "missing.json", tmp_path)


def test_reset_settings_must_match_the_parameters():
    parameters = load_parameters(CASES / "lane_tt.json")
    check_resets({"boost_reset": 0, "lfeq_reset": 0}, parameters)
    for result in ({"boost_reset": 0, "lfeq_reset": 2}, {"boost_reset": 1, "lfeq_reset": 0}, {"boost_reset": 0}):
        with pytest.raises(ValueError):
            check_resets(result, parameters)


# BENCH CHECKS

def ideal_result(parameters, boost, lfeq):
    """A bring-up record with the codes the bench works out itself, as the logic should find them."""
    codes = {"boost": boost, "lfeq": lfeq, "tap": {}, "levels": {}, "thresholds": {}, "zero_codes": {}}
    for half in HALVES:
        zeros = [zero_code(parameters, half, slicer) for slicer in range(4)]
        up = level_code(parameters, boost, lfeq, half, 1) - zeros[3]
        down = zeros[3] - level_code(parameters, boost, lfeq, half, -1)
        curves = parameters["thresholds_mv"][half]
        offsets = parameters["offsets_mv"][half]
        setting = response(parameters, boost, lfeq)
        cursor = setting["victim"][half][setting["cursor"]] * 0.5
        thresholds = []
        for slicer, fraction in enumerate((-2 / 3, 0.0, 2 / 3)):
            wanted = parameters["ctle_offset_mv"] + fraction * cursor
            thresholds.append(int(abs(curves[slicer] + offsets[slicer] - wanted).argmin()) - 128)
        codes["tap"][half] = matching_tap(parameters, boost, lfeq, half)
        codes["levels"][half] = {"up": up, "down": down}
        codes["thresholds"][half] = thresholds + [zeros[3] + up]
        codes["zero_codes"][half] = zeros
    status = {"state": "ready", "cause": None, "cycles": 1000}
    return {"record": {"bring_up": status, "codes": codes, "at_ready": {"errors": 3},
                       "settled": {"errors": 3, "prbs_lock": True}}}


def test_bench_accepts_ideal_codes_and_catches_each_slip():
    bench = bench_module()
    parameters = load_parameters(CASES / "lane_tt.json")
    assert bench.best_boost(parameters)[0] == 1
    good = ideal_result(parameters, 1, 0)
    assert bench.bring_up_problems(parameters, good) == []

    slips = [
        lambda r: r["record"]["codes"].update(boost=2),
        lambda r: r["record"]["codes"]["tap"].update(e=r["record"]["codes"]["tap"]["e"] + 2),
        lambda r: r["record"]["codes"]["zero_codes"]["o"].__setitem__(1, 9),
        lambda r: r["record"]["codes"]["levels"]["e"].update(up=r["record"]["codes"]["levels"]["e"]["up"] + 3),
        lambda r: r["record"]["codes"]["thresholds"]["o"].__setitem__(2, 15),
        lambda r: r["record"]["codes"]["thresholds"]["e"].__setitem__(1, -4),
        lambda r: r["record"]["settled"].update(errors=4),
        lambda r: r["record"]["settled"].update(prbs_lock=False),
        lambda r: r["record"]["bring_up"].update(state="fail", cause="lock time-out"),
    ]
    for slip in slips:
        result = ideal_result(parameters, 1, 0)
        slip(result)
        assert bench.bring_up_problems(parameters, result), slip


@pytest.mark.parametrize("case, boost, good, bad", [("slow_tail.json", 0, [2, 3], [0]),
                                                    ("undershoot.json", 2, [0], [2, 3])])
def test_bench_judges_lfeq_by_the_count(case, boost, good, bad):
    bench = bench_module()
    parameters = load_parameters(CASES / case)
    assert bench.best_boost(parameters)[0] == boost
    for lfeq in good:
        assert bench.bring_up_problems(parameters, ideal_result(parameters, boost, lfeq)) == []
    for lfeq in bad:
        problems = bench.bring_up_problems(parameters, ideal_result(parameters, boost, lfeq))
        assert any("lfeq" in problem for problem in problems)


def test_bench_holds_an_overridden_lfeq_to_the_written_one():
    bench = bench_module()
    parameters = load_parameters(CASES / "undershoot.json")
    result = ideal_result(parameters, 2, 3)
    assert not any("lfeq" in problem for problem in bench.bring_up_problems(parameters, result, lfeq_override=3))
    assert any("override" in problem for problem in bench.bring_up_problems(parameters, result, lfeq_override=1))



def test_bench_holds_an_overridden_boost_to_the_written_one():
    bench = bench_module()
    parameters = load_parameters(CASES / "lane_tt.json")
    held = ideal_result(parameters, 0, bench.best_lfeq(parameters, 0)[0])
    assert any("boost 0" in problem for problem in bench.bring_up_problems(parameters, held))
    assert bench.bring_up_problems(parameters, held, boost_override=0) == []
    assert any("override 2" in problem for problem in bench.bring_up_problems(parameters, held, boost_override=2))


def share_parameters(second_postcursor=80.0):
    """Cursor 150 mV, first post-cursor 60 mV (tap 12), second post-cursor 40 mV at the outer level, no noise."""
    victim = [0.0, 300.0, 120.0, second_postcursor]
    setting = {"cursor": 1, "victim_mv_per_v": {"e": victim, "o": victim},
               "aggressor_a_mv_per_v": {"e": [0.0] * 4, "o": [0.0] * 4},
               "aggressor_b_mv_per_v": {"e": [0.0] * 4, "o": [0.0] * 4}}
    flat = dict(setting, victim_mv_per_v={"e": [0.0, 300.0, 120.0, 0.0], "o": [0.0, 300.0, 120.0, 0.0]})
    curve = list(2.0 * np.arange(-128, 128))
    return {"format": "latrel-lane-model-2", "corner": "test", "unit_interval_s": 8e-10, "outer_level_v": 0.5,
            "boost_reset": 0, "lfeq_reset": 0, "responses": [[setting, flat, setting, setting]] * 4,
            "tap_outer_mv": [5.0 * code for code in range(32)], "thresholds_mv": {"e": [curve] * 4, "o": [curve] * 4},
            "offsets_mv": {"e": [0.0] * 4, "o": [0.0] * 4}, "dac_tau_s": 1e-12, "noise_mv_rms": 0.0,
            "ctle_offset_mv": 0.0}


def test_intruding_share_known_answers():
    bench = bench_module()
    # Outer samples sit at 150 mV plus 40, 13.3, -13.3 or -40 mV, a quarter each, and only 110 mV is inside
    # 13/16 of the median (122 to 133 mV), so a quarter of them count
    parameters = check_parameters(share_parameters())
    assert bench.intruding_share(parameters, 0, 0) == pytest.approx(0.25, abs=0.01)
    assert bench.intruding_share(parameters, 0, 1) == 0.0
    assert bench.best_lfeq(parameters, 2)[0] == 1
    # Half the second post-cursor (20 mV) stays outside 13/16 of the level
    assert bench.intruding_share(check_parameters(share_parameters(40.0)), 0, 0) == 0.0
    with pytest.raises(ValueError):
        bench.intruding_share(parameters, 0, 4)


def test_lfeq_tolerance_known_answer():
    bench = bench_module()
    # 204.8 and 102.4 counts: 3 sqrt(307.2) + 8 = 60.6 of 2048
    assert bench.lfeq_tolerance([0.1, 0.05], 0, 1) == pytest.approx(60.58 / 2048, rel=1e-3)


def test_bench_failure_check_needs_the_named_cause():
    bench = bench_module()
    record = {"bring_up": {"state": "fail", "cause": "level rail", "cycles": 10},
              "later": {"state": "fail", "ready": False}}
    assert bench.failure_problems({"record": record}, ("level rail",)) == []
    assert bench.failure_problems({"record": record}, ("lock time-out",))
    record["later"] = {"state": "ready", "ready": True}
    assert bench.failure_problems({"record": record}, ("level rail",))
    record["bring_up"]["state"] = "ready"
    assert bench.failure_problems({"record": record}, ("level rail",))


def test_job_counts_one_cycle_for_each_falling_clock_edge(tmp_path):
    steps = [{"run": 40}, {"status": "after"}]
    job = {"parameters": str(CASES / "lane_tt.json"), "seed": 1, "precoding": True, "steps": steps, "clock_ps": 5000}
    result = run(job, tmp_path, name="clock")
    # The BOOST and LFEQ reset reads, the run, then STATUS, ERRORS and PRECODE
    assert result["cycles"] == 2 + 40 + 3
    assert result["record"]["after"]["cycle"] == result["cycles"]
    assert result["record"]["after"]["state"] == "idle"


def test_held_boost_is_written_before_the_bring_up():
    plain = bringup.bring_up_steps(True)
    held = bringup.bring_up_steps(True, boost_override=0)
    assert held[0] == {"write": "BOOST", "value": 0b001} and held[1:] == plain
    assert bringup.bring_up_steps(False, boost_override=2)[0] == {"write": "BOOST", "value": 0b101}
    assert all(step.get("write") != "BOOST" for step in plain)


@pytest.mark.parametrize("setting", [4, -1, True, 1.0, "0"])
def test_garbled_held_boost_fails(setting):
    with pytest.raises(ValueError):
        bringup.bring_up_steps(True, boost_override=setting)
