#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel.bringup import (BRING_UP_LIMIT, CALIBRATION_CAUSES, PRECODE_DECODE, PRECODE_TX,  # noqa: E402
                            REFUSED, SETTLED_RUN, SimulationError, bring_up_steps, run)
from latrel.symbol_lane import (HALVES, LFEQS, decision_point_mv, level_code, load_parameters,  # noqa: E402
                                matching_tap, outer_cursor_mv, peak_distortion_eye_mv, response, zero_code)

CASES = ROOT / "tests" / "cases" / "rtl"
LSB_MV = 3.7                # largest threshold DAC step of the case files

# Tolerances of a bring-up against the codes worked out from the case's own parameters. The outer data
# thresholds take the level measured on the error slicer's DAC, whose step differs from theirs by up to
# 2.5 % (3.4 mV at 2/3 of a 200 mV cursor), and add a code of rounding and a code of the level's median.
TAP_CODES = 1               # sign-sign LMS dithers on a quantised tap
ZERO_CODES = 1              # a 64-sample vote with noise may end one code either side
LEVEL_CODES = 2             # outer level, a median of the samples at the error slicer
CENTRE_MV = 2.0 * LSB_MV    # middle threshold against the eye centre
OUTER_MV = 3.0 * LSB_MV     # outer data thresholds against 2/3 of the cursor

# lfeq is judged by the logic's own figure, the share of outer samples inside 13/16 of their level, worked out
# from the case's pulses. The logic counts about 2048 outer samples a setting, so each count spreads by about
# its square root, and its tap dithers by a code. A choice passes when its expected count is within three such
# spreads, and 8 samples for the tap, of the best one's.
FIGURE_SAMPLES = 2048       # both halves' MEASURE_SAMPLES
FIGURE_SPREADS = 3.0
FIGURE_TAP_SAMPLES = 8
INNER_FRACTION = 13 / 16
CHECK_SYMBOLS = 40000       # symbols of the figure's own run, each half


# CHECKS

def best_boost(parameters, lfeq=None):
    """Boost with the largest peak-distortion eye at the lfeq that the boost choice runs at."""
    lfeq = parameters["lfeq_reset"] if lfeq is None else lfeq
    eyes = [peak_distortion_eye_mv(parameters, boost, lfeq) for boost in range(4)]
    return int(np.argmax(eyes)), eyes


def intruding_share(parameters, boost, lfeq, symbols=CHECK_SYMBOLS, seed=1):
    """Share of outer samples inside 13/16 of their level at one setting, as the logic's figure counts them.

    Every symbol is decided right, the tap matches the first post-cursor, each level sits at the median of
    its outer samples (where sign-sign adaptation leaves it), the aggressors send random symbols and the
    case's own noise is added.
    """
    setting = response(parameters, boost, lfeq)
    rng = np.random.default_rng(seed)
    outer = parameters["outer_level_v"]
    cursor = setting["cursor"]
    span = setting["victim"]["e"].size
    inside = outer_samples = 0
    for half in HALVES:
        lines = (2 * rng.integers(0, 4, (3, symbols)) - 3) / 3
        summed = sum(np.convolve(lines[row] * outer, setting[name][half])[cursor:cursor + symbols]
                     for row, name in enumerate(("victim", "aggressor_a", "aggressor_b")))
        tap = parameters["tap_outer_mv"][matching_tap(parameters, boost, lfeq, half)]
        summed[1:] -= tap * lines[0][:-1]
        summed += rng.normal(0.0, parameters["noise_mv_rms"], symbols)
        summed, victim = summed[span:-span], lines[0][span:-span]
        up, down = summed[victim == 1], -summed[victim == -1]
        for values in (up, down):
            inside += np.count_nonzero(values < INNER_FRACTION * np.median(values))
            outer_samples += values.size
    return inside / outer_samples


def best_lfeq(parameters, boost):
    shares = [intruding_share(parameters, boost, lfeq) for lfeq in range(LFEQS)]
    return int(np.argmin(shares)), shares


def lfeq_tolerance(shares, chosen, best):
    """Largest share above the best one's that a choice may have, from the count's spread."""
    counts = FIGURE_SAMPLES * np.array([shares[chosen], shares[best]])
    return (FIGURE_SPREADS * np.sqrt(counts.sum()) + FIGURE_TAP_SAMPLES) / FIGURE_SAMPLES


