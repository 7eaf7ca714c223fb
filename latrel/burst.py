from dataclasses import dataclass
from math import erfc, isfinite, sqrt

import numpy as np
from numba import njit

from latrel.checks import as_count, as_vector

BLOCK = 1 << 20             # symbols drawn and decided at a time
STATES = ("none", "up", "down")
STATE_ERROR = {"none": 0, "up": -2, "down": 2}    # sent minus decided level


@dataclass(frozen=True)
class Bursts:
    symbols: int
    raw_errors: int                     # decisions that differ from the sent (line) symbol
    decoded_errors: int                 # decoder outputs that differ from the source symbol
    injected: int                       # forced wrong decisions among the raw errors
    run_lengths: np.ndarray             # raw errors in each event
    decoded_errors_per_event: np.ndarray

    @property
    def events(self):
        return int(self.run_lengths.size)

    @property
    def symbol_error_ratio(self):
        return self.raw_errors / self.symbols

    @property
    def run_ratio(self):
        """Share of raw errors followed by another raw error, 1 - events / raw errors.

        For geometric run lengths of ratio r this estimates r itself.
        """
        if self.raw_errors == 0:
            raise ValueError(f"no raw errors in {self.symbols} symbols, so the run ratio is undefined")
        return 1.0 - self.events / self.raw_errors


# SYMBOL KERNELS

@njit
def _precode(source, previous):
    line = np.empty_like(source)
    for n in range(source.size):
        previous = (source[n] - previous) % 4
        line[n] = previous
    return line


@njit
def _decide(received, sent, source, flips, thresholds, tap, precoded, inject_gap, state,
            run_lengths, decoded_counts):
    previous, in_event, length, decoded_here, streak = state[0], state[1], state[2], state[3], state[4]
    events = raw_errors = decoded_errors = injected = 0

    for n in range(received.size):
        sample = received[n] - tap * (2 * previous - 3)
        index = 0
        for threshold in thresholds:
            if sample > threshold:
                index += 1

        # forced error to open an event
        if inject_gap > 0 and in_event == 0 and streak >= inject_gap:
            if sent[n] == 0:
                index = 1
            elif sent[n] == 3:
                index = 2
            else:
                index = sent[n] + flips[n]
            injected += 1

        decoded = (index + previous) % 4 if precoded else index
        raw_error = index != sent[n]
        decoded_error = decoded != source[n]
        raw_errors += raw_error
        decoded_errors += decoded_error

        # event bookkeeping
        if raw_error:
            if in_event == 0:
                in_event, length, decoded_here = 1, 0, 0
            length += 1
            decoded_here += decoded_error
            streak = 0
        else:
            if in_event == 1:
                # The first right decision still decodes against the last wrong one, so it closes the event.
                decoded_here += decoded_error
                run_lengths[events] = length
                decoded_counts[events] = decoded_here
                events += 1
                in_event = 0
            streak += 1
        previous = index

    state[0], state[1], state[2], state[3], state[4] = previous, in_event, length, decoded_here, streak
    return events, raw_errors, decoded_errors, injected


# BURST COUNTER

def _as_finite(value, name):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} must be a number, got {value!r}") from exc
    if not isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _as_noise(noise_rms):
    noise_rms = _as_finite(noise_rms, "noise_rms")
    if noise_rms < 0:
        raise ValueError(f"noise_rms must not be negative, got {noise_rms}")
    return noise_rms


def _as_pulse(pulse, cursor):
    pulse = as_vector(pulse, "pulse")
    cursor = as_count(cursor, "cursor")
    if cursor >= pulse.size:
        raise ValueError(f"cursor {cursor} lies outside a pulse of {pulse.size} samples")
    if pulse[cursor] <= 0:
        raise ValueError(f"the cursor must be positive, got {pulse[cursor]}")
    return pulse, cursor


