import shutil
from pathlib import Path

import numpy as np
import pytest

from latrel.pam4 import decode, gray_encode, precode
from latrel.prbs import check_prbs7, prbs7
from latrel.spice import read_wrdata, run
from latrel.transmitter import lane_sequence, pwl_waveform, write_transmitter

CASES = Path(__file__).parent / "cases"


def test_open_circuit_levels_per_side():
    time, v_p, v_n = pwl_waveform([0, 1, 2, 3])
    centres = 400e-12 + 800e-12 * np.arange(4)
    assert np.allclose(np.interp(centres, time, v_p), 1.30 + np.array([-0.5, -1 / 6, 1 / 6, 0.5]))
    assert np.allclose(np.interp(centres, time, v_n), 1.30 - np.array([-0.5, -1 / 6, 1 / 6, 0.5]))


def test_edge_is_centred_on_the_boundary_with_60ps_20_80():
    time, v_p, v_n = pwl_waveform([0, 3], delay=1e-9, skew=0.25e-9)
    boundary = 1.25e-9 + 800e-12
    differential = lambda t: np.interp(t, time, v_p) - np.interp(t, time, v_n)
    assert differential(boundary) == pytest.approx(0.0, abs=1e-9)
    assert differential(boundary - 30e-12) == pytest.approx(-0.6, abs=1e-9)
    assert differential(boundary + 30e-12) == pytest.approx(0.6, abs=1e-9)
    assert differential(boundary - 50e-12) == pytest.approx(-1.0)


def test_falling_edge_goes_down():
    time, v_p, _ = pwl_waveform([3, 0])
    assert np.interp(700e-12, time, v_p) == pytest.approx(1.8)
    assert np.interp(900e-12, time, v_p) == pytest.approx(0.8)


@pytest.mark.parametrize("options", [dict(delay=-1e-9), dict(skew=-2e-12), dict(ramp=800e-12),
                                     dict(period=0.0), dict(swing=-1.0), dict(common_mode=np.nan)])
def test_bad_timing_is_refused(options):
    with pytest.raises(ValueError):
        pwl_waveform([0, 3, 1], **options)


@pytest.mark.parametrize("indices", [[], [0, 4], [1, 2.5], None])
def test_bad_indices_are_refused(indices):
    with pytest.raises(ValueError):
        pwl_waveform(indices)


def test_ngspice_sees_one_volt_peak_to_peak_across_100_ohm(tmp_path):
    shutil.copy(CASES / "transmitter_load.sp", tmp_path)
    write_transmitter(tmp_path, "tx", [0, 3, 1, 2])
    run("transmitter_load.sp", tmp_path, outputs=["line.txt"])
    data = read_wrdata(tmp_path / "line.txt")
    differential = data["v(line_p)"] - data["v(line_n)"]
    common = (data["v(line_p)"] + data["v(line_n)"]) / 2
    centres = 400e-12 + 800e-12 * np.arange(4)
    assert np.allclose(np.interp(centres, data["time"], differential), [-0.5, 0.5, -1 / 6, 1 / 6], atol=1e-4)
    assert np.allclose(common, 1.30, atol=1e-4)


def test_lane_sequence_without_precoding():
    sequence = lane_sequence(False)
    assert sequence.sent.size == 151 and sequence.symbols.size == 151 and sequence.run_in == 24
    assert (sequence.first_compared, sequence.compared) == (8, 127)
    assert np.array_equal(sequence.sent, sequence.symbols)
    assert np.array_equal(sequence.bits[:127], sequence.bits[127:])
    assert check_prbs7(sequence.bits) == (0, 247)
    assert np.array_equal(gray_encode(sequence.bits), sequence.symbols[8:135])
    assert np.allclose(np.diff(sequence.times), 800e-12)


def test_lane_sequence_sends_the_tail_of_the_whole_stream():
    stream = prbs7(350)
    sequence = lane_sequence(False)
    # The compared bits follow a 32-symbol preamble of the all-ones stream
    assert np.array_equal(sequence.bits, stream[64:318])
    assert np.array_equal(sequence.symbols, gray_encode(stream)[24:])


@pytest.mark.parametrize("state", [0, 3])
def test_lane_sequence_with_precoding(state):
    sequence = lane_sequence(True, precoder_state=state, delay=2e-9)
    compared = slice(8, 135)
    assert not np.array_equal(sequence.sent, sequence.symbols)
    # The precoder ran over the run-in, so the state entering the sent symbols is its last output
    assert np.array_equal(sequence.sent, precode(gray_encode(prbs7(350)), state)[24:])
    assert np.array_equal(decode(sequence.sent[compared], sequence.sent[7]), sequence.symbols[compared])
    assert np.array_equal(decode(sequence.sent[1:], sequence.sent[0]), sequence.symbols[1:])
    assert sequence.times[0] == pytest.approx(2e-9)


def test_lane_sequence_precoder_state_reaches_the_sent_symbols():
    assert not np.array_equal(lane_sequence(True, precoder_state=0).sent, lane_sequence(True, precoder_state=3).sent)


@pytest.mark.parametrize("options", [dict(precoding=1), dict(precoding=True, seed=0),
                                     dict(precoding=True, precoder_state=5), dict(precoding=False, delay=-1.0)])
def test_lane_sequence_refuses_bad_options(options):
    with pytest.raises(ValueError):
        lane_sequence(**options)


def test_differential_level_of_each_index():
    from latrel.transmitter import differential_level
    assert differential_level(3) == pytest.approx(0.5)
    assert differential_level(0) == pytest.approx(-0.5)
    assert differential_level(1) == pytest.approx(-1 / 6)
    # A step of one index is a third of the outer level, so index 1 to 3 is 2/3 V
    assert differential_level(3) - differential_level(1) == pytest.approx(2 / 3)
    assert differential_level(2, swing=2.0) == pytest.approx(1 / 3)


def test_differential_level_refuses_a_bad_index():
    from latrel.transmitter import differential_level
    with pytest.raises(ValueError):
        differential_level(4)
    with pytest.raises(ValueError):
        differential_level("x")
