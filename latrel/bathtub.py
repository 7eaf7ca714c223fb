import json
from dataclasses import dataclass
from math import floor, isfinite
from pathlib import Path

import numpy as np

from latrel.model import (AGGRESSORS, DER_JITTER_UI, DER_NOISE_MV, HALVES, JITTER_SPAN, JITTER_STEP, LEVELS,
                          PDF_BIN_MV, interference_distribution, nearest_tap_codes, sample, symbol_error)

SCAN_FORMAT = "latrel-bathtub-1"
SCAN_SPAN_UI = 0.5              # phases scanned either side of the lane's own
FALLBACK_STEPS = 2              # fine-grid steps a phase step when there is no jitter to set it


# RECEIVER SETTINGS

@dataclass(frozen=True)
class Settings:
    tap_codes: dict                 # half: tap code
    thresholds_mv: dict             # half: the three data thresholds, low to high


def nominal_settings(model, setting, delay, skews):
    """Tap codes and midway thresholds that the error ratio estimate holds for a sampling delay."""
    blocks = model.blocks
    samples, cursor = model.per_ui(setting, delay, skews)
    codes, thresholds = {}, {}
    for half in HALVES:
        victim = blocks.outer_level * samples["victim"][half]
        if cursor + 1 >= victim.size:
            raise ValueError("the sampling delay leaves no first post-cursor in the record")
        codes[half] = int(nearest_tap_codes(victim[cursor + 1], blocks.tap_outer_mv)[0])
        thresholds[half] = victim[cursor] * (LEVELS[1:] + LEVELS[:-1]) / 2
    return Settings(codes, thresholds)


# STATISTICAL EYE AT ONE INSTANT

class Interference:
    """Interference distribution of each half at any sampling instant, with a tap code held.

    An instant t samples the victim at t + k UI for every whole UI of the record, so a phase before
    the pulse starts sees the previous symbol as interference, as the slicer would.
    """

    def __init__(self, model, setting, skew_a, skew_b, bin_mv=PDF_BIN_MV):
        self.model = model
        self.responses = model.responses(setting)
        self.skews = {"a": model._check_skew(skew_a, "skew_a"), "b": model._check_skew(skew_b, "skew_b")}
        self.bin_mv = bin_mv
        blocks = model.blocks
        self.end = (self.responses["victim"][HALVES[0]].size - 1) * blocks.time_step

    def instants(self, instant):
        """Sampling instants once a UI through the record and the index of the cursor among them."""
        ui = self.model.blocks.unit_interval
        slack = 1e-3 * self.model.blocks.time_step
        if not (isfinite(instant) and -ui < instant <= self.end):
            raise ValueError(f"sampling instant {instant!r} lies outside the record")
        cursor = max(0, int(floor((instant + slack) / ui)))
        count = cursor + int(floor((self.end - instant + slack) / ui)) + 1
        return np.minimum(instant + (np.arange(count) - cursor) * ui, self.end), cursor

    def at(self, half, tap_code, instant):
        """Cursor in mV per V at the instant, and the values and probabilities of the interference."""
        blocks = self.model.blocks
        instants, cursor = self.instants(instant)
        victim = sample(self.responses["victim"][half], blocks.time_step, instants)
        interference = np.delete(victim, cursor)
        if cursor < interference.size:
            interference[cursor] -= blocks.tap_outer_mv[tap_code] / blocks.outer_level
        for name in AGGRESSORS:
            aggressor = sample(self.responses[name][half], blocks.time_step, instants - self.skews[name])
            interference = np.concatenate((interference, aggressor))
        values, probability = interference_distribution(interference, blocks.outer_level * LEVELS, self.bin_mv)
        return float(victim[cursor]), values, probability

    def error(self, half, tap_code, instant, thresholds_mv, noise_mv):
        """Symbol error ratio of one half at one instant with no jitter."""
        cursor, values, probability = self.at(half, tap_code, instant)
        levels_mv = cursor * self.model.blocks.outer_level * LEVELS
        return symbol_error(levels_mv, np.asarray(thresholds_mv, dtype=float), values, probability, noise_mv)