def bring_up_problems(parameters, result, name="bring_up", lfeq_override=None, boost_override=None):
    """Everything wrong with a bring-up that should reach ready, as a list of reasons.

    lfeq_override is the written setting that replaces the lfeq choice, and the boost choice runs at it.
    boost_override is the written boost, which replaces the boost choice.
    """
    record = result["record"]
    if "unknown_output" in result:
        return [result["unknown_output"]]
    status = record[name]
    if status["state"] != "ready":
        cause = f" ({status['cause']})" if status["cause"] else ""
        return [f"ended in {status['state']}{cause} after {status['cycles']} cycles"]

    problems = []
    codes = record["codes"]
    boost, lfeq = codes["boost"], codes["lfeq"]
    if boost_override is not None:
        if boost != boost_override:
            problems.append(f"boost {boost} in use against the written override {boost_override}")
    else:
        best, eyes = best_boost(parameters, lfeq_override)
        if boost != best:
            problems.append(f"chose boost {boost}, peak-distortion eye {eyes[boost]:.1f} mV, "
                            f"against boost {best} with {eyes[best]:.1f} mV")

    if lfeq_override is not None:
        if lfeq != lfeq_override:
            problems.append(f"lfeq {lfeq} in use against the written override {lfeq_override}")
    else:
        best, shares = best_lfeq(parameters, boost)
        if shares[lfeq] - shares[best] > lfeq_tolerance(shares, lfeq, best):
            problems.append(f"chose lfeq {lfeq}, {100 * shares[lfeq]:.2f} % of outer samples inside 13/16 of "
                            f"their level, against lfeq {best} with {100 * shares[best]:.2f} %")

    centre = parameters["ctle_offset_mv"]
    for half in HALVES:
        tap = codes["tap"][half]
        matching = matching_tap(parameters, boost, lfeq, half)
        if abs(tap - matching) > TAP_CODES:
            problems.append(f"tap_{half} {tap} against {matching} for the first post-cursor")

        zeros = codes["zero_codes"][half]
        for slicer in range(4):
            expected = zero_code(parameters, half, slicer)
            if abs(zeros[slicer] - expected) > ZERO_CODES:
                problems.append(f"zero code {half}{slicer} {zeros[slicer]} against {expected}")

        levels = codes["levels"][half]
        for side, size in ((1, levels["up"]), (-1, levels["down"])):
            code = zeros[3] + side * size
            expected = level_code(parameters, boost, lfeq, half, side)
            if abs(code - expected) > LEVEL_CODES:
                problems.append(f"{'upper' if side > 0 else 'lower'} level of half {half} at code {code} "
                                f"against {expected}")

        cursor = outer_cursor_mv(parameters, boost, lfeq, half)
        thresholds = codes["thresholds"][half]
        for slicer, fraction, tolerance in ((0, -2 / 3, OUTER_MV), (1, 0.0, CENTRE_MV), (2, 2 / 3, OUTER_MV)):
            point = decision_point_mv(parameters, half, slicer, thresholds[slicer])
            wanted = centre + fraction * cursor
            if abs(point - wanted) > tolerance:
                problems.append(f"slicer {half}{slicer} decides at {point:.1f} mV against {wanted:.1f} mV")

    settled = record["settled"]
    if not settled["prbs_lock"]:
        problems.append("PRBS lock lost after ready")
    errors = settled["errors"] - record["at_ready"]["errors"]
    if errors:
        problems.append(f"ERRORS rose by {errors} in {SETTLED_RUN} cycles after lock")
    return problems


def failure_problems(result, causes, name="bring_up"):
    """A bring-up that must fail with one of causes and never reach ready."""
    if "unknown_output" in result:
        return [result["unknown_output"]]
    status = result["record"][name]
    later = result["record"]["later"]
    problems = []
    if status["state"] != "fail":
        problems.append(f"ended in {status['state']} after {status['cycles']} cycles, not in fail")
    elif status["cause"] not in causes:
        problems.append(f"failed with '{status['cause']}', expected {' or '.join(causes)}")
    if later["ready"] or later["state"] != "fail":
        problems.append(f"in {later['state']} 2000 cycles after the failure")
    return problems


# CASES

def job(parameters_file, seed, precode=True, steps=None, **lane_options):
    return {"parameters": str(CASES / parameters_file), "seed": seed, "precoding": precode,
            "steps": steps if steps is not None else bring_up_steps(precode), **lane_options}