def _drawn_blocks(pulse, cursor, symbols, seed, precoded, noisy, inject_gap):
    """Sent symbols, noiseless samples, unit noise and forced-error signs of each block, in the draw order of the link."""
    # A trailing zero keeps one symbol of history for the DFE even when the pulse has no post-cursor.
    response = np.append(pulse, 0.0)
    span = response.size - 1
    history = span - cursor
    rng = np.random.default_rng(seed)

    carried_source = carried_line = None
    done = 0
    while done < symbols:
        block = min(BLOCK, symbols - done)

        # sent symbols, with the window's history and pre-cursors
        fresh = rng.integers(0, 4, block if done else block + span)
        if precoded:
            line = _precode(fresh, 0 if done == 0 else int(carried_line[-1]))
        else:
            line = fresh
        if done:
            source = np.concatenate((carried_source, fresh))
            line = np.concatenate((carried_line, line))
        else:
            source = fresh

        clean = np.convolve(2.0 * line - 3.0, response, "valid")
        unit_noise = rng.standard_normal(block) if noisy else None
        if inject_gap:
            flips = 2 * rng.integers(0, 2, block) - 1
        else:
            flips = np.zeros(block, dtype=np.int64)

        decided = slice(history, history + block)
        yield int(line[history - 1]), clean, unit_noise, flips, line[decided], source[decided]

        carried_source, carried_line = source[-span:], line[-span:]
        done += block


def _count(blocks, pulse, cursor, tap, noise_rms, symbols, precoded, inject_gap):
    thresholds = pulse[cursor] * np.array([-2.0, 0.0, 2.0])
    state = np.zeros(5, dtype=np.int64)
    lengths, counts = [], []
    raw_total = decoded_total = injected_total = 0
    for index, (previous, clean, unit_noise, flips, sent, source) in enumerate(blocks):
        if index == 0:
            state[0] = previous
        received = clean if unit_noise is None else clean + noise_rms * unit_noise
        run_lengths = np.empty(clean.size, dtype=np.int64)
        decoded_counts = np.empty(clean.size, dtype=np.int64)
        events, raw, decoded, injected = _decide(received, sent, source, flips, thresholds, tap, bool(precoded),
                                                 inject_gap, state, run_lengths, decoded_counts)
        lengths.append(run_lengths[:events])
        counts.append(decoded_counts[:events])
        raw_total += raw
        decoded_total += decoded
        injected_total += injected

    # an event still open at the last symbol ends there
    if state[1]:
        lengths.append(np.array([state[2]]))
        counts.append(np.array([state[3]]))

    return Bursts(symbols, int(raw_total), int(decoded_total), int(injected_total),
                  np.concatenate(lengths).astype(np.int64), np.concatenate(counts).astype(np.int64))


def simulate(pulse, cursor, tap, noise_rms, symbols, seed, precoded, inject_gap=0):
    """Symbol-by-symbol PAM4 link with a one-tap DFE, counting error events.

    The sample of symbol n is sum_k pulse[k] * level[n - k + cursor] + noise - tap * decided_level[n-1],
    with levels -3, -1, +1, +3 and decisions at -2, 0, +2 times pulse[cursor]. Source symbols are
    uniform level indices, sent as they are or through the 1/(1+D) mod 4 precoder and then decoded
    by 1+D mod 4 with the previous decision carried. An event is a run of consecutive raw decision
    errors, and its decoded errors include the symbol after its last error. With inject_gap > 0 a
    decision is forced to a neighbouring wrong level after that many right decisions in a row.
    """
    pulse, cursor = _as_pulse(pulse, cursor)
    tap = _as_finite(tap, "tap")
    noise_rms = _as_noise(noise_rms)
    symbols = as_count(symbols, "symbols", minimum=1)
    seed = as_count(seed, "seed")
    inject_gap = as_count(inject_gap, "inject_gap")
    if not isinstance(precoded, (bool, np.bool_)):
        raise ValueError(f"precoded must be True or False, got {precoded!r}")

    blocks = _drawn_blocks(pulse, cursor, symbols, seed, precoded, noise_rms > 0, inject_gap)
    return _count(blocks, pulse, cursor, tap, noise_rms, symbols, precoded, inject_gap)