def jitter_grid():
    """Offsets in grid steps and the Gaussian weights that the error ratio estimate integrates over."""
    spread = np.arange(-JITTER_SPAN, JITTER_SPAN + JITTER_STEP / 2, JITTER_STEP)
    weights = np.exp(-spread ** 2 / 2)
    return np.rint(spread / JITTER_STEP).astype(int), weights / weights.sum()


# THE SCAN

@dataclass(frozen=True)
class Scan:
    offsets: np.ndarray             # sampling phase against the lane's own, s
    error_ratio: np.ndarray         # mean of the halves
    halves: dict                    # half: error ratio
    eye_mv: np.ndarray              # smallest eye by peak distortion with the tap codes held
    held_mv: np.ndarray             # the same eye held over the timing window
    settings: Settings


def error_scan(model, setting, skew_a, skew_b, delay, settings=None, span_ui=SCAN_SPAN_UI, noise_mv=DER_NOISE_MV,
               jitter_ui=DER_JITTER_UI, bin_mv=PDF_BIN_MV):
    """Error ratio and eye against sampling phase, with the tap codes and thresholds of delay held.

    Phases lie on the jitter grid (sigma / 8), so the error ratio at offset 0 is the error ratio
    estimate of the model at delay. Without jitter the grid is two fine-grid steps.
    """
    blocks = model.blocks
    if not (noise_mv > 0 and jitter_ui >= 0):
        raise ValueError("the noise must be positive and the jitter not negative")
    if not 0 < span_ui <= 1:
        raise ValueError("the scan must span 0..1 UI either side")
    interference = Interference(model, setting, skew_a, skew_b, bin_mv)
    skews = interference.skews
    if settings is None:
        settings = nominal_settings(model, setting, delay, skews)

    if jitter_ui > 0:
        step = jitter_ui * blocks.unit_interval * JITTER_STEP
        shifts, weights = jitter_grid()
    else:
        step = FALLBACK_STEPS * blocks.time_step
        shifts, weights = np.zeros(1, dtype=int), np.ones(1)
    reach = int(floor(span_ui * blocks.unit_interval / step + 1e-9))
    phases = np.arange(-reach, reach + 1)
    grid = np.arange(phases[0] + shifts.min(), phases[-1] + shifts.max() + 1)

    halves = {}
    for half in HALVES:
        raw = np.array([interference.error(half, settings.tap_codes[half], delay + index * step,
                                           settings.thresholds_mv[half], noise_mv)
                        for index in grid])
        kernel = weights[::-1]
        halves[half] = np.convolve(raw, kernel, mode="valid")
    offsets = step * phases

    delays, eye, _ = model.eye_against_delay(setting, skews["a"], skews["b"], settings.tap_codes)
    held = model.held(eye)
    eye_mv = np.interp(delay + offsets, delays, eye, left=np.nan, right=np.nan)
    held_mv = np.interp(delay + offsets, delays, np.where(np.isfinite(held), held, np.nan), left=np.nan,
                        right=np.nan)
    return Scan(offsets, (halves["e"] + halves["o"]) / 2, halves, eye_mv, held_mv, settings)


def opening(offsets, error_ratio, target):
    """Width of the phase span around offset 0 where the error ratio stays at or below target, in s."""
    offsets, error_ratio = np.asarray(offsets), np.asarray(error_ratio)
    centre = int(np.argmin(np.abs(offsets)))
    if error_ratio[centre] > target:
        return 0.0
    low = centre
    while low > 0 and error_ratio[low - 1] <= target:
        low -= 1
    high = centre
    while high < offsets.size - 1 and error_ratio[high + 1] <= target:
        high += 1
    return float(offsets[high] - offsets[low])