def failing_steps():
    return [{"start": True}, {"until": "done", "limit": BRING_UP_LIMIT, "as": "bring_up"},
            {"run": 2000}, {"status": "later"}]


def bring_up_case(parameters_file, seed, precode=True):
    def case(folder, name):
        result = run(job(parameters_file, seed, precode), folder, name=name)
        return bring_up_problems(load_parameters(CASES / parameters_file), result), result
    return case


def failing_case(parameters_file, seed, causes, **lane_options):
    def case(folder, name):
        result = run(job(parameters_file, seed, steps=failing_steps(), **lane_options), folder, name=name)
        return failure_problems(result, causes), result
    return case


def precode_write_case(folder, name):
    """A read-modify-write that clears tx_precode while rx_decode_en is set must leave decoding off."""
    steps = [{"write": "PRECODE", "value": PRECODE_TX | PRECODE_DECODE}, {"read": "PRECODE", "as": "set"},
             {"write": "PRECODE", "value": 0b111 & ~PRECODE_TX}, {"read": "PRECODE", "as": "cleared"},
             {"read": "STATUS", "as": "status"}]
    result = run(job("lane_tt.json", 5, steps=steps), folder, name=name)
    if "unknown_output" in result:
        return [result["unknown_output"]], result
    record = result["record"]
    problems = []
    if record["set"] & 0b111 != 0b111:
        problems.append(f"PRECODE read {record['set']:#05b} after enabling, expected 0b111")
    if record["cleared"] & 0b111 != 0b001:
        problems.append(f"PRECODE read {record['cleared']:#05b} after clearing tx_precode, expected 0b001")
    if not record["status"] & REFUSED:
        problems.append("refused not set by rx_decode_en written with tx_precode clear")
    return problems, result


def refused_enable_case(folder, name):
    """rx_decode_en written while tx_precode is 0 is refused, sticky until cleared."""
    steps = [{"write": "PRECODE", "value": PRECODE_DECODE}, {"read": "PRECODE", "as": "refused_write"},
             {"run": 20}, {"read": "STATUS", "as": "status"},
             {"write": "STATUS", "value": REFUSED}, {"read": "STATUS", "as": "cleared"},
             {"write": "PRECODE", "value": PRECODE_TX | PRECODE_DECODE}, {"read": "PRECODE", "as": "accepted"},
             {"read": "STATUS", "as": "after"}]
    result = run(job("lane_tt.json", 6, steps=steps), folder, name=name)
    if "unknown_output" in result:
        return [result["unknown_output"]], result
    record = result["record"]
    problems = []
    if record["refused_write"] & 0b110:
        problems.append(f"PRECODE read {record['refused_write']:#05b} after a refused enable, expected 0b001")
    if not record["status"] & REFUSED:
        problems.append("refused not set")
    if record["cleared"] & REFUSED:
        problems.append("refused not cleared by writing it")
    if record["accepted"] & 0b111 != 0b111:
        problems.append(f"PRECODE read {record['accepted']:#05b} after a valid enable, expected 0b111")
    if record["after"] & REFUSED:
        problems.append("refused set by a valid enable")
    return problems, result


def mode_change_case(folder, name):
    """The far end turns its precoder off and on again mid-stream, and the registers follow."""
    parameters_file = "lane_tt.json"
    steps = bring_up_steps(True) + [
        {"tx_precoding": False}, {"run": 40}, {"write": "PRECODE", "value": 0},
        {"run": 600}, {"status": "off_relock"}, {"run": 1000}, {"status": "off_settled"},
        {"write": "PRECODE", "value": PRECODE_TX | PRECODE_DECODE}, {"run": 20}, {"tx_precoding": True, "state": 2},
        {"run": 600}, {"status": "on_relock"}, {"run": 1000}, {"status": "on_settled"}]
    result = run(job(parameters_file, 7, steps=steps), folder, name=name)
    problems = bring_up_problems(load_parameters(CASES / parameters_file), result)
    record = result["record"]
    before = record.get("settled")
    for mode in ("off", "on"):
        relock, settled = record.get(f"{mode}_relock"), record.get(f"{mode}_settled")
        if before is None or relock is None or settled is None:
            problems.append(f"precoding {mode}: not reached")
            continue
        # Words decoded in the wrong mode while still locked must be counted before the checker reseeds
        if relock["errors"] <= before["errors"]:
            problems.append(f"precoding {mode}: ERRORS did not count the words decoded in the wrong mode")
        before = settled
        if not relock["prbs_lock"] or not settled["prbs_lock"]:
            problems.append(f"precoding {mode}: PRBS not locked 600 and 1600 cycles after the change")
        if settled["errors"] != relock["errors"]:
            problems.append(f"precoding {mode}: ERRORS rose by {settled['errors'] - relock['errors']} after relock")
    return problems, result


