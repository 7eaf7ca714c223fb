from dataclasses import dataclass

import numpy as np

from latrel.checks import as_indices, as_integers, as_time_axis, as_vector
from latrel.waveform import value_at


@dataclass(frozen=True)
class Eyes:
    heights: np.ndarray     # eyes 0|1, 1|2, 2|3
    centres: np.ndarray
    smallest: float
    middle: float

    def centre_offsets(self, thresholds):
        """Distance of each eye centre above its threshold."""
        thresholds = as_vector(thresholds, "thresholds", length=3)
        return self.centres - thresholds


def eye_heights(samples, indices):
    """Vertical eye openings from differential samples and the sent level index of each.

    Each eye is the lowest sample of its upper level minus the highest sample
    of its lower level, negative when the eye is closed.
    """
    samples = as_vector(samples, "samples")
    indices = as_indices(indices)
    if indices.size != samples.size:
        raise ValueError(f"{samples.size} samples but {indices.size} level indices")
    missing = [level for level in range(4) if not np.any(indices == level)]
    if missing:
        raise ValueError(f"no samples of level index {missing}, so its eyes cannot be measured")

    lowest = np.array([samples[indices == level].min() for level in range(4)])
    highest = np.array([samples[indices == level].max() for level in range(4)])
    heights = lowest[1:] - highest[:-1]
    centres = (lowest[1:] + highest[:-1]) / 2
    return Eyes(heights, centres, float(heights.min()), float(heights[1]))


def phase_scan(time, waveforms, edges, indices, offsets):
    """Smallest eye against a common shift of every sampling instant.

    waveforms, edges and indices hold one entry per half: the differential
    slicer input, that half's clock edges, and the sent level index at each
    edge. offsets are the shifts (s) added to every edge.
    """
    time = as_time_axis(time)
    offsets = as_vector(offsets, "offsets")
    if not len(waveforms) == len(edges) == len(indices) or not waveforms:
        raise ValueError("waveforms, edges and indices need one entry per half")
    levels = np.concatenate([as_indices(level) for level in indices])
    smallest = np.empty(offsets.size)
    for k, offset in enumerate(offsets):
        samples = [value_at(time, waveform, as_vector(edge, "edges") + offset)
                   for waveform, edge in zip(waveforms, edges)]
        smallest[k] = eye_heights(np.concatenate(samples), levels).smallest
    return smallest


def timing_margins(offsets, smallest):
    """Early and late shift from offset 0 at which the smallest eye closes.

    The closing point is interpolated between scan points. An eye closed at
    offset 0 has no margin on either side. An eye still open at an end of the
    scan raises, because the margin on that side was not found.
    """
    offsets = as_vector(offsets, "offsets", minimum_length=2)
    smallest = as_vector(smallest, "smallest", length=offsets.size)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise")
    if not offsets[0] < 0 < offsets[-1]:
        raise ValueError("the scan must span offset 0")
    at_zero = float(np.interp(0.0, offsets, smallest))
    if at_zero <= 0:
        return 0.0, 0.0

    def closing(side):
        order = np.flatnonzero(offsets > 0) if side > 0 else np.flatnonzero(offsets < 0)[::-1]
        previous_offset, previous_height = 0.0, at_zero
        for k in order:
            if smallest[k] <= 0:
                fraction = previous_height / (previous_height - smallest[k])
                return abs(previous_offset + fraction * (offsets[k] - previous_offset))
            previous_offset, previous_height = offsets[k], smallest[k]
        raise ValueError(f"the eye is still open at the {'late' if side > 0 else 'early'} end of the scan")

    return closing(-1), closing(+1)


@dataclass(frozen=True)
class Disagreement:
    offset: float           # scan offset of the largest disagreement
    model: float
    lane: float
    pct: float              # |model - lane| over the lane's eye at offset 0
    compared: int           # scan points where the lane's eye is open


def scan_disagreement(offsets, lane, model, side=0):
    """Largest difference of two phase scans over the points where the lane's eye is open.

    Each difference is taken in percent of the lane's eye at offset 0, the phase at which model
    agreement is judged, so a point near closing weighs no more than one at the centre. A negative
    side keeps the offsets up to 0 and a positive one those from 0.
    """
    offsets = as_vector(offsets, "offsets", minimum_length=2)
    lane = as_vector(lane, "lane scan", length=offsets.size)
    model = as_vector(model, "model scan", length=offsets.size)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise")
    if not offsets[0] <= 0 <= offsets[-1]:
        raise ValueError("the scan must span offset 0")
    at_zero = float(np.interp(0.0, offsets, lane))
    if at_zero <= 0:
        raise ValueError("the lane's eye is closed at offset 0")
    if side not in (-1, 0, 1):
        raise ValueError(f"side must be -1, 0 or 1, got {side!r}")
    open_points = np.flatnonzero((lane > 0) & (side * offsets >= 0))
    worst = open_points[int(np.argmax(np.abs(model[open_points] - lane[open_points])))]
    return Disagreement(float(offsets[worst]), float(model[worst]), float(lane[worst]),
                        float(100 * abs(model[worst] - lane[worst]) / at_zero), int(open_points.size))


def sampling_error(instants, arrival, unit_interval):
    """Median of how far sampling instants fall from arrival plus whole UIs, in -UI/2..UI/2."""
    instants = as_vector(instants, "instants")
    if not (np.isfinite(arrival) and np.isfinite(unit_interval) and unit_interval > 0):
        raise ValueError("the arrival must be finite and the UI positive")
    errors = np.mod(instants - arrival + unit_interval / 2, unit_interval) - unit_interval / 2
    return float(np.median(errors))


@dataclass(frozen=True)
class Trip:
    below: float            # input on the low side of the split
    above: float            # input on the high side
    disagreements: int      # decisions that the split contradicts

    @property
    def middle(self):
        return (self.below + self.above) / 2

    @property
    def span(self):
        return self.above - self.below


def slicer_trip(inputs, decisions):
    """Where a slicer trips, from its sampled inputs and its decisions on them (1 above the trip).

    Every split between two neighbouring inputs counts the decisions that it contradicts, a 1 below it
    or a 0 above it. The trip lies in the split with the fewest, the widest one on a tie. With no
    contradiction that split is the gap from the highest input decided 0 to the lowest decided 1.
    """
    inputs = as_vector(inputs, "slicer inputs", minimum_length=2)
    decisions = as_integers(decisions, "slicer decisions", 0, 1, minimum_length=2)
    if decisions.size != inputs.size:
        raise ValueError(f"{inputs.size} inputs but {decisions.size} decisions")
    order = np.argsort(inputs, kind="stable")
    inputs, decisions = inputs[order], decisions[order]

    # Contradictions of the split after each input: ones at or below it, zeros above it
    ones_below = np.cumsum(decisions)[:-1]
    zeros_above = np.cumsum((1 - decisions)[::-1])[::-1][1:]
    count = ones_below + zeros_above
    valid = inputs[1:] > inputs[:-1]
    outside = min(int(np.count_nonzero(decisions == 0)), int(np.count_nonzero(decisions == 1)))
    if not valid.any() or count[valid].min() >= outside:
        raise ValueError("no split between the inputs explains the decisions better than a trip outside them")
    best = np.flatnonzero(valid & (count == count[valid].min()))
    widths = inputs[best + 1] - inputs[best]
    split = best[int(np.argmax(widths))]
    return Trip(float(inputs[split]), float(inputs[split + 1]), int(count[split]))