# SCAN FILES

def scan_record(corner, setting, skew_a, skew_b, delay, unit_interval, scan, noise_mv=DER_NOISE_MV,
                jitter_ui=DER_JITTER_UI, extra=None):
    """The scan as a JSON-ready dict (format latrel-bathtub-1)."""
    def listed(values):
        return [None if not np.isfinite(value) else float(value) for value in values]

    record = {"format": SCAN_FORMAT, "corner": corner, "boost": int(setting[0]), "lfeq": int(setting[1]),
              "skew_a_s": float(skew_a),
              "skew_b_s": float(skew_b), "delay_s": float(delay), "unit_interval_s": float(unit_interval),
              "noise_mv": float(noise_mv), "jitter_ui": float(jitter_ui),
              "tap_codes": {half: int(code) for half, code in scan.settings.tap_codes.items()},
              "thresholds_mv": {half: [float(value) for value in values]
                                for half, values in scan.settings.thresholds_mv.items()},
              "offsets_s": [float(value) for value in scan.offsets],
              "error_ratio": [float(value) for value in scan.error_ratio],
              "error_ratio_halves": {half: [float(value) for value in values] for half, values in scan.halves.items()},
              "eye_mv": listed(scan.eye_mv), "held_mv": listed(scan.held_mv)}
    record.update(extra or {})
    return record


def check_scan(record, where="scan"):
    """Validate a scan dict and return it with numpy arrays in place of its lists."""
    if not isinstance(record, dict):
        raise ValueError(f"{where} is not a mapping")
    if record.get("format") != SCAN_FORMAT:
        raise ValueError(f"{where} format is {record.get('format')!r}, not {SCAN_FORMAT!r}")
    for key in ("corner", "boost", "lfeq", "skew_a_s", "skew_b_s", "delay_s", "unit_interval_s", "noise_mv", "jitter_ui",
                "offsets_s", "error_ratio", "eye_mv", "held_mv"):
        if key not in record:
            raise ValueError(f"{where} has no {key!r}")
    if not isinstance(record["corner"], str) or not record["corner"]:
        raise ValueError(f"{where}.corner must be a name")
    for key in ("skew_a_s", "skew_b_s", "delay_s", "unit_interval_s", "noise_mv", "jitter_ui"):
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not isfinite(value):
            raise ValueError(f"{where}.{key} must be a finite number, got {value!r}")
    if record["unit_interval_s"] <= 0:
        raise ValueError(f"{where}.unit_interval_s must be positive")
    checked = dict(record)
    try:
        offsets = np.asarray(record["offsets_s"], dtype=float)
        ratio = np.asarray(record["error_ratio"], dtype=float)
        eye = np.asarray([np.nan if value is None else value for value in record["eye_mv"]], dtype=float)
        held = np.asarray([np.nan if value is None else value for value in record["held_mv"]], dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{where} holds a curve that is not numeric") from exc
    if offsets.ndim != 1 or offsets.size < 3:
        raise ValueError(f"{where}.offsets_s must list three or more phases")
    if {ratio.shape, eye.shape, held.shape} != {offsets.shape}:
        raise ValueError(f"{where} curves differ in length from its {offsets.size} phases")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise ValueError(f"{where}.offsets_s must rise")
    if not np.any(np.abs(offsets) < 1e-3 * np.min(np.diff(offsets))):
        raise ValueError(f"{where}.offsets_s must hold the lane's own phase, 0")
    if not np.all(np.isfinite(ratio)) or np.any(ratio < 0) or np.any(ratio > 1):
        raise ValueError(f"{where}.error_ratio must lie in 0..1")
    checked.update(offsets_s=offsets, error_ratio=ratio, eye_mv=eye, held_mv=held)
    return checked


def read_scan(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no scan file {path}")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path} is not JSON: {exc}") from exc
    return check_scan(record, str(path))
