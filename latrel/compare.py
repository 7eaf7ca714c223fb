from dataclasses import dataclass

import numpy as np

from latrel.checks import as_count, as_integers


@dataclass(frozen=True)
class Comparison:
    errors: int
    symbols_checked: int
    latency: int


def compare(sent, received, first, count, max_latency, min_latency=0):
    """Compare sent[first:first+count] with received, shifted by the best latency.

    received[k + latency] is taken to carry sent[k]. Every latency in
    min_latency..max_latency is tried and the one with the fewest errors is
    kept (the smallest on a tie). Works on level indices or on bits.
    """
    sent = as_integers(sent, "sent", -np.inf, np.inf)
    received = as_integers(received, "received", -np.inf, np.inf)
    first = as_count(first, "first")
    count = as_count(count, "count", minimum=1)
    min_latency = as_count(min_latency, "min_latency", minimum=-first)
    max_latency = as_count(max_latency, "max_latency", minimum=min_latency)
    if first + count > sent.size:
        raise ValueError(f"window {first}..{first + count} does not fit {sent.size} sent symbols")
    needed = first + count + max_latency
    if received.size < needed:
        raise ValueError(f"received has {received.size} symbols, {needed} are needed")

    reference = sent[first:first + count]
    best = None
    for latency in range(min_latency, max_latency + 1):
        start = first + latency
        errors = int(np.count_nonzero(received[start:start + count] != reference))
        if best is None or errors < best.errors:
            best = Comparison(errors, int(count), latency)
    return best
