import argparse
import json
import sys
from dataclasses import dataclass
from math import floor, isfinite
from pathlib import Path

import numpy as np
from scipy.ndimage import minimum_filter1d
from scipy.special import erfc

from latrel.checks import as_count, as_indices, as_vector
from latrel.eye import eye_heights

BLOCKS_FORMAT = "latrel-blocks-2"
PARAMETERS_FORMAT = "latrel-lane-model-2"
HALVES = ("e", "o")
AGGRESSORS = ("a", "b")
BOOSTS = 4
LFEQS = 4
SETTINGS = tuple((boost, lfeq) for boost in range(BOOSTS) for lfeq in range(LFEQS))
TAP_CODES = 32
DAC_CODES = 256
DAC_LOW = -128
SLICERS = 4
RECORD_UIS = 16
# A ratio outside this range is no shelf of a few dB, so the sweep that gave it is wrong
LFEQ_RATIO_BOUNDS = (0.1, 10.0)
LFEQ_REFERENCE_TOLERANCE = 1e-9
LEVELS = np.array([-1.0, -1 / 3, 1 / 3, 1.0])     # of the outer level, index 0..3

# FIXED IMPAIRMENTS
# Each is a shift of the sample or the decision point that can fall on either side of an eye, so
# the budget takes it twice from the eye height.
KICKBACK_MV = 8.5               # largest summer kick of the five corners on the kickback bench
OFFSET_RESIDUAL_LSB = 1.0       # the zero-code search resolves the flip point to one code
THRESHOLD_LSB = 1.0             # rounding of the scaled levels and DAC INL
LSB_CODES = (-100, 100)         # span over which a DAC step is averaged

# First-tap transient, from the tap step deck of the block simulations
TAP_STEP_SETTLED = 100e-12      # end of each record, averaged for its settled level
TAP_STEP_SHORTEST = 0.5         # of a UI

# SWEEPS AND FIGURES
SKEW_STEPS = 32                 # grid of each aggressor skew across one UI, 25 ps at 1.25 GBd
POSTCURSOR_RATIOS = (0.75, 0.85, 1.0)
EVENT_SER = 1e-3
EVENT_SYMBOLS = 1 << 21
EVENT_SEED = 1
DER_NOISE_MV = 2.0
DER_JITTER_UI = 0.02
JITTER_SPAN = 7.0              # jitter integrated over +-7 sigma
JITTER_STEP = 0.125            # in steps of sigma / 8
PDF_BIN_MV = 0.01
# Least-estimate phase: a coarse search around the held-eye phase, then a fine one around its least
COARSE_BIN_MV = 0.05
COARSE_JITTER_STEP = 0.5        # sigma / 2: at tt the coarse estimates moved by at most 2 % and kept their least
COARSE_STEP = 50e-12
COARSE_REACH = 300e-12
FINE_STEP = 10e-12
FINE_REACH = 40e-12
BRINGUP_NOISE_MV = 2.0
# First-tap loop, clock edge to the other half's summer settled within 10 %, against the slicer's
# overdrive at ss_cold on the schematics (design review, row W13)
LOOP_OVERDRIVE_MV = (0.1, 0.5, 2.0, 8.0, 20.0)
LOOP_SETTLE_PS = (864.0, 626.0, 502.0, 420.0, 386.0)
# The phase must keep its eye over three sigma of the jitter that the error ratio estimate assumes,
# so a narrow spike of eye on a pulse edge never wins over the top of the pulse.
TIMING_WINDOW_UI = 3 * DER_JITTER_UI


# BLOCK RESULTS

@dataclass(frozen=True)
class Blocks:
    corner: str
    vdd: float
    unit_interval: float
    outer_level: float
    time_step: float
    victim: list            # [boost][half], summer output mV per V of pulse at lfeq 0, fine grid from the pulse start
    aggressor: list         # [boost][aggressor][half], same grid
    lfeq_frequency: np.ndarray
    lfeq_ratio: list        # [boost][lfeq], complex CTLE transfer over its transfer at lfeq 0
    ctle_cm: list
    tap_outer_mv: np.ndarray
    thresholds_mv: dict     # half: (4, 256), index code + 128
    dac_tau: float
    offsets_mv: dict
    clock_insertion: float
    sampling_instant: float
    aperture: float
    term_code: int
    term_ohm: float
    trip_codes: np.ndarray = None   # code sizes at which the StrongARM trip was measured
    trip_ratio: dict = None         # half: trip over DAC voltage at each of trip_codes
    tap_step: dict = None           # code, at_code_mv, at_zero_mv: tap contribution per unit of level after a flip

    @property
    def steps_per_ui(self):
        return int(round(self.unit_interval / self.time_step))

    @property
    def lsb_mv(self):
        """Largest threshold DAC step of the eight, averaged over codes -100..100."""
        low, high = (code - DAC_LOW for code in LSB_CODES)
        steps = [(curves[:, high] - curves[:, low]) / (high - low) for curves in self.thresholds_mv.values()]
        return float(np.max(np.abs(steps)))

    @property
    def tap_polarity(self):
        """+1 when the tap cancels the first post-cursor as its code rises, -1 when it adds to it."""
        return float(np.sign(self.tap_outer_mv[-1] - self.tap_outer_mv[0]))