def boost_override_case(folder, name):
    """A written boost with the override set skips the choice, and BOOST reads it back as in use."""
    parameters_file = "lane_tt.json"
    steps = [{"write": "BOOST", "value": 0b001 | 1 << 1}] + bring_up_steps(True) + [{"read": "BOOST", "as": "boost"}]
    result = run(job(parameters_file, 21, steps=steps), folder, name=name)
    problems = bring_up_problems(load_parameters(CASES / parameters_file), result)
    record = result["record"]
    if "boost" in record and (record["boost"] >> 4) & 0x3 != 1:
        problems.append(f"BOOST reads {record['boost']:#08b}, setting 1 not in use")
    if "codes" in record and any(entry["figure"] for entry in record["codes"]["boost_figures"]):
        problems.append("boost figures measured although the override was set")
    return problems, result


def dominant_tap_case(folder, name):
    """The dominant-tap mode on a longer route: the boost held at 0 through BOOST, lfeq chosen and the tap trained.

    The tap must match the first post-cursor as in every bring-up, and the standard checks run at the held boost.
    """
    parameters_file = "dominant_tap.json"
    steps = bring_up_steps(True, boost_override=0) + [{"read": "BOOST", "as": "boost"}]
    result = run(job(parameters_file, 25, steps=steps), folder, name=name)
    parameters = load_parameters(CASES / parameters_file)
    problems = bring_up_problems(parameters, result, boost_override=0)
    record = result["record"]
    if "boost" in record and record["boost"] & 0b111 != 0b001:
        problems.append(f"BOOST reads {record['boost']:#08b}, not the override of setting 0")
    if "boost" in record and (record["boost"] >> 4) & 0x3 != 0:
        problems.append(f"BOOST reads {record['boost']:#08b}, setting 0 not in use")
    codes = record.get("codes")
    if codes is None:
        return problems + ["no codes read"], result
    if any(entry["figure"] or entry["refused"] for entry in codes["boost_figures"]):
        problems.append("boost figures measured although the override was set")
    if not any(codes["tap"][half] for half in HALVES):
        problems.append("both taps stayed at code 0 on a route whose first post-cursor the tap must carry")
    return problems, result


def lfeq_override_case(folder, name):
    """The lfeq override skips the lfeq choice, the boost choice runs at it, and LFEQ reads it back in use."""
    parameters_file = "lane_tt.json"
    setting = 3
    steps = [{"write": "LFEQ", "value": 0b001 | setting << 1}] + bring_up_steps(True) + [{"read": "LFEQ", "as": "lfeq"}]
    result = run(job(parameters_file, 24, steps=steps), folder, name=name)
    problems = bring_up_problems(load_parameters(CASES / parameters_file), result, lfeq_override=setting)
    record = result["record"]
    if "lfeq" in record and (record["lfeq"] >> 4) & 0x3 != setting:
        problems.append(f"LFEQ reads {record['lfeq']:#08b}, setting {setting} not in use")
    if "codes" in record and any(entry["figure"] or entry["refused"] for entry in record["codes"]["lfeq_figures"]):
        problems.append("lfeq figures measured although the override was set")
    # The trace starts after the write, so the lane must see the written lfeq in every row
    if any(row[3] != setting for row in result.get("trace", [])):
        problems.append(f"the lane ran at another lfeq than the written {setting}")
    return problems, result


# ERROR COUNT
# Without precoding each injected symbol error is one bit error, so these cases know every count exactly.
# Five errors every fourth cycle are never more than one injection in a 16-symbol word.
ERRORS_TO_250 = [5, 0, 0, 0] * 50
PRBS_LOCK = 1 << 10


def plain_bring_up(parameters_file, seed, steps, folder, name):
    result = run(job(parameters_file, seed, precode=False, steps=bring_up_steps(False) + steps), folder, name=name)
    if "unknown_output" in result:
        return [result["unknown_output"]], result
    status = result["record"]["bring_up"]
    if status["state"] != "ready":
        return [f"bring-up ended in {status['state']} ({status['cause']})"], result
    return [], result


