import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from latrel.checks import as_count, as_vector
from latrel.pam4 import gray_encode
from latrel.prbs import prbs7

FORMAT = "latrel-lane-model-2"
HALVES = ("e", "o")
SLICERS = 4                 # t0, t1, t2 and the error slicer
TAP_CODES = 32
DAC_CODES = 256
DAC_LOW = -128
BOOSTS = 4
LFEQS = 4
SYMBOLS_PER_CYCLE = 8       # e0 o0 e1 o1 e2 o2 e3 o3
CHUNK = 4096                # transmitted symbols made at a time
FAULTS = ("random", "x")


# PARAMETERS

def _half_lists(entry, name, length=None):
    if not isinstance(entry, dict) or set(entry) != set(HALVES):
        raise ValueError(f"{name} must hold the halves 'e' and 'o'")
    return {half: as_vector(entry[half], f"{name}[{half}]", length=length) for half in HALVES}


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be {'positive' if positive else 'finite'}, got {value}")
    return float(value)


def _setting(setting, name):
    """One pulse record (victim and both aggressors at both halves) with its cursor."""
    if not isinstance(setting, dict):
        raise ValueError(f"{name} must be a JSON object")
    cursor = as_count(setting.get("cursor"), f"{name} cursor")
    victim = _half_lists(setting.get("victim_mv_per_v"), f"{name} victim_mv_per_v")
    length = victim["e"].size
    if victim["o"].size != length or cursor >= length:
        raise ValueError(f"{name}: the victim lists must have one length and hold the cursor")
    aggressors = {side: _half_lists(setting.get(f"aggressor_{side}_mv_per_v"), f"{name} aggressor_{side}_mv_per_v",
                                    length)
                  for side in ("a", "b")}
    return {"cursor": cursor, "victim": victim, "aggressor_a": aggressors["a"], "aggressor_b": aggressors["b"]}


def check_parameters(parameters):
    """Validate a bring-up parameter dict and return it with numpy arrays in place of lists."""
    if not isinstance(parameters, dict):
        raise ValueError("the parameters must be a JSON object")
    if parameters.get("checked") is True:
        return parameters
    if parameters.get("format") != FORMAT:
        raise ValueError(f"format must be {FORMAT!r}, got {parameters.get('format')!r}")
    missing = {"corner", "unit_interval_s", "outer_level_v", "boost_reset", "lfeq_reset", "responses",
               "tap_outer_mv", "thresholds_mv", "offsets_mv", "dac_tau_s", "noise_mv_rms",
               "ctle_offset_mv"} - set(parameters)
    if missing:
        raise ValueError(f"missing parameters: {', '.join(sorted(missing))}")

    checked = dict(parameters)
    checked["unit_interval_s"] = _number(parameters["unit_interval_s"], "unit_interval_s", positive=True)
    checked["outer_level_v"] = _number(parameters["outer_level_v"], "outer_level_v", positive=True)
    checked["dac_tau_s"] = _number(parameters["dac_tau_s"], "dac_tau_s", positive=True)
    checked["noise_mv_rms"] = _number(parameters["noise_mv_rms"], "noise_mv_rms")
    if checked["noise_mv_rms"] < 0:
        raise ValueError("noise_mv_rms must not be negative")
    checked["ctle_offset_mv"] = _number(parameters["ctle_offset_mv"], "ctle_offset_mv")
    for name, count in (("boost_reset", BOOSTS), ("lfeq_reset", LFEQS)):
        value = parameters[name]
        if isinstance(value, bool) or value not in range(count):
            raise ValueError(f"{name} must be 0..{count - 1}, got {value!r}")

    # responses[boost][lfeq]
    responses = parameters["responses"]
    if not isinstance(responses, list) or len(responses) != BOOSTS:
        raise ValueError("responses must list the four boost settings")
    checked["responses"] = []
    for boost, row in enumerate(responses):
        if not isinstance(row, list) or len(row) != LFEQS:
            raise ValueError(f"responses[{boost}] must list the four lfeq settings")
        checked["responses"].append([_setting(record, f"boost {boost} lfeq {lfeq}")
                                     for lfeq, record in enumerate(row)])

    checked["tap_outer_mv"] = as_vector(parameters["tap_outer_mv"], "tap_outer_mv", length=TAP_CODES)
    thresholds = parameters["thresholds_mv"]
    if not isinstance(thresholds, dict) or set(thresholds) != set(HALVES):
        raise ValueError("thresholds_mv must hold the halves 'e' and 'o'")
    checked["thresholds_mv"] = {}
    for half in HALVES:
        try:
            curves = np.asarray(thresholds[half], dtype=float)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"thresholds_mv[{half}] is not numeric") from exc
        if curves.shape != (SLICERS, DAC_CODES) or not np.all(np.isfinite(curves)):
            raise ValueError(f"thresholds_mv[{half}] must be four finite curves of 256 codes")
        checked["thresholds_mv"][half] = curves
    checked["offsets_mv"] = _half_lists(parameters["offsets_mv"], "offsets_mv", SLICERS)
    checked["checked"] = True
    return checked


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no parameter file {path}")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ValueError(f"{path.name} is not JSON: {exc}") from exc
    return check_parameters(parameters)