def _field(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ValueError(f"{where} is not a mapping")
    if key not in mapping:
        raise ValueError(f"{where} has no {key!r}")
    return mapping[key]


def _number(mapping, key, where, positive=False, minimum=None):
    value = _field(mapping, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not isfinite(value):
        raise ValueError(f"{where}.{key} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{where}.{key} must be positive, got {value}")
    if minimum is not None and value < minimum:
        raise ValueError(f"{where}.{key} must be at least {minimum}, got {value}")
    return float(value)


def _per_half(mapping, key, where, **vector_options):
    halves = _field(mapping, key, where)
    if not isinstance(halves, dict) or sorted(halves) != sorted(HALVES):
        raise ValueError(f"{where}.{key} must hold exactly the halves {HALVES}")
    return {half: as_vector(halves[half], f"{where}.{key}.{half}", **vector_options) for half in HALVES}


def _lfeq_ratios(blocks, where):
    entry = _field(blocks, "lfeq_ratio", where)
    where = f"{where}.lfeq_ratio"
    frequency = as_vector(_field(entry, "frequency_hz", where), f"{where}.frequency_hz", minimum_length=2)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{where}.frequency_hz must rise from above 0")
    rows = _field(entry, "boosts", where)
    if not isinstance(rows, list) or len(rows) != BOOSTS:
        raise ValueError(f"{where}.boosts must list {BOOSTS} boost settings")
    ratios = []
    for boost, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != LFEQS:
            raise ValueError(f"{where}.boosts[{boost}] must list {LFEQS} lfeq settings")
        ratios.append([])
        for lfeq, parts in enumerate(row):
            here = f"{where}.boosts[{boost}][{lfeq}]"
            ratio = (as_vector(_field(parts, "re", here), f"{here}.re", length=frequency.size)
                     + 1j * as_vector(_field(parts, "im", here), f"{here}.im", length=frequency.size))
            if not np.all((np.abs(ratio) > LFEQ_RATIO_BOUNDS[0]) & (np.abs(ratio) < LFEQ_RATIO_BOUNDS[1])):
                raise ValueError(f"{here} leaves {LFEQ_RATIO_BOUNDS[0]:g} to {LFEQ_RATIO_BOUNDS[1]:g} in size")
            if lfeq == 0 and np.max(np.abs(ratio - 1)) > LFEQ_REFERENCE_TOLERANCE:
                raise ValueError(f"{here} is not 1, so it is not the reference setting")
            ratios[-1].append(ratio)
    return frequency, ratios


def check_blocks(blocks):
    """Validate a blocks dict (format latrel-blocks-2) and return it as Blocks."""
    where = "blocks"
    if _field(blocks, "format", where) != BLOCKS_FORMAT:
        raise ValueError(f"blocks format is {blocks['format']!r}, not {BLOCKS_FORMAT!r}")
    corner = _field(blocks, "corner", where)
    if not isinstance(corner, str) or not corner:
        raise ValueError("blocks.corner must be a name")
    unit_interval = _number(blocks, "unit_interval_s", where, positive=True)
    time_step = _number(blocks, "time_step_s", where, positive=True)
    steps = unit_interval / time_step
    if abs(steps - round(steps)) > 1e-6 * steps or round(steps) < 8:
        raise ValueError(f"the time step {time_step:g} s must divide the UI {unit_interval:g} s into 8 or more steps")
    shortest = RECORD_UIS * int(round(steps))

    records = _field(blocks, "boosts", where)
    if not isinstance(records, list) or len(records) != BOOSTS:
        raise ValueError(f"blocks.boosts must list {BOOSTS} boost settings")
    victim, aggressor, ctle_cm = [], [], []
    for boost, record in enumerate(records):
        here = f"blocks.boosts[{boost}]"
        victim.append(_per_half(record, "victim_mv_per_v", here, minimum_length=shortest))
        aggressor.append({name: _per_half(record, f"aggressor_{name}_mv_per_v", here, minimum_length=shortest)
                          for name in AGGRESSORS})
        ctle_cm.append(_number(record, "ctle_cm_v", here, positive=True))
        lengths = {response.size for response in victim[-1].values()}
        lengths |= {response.size for name in AGGRESSORS for response in aggressor[-1][name].values()}
        if len(lengths) != 1:
            raise ValueError(f"{here} responses differ in length {sorted(lengths)}")

    thresholds = _field(blocks, "thresholds_mv", where)
    if not isinstance(thresholds, dict) or sorted(thresholds) != sorted(HALVES):
        raise ValueError(f"blocks.thresholds_mv must hold exactly the halves {HALVES}")
    curves = {}
    for half in HALVES:
        try:
            curve = np.asarray(thresholds[half], dtype=float)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"blocks.thresholds_mv.{half} is not numeric") from exc
        if curve.shape != (SLICERS, DAC_CODES) or not np.all(np.isfinite(curve)):
            raise ValueError(f"blocks.thresholds_mv.{half} must be 4 finite curves of 256 codes")
        curves[half] = curve

    lfeq_frequency, lfeq_ratio = _lfeq_ratios(blocks, where)
    trip_codes, trip_ratio = check_trip_ratio(_field(blocks, "trip_ratio", where))
    curves = {half: scale_by_trip(curves[half], trip_codes, trip_ratio[half]) for half in HALVES}

    tap_outer = as_vector(_field(blocks, "tap_outer_mv", where), "blocks.tap_outer_mv", length=TAP_CODES)
    tap_step = None
    if "tap_step" in blocks:
        tap_step = check_tap_step(blocks["tap_step"], tap_outer, time_step, unit_interval)

    term_code = _field(blocks, "term_code", where)
    if isinstance(term_code, bool) or not isinstance(term_code, int) or not 0 <= term_code <= 7:
        raise ValueError(f"blocks.term_code must be a code 0..7, got {term_code!r}")

    result = Blocks(
        corner=corner,
        vdd=_number(blocks, "vdd", where, positive=True),
        unit_interval=unit_interval,
        outer_level=_number(blocks, "outer_level_v", where, positive=True),
        time_step=time_step,
        victim=victim,
        aggressor=aggressor,
        lfeq_frequency=lfeq_frequency,
        lfeq_ratio=lfeq_ratio,
        ctle_cm=ctle_cm,
        tap_outer_mv=tap_outer,
        thresholds_mv=curves,
        dac_tau=_number(blocks, "dac_tau_s", where, positive=True),
        offsets_mv=_per_half(blocks, "offsets_mv", where, length=SLICERS),
        clock_insertion=_number(blocks, "clock_insertion_s", where, minimum=0.0),
        sampling_instant=_number(blocks, "sampling_instant_s", where),
        aperture=_number(blocks, "aperture_s", where, minimum=0.0),
        term_code=term_code,
        term_ohm=_number(blocks, "term_ohm", where, positive=True),
        trip_codes=trip_codes,
        trip_ratio=trip_ratio,
        tap_step=tap_step,
    )
    if result.lsb_mv <= 0:
        raise ValueError("the threshold DACs have no step between codes -100 and 100")
    return result


def check_trip_ratio(entry):
    """Code sizes and each half's trip-to-DAC ratio from a trip_ratio entry."""
    where = "blocks.trip_ratio"
    codes = as_vector(_field(entry, "codes", where), f"{where}.codes", minimum_length=1)
    if np.any(codes <= 0) or np.any(codes >= -DAC_LOW) or np.any(np.diff(codes) <= 0):
        raise ValueError(f"{where}.codes must rise through code sizes 1..127")
    ratios = {half: as_vector(_field(entry, half, where), f"{where}.{half}", length=codes.size) for half in HALVES}
    for half, values in ratios.items():
        if np.any(values < 0.8) or np.any(values > 1.25):
            raise ValueError(f"{where}.{half} must lie in 0.8..1.25, got {values.tolist()}")
    return codes, ratios


def check_tap_step(entry, tap_outer_mv, time_step, unit_interval):
    """The tap step records of a blocks file, the full-code one settling where the tap curve has its code."""
    where = "blocks.tap_step"
    code = _field(entry, "code", where)
    if isinstance(code, bool) or not isinstance(code, int) or not 0 < code < TAP_CODES:
        raise ValueError(f"{where}.code must be a tap code 1..{TAP_CODES - 1}, got {code!r}")
    shortest = int(round(TAP_STEP_SHORTEST * unit_interval / time_step))
    at_code = as_vector(_field(entry, "at_code_mv", where), f"{where}.at_code_mv", minimum_length=shortest)
    at_zero = as_vector(_field(entry, "at_zero_mv", where), f"{where}.at_zero_mv", length=at_code.size)
    settled = int(round(TAP_STEP_SETTLED / time_step))
    end = min(at_code.size, int(round(unit_interval / time_step)))
    swing = at_code[end - settled:end].mean() - at_zero[end - settled:end].mean()
    expected = tap_outer_mv[code] - tap_outer_mv[0]
    if expected == 0 or swing / expected < 0.5 or swing / expected > 2:
        raise ValueError(f"{where} settles {swing:.3f} mV apart at codes {code} and 0, against {expected:.3f} mV "
                         f"on the tap curve")
    return {"code": code, "at_code_mv": at_code, "at_zero_mv": at_zero}


def scale_by_trip(curves, codes, ratios):
    """DAC curves (index code + 128) scaled to the StrongARM's trip, the ratio interpolated over the code's size.

    The StrongARM and DAC trip alike at +code and -code, so one ratio serves both signs and every
    threshold keeps its sign. Beyond the measured codes the nearest ratio holds.
    """
    sizes = np.abs(np.arange(DAC_CODES) + DAC_LOW)
    return np.asarray(curves, dtype=float) * np.interp(sizes, codes, ratios)[None, :]


def read_blocks(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no blocks file {path}")
    try:
        blocks = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ValueError(f"{path.name} is not JSON: {exc}") from exc
    return check_blocks(blocks)


# SAMPLING

def sample(response, time_step, instants):
    """Fine-grid response (grid from the pulse start) at the given instants, 0 before the start."""
    instants = np.asarray(instants, dtype=float)
    end = (response.size - 1) * time_step
    if np.any(instants > end * (1 + 1e-12)):
        raise ValueError(f"an instant lies beyond the {end:.4g} s record")
    grid = time_step * np.arange(response.size)
    return np.interp(instants, grid, response, left=0.0)


def per_ui(response, time_step, unit_interval, delay, skew=0.0):
    """Samples once a UI at delay - skew + (k - cursor) UI for k = 0, 1, ..., cursor = floor(delay / UI).

    delay is the sampling instant after the start of the sampled symbol and skew the lateness of an
    aggressor's symbol clock. The count follows the record at skew 0, so a victim and its aggressors
    sampled at one delay line up.
    """
    end = (response.size - 1) * time_step
    if not (isfinite(delay) and 0 <= delay <= end):
        raise ValueError(f"sampling delay {delay!r} lies outside the record")
    if not (isfinite(skew) and 0 <= skew < unit_interval):
        raise ValueError(f"skew {skew!r} must lie in one UI from 0")
    slack = 1e-3 * time_step
    cursor = int(floor((delay + slack) / unit_interval))
    count = cursor + int(floor((end - delay + slack) / unit_interval)) + 1
    instants = delay - skew + (np.arange(count) - cursor) * unit_interval
    return sample(response, time_step, np.minimum(instants, end)), cursor


def filtered(response, time_step, frequency, ratio):
    """y = IFFT(FFT(x) R(f)) for a response x and a filter R given on a rising frequency grid.

    The record is zero-padded to at least four times its length, so the filter's own tail does not
    wrap onto its start. R is interpolated in log frequency onto the FFT grid and held beyond the
    grid's ends, and it takes the real part of its lowest point at DC.
    """
    size = 1 << int(np.ceil(np.log2(4 * response.size)))
    bins = np.fft.rfftfreq(size, time_step)
    on_bins = np.empty(bins.size, dtype=complex)
    on_bins[0] = ratio[0].real
    on_bins[1:] = (np.interp(np.log(bins[1:]), np.log(frequency), ratio.real)
                   + 1j * np.interp(np.log(bins[1:]), np.log(frequency), ratio.imag))
    on_bins[-1] = on_bins[-1].real
    return np.fft.irfft(np.fft.rfft(response, size) * on_bins, size)[:response.size]


def fold(response, steps_per_ui):
    """Rows of one UI: folded[m, j] is the response m UI and j time steps after the pulse start."""
    rows = response.size // steps_per_ui
    return response[:rows * steps_per_ui].reshape(rows, steps_per_ui)


def nearest_tap_codes(targets_mv, tap_outer_mv):
    targets = np.atleast_1d(np.asarray(targets_mv, dtype=float))
    return np.argmin(np.abs(tap_outer_mv[None, :] - targets[:, None]), axis=1)


def superpose(pulse, cursor, levels):
    """y[n] = sum_k pulse[k] levels[n - k + cursor], the sequence held at its first and last value."""
    pad = pulse.size
    held = np.concatenate((np.full(pad, levels[0]), levels, np.full(pad, levels[-1])))
    start = pad + cursor
    return np.convolve(held, pulse)[start:start + levels.size]


# RESULTS

@dataclass(frozen=True)
class Phase:
    setting: tuple          # boost, lfeq
    skew_a: float
    skew_b: float
    delay: float            # sampling instant after the symbol start at the transmitter
    clock_phase: float      # ck0 source edge after the start of a symbol the even half samples
    eye_mv: float           # smallest eye, both halves, peak distortion
    tap_codes: dict
    held_mv: float = float("nan")   # smallest eye held over the timing window around delay


@dataclass(frozen=True)
class Budget:
    phase: Phase
    limiting_half: str
    cursor_mv: dict                 # outer cursor
    postcursor_ratio: dict          # first post-cursor over cursor, before the tap
    spacing_mv: dict                # eye with no distortion, 2/3 of the outer cursor
    residual_isi_mv: dict           # eye lost to the victim's own ISI after the tap
    crosstalk_mv: dict              # aggressor: half: eye lost
    eyes_mv: np.ndarray             # eyes 0|1, 1|2, 2|3 of the limiting half
    smallest_mv: float
    offset_residual_mv: float       # eye lost, both sides
    threshold_lsb_mv: float
    kickback_mv: float
    eye_after_fixed_mv: float
    timing_span: float              # sampling delays over which the smallest eye stays open
    early_margin: float
    late_margin: float
    aperture: float


@dataclass(frozen=True)
class SkewSweep:
    setting: tuple
    skews: np.ndarray
    eyes_mv: np.ndarray             # [skew A, skew B], smallest eye at the best phase
    delays: np.ndarray
    worst: Phase


@dataclass(frozen=True)
class PhaseSearch:
    delay: float                    # sampling delay of the least estimate on the fine grid
    error_ratio: float
    coarse_delays: np.ndarray
    coarse_error_ratios: np.ndarray
    fine_delays: np.ndarray
    fine_error_ratios: np.ndarray


@dataclass(frozen=True)
class LaneEye:
    eyes: object                    # latrel.eye.Eyes
    samples_mv: np.ndarray
    indices: np.ndarray


@dataclass(frozen=True)
class EventCase:
    half: str
    ratio: float
    tap: float                      # mV per unit of level, sign as the tap acts
    noise_mv: float
    raw_errors: int
    symbols: int
    events: int
    over_two: int

    @property
    def over_two_pct(self):
        return 100.0 * self.over_two / self.events


@dataclass(frozen=True)
class Events:
    cases: list
    worst: EventCase

    @property
    def over_two_pct(self):
        return self.worst.over_two_pct


# THE MODEL

class LaneModel:
    """Peak-distortion budget, sampling phase, worst skew and burst figures of one corner.

    Every method that depends on the CTLE takes a setting, the pair (boost, lfeq).
    """

    def __init__(self, blocks, timing_window_ui=TIMING_WINDOW_UI):
        self.blocks = blocks if isinstance(blocks, Blocks) else check_blocks(blocks)
        if not (isfinite(timing_window_ui) and 0 <= timing_window_ui < 0.5):
            raise ValueError("the timing window must lie in 0..0.5 UI")
        self.window_steps = int(round(timing_window_ui * self.blocks.steps_per_ui))
        self._terms = {}
        self._sweeps = {}
        self._responses = {}

    def _check_setting(self, setting):
        if not isinstance(setting, (tuple, list)) or len(setting) != 2:
            raise ValueError(f"a setting is a (boost, lfeq) pair, got {setting!r}")
        boost, lfeq = as_count(setting[0], "boost"), as_count(setting[1], "lfeq")
        if boost >= BOOSTS or lfeq >= LFEQS:
            raise ValueError(f"boost must be 0..{BOOSTS - 1} and lfeq 0..{LFEQS - 1}, got {boost} and {lfeq}")
        return boost, lfeq

    def responses(self, setting):
        """Victim and aggressor responses of each half at one setting, mV per V on the fine grid.

        lfeq 0 gives the measured records themselves, and every other lfeq filters them by the
        CTLE's transfer over its transfer at lfeq 0.
        """
        setting = self._check_setting(setting)
        if setting not in self._responses:
            blocks = self.blocks
            boost, lfeq = setting
            measured = {"victim": blocks.victim[boost]} | {name: blocks.aggressor[boost][name] for name in AGGRESSORS}
            if lfeq == 0:
                self._responses[setting] = measured
            else:
                ratio = blocks.lfeq_ratio[boost][lfeq]
                self._responses[setting] = {
                    kind: {half: filtered(records[half], blocks.time_step, blocks.lfeq_frequency, ratio)
                           for half in HALVES}
                    for kind, records in measured.items()}
        return self._responses[setting]

    def _check_skew(self, skew, name):
        try:
            skew = float(skew)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{name} must be a number") from exc
        if not (isfinite(skew) and 0 <= skew < self.blocks.unit_interval):
            raise ValueError(f"{name} {skew!r} must lie in one UI from 0")
        return skew

    def _check_taps(self, tap_codes):
        if not isinstance(tap_codes, dict) or sorted(tap_codes) != sorted(HALVES):
            raise ValueError(f"tap codes must map exactly the halves {HALVES}")
        codes = {half: as_count(tap_codes[half], f"tap code {half}") for half in HALVES}
        if max(codes.values()) >= TAP_CODES:
            raise ValueError(f"tap codes must be 0..{TAP_CODES - 1}, got {codes}")
        return codes

    def clock_phase(self, delay):
        """Source phase that puts the slicer's effective sampling instant at delay."""
        return delay - self.blocks.clock_insertion - self.blocks.sampling_instant

    # PEAK DISTORTION ON THE FINE GRID

    def terms(self, setting):
        """Folded responses of one setting, with the aggressors' peak distortion at each phase in the UI.

        Delay index i = c S + j (S steps a UI) puts the cursor on row c and column j of a folded
        response. An aggressor at skew s is sampled at phase (delay - s) mod UI, and its peak
        distortion sums every row of that column, so it depends on nothing else.
        """
        setting = self._check_setting(setting)
        if setting not in self._terms:
            blocks = self.blocks
            responses = self.responses(setting)
            victim = {half: fold(responses["victim"][half], blocks.steps_per_ui) for half in HALVES}
            rows = victim[HALVES[0]].shape[0]
            crosstalk = {name: {half: blocks.outer_level * np.abs(fold(responses[name][half],
                                                                       blocks.steps_per_ui)).sum(axis=0)
                                for half in HALVES}
                         for name in AGGRESSORS}
            delays = blocks.time_step * np.arange((rows - 1) * blocks.steps_per_ui)
            self._terms[setting] = {"victim": victim, "crosstalk": crosstalk, "delays": delays}
        return self._terms[setting]

    def victim_eye(self, setting, tap_codes=None):
        """Eye of each half against sampling delay with the victim's own ISI only.

        The tap takes the code nearest the first post-cursor at each delay unless tap_codes fixes it.
        Returns delays and, per half, the eye, the outer cursor, the tap code and the eye lost to ISI.
        """
        blocks = self.blocks
        terms = self.terms(setting)
        result = {}
        for half in HALVES:
            folded = blocks.outer_level * terms["victim"][half]
            cursor = folded[:-1].reshape(-1)
            post = folded[1:].reshape(-1)
            total = np.tile(np.abs(folded).sum(axis=0), folded.shape[0] - 1)
            if tap_codes is None:
                codes = nearest_tap_codes(post, blocks.tap_outer_mv)
            else:
                codes = np.full(post.size, self._check_taps(tap_codes)[half])
            residual = post - blocks.tap_outer_mv[codes]
            isi = 2 * (total - np.abs(cursor) - np.abs(post) + np.abs(residual))
            result[half] = {"eye": 2 / 3 * cursor - isi, "cursor": cursor, "post": post, "codes": codes,
                            "isi": isi}
        return terms["delays"], result

    def crosstalk_loss(self, setting, name, half, skew, delays):
        """Eye lost to one aggressor at each sampling delay, both sides of the eye."""
        blocks = self.blocks
        phases = blocks.time_step * np.arange(blocks.steps_per_ui)
        worst = self.terms(setting)["crosstalk"][name][half]
        return 2 * np.interp(np.mod(delays - skew, blocks.unit_interval), phases, worst,
                             period=blocks.unit_interval)

    def eye_against_delay(self, setting, skew_a, skew_b, tap_codes=None):
        """Smallest eye of both halves with both aggressors, against sampling delay."""
        skews = {"a": self._check_skew(skew_a, "skew_a"), "b": self._check_skew(skew_b, "skew_b")}
        delays, victim = self.victim_eye(setting, tap_codes)
        eyes = [victim[half]["eye"] - sum(self.crosstalk_loss(setting, name, half, skews[name], delays)
                                          for name in AGGRESSORS)
                for half in HALVES]
        return delays, np.minimum(*eyes), victim

    def held(self, eye):
        """Smallest eye over the timing window around each delay, the record's ends counted as closed."""
        if self.window_steps == 0:
            return eye
        return minimum_filter1d(eye, 2 * self.window_steps + 1, mode="constant", cval=-np.inf)

    def best_phase(self, setting, skew_a, skew_b):
        """Sampling delay that maximizes the smallest eye held over the timing window at this skew pair.

        This is where a CDR with an eye monitor settles.
        """
        setting = self._check_setting(setting)
        delays, eye, victim = self.eye_against_delay(setting, skew_a, skew_b)
        held = self.held(eye)
        best = int(np.argmax(held))
        codes = {half: int(victim[half]["codes"][best]) for half in HALVES}
        return Phase(setting, float(skew_a), float(skew_b), float(delays[best]), self.clock_phase(float(delays[best])),
                     float(eye[best]), codes, float(held[best]))

    def skew_sweep(self, setting, steps=SKEW_STEPS):
        """Best-phase smallest held eye over a grid of both aggressor skews across one UI, and its worst pair.

        The bring-up rounds and the figures ask for the same sweeps, so each is kept once made.
        """
        setting = self._check_setting(setting)
        steps = as_count(steps, "steps", minimum=1)
        if (setting, steps) not in self._sweeps:
            self._sweeps[setting, steps] = self._skew_sweep(setting, steps)
        return self._sweeps[setting, steps]

    def _skew_sweep(self, setting, steps):
        skews = self.blocks.unit_interval * np.arange(steps) / steps
        delays, victim = self.victim_eye(setting)
        losses = {name: {half: [self.crosstalk_loss(setting, name, half, skew, delays) for skew in skews]
                         for half in HALVES}
                  for name in AGGRESSORS}

        eyes = np.empty((steps, steps))
        best = np.empty((steps, steps), dtype=np.int64)
        for a in range(steps):
            with_a = {half: victim[half]["eye"] - losses["a"][half][a] for half in HALVES}
            for b in range(steps):
                eye = self.held(np.minimum(*(with_a[half] - losses["b"][half][b] for half in HALVES)))
                best[a, b] = int(np.argmax(eye))
                eyes[a, b] = eye[best[a, b]]

        a, b = np.unravel_index(int(np.argmin(eyes)), eyes.shape)
        worst = self.best_phase(setting, skews[a], skews[b])
        return SkewSweep(setting, skews, eyes, delays[best], worst)

    def setting_sweep(self, steps=SKEW_STEPS):
        """Skew sweeps of every setting, and the first setting whose worst pair keeps the largest held eye."""
        sweeps = {setting: self.skew_sweep(setting, steps) for setting in SETTINGS}
        best = max(SETTINGS, key=lambda setting: sweeps[setting].worst.held_mv)
        return sweeps, best

    def budget(self, setting, skew_a, skew_b, delay, tap_codes=None):
        """Voltage and timing budget at one setting, skew pair and sampling delay.

        The tap takes the code nearest each half's first post-cursor at delay unless tap_codes
        fixes it. The timing span keeps those codes while the delay moves.
        """
        blocks = self.blocks
        setting = self._check_setting(setting)
        skews = {"a": self._check_skew(skew_a, "skew_a"), "b": self._check_skew(skew_b, "skew_b")}
        delays, victim = self.victim_eye(setting)
        index = int(round(delay / blocks.time_step))
        if not (isfinite(delay) and 0 <= index < delays.size):
            raise ValueError(f"sampling delay {delay!r} lies outside the swept record")
        if tap_codes is None:
            tap_codes = {half: int(victim[half]["codes"][index]) for half in HALVES}
        delays, eye, fixed = self.eye_against_delay(setting, skews["a"], skews["b"], tap_codes)

        # Voltage at delay
        at = np.array([delays[index]])
        crosstalk = {name: {half: float(self.crosstalk_loss(setting, name, half, skews[name], at)[0]) for half in HALVES}
                     for name in AGGRESSORS}
        cursor = {half: float(fixed[half]["cursor"][index]) for half in HALVES}
        isi = {half: float(fixed[half]["isi"][index]) for half in HALVES}
        spacing = {half: 2 / 3 * cursor[half] for half in HALVES}
        distortion = {half: (isi[half] + crosstalk["a"][half] + crosstalk["b"][half]) / 2 for half in HALVES}
        limiting = min(HALVES, key=lambda half: spacing[half] - 2 * distortion[half])
        levels = cursor[limiting] * LEVELS
        eyes = (levels[1:] - distortion[limiting]) - (levels[:-1] + distortion[limiting])
        smallest = float(eyes.min())

        # Fixed impairments
        offset = 2 * OFFSET_RESIDUAL_LSB * blocks.lsb_mv
        threshold = 2 * THRESHOLD_LSB * blocks.lsb_mv
        kickback = 2 * KICKBACK_MV

        # Timing with the codes held
        early, late = open_span(delays, eye, index)

        phase = Phase(setting, skews["a"], skews["b"], float(delays[index]), self.clock_phase(float(delays[index])),
                      float(eye[index]), dict(tap_codes))
        post = {half: float(fixed[half]["post"][index]) / cursor[half] if cursor[half] else float("nan")
                for half in HALVES}
        return Budget(phase, limiting, cursor, post, spacing, isi, crosstalk, eyes, smallest,
                      offset, threshold, kickback, smallest - offset - threshold - kickback,
                      early + late, early, late, blocks.aperture)

    # SAMPLES ONCE A UI

    def per_ui(self, setting, delay, skews=None):
        """Victim and aggressor samples once a UI at one delay, mV per V, and the cursor index."""
        responses = self.responses(setting)
        blocks = self.blocks
        skews = skews or {"a": 0.0, "b": 0.0}
        samples = {"victim": {}}
        for half in HALVES:
            samples["victim"][half], cursor = per_ui(responses["victim"][half], blocks.time_step,
                                                     blocks.unit_interval, delay)
        for name in AGGRESSORS:
            skew = self._check_skew(skews[name], f"skew_{name}")
            samples[name] = {half: per_ui(responses[name][half], blocks.time_step,
                                          blocks.unit_interval, delay, skew)[0]
                             for half in HALVES}
        return samples, cursor

    def tap_course(self, code, after):
        """Tap contribution (mV per unit of level change) at times after the other half's clock crossing.

        It is 0 before the crossing and the tap curve's value from one UI after it or the record's end. The
        switches' charge is the record at code 0, and the DAC current's share follows the full-code record
        scaled to the code.
        """
        blocks = self.blocks
        if blocks.tap_step is None:
            raise ValueError("the blocks hold no tap step records, so the tap's time course is unknown")
        step = blocks.tap_step
        # The record is used for one UI, so this half's own sampling instant always sees the settled tap
        end = min(step["at_code_mv"].size, blocks.steps_per_ui)
        settled = slice(end - int(round(TAP_STEP_SETTLED / blocks.time_step)), end)
        charge = step["at_zero_mv"][:end] - step["at_zero_mv"][settled].mean()
        current = step["at_code_mv"][:end] - step["at_zero_mv"][:end]
        course = charge + blocks.tap_outer_mv[code] * current / current[settled].mean()
        index = np.rint(np.asarray(after, dtype=float) / blocks.time_step).astype(int)
        inside = course[np.clip(index, 0, end - 1)]
        return np.where(index < 0, 0.0, np.where(index >= end, blocks.tap_outer_mv[code], inside))

    def lane_eye(self, setting, delay, victim, aggressors, tap_codes, first_compared, compared, first_half="e",
                 edge=None):
        """Eyes on the lane's own symbols by superposition, measured as latrel.eye measures the lane.

        victim holds the level indices sent on the line. aggressors maps "a" and "b" to (indices,
        skew), or to None for an aggressor that sends its common mode. Symbol n is sampled by
        first_half when n is even and by the other half otherwise, at delay after its start, with
        each half's tap acting on the previous symbol as sent. With edge, the delay at which the
        slicers sample, the tap follows the other half's decisions in time from their clock edges,
        so a delay away from edge reads the summer output as the lane's phase scan reads it.
        """
        blocks = self.blocks
        sent = as_indices(victim, "victim symbols")
        if first_half not in HALVES:
            raise ValueError(f"first_half must be one of {HALVES}")
        first_compared = as_count(first_compared, "first_compared", minimum=1)
        compared = as_count(compared, "compared", minimum=1)
        if first_compared + compared > sent.size:
            raise ValueError("the compared symbols run past the sequence")
        if not isinstance(aggressors, dict) or sorted(aggressors) != sorted(AGGRESSORS):
            raise ValueError(f"aggressors must map exactly {AGGRESSORS}")
        skews, streams = {}, {}
        for name in AGGRESSORS:
            if aggressors[name] is None:
                skews[name], streams[name] = 0.0, None
                continue
            symbols, skew = aggressors[name]
            streams[name] = as_indices(symbols, f"aggressor {name} symbols")
            if streams[name].size != sent.size:
                raise ValueError(f"aggressor {name} sends {streams[name].size} symbols, the victim {sent.size}")
            skews[name] = self._check_skew(skew, f"skew_{name}")
        codes = self._check_taps(tap_codes)
        if edge is not None and not isfinite(edge):
            raise ValueError("the sampling edge must be a finite delay")

        samples, cursor = self.per_ui(setting, delay, skews)
        level_v = blocks.outer_level * LEVELS
        previous = LEVELS[np.concatenate(([sent[0]], sent[:-1]))]
        summed = {}
        for half in HALVES:
            output = superpose(samples["victim"][half], cursor, level_v[sent])
            for name in AGGRESSORS:
                if streams[name] is not None:
                    output += superpose(samples[name][half], cursor, level_v[streams[name]])
            if edge is None:
                summed[half] = output - blocks.tap_outer_mv[codes[half]] * previous
            else:
                summed[half] = output - self._tap_in_time(codes[half], delay - edge, sent)

        other = HALVES[1] if first_half == HALVES[0] else HALVES[0]
        index = np.arange(first_compared, first_compared + compared)
        values = np.where(index % 2 == 0, summed[first_half][index], summed[other][index])
        return LaneEye(eye_heights(values, sent[index]), values, sent[index])

    def _tap_in_time(self, code, offset, sent):
        """Each symbol's tap contribution at offset from its sampling instant, from the other half's flips.

        The other half decided the previous symbol one UI before this half's edge and the next one a UI
        after it. Its tap stood on the symbol before the previous one until that flip.
        """
        blocks = self.blocks
        since = offset + blocks.sampling_instant + blocks.unit_interval
        last, following = self.tap_course(code, [since, since - 2 * blocks.unit_interval])
        held = np.concatenate((sent[:1], sent[:1], sent[:1], sent[:-3]))
        previous = np.concatenate((sent[:1], sent[:-1]))
        following_sent = np.concatenate((sent[1:], sent[-1:]))
        return (blocks.tap_outer_mv[code] * LEVELS[held] + last * (LEVELS[previous] - LEVELS[held])
                + following * (LEVELS[following_sent] - LEVELS[previous]))

    # BURSTS, REACH AND ERROR RATIO

    def event_pulse(self, setting, delay, half, ratio):
        """Per-UI pulse in mV per unit of level with its first post-cursor set to ratio times the cursor."""
        samples, cursor = self.per_ui(setting, delay)
        pulse = samples["victim"][half] * self.blocks.outer_level / 3
        if cursor + 1 >= pulse.size:
            raise ValueError("the sampling delay leaves no first post-cursor in the record")
        if pulse[cursor] <= 0:
            raise ValueError(f"the cursor of half {half} is not positive at delay {delay:.4g} s")
        pulse[cursor + 1] = ratio * pulse[cursor]
        return pulse, cursor

    def precoded_events(self, setting, delay, symbols=EVENT_SYMBOLS, seed=EVENT_SEED, ratios=POSTCURSOR_RATIOS):
        """Share of error events with more than two decoded errors, worst over post-cursor ratio and half.

        The tap matches the first post-cursor in size and takes the sign of the measured tap curve,
        so a tap that adds ISI shows here. Noise is set for a raw symbol error ratio of EVENT_SER, or
        left at 0 when the noiseless ratio is already higher.
        """
        cases = []
        for ratio in ratios:
            for half in HALVES:
                pulse, cursor = self.event_pulse(setting, delay, half, ratio)
                tap = self.blocks.tap_polarity * pulse[cursor + 1]
                cases.append(event_case(half, ratio, pulse, cursor, tap, symbols, seed))
        worst = max(cases, key=lambda case: case.over_two_pct)
        return Events(cases, worst)

    def trained_events(self, setting, delay, tap_codes, symbols=EVENT_SYMBOLS, seed=EVENT_SEED):
        """precoded_events on each half's own pulse at delay, with the tap at the trained codes.

        The pulse keeps its measured first post-cursor, and the tap is what the code puts on the summer,
        sign included. The worse half is reported.
        """
        codes = self._check_taps(tap_codes)
        samples, cursor = self.per_ui(setting, delay)
        cases = []
        for half in HALVES:
            pulse = samples["victim"][half] * self.blocks.outer_level / 3
            if cursor + 1 >= pulse.size:
                raise ValueError("the sampling delay leaves no first post-cursor in the record")
            if pulse[cursor] <= 0:
                raise ValueError(f"the cursor of half {half} is not positive at delay {delay:.4g} s")
            tap = self.blocks.tap_outer_mv[codes[half]] / 3
            cases.append(event_case(half, pulse[cursor + 1] / pulse[cursor], pulse, cursor, tap, symbols, seed))
        worst = max(cases, key=lambda case: case.over_two_pct)
        return Events(cases, worst)

    def reach(self, setting):
        """Tap at code 31 over the largest outer cursor, the peak of either half's pulse response."""
        setting = self._check_setting(setting)
        largest = self.blocks.outer_level * max(self.responses(setting)["victim"][half].max() for half in HALVES)
        if largest <= 0:
            raise ValueError(f"no positive pulse response at setting {setting}")
        return float(self.blocks.tap_outer_mv[-1] / largest)

    def detector_error_ratio(self, setting, delay, skew_a, skew_b, noise_mv=DER_NOISE_MV, jitter_ui=DER_JITTER_UI,
                             bin_mv=PDF_BIN_MV, jitter_step=JITTER_STEP):
        """Estimated symbol error ratio of the slicers from a statistical eye.

        Every other symbol and both aggressors' symbols are independent and uniform over the four
        levels, so the interference at an instant has the distribution of sum_k w_k a_k, built on a
        grid of bin_mv. Gaussian noise of noise_mv rms is added analytically. Gaussian sampling jitter
        of jitter_ui rms is integrated on a grid of sampling offsets, with the tap code and the
        thresholds held at their values for the nominal delay. Thresholds lie midway between the
        cursor-scaled levels with no offset, and the tap cancels on right decisions.
        """
        blocks = self.blocks
        responses = self.responses(setting)
        skews = {"a": self._check_skew(skew_a, "skew_a"), "b": self._check_skew(skew_b, "skew_b")}
        if not (noise_mv > 0 and jitter_ui >= 0):
            raise ValueError("the noise must be positive and the jitter not negative")
        nominal, cursor = self.per_ui(setting, delay, skews)
        if cursor + 1 >= nominal["victim"][HALVES[0]].size:
            raise ValueError("the sampling delay leaves no first post-cursor in the record")
        end = (responses["victim"][HALVES[0]].size - 1) * blocks.time_step
        level_v = blocks.outer_level * LEVELS
        if jitter_ui > 0:
            spread = np.arange(-JITTER_SPAN, JITTER_SPAN + jitter_step / 2, jitter_step)
            weights = np.exp(-spread ** 2 / 2)
            offsets, weights = spread * jitter_ui * blocks.unit_interval, weights / weights.sum()
        else:
            offsets, weights = np.zeros(1), np.ones(1)

        ratios = []
        for half in HALVES:
            outer_cursor = blocks.outer_level * nominal["victim"][half][cursor]
            code = int(nearest_tap_codes(blocks.outer_level * nominal["victim"][half][cursor + 1],
                                         blocks.tap_outer_mv)[0])
            thresholds = outer_cursor * (LEVELS[1:] + LEVELS[:-1]) / 2
            error = 0.0
            for offset, weight in zip(offsets, weights):
                instant = delay + offset
                count = nominal["victim"][half].size
                instants = np.minimum(instant + (np.arange(count) - cursor) * blocks.unit_interval, end)
                victim = sample(responses["victim"][half], blocks.time_step, instants)
                interference = np.delete(victim, cursor)
                interference[cursor] -= blocks.tap_outer_mv[code] / blocks.outer_level
                for name in AGGRESSORS:
                    aggressor = sample(responses[name][half], blocks.time_step, instants - skews[name])
                    interference = np.concatenate((interference, aggressor))
                values, probability = interference_distribution(interference, level_v, bin_mv)
                error += weight * symbol_error(victim[cursor] * level_v, thresholds, values, probability, noise_mv)
            ratios.append(error)
        return float(np.mean(ratios))

    def coarse_least_phase(self, setting, skew_a, skew_b, around):
        """Delay of the least estimate on the coarse grids near around, with the delays and estimates searched.

        The search steps COARSE_STEP over +-COARSE_REACH on a COARSE_BIN_MV grid with the jitter in steps of
        COARSE_JITTER_STEP sigma. Delays that leave no first post-cursor in the record are left out.
        """
        if not isfinite(around):
            raise ValueError(f"the search must start from a delay, got {around!r}")
        count = int(round(COARSE_REACH / COARSE_STEP))
        delays = around + COARSE_STEP * np.arange(-count, count + 1)
        delays = delays[(delays >= 0) & (delays <= self._last_delay(setting))]
        if delays.size == 0:
            raise ValueError(f"no delay within {1e12 * COARSE_REACH:.0f} ps of {1e12 * around:.0f} ps lies in the record")
        ratios = np.array([self.detector_error_ratio(setting, delay, skew_a, skew_b, bin_mv=COARSE_BIN_MV,
                                                     jitter_step=COARSE_JITTER_STEP)
                           for delay in delays])
        return float(delays[int(np.argmin(ratios))]), delays, ratios

    def _last_delay(self, setting):
        return (self.responses(setting)["victim"][HALVES[0]].size - 1) * self.blocks.time_step \
            - 2 * self.blocks.unit_interval

    def least_estimate_phase(self, setting, skew_a, skew_b, around, fine=True):
        """Sampling delay with the least error ratio estimate near around, by a coarse then a fine search.

        The fine search steps FINE_STEP over +-FINE_REACH around the coarse least with the estimate's own
        grids. Without fine, the coarse least is estimated once on the full grids.
        """
        least, coarse, coarse_ratios = self.coarse_least_phase(setting, skew_a, skew_b, around)
        if fine:
            count = int(round(FINE_REACH / FINE_STEP))
            delays = least + FINE_STEP * np.arange(-count, count + 1)
            delays = delays[(delays >= 0) & (delays <= self._last_delay(setting))]
        else:
            delays = np.array([least])
        ratios = np.array([self.detector_error_ratio(setting, delay, skew_a, skew_b) for delay in delays])
        best = int(np.argmin(ratios))
        return PhaseSearch(float(delays[best]), float(ratios[best]), coarse, coarse_ratios, delays, ratios)

    def tap_unsettled(self, setting, delay, skew_a, skew_b, window_mv=None, noise_mv=DER_NOISE_MV, bin_mv=PDF_BIN_MV):
        """Share of decisions whose slicer input lies within window_mv of a data threshold.

        Below that overdrive the first-tap loop does not settle within one UI, so such decisions count
        as tap errors. The interference distribution, thresholds, tap and noise are those of the error
        ratio estimate at the nominal sampling instant. The window defaults to the one the loop figures
        give at this UI.
        """
        blocks = self.blocks
        skews = {"a": self._check_skew(skew_a, "skew_a"), "b": self._check_skew(skew_b, "skew_b")}
        if window_mv is None:
            window_mv = unsettled_window_mv(blocks.unit_interval)
        if not (noise_mv > 0 and window_mv >= 0):
            raise ValueError("the noise must be positive and the window not negative")
        nominal, cursor = self.per_ui(setting, delay, skews)
        if cursor + 1 >= nominal["victim"][HALVES[0]].size:
            raise ValueError("the sampling delay leaves no first post-cursor in the record")
        level_v = blocks.outer_level * LEVELS
        shares = []
        for half in HALVES:
            victim = nominal["victim"][half]
            code = int(nearest_tap_codes(blocks.outer_level * victim[cursor + 1], blocks.tap_outer_mv)[0])
            thresholds = blocks.outer_level * victim[cursor] * (LEVELS[1:] + LEVELS[:-1]) / 2
            interference = np.delete(victim, cursor)
            interference[cursor] -= blocks.tap_outer_mv[code] / blocks.outer_level
            interference = np.concatenate([interference] + [nominal[name][half] for name in AGGRESSORS])
            values, probability = interference_distribution(interference, level_v, bin_mv)
            shares.append(window_share(victim[cursor] * level_v, thresholds, values, probability, noise_mv, window_mv))
        return float(np.mean(shares))

    # BRING-UP PARAMETERS AND FIGURES

    def lane_parameters(self, skew_a, skew_b, noise_mv_rms=BRINGUP_NOISE_MV, ctle_offset_mv=0.0, fixed=None):
        """Parameters of the symbol-level lane (format latrel-lane-model-2) at one skew pair.

        Each boost and lfeq is sampled at its own best phase at this pair, unless fixed maps it to a
        sampling delay. Offsets, DAC curves, tap curve and DAC settling are the block results as
        measured. The noise is stated, not measured.
        """
        blocks = self.blocks
        skews = {"a": self._check_skew(skew_a, "skew_a"), "b": self._check_skew(skew_b, "skew_b")}
        fixed = {self._check_setting(setting): delay for setting, delay in (fixed or {}).items()}
        records = [[None] * LFEQS for _ in range(BOOSTS)]
        delays = []
        for boost, lfeq in SETTINGS:
            if (boost, lfeq) in fixed:
                delay = fixed[boost, lfeq]
            else:
                delay = self.best_phase((boost, lfeq), skews["a"], skews["b"]).delay
            samples, cursor = self.per_ui((boost, lfeq), delay, skews)
            record = {"victim_mv_per_v": {half: samples["victim"][half].tolist() for half in HALVES},
                      "cursor": cursor}
            for name in AGGRESSORS:
                record[f"aggressor_{name}_mv_per_v"] = {half: samples[name][half].tolist() for half in HALVES}
            records[boost][lfeq] = record
            delays.append(f"{1e12 * delay:.0f}")
        return {
            "format": PARAMETERS_FORMAT,
            "corner": blocks.corner,
            "generated_by": (f"latrel.model from the {blocks.corner} block simulations, aggressor skews "
                             f"A {1e12 * skews['a']:.0f} ps and B {1e12 * skews['b']:.0f} ps, each boost and lfeq "
                             f"at its best sampling delay or a fixed one ({', '.join(delays)} ps, boost major), "
                             "noise stated"),
            "unit_interval_s": blocks.unit_interval,
            "outer_level_v": blocks.outer_level,
            "boost_reset": 0,
            "lfeq_reset": 0,
            "responses": records,
            "tap_outer_mv": blocks.tap_outer_mv.tolist(),
            "thresholds_mv": {half: blocks.thresholds_mv[half].tolist() for half in HALVES},
            "offsets_mv": {half: blocks.offsets_mv[half].tolist() for half in HALVES},
            "dac_tau_s": blocks.dac_tau,
            "noise_mv_rms": float(noise_mv_rms),
            "ctle_offset_mv": float(ctle_offset_mv),
        }

    def write_lane_parameters(self, path, skew_a, skew_b, **options):
        path = Path(path)
        path.write_text(json.dumps(self.lane_parameters(skew_a, skew_b, **options), indent=1) + "\n")
        return path

    def first_postcursor_mv(self, setting, delay):
        """First post-cursor of the smaller half at one delay, mV for the outer symbol, before the tap."""
        samples, cursor = self.per_ui(setting, delay)
        return float(min(self.blocks.outer_level * samples["victim"][half][cursor + 1] for half in HALVES))

    def figures(self, setting=None, symbols=EVENT_SYMBOLS, seed=EVENT_SEED, sweeps=None):
        """The model bench's figures as (name, value) pairs, at a setting or else at the best one.

        The error ratio estimate is taken at the phase of the least estimate, at every lfeq of the
        chosen boost and each lfeq's own worst skew pair. Only the chosen setting gets the fine search.
        """
        if sweeps is None:
            sweeps, best = self.setting_sweep()
        else:
            best = max(SETTINGS, key=lambda setting: sweeps[setting].worst.held_mv)
        chosen = best if setting is None else self._check_setting(setting)
        boost, lfeq = chosen
        worst = sweeps[chosen].worst
        budget = self.budget(chosen, worst.skew_a, worst.skew_b, worst.delay)
        events = self.precoded_events(chosen, worst.delay, symbols, seed)
        der = {}
        for other in range(LFEQS):
            phase = sweeps[boost, other].worst
            der[other] = self.least_estimate_phase((boost, other), phase.skew_a, phase.skew_b, phase.delay,
                                                   fine=other == lfeq)
        least = min(range(LFEQS), key=lambda other: der[other].error_ratio)
        window = unsettled_window_mv(self.blocks.unit_interval)
        unsettled = self.tap_unsettled(chosen, der[lfeq].delay, worst.skew_a, worst.skew_b, window)

        pairs = [("events_over_two_pct", events.over_two_pct),
                 ("error_events", events.worst.events),
                 ("postcursor_ratio_used", events.worst.ratio),
                 ("event_noise_mv", events.worst.noise_mv),
                 ("der_ppm", 1e6 * der[lfeq].error_ratio),
                 ("der_delay_ps", 1e12 * der[lfeq].delay),
                 ("der_least_ppm", 1e6 * der[least].error_ratio),
                 ("der_least_lfeq", least),
                 ("tap_unsettled_ppm", 1e6 * unsettled),
                 ("tap_window_mv", window),
                 ("boost", boost),
                 ("lfeq", lfeq),
                 ("best_boost", best[0]),
                 ("best_lfeq", best[1]),
                 ("eye_min_mv", worst.eye_mv),
                 ("eye_held_mv", worst.held_mv),
                 ("eye_best_boost_mv", sweeps[best].worst.eye_mv),
                 ("eye_after_fixed_mv", budget.eye_after_fixed_mv),
                 ("worst_skew_a_ps", 1e12 * worst.skew_a),
                 ("worst_skew_b_ps", 1e12 * worst.skew_b),
                 ("sampling_delay_ps", 1e12 * worst.delay),
                 ("clock_phase_ps", 1e12 * worst.clock_phase),
                 ("timing_span_ps", 1e12 * budget.timing_span)]
        pairs += [(f"der_l{other}_ppm", 1e6 * der[other].error_ratio) for other in range(LFEQS)]
        pairs += [(f"h1_der_l{other}_mv", self.first_postcursor_mv((boost, other), der[other].delay))
                  for other in range(LFEQS)]
        for other in range(BOOSTS):
            phase = sweeps[other, 0].worst
            samples, cursor = self.per_ui((other, 0), phase.delay)
            ratio = min(samples["victim"][half][cursor + 1] / samples["victim"][half][cursor] for half in HALVES)
            pairs += [(f"eye_boost{other}_mv", phase.eye_mv),
                      (f"postcursor_ratio_boost{other}", ratio),
                      (f"reach_boost{other}", self.reach((other, 0)))]
        pairs += [(f"h1_b{other}_l{level}_mv", self.first_postcursor_mv((other, level), sweeps[other, level].worst.delay))
                  for other, level in SETTINGS]
        for half in HALVES:
            pairs += [(f"trip_ratio_{half}{int(code)}", float(ratio))
                      for code, ratio in zip(self.blocks.trip_codes, self.blocks.trip_ratio[half])]
        return pairs


def event_case(half, ratio, pulse, cursor, tap, symbols, seed):
    """Error events of one half's pulse (mV per unit of level, first post-cursor at ratio of the cursor)
    and tap, precoded, with noise for a raw symbol error ratio of EVENT_SER, or none where the noiseless
    ratio is already higher."""
    from latrel import burst

    noiseless = burst.simulate(pulse, cursor, tap, 0.0, symbols, seed, True)
    if noiseless.raw_errors / noiseless.symbols > EVENT_SER:
        noise = 0.0
    else:
        noise = float(burst.noise_for_ser(pulse, cursor, tap, EVENT_SER, symbols, seed))
    result = noiseless if noise == 0 else burst.simulate(pulse, cursor, tap, noise, symbols, seed, True)
    per_event = np.asarray(result.decoded_errors_per_event)
    if per_event.size == 0:
        raise ValueError(f"no error events in {symbols} symbols at ratio {ratio:.3g}, half {half}")
    return EventCase(half, float(ratio), float(tap), noise, int(result.raw_errors),
                     int(result.symbols), int(per_event.size), int(np.count_nonzero(per_event > 2)))


def open_span(delays, eye, index):
    """Early and late distance from delays[index] to where the eye closes, interpolated between grid points."""
    if eye[index] <= 0:
        return 0.0, 0.0
    first = index
    while first > 0 and eye[first - 1] > 0:
        first -= 1
    last = index
    while last < eye.size - 1 and eye[last + 1] > 0:
        last += 1
    start, stop = delays[first], delays[last]
    if first > 0:
        start -= (delays[first] - delays[first - 1]) * eye[first] / (eye[first] - eye[first - 1])
    if last < eye.size - 1:
        stop += (delays[last + 1] - delays[last]) * eye[last] / (eye[last] - eye[last + 1])
    return float(delays[index] - start), float(stop - delays[index])


def interference_distribution(weights_mv_per_v, level_v, bin_mv):
    """Distribution of sum_k w_k a_k for independent a_k uniform over level_v, on a grid of bin_mv."""
    weights = np.asarray(weights_mv_per_v, dtype=float)
    extent = int(np.ceil(np.abs(weights).sum() * np.abs(level_v).max() / bin_mv)) + weights.size + 1
    probability = np.zeros(2 * extent + 1)
    probability[extent] = 1.0
    low = high = extent             # occupied bins
    for weight in weights:
        shifts = np.rint(weight * level_v / bin_mv).astype(np.int64)
        if not np.any(shifts):
            continue
        occupied = probability[low:high + 1]
        summed = np.zeros_like(probability)
        for shift in shifts:
            summed[low + shift:high + 1 + shift] += occupied
        probability = summed / level_v.size
        low, high = low + shifts.min(), high + shifts.max()
    values = bin_mv * (np.arange(probability.size) - extent)
    keep = probability > 0
    return values[keep], probability[keep]


def symbol_error(levels_mv, thresholds_mv, values_mv, probability, noise_mv):
    """Error probability of equally likely levels against midpoint thresholds, interference and noise."""
    tail = lambda x: 0.5 * erfc(x / (noise_mv * np.sqrt(2)))    # noqa: E731
    error = 0.0
    for index, level in enumerate(levels_mv):
        received = level + values_mv
        if index > 0:
            error += np.sum(probability * tail(received - thresholds_mv[index - 1]))
        if index < len(levels_mv) - 1:
            error += np.sum(probability * tail(thresholds_mv[index] - received))
    return float(error / len(levels_mv))


def window_share(levels_mv, thresholds_mv, values_mv, probability, noise_mv, window_mv):
    """Probability that a sample of equally likely levels plus interference and noise lies within
    window_mv of any threshold."""
    below = lambda x: 0.5 * erfc(-x / (noise_mv * np.sqrt(2)))    # noqa: E731
    share = 0.0
    for level in levels_mv:
        received = level + values_mv
        for threshold in thresholds_mv:
            inside = below(threshold + window_mv - received) - below(threshold - window_mv - received)
            share += np.sum(probability * inside)
    return float(share / len(levels_mv))


def unsettled_window_mv(unit_interval, overdrives_mv=LOOP_OVERDRIVE_MV, settle_ps=LOOP_SETTLE_PS):
    """Overdrive at which the first-tap loop takes exactly one UI.

    The loop time is taken as linear in the logarithm of the overdrive between measured points and
    along the nearest segment beyond them, as a regenerating latch behaves.
    """
    overdrives = as_vector(overdrives_mv, "loop overdrives", minimum_length=2)
    settle = as_vector(settle_ps, "loop settling times", length=overdrives.size)
    if np.any(overdrives <= 0) or np.any(np.diff(overdrives) <= 0):
        raise ValueError("the loop overdrives must be positive and rise")
    if np.any(np.diff(settle) >= 0):
        raise ValueError("the loop must settle faster at every larger overdrive")
    if not (isfinite(unit_interval) and unit_interval > 0):
        raise ValueError("the UI must be positive")
    target = 1e12 * unit_interval
    logs = np.log(overdrives)
    segment = int(np.clip(np.searchsorted(-settle, -target), 1, overdrives.size - 1))
    slope = (settle[segment] - settle[segment - 1]) / (logs[segment] - logs[segment - 1])
    return float(np.exp(logs[segment - 1] + (target - settle[segment - 1]) / slope))


def write_eye_table(path, sweeps):
    """Best-phase smallest eye against boost, lfeq and both skews as CSV."""
    lines = ["boost,lfeq,skew_a_ps,skew_b_ps,sampling_delay_ps,eye_mv"]
    for (boost, lfeq), sweep in sorted(sweeps.items()):
        for a, skew_a in enumerate(sweep.skews):
            for b, skew_b in enumerate(sweep.skews):
                lines.append(f"{boost},{lfeq},{1e12 * skew_a:.1f},{1e12 * skew_b:.1f},"
                             f"{1e12 * sweep.delays[a, b]:.1f},{sweep.eyes_mv[a, b]:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak-distortion model of one corner from its block results.")
    parser.add_argument("blocks", help="blocks.json written by the block simulations")
    parser.add_argument("--boost", type=int, help="boost for the event and error-ratio figures (default the best)")
    parser.add_argument("--lfeq", type=int, default=0, help="lfeq with --boost (default 0)")
    parser.add_argument("--parameters", help="write the bring-up parameters here, at the worst skew pair")
    parser.add_argument("--eye-table", help="write the eye against boost, lfeq and skew here as CSV")
    arguments = parser.parse_args(argv)

    try:
        model = LaneModel(read_blocks(arguments.blocks))
        sweeps, _ = model.setting_sweep()
        setting = None if arguments.boost is None else (arguments.boost, arguments.lfeq)
        pairs = model.figures(setting, sweeps=sweeps)
        if arguments.parameters:
            chosen = dict(pairs)
            worst = sweeps[chosen["boost"], chosen["lfeq"]].worst
            model.write_lane_parameters(arguments.parameters, worst.skew_a, worst.skew_b)
        if arguments.eye_table:
            write_eye_table(arguments.eye_table, sweeps)
    except ValueError as exc:
        print(f"model failed: {exc}", file=sys.stderr)
        return 1
    for name, value in pairs:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