def counted_across(reads, before, after):
    """Problems of ERRORS read every cycle while a count moves from before to after."""
    problems = []
    if any(value not in (before, after) for value in reads):
        problems.append(f"ERRORS read {', '.join(f'{value:#x}' for value in reads)} while going from {before:#x} "
                        f"to {after:#x}")
    elif any(later < earlier for earlier, later in zip(reads, reads[1:])) or reads[-1] != after:
        problems.append(f"ERRORS read {', '.join(f'{value:#x}' for value in reads)}, not rising to {after:#x}")
    return problems


def errors_carry_case(folder, name):
    """ERRORS at 250 takes 6 more errors: read every cycle across the carry, then cleared in each cycle near it."""
    steps = [{"write": "ERRORS", "value": 0}, {"run": 20}, {"inject": ERRORS_TO_250}, {"run": 210},
             {"read": "ERRORS", "as": "before"}, {"inject": [6]}, {"reads": "ERRORS", "count": 16, "as": "across"}]
    # Every trial takes the same even number of cycles, so the injected word has the same phase in each
    # and the clears step through every cycle around its count and carry.
    offsets = range(12)
    for offset in offsets:
        steps += [{"write": "ERRORS", "value": 0}, {"run": 20}, {"inject": ERRORS_TO_250}, {"run": 210},
                  {"inject": [6]}, {"run": offset}, {"write": "ERRORS", "value": 0}, {"run": 29 - offset},
                  {"read": "ERRORS", "as": f"cleared_{offset}"}]
    problems, result = plain_bring_up("lane_ff.json", 12, steps, folder, name)
    if problems:
        return problems, result
    record = result["record"]
    if record["before"] != 250:
        problems.append(f"ERRORS read {record['before']} after 250 injected errors")
    problems += counted_across(record["across"], 250, 256)
    # A clear written before the word is counted leaves its 6 errors, one written after leaves none.
    # Anything else, such as 256, is a carry that outlived the clear.
    cleared = [record[f"cleared_{offset}"] for offset in offsets]
    if cleared != sorted(cleared, reverse=True) or cleared[0] != 6 or cleared[-1] != 0 or set(cleared) - {0, 6}:
        problems.append(f"ERRORS read {', '.join(str(value) for value in cleared)} after a clear 0 to "
                        f"{offsets[-1]} cycles after the carrying word was injected, expected 6 and then 0")
    return problems, result


def errors_saturation_case(folder, name):
    """ERRORS one word short of the top of its upper field saturates at 0xffffff and stays there."""
    top = 0xffff << 8
    steps = [{"write": "ERRORS", "value": 0}, {"run": 20}, {"deposit": "prbs_checker.errors_high", "value": 0xffff},
             {"inject": ERRORS_TO_250}, {"run": 210}, {"read": "ERRORS", "as": "before"},
             {"inject": [6]}, {"reads": "ERRORS", "count": 16, "as": "across"},
             {"inject": [5, 0, 0, 0] * 10}, {"run": 50}, {"reads": "ERRORS", "count": 8, "as": "after"}]
    problems, result = plain_bring_up("lane_ff.json", 12, steps, folder, name)
    if problems:
        return problems, result
    record = result["record"]
    if record["before"] != top + 250:
        problems.append(f"ERRORS read {record['before']:#x} after 250 errors on the deposited upper field, "
                        f"expected {top + 250:#x}")
    problems += counted_across(record["across"], top + 250, 0xffffff)
    if any(value != 0xffffff for value in record["after"]):
        problems.append(f"ERRORS read {', '.join(f'{value:#x}' for value in record['after'])} after more errors "
                        "at saturation")
    return problems, result


def lock_with_errors_case(folder, name):
    """Sixteen errors in a row drop the PRBS lock, which must come back within 200 cycles and stay."""
    steps = [{"write": "ERRORS", "value": 0}, {"run": 20}, {"inject": [8, 8]},
             {"reads": "STATUS", "count": 200, "as": "statuses"}, {"read": "ERRORS", "as": "counted"},
             {"run": 1000}, {"status": "later"}]
    problems, result = plain_bring_up("lane_ff.json", 12, steps, folder, name)
    if problems:
        return problems, result
    record = result["record"]
    locks = [bool(word & PRBS_LOCK) for word in record["statuses"]]
    if all(locks):
        problems.append("PRBS lock never dropped after 16 injected errors")
    elif not locks[-1] or locks[locks.index(False):].index(True) > 150:
        problems.append("PRBS lock not regained within 150 cycles of losing it")
    if record["counted"] not in (8, 16):
        problems.append(f"ERRORS read {record['counted']} after 16 injected errors, expected the 8 or 16 of the "
                        "word that dropped lock")
    later = record["later"]
    if not later["prbs_lock"] or later["state"] != "ready":
        problems.append(f"in {later['state']} with PRBS lock {later['prbs_lock']} 1000 cycles later")
    elif later["errors"] != record["counted"]:
        problems.append(f"ERRORS rose from {record['counted']} to {later['errors']} after relock")
    return problems, result