# IDEAL CODES

def zero_code(parameters, half, slicer):
    """Code a noiseless majority search ends on: the highest whose threshold plus offset is below the input."""
    curve = parameters["thresholds_mv"][half][slicer] + parameters["offsets_mv"][half][slicer]
    below = np.flatnonzero(curve < parameters["ctle_offset_mv"])
    if below.size == 0:
        raise ValueError(f"slicer {half}{slicer} is above the input at every code")
    return int(below[-1]) + DAC_LOW


def response(parameters, boost, lfeq):
    """Pulse record of one boost and lfeq pair."""
    if boost not in range(BOOSTS) or lfeq not in range(LFEQS):
        raise ValueError(f"boost {boost!r} and lfeq {lfeq!r} must be settings 0..3")
    return parameters["responses"][boost][lfeq]


def outer_cursor_mv(parameters, boost, lfeq, half):
    setting = response(parameters, boost, lfeq)
    return float(setting["victim"][half][setting["cursor"]] * parameters["outer_level_v"])


def first_postcursor_mv(parameters, boost, lfeq, half):
    setting = response(parameters, boost, lfeq)
    if setting["cursor"] + 1 >= setting["victim"][half].size:
        return 0.0
    return float(setting["victim"][half][setting["cursor"] + 1] * parameters["outer_level_v"])


def matching_tap(parameters, boost, lfeq, half):
    """Tap code nearest the outer first post-cursor, 0 when the post-cursor is negative."""
    target = first_postcursor_mv(parameters, boost, lfeq, half)
    return int(np.argmin(np.abs(parameters["tap_outer_mv"] - target)))


def level_code(parameters, boost, lfeq, half, side):
    """Error slicer code whose threshold plus offset sits on the outer level (side +1 or -1)."""
    target = parameters["ctle_offset_mv"] + side * outer_cursor_mv(parameters, boost, lfeq, half)
    curve = parameters["thresholds_mv"][half][3] + parameters["offsets_mv"][half][3]
    return int(np.argmin(np.abs(curve - target))) + DAC_LOW


def decision_point_mv(parameters, half, slicer, code):
    """Input at which a slicer flips at a code: its DAC threshold plus its offset."""
    if not DAC_LOW <= code < DAC_LOW + DAC_CODES:
        raise ValueError(f"code {code} is outside the DAC")
    return float(parameters["thresholds_mv"][half][slicer][code - DAC_LOW] + parameters["offsets_mv"][half][slicer])


def peak_distortion_eye_mv(parameters, boost, lfeq):
    """Smallest data eye with a matched tap, every other cursor and crosstalk at its worst, both halves."""
    setting = response(parameters, boost, lfeq)
    cursor = setting["cursor"]
    outer = parameters["outer_level_v"]
    eyes = []
    for half in HALVES:
        victim = setting["victim"][half] * outer
        residual = np.delete(victim, [cursor, cursor + 1] if cursor + 1 < victim.size else [cursor])
        h1 = victim[cursor + 1] if cursor + 1 < victim.size else 0.0
        tap_error = abs(h1) if h1 < 0 else float(np.min(np.abs(parameters["tap_outer_mv"] - h1)))
        crosstalk = outer * sum(np.sum(np.abs(setting[name][half])) for name in ("aggressor_a", "aggressor_b"))
        eyes.append(2 * victim[cursor] / 3 - 2 * (np.sum(np.abs(residual)) + tap_error + crosstalk))
    return float(min(eyes))


