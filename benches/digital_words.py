#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel.spice import read_wrdata                        # noqa: E402
from latrel.waveform import RISING, crossings, value_at      # noqa: E402

PERIOD = 1.6e-9
EARLY = 0.2                       # latch output change after the slicer clock edge, ns
LATE = 0.6
STABLE = 1.6e-9                   # dout held either side of the clk156 rising edge
HALVES = {
    "e": {"source": "v(ck0s)", "clock": "v(cked)", "load": "v(ld_e)"},
    "o": {"source": "v(ck180s)", "clock": "v(ckod)", "load": "v(ld_o)"},
}


def column(run, name):
    if name not in run:
        raise ValueError(f"run has no column {name}")
    return run[name]


def constant(run, name):
    values = column(run, name)
    if np.ptp(values) > 1e-9:
        raise ValueError(f"{name} is not constant in the run")
    return float(values[0])


def rising(run, name, vdd):
    times, _ = crossings(run["time"], column(run, name), vdd / 2, RISING)
    return times


def symbols(run, half, vdd, offset):
    """Level indices and error bits the bench sent, one per sampling edge of the half."""
    time = run["time"]
    edges = rising(run, HALVES[half]["source"], vdd)
    if edges.size < 2:
        raise ValueError(f"half {half}: no source clock edges")

    # Each symbol is read in the middle of its own window.
    middle = edges + offset + PERIOD / 2
    middle = middle[middle + PERIOD / 2 <= time[-1]]
    bits = [value_at(time, column(run, f"v({name}{half}s)"), middle) > vdd / 2
            for name in ("t0", "t1", "t2", "err")]
    t0, t1, t2, error = (b.astype(int) for b in bits)
    if np.any(t1 > t0) or np.any(t2 > t1):
        raise ValueError(f"half {half}: the bench sent a code that is not a thermometer code")
    return edges, t0 + t1 + t2, error


def expected_word(levels, errors, last_capture):
    """Twelve dout bits after the shift edge last_capture (index of the half's sampling edge).

    Slot j holds symbol last_capture - 4 + j, so q0 is the oldest. Its bits are 3j (b0),
    3j+1 (b1) and 3j+2 (error bit).
    """
    word = np.zeros(12, dtype=int)
    for slot in range(4):
        k = last_capture - 4 + slot
        if k < 0 or k >= levels.size:
            return None
        word[3 * slot] = levels[k] & 1
        word[3 * slot + 1] = levels[k] >> 1
        word[3 * slot + 2] = errors[k]
    return word


def check_half(run, half, vdd):
    """Word errors and words compared for one half of one run, and the source clock edge of the newest
    symbol of the word read at each clk156 edge."""
    time = run["time"]
    offset = (constant(run, "offset_ns") + constant(run, "clock_delay_ns")) * 1e-9
    edges, levels, errors = symbols(run, half, vdd, offset)
    captures = rising(run, HALVES[half]["clock"], vdd)
    loads = rising(run, HALVES[half]["load"], vdd)
    reads = rising(run, "v(clk156)", vdd)
    reads = reads[(reads - STABLE > time[0]) & (reads + STABLE < time[-1])]

    wrong = 0
    checked = 0
    newest = {}
    for read in reads:
        earlier = loads[loads < read]
        if earlier.size == 0:
            continue
        shifts = captures[captures < earlier[-1]]
        if shifts.size == 0:
            continue

        # Shift edge index: the source edge that the buffered clock edge follows
        last_capture = int(np.searchsorted(edges, shifts[-1], side="right")) - 1
        word = expected_word(levels, errors, last_capture)
        if word is None:
            continue
        newest[read] = edges[last_capture - 1]
        checked += 1
        for instant in (read - STABLE, read, read + STABLE):
            seen = np.array([value_at(time, column(run, f"v(dout_{half}{bit})"), instant)[0] > vdd / 2
                             for bit in range(12)], dtype=int)
            if np.any(seen != word):
                wrong += 1
                break
    return wrong, checked, newest