def noise_for_ser(pulse, cursor, tap, target_ser, symbols, seed, steps=40):
    """Noise rms, in the pulse's unit, that gives the target raw symbol error ratio.

    Bisection on a log scale between 1e-3 and 10 times the cursor. The symbols and the unit noise
    are drawn once, as simulate draws them for the seed, and every step only scales the noise.
    The search runs without precoding because the precoded line is as uniform as the source,
    so the raw decisions have the same statistics.
    """
    pulse, cursor = _as_pulse(pulse, cursor)
    target_ser = _as_finite(target_ser, "target_ser")
    if not 0 < target_ser < 0.5:
        raise ValueError(f"target_ser must lie between 0 and 0.5, got {target_ser}")
    symbols = as_count(symbols, "symbols", minimum=1)
    if symbols * target_ser < 100:
        raise ValueError(f"{symbols} symbols hold fewer than 100 errors at a ratio of {target_ser}")
    steps = as_count(steps, "steps", minimum=1)

    tap = _as_finite(tap, "tap")
    seed = as_count(seed, "seed")
    drawn = list(_drawn_blocks(pulse, cursor, symbols, seed, False, True, 0))

    def ratio(noise_rms):
        return _count(drawn, pulse, cursor, tap, noise_rms, symbols, False, 0).symbol_error_ratio

    low, high = 1e-3 * pulse[cursor], 10.0 * pulse[cursor]
    if ratio(low) > target_ser:
        raise ValueError(f"the symbol error ratio is above {target_ser} already at noise {low:.3g}; the eye is closed")
    if ratio(high) < target_ser:
        raise ValueError(f"the symbol error ratio stays below {target_ser} at noise {high:.3g}")

    for _ in range(steps):
        middle = sqrt(low * high)
        if ratio(middle) > target_ser:
            high = middle
        else:
            low = middle
        if high < 1.0001 * low:
            break
    return sqrt(low * high)


# MARKOV CHAIN

def tail(x):
    """Gaussian tail probability Q(x)."""
    return 0.5 * erfc(x / sqrt(2.0))


def markov_chain(tap, noise_rms):
    """Error-state transition matrix for the channel 1 + tap D with a matching DFE tap.

    Rows are the state after symbol n-1 and columns the state after symbol n, in the order of
    STATES. The cursor is 1, so a wrong decision e = sent - decided leaves tap * e on the next
    sample, and three of the four levels have a threshold one unit above them (three below).
    """
    tap = _as_finite(tap, "tap")
    noise_rms = _as_noise(noise_rms)
    if noise_rms == 0:
        raise ValueError("the Markov chain needs noise; without it the no-error state never leaves")

    matrix = np.empty((3, 3))
    for row, state in enumerate(STATES):
        shift = tap * STATE_ERROR[state]
        up = 0.75 * tail((1.0 - shift) / noise_rms)
        down = 0.75 * tail((1.0 + shift) / noise_rms)
        matrix[row] = (1.0 - up - down, up, down)
    return matrix


def stationary(matrix):
    """Stationary distribution pi of the chain, pi P = pi and sum(pi) = 1.

    The error states are solved relative to the no-error state, pi_e (I - P_ee) = pi_none P_none,e,
    because a plain solve of pi P = pi loses errors far rarer than the machine precision.
    """
    within = matrix[1:, 1:]
    relative = np.linalg.solve((np.eye(within.shape[0]) - within).T, matrix[0, 1:])
    return np.concatenate(([1.0], relative)) / (1.0 + relative.sum())


def markov_run_ratio(tap, noise_rms):
    """Probability that an error is followed by another, in the chain's steady state."""
    matrix = markov_chain(tap, noise_rms)
    share = stationary(matrix)[1:]
    if not share.sum() > 0:
        raise ValueError(f"errors are too rare to represent at noise {noise_rms}")
    again = matrix[1:, 1:].sum(axis=1)
    return float(share @ again / share.sum())


def markov_symbol_error_ratio(tap, noise_rms):
    return float(1.0 - stationary(markov_chain(tap, noise_rms))[0])