# TRANSMITTERS

def precode_block(symbols, previous):
    """1/(1+D) mod 4 precoder on a block, as latrel.pam4.precode, by alternating sums.

    p[n] = (s[n] - p[n-1]) mod 4 unrolls to p[n] = (-1)^n (sum_j (-1)^j s[j] - p[-1]) mod 4.
    """
    signs = np.where(np.arange(symbols.size) % 2, -1, 1)
    return (signs * (np.cumsum(signs * symbols) - previous)) % 4


class Transmitter:
    """PRBS7 Gray-coded symbols from a random phase, precoded when enabled, quiet before its first symbol."""

    def __init__(self, rng, precoding, precoder_state, start_symbol, pattern="prbs7"):
        if pattern not in ("prbs7", "random"):
            raise ValueError(f"pattern must be 'prbs7' or 'random', got {pattern!r}")
        if precoder_state not in range(4):
            raise ValueError(f"precoder_state must be 0..3, got {precoder_state!r}")
        self.rng = rng
        self.pattern = pattern
        self.precoding = bool(precoding)
        self.state = int(precoder_state)
        self.prbs_state = int(rng.integers(1, 128))
        self.start_symbol = as_count(start_symbol, "start_symbol")
        self.source = np.empty(0, dtype=np.int64)
        self.position = 0

    def _more_source(self):
        if self.pattern == "random":
            return self.rng.integers(0, 4, CHUNK)
        bits = prbs7(2 * CHUNK, self.prbs_state)
        self.prbs_state = int("".join(str(bit) for bit in bits[-7:]), 2)
        return gray_encode(bits)

    def set_precoding(self, enabled, state=None):
        """Switch the precoder from the next symbol sent, with a new state when given."""
        self.precoding = bool(enabled)
        if state is not None:
            if state not in range(4):
                raise ValueError(f"precoder state must be 0..3, got {state!r}")
            self.state = int(state)

    def send(self, count):
        """Line symbols of the next count symbol periods and a mask of those actually sent."""
        first = min(max(self.start_symbol - self.position, 0), count)
        self.position += count
        line = np.zeros(count, dtype=np.int64)
        active = np.zeros(count, dtype=bool)
        sent = count - first
        if sent == 0:
            return line, active
        while self.source.size < sent:
            self.source = np.concatenate((self.source, self._more_source()))
        symbols, self.source = self.source[:sent], self.source[sent:]
        if self.precoding:
            symbols = precode_block(symbols, self.state)
            self.state = int(symbols[-1])
        line[first:] = symbols
        active[first:] = True
        return line, active


# LANE

@dataclass
class Codes:
    cal: int
    boost: int
    lfeq: int
    tap: dict               # half -> 0..31
    thresholds: dict        # half -> four signed codes, index 3 the error slicer


