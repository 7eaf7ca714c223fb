import numpy as np

from latrel.checks import as_time_axis, as_vector

RISING = 1
FALLING = -1


def _waveform(time, values):
    time = as_time_axis(time)
    values = as_vector(values, "values", length=time.size)
    return time, values


def value_at(time, values, instants):
    """Linearly interpolated values at the given instants, all inside the record."""
    time, values = _waveform(time, values)
    instants = as_vector(np.atleast_1d(instants), "instants")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError("an instant lies outside the simulated time")
    return np.interp(instants, time, values)


def crossings(time, values, threshold, direction=None):
    """Times where values cross threshold, and +1 (rising) or -1 (falling) for each.

    direction limits the result to RISING or FALLING crossings. A sample
    exactly on the threshold counts as below it.
    """
    time, values = _waveform(time, values)
    if direction not in (None, RISING, FALLING):
        raise ValueError("direction must be None, RISING or FALLING")
    if not np.isfinite(threshold):
        raise ValueError("threshold must be finite")

    above = values > threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    times = []
    senses = []
    for k in changes:
        v0, v1 = values[k], values[k + 1]
        t = time[k] if v1 == v0 else time[k] + (threshold - v0) * (time[k + 1] - time[k]) / (v1 - v0)
        times.append(t)
        senses.append(RISING if above[k + 1] else FALLING)

    times = np.array(times, dtype=float)
    senses = np.array(senses, dtype=int)
    if direction is not None:
        keep = senses == direction
        times, senses = times[keep], senses[keep]
    return times, senses


def logic_values(time, values, instants, vdd, band=None):
    """Logic value (0 or 1) of a node at the instants against vdd/2.

    With band set, a sample within band volts of vdd/2 raises ValueError,
    because such a node is undecided rather than a 0 or a 1.
    """
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError("vdd must be positive")
    sampled = value_at(time, values, instants)
    threshold = vdd / 2
    if band is not None:
        if not np.isfinite(band) or band <= 0:
            raise ValueError("band must be positive")
        undecided = np.flatnonzero(np.abs(sampled - threshold) < band)
        if undecided.size:
            first = undecided[0]
            raise ValueError(f"{undecided.size} samples undecided, first at instant index {first} "
                             f"({sampled[first]:.3f} V against {threshold:.3f} V)")
    return (sampled > threshold).astype(np.uint8)
