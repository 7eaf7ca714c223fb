#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel.burst import markov_run_ratio, simulate  # noqa: E402

SEED = 1
NOISELESS_TAPS = {"1p0": 1.0, "0p7": 0.7, "0p4": 0.4}
NOISELESS_SYMBOLS = 1_000_000
INJECT_GAP = 4              # right decisions between the end of an event and the next forced error

# Noise rms against the cursor of 1, with enough symbols for about 10,000 events at the lowest tap
MARKOV_NOISE = {0.3: 16_000_000, 0.4: 4_000_000, 0.5: 2_000_000}
MARKOV_TAPS = (0.4, 0.6, 0.7, 0.85, 1.0)


def single_tap(tap, noise_rms, symbols, precoded, inject_gap=0):
    return simulate([1.0, tap], 0, tap, noise_rms, symbols, SEED, precoded, inject_gap=inject_gap)


def main():
    start = time.process_time()

    # NOISELESS RUN RATIO
    for label, tap in NOISELESS_TAPS.items():
        result = single_tap(tap, 0.0, NOISELESS_SYMBOLS, False, INJECT_GAP)
        print(f"run_ratio_tap_{label} = {result.run_ratio:.4f}")
        print(f"events_tap_{label} = {result.events}")
        print(f"raw_errors_tap_{label} = {result.raw_errors}")
        print(f"symbols_tap_{label} = {result.symbols}")

    # BURST COUNTER AGAINST MARKOV CHAIN
    worst = None
    symbols = 0
    fewest_errors = None
    for noise_rms, count in MARKOV_NOISE.items():
        for tap in MARKOV_TAPS:
            result = single_tap(tap, noise_rms, count, False)
            difference = abs(result.run_ratio - markov_run_ratio(tap, noise_rms))
            if worst is None or difference > worst[0]:
                worst = (difference, tap, noise_rms, result.run_ratio)
            symbols += result.symbols
            fewest_errors = result.raw_errors if fewest_errors is None else min(fewest_errors, result.raw_errors)
    difference, tap, noise_rms, run_ratio = worst
    print(f"markov_difference = {difference:.4f}")
    print(f"markov_worst_tap = {tap}")
    print(f"markov_worst_noise_rms = {noise_rms}")
    print(f"markov_worst_run_ratio = {run_ratio:.4f}")
    print(f"markov_worst_chain_ratio = {markov_run_ratio(tap, noise_rms):.4f}")
    print(f"markov_points = {len(MARKOV_NOISE) * len(MARKOV_TAPS)}")
    print(f"markov_symbols = {symbols}")
    print(f"markov_fewest_raw_errors = {fewest_errors}")

    # PRECODED EVENTS
    largest = 0
    events = symbols = longest = 0
    for tap in NOISELESS_TAPS.values():
        result = single_tap(tap, 0.0, NOISELESS_SYMBOLS, True, INJECT_GAP)
        if result.events == 0:
            raise ValueError(f"no error events at tap {tap}")
        largest = max(largest, int(result.decoded_errors_per_event.max()))
        longest = max(longest, int(result.run_lengths.max()))
        events += result.events
        symbols += result.symbols
    print(f"precoded_max_decoded_errors = {largest}")
    print(f"precoded_longest_run = {longest}")
    print(f"precoded_events = {events}")
    print(f"precoded_symbols = {symbols}")

    print(f"cpu_seconds = {time.process_time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"burst bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
