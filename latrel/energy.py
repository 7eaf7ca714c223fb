import numpy as np

from latrel.checks import as_count, as_time_axis, as_vector


def supply_energy(time, source_current, voltage, start, stop):
    """Energy in joules delivered by a supply over start..stop (trapezoidal).

    source_current is the ngspice branch current of the supply source, which
    flows into its positive terminal and is negative while the source
    delivers power, so the delivered power is -v*i. voltage is a number or a
    vector on the same time axis. A window in which the supply takes in net
    energy raises, because it almost always means a sign or probe mistake.
    """
    time = as_time_axis(time)
    current = as_vector(source_current, "source_current", length=time.size)
    if np.ndim(voltage) == 0:
        volts = as_vector([voltage], "voltage")[0] * np.ones(time.size)
    else:
        volts = as_vector(voltage, "voltage", length=time.size)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError("the window must have stop after start")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the simulated time")

    power = -volts * current

    # Window edges interpolated, samples inside kept
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    energy = float(np.trapezoid(p, t))
    if energy <= 0:
        raise ValueError(f"the supply takes in {-energy:.3e} J over the window; check the current's sign")
    return energy


def picojoules_per_bit(energy, bits):
    bits = as_count(bits, "bits", minimum=1)
    if not np.isfinite(energy) or energy <= 0:
        raise ValueError("energy must be positive")
    return energy / bits * 1e12
