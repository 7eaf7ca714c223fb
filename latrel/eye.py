from dataclasses import dataclass

import numpy as np

from latrel.checks import as_indices, as_vector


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
