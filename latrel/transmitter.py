from dataclasses import dataclass
from pathlib import Path

import numpy as np

from latrel.checks import as_indices
from latrel.pam4 import gray_encode, precode
from latrel.prbs import ALL_ONES, prbs7

SYMBOL_PERIOD = 800e-12
SWING = 1.0            # Vppd into 100 ohm
COMMON_MODE = 1.30
RAMP = 100e-12         # 0-100 % linear ramp, 60 ps 20-80 %

RUN_IN_SYMBOLS = 24     # stream and precoder steps before the first sent symbol
PREAMBLE_SYMBOLS = 8
COMPARED_SYMBOLS = 127
DRAIN_SYMBOLS = 16


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} must be a number, got {value!r}") from exc
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def differential_level(index, swing=SWING):
    """Differential volts of a level index at a matched 100 ohm load (outer levels +-swing/2)."""
    index = _number(index, "index")
    if index not in (0, 1, 2, 3):
        raise ValueError(f"level index must be 0 to 3, got {index}")
    return _positive(swing, "swing") * (2 * index - 3) / 6.0


def pwl_waveform(indices, period=SYMBOL_PERIOD, swing=SWING, common_mode=COMMON_MODE,
                 ramp=RAMP, delay=0.0, skew=0.0):
    """Open-circuit source voltages (time, v_p, v_n) for a run of level indices.

    Each side drives the line through its own 50 ohm and sees 50 ohm to the
    termination centre, so the open-circuit voltage is twice the loaded one.
    An outer symbol is common_mode +-swing/2 per side open circuit, which puts
    +-swing/2 differential (swing Vppd) across 100 ohm. Edges are linear ramps
    centred on the symbol boundary. Symbol n starts at delay + skew + n*period,
    and the first level is held from time 0.
    """
    symbols = as_indices(indices)
    period = _positive(period, "period")
    swing = _positive(swing, "swing")
    ramp = _positive(ramp, "ramp")
    common_mode = _number(common_mode, "common_mode")
    if ramp >= period:
        raise ValueError("ramp must be shorter than the symbol period")
    offset = _number(delay, "delay") + _number(skew, "skew")
    if offset < 0:
        raise ValueError("delay + skew must be zero or positive")

    per_side = swing * (2 * symbols - 3) / 6.0

    # Corner points
    times = [0.0]
    values = [per_side[0]]
    for n in range(1, symbols.size):
        if symbols[n] == symbols[n - 1]:
            continue
        boundary = offset + n * period
        times += [boundary - ramp / 2, boundary + ramp / 2]
        values += [per_side[n - 1], per_side[n]]
    end = offset + symbols.size * period
    if end > times[-1]:
        times.append(end)
        values.append(per_side[-1])

    time = np.array(times)
    half = np.array(values)
    return time, common_mode + half, common_mode - half


def write_pwl_source(path, name, node_plus, node_minus, time, voltage):
    """Write one ngspice voltage source with inline PWL values for .include."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be matching vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("time and voltage must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("PWL time must increase strictly")
    for label in (name, node_plus, node_minus):
        if not label or any(character.isspace() for character in str(label)):
            raise ValueError(f"bad element or node name {label!r}")

    lines = [f"{name} {node_plus} {node_minus} pwl("]
    lines += [f"+ {t:.12g} {v:.6f}" for t, v in zip(time, voltage)]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_transmitter(folder, prefix, indices, **waveform_options):
    """Write {prefix}_p.inc and {prefix}_n.inc for a bench transmitter.

    The sources are v{prefix}_p from node {prefix}_p_src to 0 and
    v{prefix}_n from {prefix}_n_src to 0. The bench adds the 50 ohm per side.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no folder {folder}")
    time, v_p, v_n = pwl_waveform(indices, **waveform_options)
    path_p = write_pwl_source(folder / f"{prefix}_p.inc", f"v{prefix}_p", f"{prefix}_p_src", "0", time, v_p)
    path_n = write_pwl_source(folder / f"{prefix}_n.inc", f"v{prefix}_n", f"{prefix}_n_src", "0", time, v_n)
    return path_p, path_n


@dataclass(frozen=True)
class LaneSequence:
    bits: np.ndarray        # PRBS7 bits carried by the compared symbols
    symbols: np.ndarray     # Gray level indices of every symbol, before precoding
    sent: np.ndarray        # level indices on the line
    times: np.ndarray       # start of each symbol at the transmitter
    first_compared: int
    compared: int
    precoded: bool
    run_in: int             # symbols of the stream before symbols[0], not sent


def lane_sequence(precoding, seed=ALL_ONES, precoder_state=0, period=SYMBOL_PERIOD, delay=0.0):
    """Preamble, 127 compared symbols and a drain, all from one PRBS7 stream.

    The compared symbols carry 254 bits, exactly two PRBS7 periods, so every
    bit pairing appears once. Preamble and drain continue the same stream,
    and the precoder runs over all of it so the decoder has a valid previous
    symbol at the first compared one. precoder_state is the state before the
    run-in.
    """
    if not isinstance(precoding, (bool, np.bool_)):
        raise ValueError("precoding must be True or False")
    period = _positive(period, "period")
    if _number(delay, "delay") < 0:
        raise ValueError("delay must be zero or positive")

    # The stream and the precoder start RUN_IN_SYMBOLS before the first sent symbol, so the compared
    # symbols and the precoder state entering them stay those of a 32-symbol preamble, of which only
    # the last PREAMBLE_SYMBOLS are simulated.
    total = RUN_IN_SYMBOLS + PREAMBLE_SYMBOLS + COMPARED_SYMBOLS + DRAIN_SYMBOLS
    stream = prbs7(2 * total, seed)
    symbols = gray_encode(stream)
    sent = precode(symbols, precoder_state) if precoding else symbols.copy()

    first_bit = 2 * (RUN_IN_SYMBOLS + PREAMBLE_SYMBOLS)
    bits = stream[first_bit:first_bit + 2 * COMPARED_SYMBOLS].copy()
    times = delay + period * np.arange(total - RUN_IN_SYMBOLS)
    return LaneSequence(bits, symbols[RUN_IN_SYMBOLS:], sent[RUN_IN_SYMBOLS:], times, PREAMBLE_SYMBOLS,
                        COMPARED_SYMBOLS, bool(precoding), RUN_IN_SYMBOLS)
