import importlib.util
from pathlib import Path

import numpy as np
import pytest

from latrel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

VDD = 1.8
WORD = 6.4e-9


def demux_record(words_e, words_o, start=8e-9, step=10e-12):
    """clk156 and dout waveforms carrying the given words, dout changing on the falling edge."""
    count = len(words_e)
    time = np.arange(0.0, start + count * WORD - WORD / 4, step)
    phase = ((time - start) % WORD) / WORD
    data = {"time": time, "v(clk156)": np.where((time >= start) & (phase < 0.5), VDD, 0.0)}
    # Word n is held from the falling edge before rising edge n to the next falling edge
    slot = np.clip(np.floor((time - start + WORD / 2) / WORD).astype(int), 0, count - 1)
    for half, words in (("e", words_e), ("o", words_o)):
        for bit in range(12):
            levels = np.array([(words[n][bit // 3] >> (bit % 3)) & 1 for n in range(count)])
            data[f"v(dout_{half}{bit})"] = VDD * levels[slot]
    return data


def pack(levels, errors=(0, 0, 0, 0)):
    """Bits 3k+2..3k of symbol k: level index MSB, LSB, then the error bit."""
    return [((level << 1) | error) for level, error in zip(levels, errors)]


def test_received_symbols_known_words():
    words_e = [pack([0, 1, 2, 3]), pack([3, 2, 1, 0])] * 2
    words_o = [pack([1, 1, 3, 0]), pack([2, 0, 0, 1], errors=(1, 0, 1, 1))] * 2
    received = lane.received_symbols(demux_record(words_e, words_o), VDD)
    assert list(received["e"]) == [0, 1, 2, 3, 3, 2, 1, 0] * 2
    # Error bits must not leak into the level index
    assert list(received["o"]) == [1, 1, 3, 0, 2, 0, 0, 1] * 2


def test_received_symbols_msb_is_the_upper_bit():
    words = [pack([1, 2, 1, 2])] * 4
    received = lane.received_symbols(demux_record(words, words), VDD)
    assert list(received["e"]) == [1, 2, 1, 2] * 4


def test_received_symbols_missing_bit_fails():
    data = demux_record([pack([0, 1, 2, 3])], [pack([0, 1, 2, 3])])
    del data["v(dout_o7)"]
    with pytest.raises(SimulationError, match="dout_o7"):
        lane.received_symbols(data, VDD)


def test_received_symbols_undecided_level_fails():
    data = demux_record([pack([0, 1, 2, 3])] * 4, [pack([0, 1, 2, 3])] * 4)
    data["v(dout_e4)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(ValueError):
        lane.received_symbols(data, VDD)


def test_received_symbols_needs_a_running_clock():
    data = demux_record([pack([0, 1, 2, 3])], [pack([0, 1, 2, 3])])
    data["v(clk156)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="clk156"):
        lane.received_symbols(data, VDD)


def test_echoed_points_known_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice 3 -> op\ntap_point 0 1 -1.5e-3\nother line\ntap_point 31 0 0.25\n")
    points = lane.echoed_points(log, "tap_point", 2)
    assert points == {(0, 1): pytest.approx(-1.5e-3), (31, 0): pytest.approx(0.25)}


@pytest.mark.parametrize("text", ["tap_point 0 1\n", "tap_point 0 x 0.1\n", "tap_point 0 1 0.1\ntap_point 0 1 0.2\n",
                                  "tap_point 0 1 nan\n"])
def test_echoed_points_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SimulationError):
        lane.echoed_points(log, "tap_point", 2)


def test_code_bits_twos_complement():
    assert lane.code_bits("c", -1, 8) == {f"c{bit}": 1 for bit in range(7, -1, -1)}
    bits = lane.code_bits("c", -128, 8)
    assert bits["c7"] == 1 and all(bits[f"c{bit}"] == 0 for bit in range(7))
    bits = lane.code_bits("t", 5, 5)
    assert [bits[f"t{bit}"] for bit in range(4, -1, -1)] == [0, 0, 1, 0, 1]


def test_lane_ports_put_supplies_first():
    ports = lane.lane_ports()
    assert ports[:2] == ["vdd", "vss"]
    assert len(ports) == len(set(ports)) == 113