def load_spacing(run, vdd):
    """Least time from a shift edge to the next load edge, and from a load edge to the next shift edge.

    Both halves count. The output register takes the shift register between the two, so
    these bound its setup and hold together with the flop clock-to-output delay.
    """
    after = []
    before = []
    for half in HALVES:
        captures = rising(run, HALVES[half]["clock"], vdd)
        for load in rising(run, HALVES[half]["load"], vdd):
            earlier = captures[captures < load]
            later = captures[captures >= load]
            if earlier.size and later.size:
                after.append(load - earlier[-1])
                before.append(later[0] - load)
    if not after:
        raise ValueError("no load edge between two shift edges")
    return min(after), min(before)


def pair_order_errors(newest_e, newest_o):
    """clk156 edges at which the odd word's newest symbol is not the one sent a UI after the even word's.

    rx_logic reads each pair even symbol first, so the odd symbol of a pair must be the later one.
    """
    wrong = 0
    for read in sorted(set(newest_e) & set(newest_o)):
        if not 0 < newest_o[read] - newest_e[read] < PERIOD:
            wrong += 1
    return wrong


def check_run(run):
    """Word errors over both halves, words compared, and clk156 edges whose pairs are out of order."""
    vdd = float(np.max(column(run, "v(ck0s)")))
    if vdd <= 0:
        raise ValueError("source clock never rises")
    wrong = 0
    checked = 0
    newest = {}
    for half in HALVES:
        half_wrong, half_checked, newest[half] = check_half(run, half, vdd)
        if half_checked == 0:
            raise ValueError(f"half {half}: no word could be compared")
        wrong += half_wrong
        checked += half_checked
    if not set(newest["e"]) & set(newest["o"]):
        raise ValueError("no clk156 edge has words of both halves")
    return wrong, checked, pair_order_errors(newest["e"], newest["o"])


def margin(results, nominal, direction):
    """Passing distance in ns from nominal, away from it in direction (+1 later, -1 earlier).

    results maps the offset of each run to its word errors. Every run between nominal and
    the returned edge passed. When the nominal run fails the margin is negative, down to the
    nearest passing offset on the other side, and -1 ns when nothing passed.
    """
    if nominal not in results:
        raise ValueError(f"no run at the nominal offset {nominal}")
    offsets = sorted(results, key=lambda o: direction * o)
    if results[nominal] == 0:
        edge = nominal
        for offset in offsets:
            if direction * offset <= direction * nominal:
                continue
            if results[offset] != 0:
                break
            edge = offset
        return direction * (edge - nominal)
    inside = [o for o in offsets if direction * o < direction * nominal and results[o] == 0]
    if not inside:
        return -1.0
    return direction * (inside[-1] - nominal)


def figures(runs):
    results = {}
    checked = {}
    order = {}
    for run in runs:
        offset = round(constant(run, "offset_ns"), 6)
        if offset in results:
            raise ValueError(f"two runs at offset {offset}")
        results[offset], checked[offset], order[offset] = check_run(run)
    for nominal in (EARLY, LATE):
        if nominal not in results:
            raise ValueError(f"no run at the nominal offset {nominal}")
    late = [run for run in runs if round(constant(run, "offset_ns"), 6) == LATE][0]
    after, before = load_spacing(late, float(np.max(column(late, "v(ck0s)"))))
    values = {
        "word_errors": results[EARLY] + results[LATE],
        "words_checked": checked[EARLY] + checked[LATE],
        "pair_order_errors": order[EARLY] + order[LATE],
        "load_after_shift_ps": 1e12 * after,
        "load_before_shift_ps": 1e12 * before,
    }

    # Margins need the sweep deck's runs beyond the two nominal offsets
    if set(results) - {EARLY, LATE}:
        values["setup_margin_ps"] = 1000 * margin(results, LATE, +1)
        values["hold_margin_ps"] = 1000 * margin(results, EARLY, -1)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = sorted(folder.glob("digital_*"))
    if not paths:
        print(f"error: no digital runs in {folder}", file=sys.stderr)
        return 1
    try:
        values = figures([read_wrdata(path) for path in paths])
    except ValueError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value + 0:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