CASE_LIST = [
    ("bring_up_precoded", bring_up_case("lane_tt.json", 11, precode=True)),
    ("bring_up_plain", bring_up_case("lane_ff.json", 12, precode=False)),
    ("random_slicer", failing_case("lane_tt.json", 13, CALIBRATION_CAUSES, faults={"o2": "random"})),
    ("unknown_slicer", failing_case("lane_tt.json", 14, CALIBRATION_CAUSES, faults={"e1": "x"})),
    ("level_beyond_dac", failing_case("beyond_reach.json", 15, ("level rail",))),
    ("precode_clear_write", precode_write_case),
    ("refused_enable", refused_enable_case),
    ("precoder_mode_change", mode_change_case),
    ("ctle_offset", bring_up_case("ctle_offset.json", 16)),
    ("slicer_offsets", bring_up_case("random_offsets.json", 17)),
    ("best_boost_not_reset", bring_up_case("lane_ss.json", 18)),
    ("every_boost_over_equalizes", bring_up_case("over_equalized.json", 21)),
    ("slow_threshold_dac", bring_up_case("slow_dac.json", 19)),
    ("lock_time_out", failing_case("lane_tt.json", 20, ("lock time-out",), pattern="random")),
    ("boost_override", boost_override_case),
    ("errors_carry_cycle", errors_carry_case),
    ("errors_saturation", errors_saturation_case),
    ("lock_with_errors", lock_with_errors_case),
    ("lfeq_negative_postcursor", bring_up_case("slow_tail.json", 22)),
    ("lfeq_zero_best", bring_up_case("undershoot.json", 23)),
    ("lfeq_override", lfeq_override_case),
    ("dominant_tap", dominant_tap_case),
    ("restart_above_inner_level", bring_up_case("tight_levels.json", 27)),
]


def reset_test(folder):
    result = run({"cycles_after": 64}, folder, testcase="reset_outputs", name="reset")
    return result["unknown"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0
    broken = []

    # Names on the command line run those cases alone, while designing
    selected = [(name, case) for name, case in CASE_LIST if not sys.argv[1:] or name in sys.argv[1:]]
    if not selected:
        sys.exit(f"no case named {' '.join(sys.argv[1:])}")

    for name, case in selected:
        try:
            problems, result = case(folder, name)
        except SimulationError as exc:
            broken.append(name)
            failures += 1
            print(f"case {name} FAIL: simulation could not run: {exc}")
            continue
        if problems:
            failures += 1
            print(f"case {name} FAIL: {'; '.join(problems)}")
        else:
            print(f"case {name} pass")
        bring_up = result.get("record", {}).get("bring_up")
        if bring_up:
            cause = ""
            if bring_up["state"] == "fail":
                slicer = f", slicer {bring_up['fail_slicer']}" if bring_up["cause"] in CALIBRATION_CAUSES else ""
                cause = f" ({bring_up['cause']}{slicer})"
            codes = result["record"].get("codes", {})
            chosen = ""
            if codes and bring_up["state"] == "ready":
                chosen = f", boost {codes['boost']}, lfeq {codes['lfeq']}"
            print(f"  {bring_up['state']}{cause}{chosen} after {bring_up['cycles']} cycles, "
                  f"{result['cpu_s']:.1f} s of CPU")

    try:
        unknown = reset_test(folder)
    except SimulationError as exc:
        broken.append("reset")
        unknown = None
        print(f"reset test could not run: {exc}")
    if unknown:
        print(f"unknown after reset: {', '.join(unknown[:12])}{' ...' if len(unknown) > 12 else ''}")

    print(f"failures = {failures}")
    print(f"cases = {len(selected)}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {len(unknown)}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"CPU time of the bench and its simulations: {sum(u.ru_utime + u.ru_stime for u in usage):.0f} s")
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
