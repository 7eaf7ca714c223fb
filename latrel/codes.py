from dataclasses import dataclass

import numpy as np

from latrel.checks import as_count, as_time_axis, as_vector
from latrel.transmitter import SYMBOL_PERIOD

TAP_CODES = 32
DAC_CODES = 256
DAC_LOW = -128
DAC_HIGH = 127
SLICERS = ("t0", "t1", "t2", "error")
THRESHOLD_FRACTIONS = np.array([-2 / 3, 0.0, 2 / 3, 1.0])    # of dLev


@dataclass(frozen=True)
class Cursor:
    time: float             # peak on the given time axis
    delay: float            # peak after the pulse start
    samples: np.ndarray     # response at the peak +- whole UIs
    cursor: int             # index of the peak in samples


def cursor_timing(time, response, pulse_start, unit_interval=SYMBOL_PERIOD, precursors=1, postcursors=4,
                  resolution=1e-12, plateau=None):
    """Find the cursor of a pulse response and sample the response once a UI around it.

    The cursor is the peak, or with plateau (a fraction such as 0.95) the
    middle of the span around the peak where the response stays above that
    fraction of the peak. A CTLE that leaves a flat-topped pulse puts its
    peak anywhere on the top, and the middle keeps the most timing margin.
    delay is the time from the start of the transmitted pulse to the cursor,
    which is the sampling phase the bench applies to its clock sources.
    """
    time = as_time_axis(time)
    response = as_vector(response, "response", length=time.size)
    if not (np.isfinite(unit_interval) and unit_interval > 0 and np.isfinite(resolution) and resolution > 0):
        raise ValueError("unit_interval and resolution must be positive")
    if not np.isfinite(pulse_start) or not time[0] <= pulse_start < time[-1]:
        raise ValueError("pulse_start lies outside the record")
    precursors = as_count(precursors, "precursors")
    postcursors = as_count(postcursors, "postcursors", minimum=1)

    # Peak on a uniform grid, since simulator steps are uneven
    grid = np.arange(pulse_start, time[-1], resolution)
    values = np.interp(grid, time, response)
    peak = int(np.argmax(values))
    if values[peak] <= 0:
        raise ValueError("the pulse response has no positive peak")
    if peak == grid.size - 1:
        raise ValueError("the pulse response still rises at the end of the record")
    peak_time = float(grid[peak])
    if plateau is not None:
        if not (np.isfinite(plateau) and 0 < plateau < 1):
            raise ValueError("plateau must be a fraction between 0 and 1")
        above = values >= plateau * values[peak]
        first = peak
        while first > 0 and above[first - 1]:
            first -= 1
        last = peak
        while last < grid.size - 1 and above[last + 1]:
            last += 1
        if last == grid.size - 1:
            raise ValueError("the pulse response stays on its top to the end of the record")
        peak_time = float((grid[first] + grid[last]) / 2)

    instants = peak_time + unit_interval * np.arange(-precursors, postcursors + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the record is too short for the requested cursors")
    samples = np.interp(instants, time, response)
    return Cursor(peak_time, peak_time - float(pulse_start), samples, int(precursors))


@dataclass(frozen=True)
class HalfCodes:
    tap_code: int
    tap_saturated: bool     # target beyond the tap DAC at either end
    tap_target_mv: float
    tap_mv: float
    dlev_mv: float
    threshold_targets_mv: np.ndarray    # t0, t1, t2, error slicer
    threshold_codes: np.ndarray
    decision_points_mv: np.ndarray      # DAC threshold at the code plus slicer offset


def _rising_curve(values, name, length):
    curve = as_vector(values, name, length=length)
    if curve[-1] <= curve[0]:
        raise ValueError(f"{name} does not rise with code; check its sign")
    return curve


def half_codes(pulse_mv, cursor, outer_level, tap_outer_mv, dac_curves_mv, offsets_mv):
    """First codes for one half from its block simulations.

    pulse_mv is the summer output (differential mV) sampled once a UI for a
    one-UI transmitted pulse, divided by the pulse height in volts. outer_level
    is the transmitter's outer level in those volts, so the outer cursor is
    outer_level * pulse_mv[cursor]. tap_outer_mv holds the outer-symbol tap
    contribution for codes 0..31. dac_curves_mv has one 256-point
    code-to-threshold curve per slicer (t0, t1, t2, error), index code + 128,
    and offsets_mv the input-referred slicer offsets, so a decision flips at
    input = threshold + offset.
    """
    pulse = as_vector(pulse_mv, "pulse_mv", minimum_length=2)
    cursor = as_count(cursor, "cursor")
    if cursor >= pulse.size - 1:
        raise ValueError("the cursor and its first post-cursor must both lie in pulse_mv")
    if not np.isfinite(outer_level) or outer_level <= 0:
        raise ValueError("outer_level must be positive")
    tap_curve = _rising_curve(tap_outer_mv, "tap_outer_mv", TAP_CODES)
    try:
        curves = np.asarray(dac_curves_mv, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError("dac_curves_mv is not numeric") from exc
    if curves.shape != (len(SLICERS), DAC_CODES):
        raise ValueError(f"dac_curves_mv must have shape (4, 256), got {curves.shape}")
    curves = np.array([_rising_curve(curve, f"DAC curve of slicer {name}", DAC_CODES)
                       for curve, name in zip(curves, SLICERS)])
    offsets = as_vector(offsets_mv, "offsets_mv", length=len(SLICERS))

    # Cursor and first tap
    dlev = outer_level * pulse[cursor]
    if dlev <= 0:
        raise ValueError(f"the cursor is not positive ({dlev:.1f} mV)")
    tap_target = outer_level * pulse[cursor + 1]
    tap_code = int(np.argmin(np.abs(tap_curve - tap_target)))
    tap_saturated = bool(tap_target > tap_curve[-1] or tap_target < tap_curve[0])

    # Thresholds through each slicer's own DAC
    targets = THRESHOLD_FRACTIONS * dlev
    codes = np.empty(len(SLICERS), dtype=np.int64)
    for k, name in enumerate(SLICERS):
        wanted = targets[k] - offsets[k]
        code = int(np.argmin(np.abs(curves[k] - wanted))) + DAC_LOW
        if code <= DAC_LOW or code >= DAC_HIGH:
            raise ValueError(f"slicer {name} needs {wanted:.1f} mV, which reaches the DAC rail "
                             f"(code {code})")
        codes[k] = code
    decision_points = curves[np.arange(len(SLICERS)), codes - DAC_LOW] + offsets

    return HalfCodes(tap_code, tap_saturated, float(tap_target), float(tap_curve[tap_code]), float(dlev),
                     targets, codes, decision_points)