class SymbolLane:
    """Symbol-level lane around rx_logic: one call a clk156 cycle gives the 24 dout bits.

    The summer output of symbol n of half h is the victim, aggressor and tap sum of the
    bring-up parameters plus ctle_offset_mv and Gaussian noise. A slicer decides 1 when
    that exceeds its DAC threshold, which follows each code change with dac_tau_s, plus its
    offset. In calibration the CTLE input pair is off, so only the offset and noise remain.
    Samples of a cycle use the codes read at its start, the even half at 1, 3, 5 and 7 UI into it
    and the odd half one UI after each, and come out on dout one cycle later.
    The line is made BLOCK symbols at a time, so a change of the transmitter's precoder
    reaches the decisions within BLOCK plus the longest precursor span.
    """

    BLOCK = 256

    def __init__(self, parameters, seed=1, precoding=True, precoder_state=None, start_symbol=None,
                 pattern="prbs7", faults=None):
        self.parameters = check_parameters(parameters)
        self.rng = np.random.default_rng(as_count(seed, "seed"))
        if precoder_state is None:
            precoder_state = int(self.rng.integers(0, 4))
        if start_symbol is None:
            start_symbol = int(self.rng.integers(0, 4096))
        self.transmitter = Transmitter(self.rng, precoding, precoder_state, start_symbol, pattern)
        self.aggressors = [Transmitter(self.rng, False, 0, 0, "random") for _ in range(2)]

        self.faults = {}
        for key, kind in (faults or {}).items():
            if kind not in FAULTS or len(key) != 2 or key[0] not in HALVES or key[1] not in "0123":
                raise ValueError(f"a fault is a slicer such as 'e1' with 'random' or 'x', got {key!r}: {kind!r}")
            self.faults[(HALVES.index(key[0]), int(key[1]))] = kind

        # Threshold DAC settling at the sample instants of each half and over a whole cycle
        unit_interval = self.parameters["unit_interval_s"]
        tau = self.parameters["dac_tau_s"]
        sample_times = np.array([[unit_interval + 2 * k * unit_interval for k in range(4)],
                                 [unit_interval + (2 * k + 1) * unit_interval for k in range(4)]])
        self.sample_decay = np.repeat(np.exp(-sample_times / tau), SLICERS, axis=0)   # (8 slicers, 4 samples)
        self.cycle_decay = np.exp(-SYMBOLS_PER_CYCLE * unit_interval / tau)

        # Kernels reversed and padded at the front, so that a window of line volts ending
        # `cursor` symbols after a decided symbol, oldest first, dots with them
        self.outer = self.parameters["outer_level_v"]
        settings = [setting for row in self.parameters["responses"] for setting in row]
        self.span = max(setting["victim"]["e"].size for setting in settings)
        self.kernels = {}
        for boost in range(BOOSTS):
            for lfeq in range(LFEQS):
                setting = self.parameters["responses"][boost][lfeq]
                kernel = np.zeros((3, 2, self.span))
                length = setting["victim"]["e"].size
                for row, name in enumerate(("victim", "aggressor_a", "aggressor_b")):
                    for index, half in enumerate(HALVES):
                        kernel[row, index, self.span - length:] = setting[name][half][::-1]
                self.kernels[boost, lfeq] = (kernel, setting["cursor"])
        self.lead = max(setting["cursor"] for setting in settings) + 1

        # Line volts of victim, aggressor A and aggressor B over [D - span, D + BLOCK + lead)
        # for the block that starts with decided symbol D
        self.line = np.zeros((3, self.span + self.BLOCK + self.lead))
        self.line[:, self.span:] = self._send(self.BLOCK + self.lead)
        self._make_block()

        # Slicers in the order e0..e3, o0..o3
        self.curves_flat = np.concatenate([self.parameters["thresholds_mv"][half].ravel() for half in HALVES])
        self.curve_base = DAC_CODES * np.arange(2 * SLICERS) - DAC_LOW
        self.offsets_flat = np.concatenate([self.parameters["offsets_mv"][half] for half in HALVES])
        self.dac_mv = self.curves_flat[self.curve_base]
        self.tap_mv = self.parameters["tap_outer_mv"]
        self.last_level = 0                 # decided level index of the last odd symbol
        self.pending = (0, 0, 0, 0)         # dout_e, dout_o and their unknown masks
        self.cycles = 0

    def _send(self, count):
        rows = []
        for transmitter in [self.transmitter] + self.aggressors:
            line, active = transmitter.send(count)
            rows.append(np.where(active, (2 * line - 3) / 3 * self.outer, 0.0))
        return np.array(rows)

    def _make_block(self):
        """Start a block: its victim symbols and noise. Summer outputs are made per setting when first used."""
        self.block_linear = {}
        self.block_victim = self.line[0, self.span:self.span + self.BLOCK].copy()
        self.block_noise = self.rng.normal(0.0, self.parameters["noise_mv_rms"], self.BLOCK)
        self.block_position = 0

    def _linear(self, boost, lfeq):
        """Victim and crosstalk at the summer outputs for the block's symbols at one setting, in mV."""
        if (boost, lfeq) not in self.block_linear:
            kernel, cursor = self.kernels[boost, lfeq]
            windows = np.lib.stride_tricks.sliding_window_view(
                self.line[:, cursor + 1:self.span + self.BLOCK + cursor], self.span, axis=1)
            sums = np.einsum("rnk,rhk->hn", windows, kernel)
            self.block_linear[boost, lfeq] = np.where(np.arange(self.BLOCK) % 2 == 0, sums[0], sums[1])
        return self.block_linear[boost, lfeq]

    def _next_block(self):
        self.line = np.roll(self.line, -self.BLOCK, axis=1)
        self.line[:, -self.BLOCK:] = self._send(self.BLOCK)
        self._make_block()

    def decided_line(self):
        """Line level indices of the symbols decided in the last step, -1 where the line was quiet."""
        end = self.block_position if self.block_position else self.BLOCK
        volts = self.last_victim
        indices = np.rint((volts / self.outer * 3 + 3) / 2).astype(int)
        return np.where(volts == 0.0, -1, indices)

    def step(self, codes):
        """Take the codes rx_logic drives at a cycle's start and return (dout_e, dout_o, unknown_e, unknown_o)."""
        boost, lfeq = codes.boost, codes.lfeq
        if boost not in range(BOOSTS):
            raise ValueError(f"boost {boost} is not a setting")
        if lfeq not in range(LFEQS):
            raise ValueError(f"lfeq {lfeq} is not a setting")
        taps = [codes.tap["e"], codes.tap["o"]]
        if not all(0 <= tap < TAP_CODES for tap in taps):
            raise ValueError(f"tap codes {taps} are outside 0..31")
        thresholds = list(codes.thresholds["e"]) + list(codes.thresholds["o"])
        if len(thresholds) != 2 * SLICERS or not all(DAC_LOW <= code <= 127 for code in thresholds):
            raise ValueError(f"threshold codes {thresholds} are outside -128..127")

        # Threshold DACs settle towards the new codes
        target = self.curves_flat[self.curve_base + np.array(thresholds)]
        step = self.dac_mv - target
        points = (target[:, None] + step[:, None] * self.sample_decay + self.offsets_flat[:, None]).tolist()
        self.dac_mv = target + step * self.cycle_decay

        # Summer outputs before the tap
        if self.block_position == self.BLOCK:
            self._next_block()
        window = slice(self.block_position, self.block_position + SYMBOLS_PER_CYCLE)
        self.block_position += SYMBOLS_PER_CYCLE
        self.last_victim = self.block_victim[window]
        summed = self.block_noise[window] + self.parameters["ctle_offset_mv"]
        if not codes.cal:
            summed = summed + self._linear(boost, lfeq)[window]
        summed = summed.tolist()

        # Decisions in symbol order, each after the tap of the other half's last decision.
        # Symbol k of a half goes to dout bits 3k+2 and 3k+1 (level index) and 3k (error bit).
        tap_mv = [float(self.tap_mv[taps[0]]), float(self.tap_mv[taps[1]])]
        words = [0, 0]
        masks = [0, 0]
        previous = self.last_level
        for n in range(SYMBOLS_PER_CYCLE):
            half, k = n % 2, n // 2
            value = summed[n] - tap_mv[half] * (2 * previous - 3) / 3
            row = 4 * half
            bits = [value > points[row + slicer][k] for slicer in range(SLICERS)]
            for (fault_half, slicer), kind in self.faults.items():
                if fault_half == half:
                    bits[slicer] = self.rng.random() < 0.5
                    if kind == "x":
                        masks[half] |= (0b001 if slicer == 3 else 0b110) << (3 * k)
            level = bits[0] + bits[1] + bits[2]
            words[half] |= (level << (3 * k + 1)) | (bits[3] << (3 * k))
            previous = level
        self.last_level = previous

        out, self.pending = self.pending, (words[0], words[1], masks[0], masks[1])
        self.cycles += 1
        return out
