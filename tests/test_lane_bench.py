import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from latrel.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

from latrel.blocks import DRAW_PROBES, LANE_CELLS, code_bits, echoed_points  # noqa: E402  (importable once the lane bench put the root on the path)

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
    points = echoed_points(log, "tap_point", 2)
    assert points == {(0, 1): pytest.approx(-1.5e-3), (31, 0): pytest.approx(0.25)}


@pytest.mark.parametrize("text", ["tap_point 0 1\n", "tap_point 0 x 0.1\n", "tap_point 0 1 0.1\ntap_point 0 1 0.2\n",
                                  "tap_point 0 1 nan\n"])
def test_echoed_points_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SimulationError):
        echoed_points(log, "tap_point", 2)


def test_code_bits_twos_complement():
    assert code_bits("c", -1, 8) == {f"c{bit}": 1 for bit in range(7, -1, -1)}
    bits = code_bits("c", -128, 8)
    assert bits["c7"] == 1 and all(bits[f"c{bit}"] == 0 for bit in range(7))
    bits = code_bits("t", 5, 5)
    assert [bits[f"t{bit}"] for bit in range(4, -1, -1)] == [0, 0, 1, 0, 1]


def picoseconds(field):
    assert field.endswith("p")
    return float(field[:-1])


def test_clock_pulse_known_fields():
    assert lane.clock_pulse(4.49966e-9, 0.0) == "0 {vdd} 1249.660p 100p 100p 700.000p 1600.000p"
    assert lane.clock_pulse(4.49966e-9, 800e-12) == "0 {vdd} 449.660p 100p 100p 700.000p 1600.000p"


@pytest.mark.parametrize("phase", [4.49966e-9, 4.4999999e-9, 5.123456789e-9, 3.3333333e-10])
def test_ck0_rises_as_ck180_falls(phase):
    ck0 = [picoseconds(field) for field in lane.clock_pulse(phase, 0.0).split()[2:]]
    ck180 = [picoseconds(field) for field in lane.clock_pulse(phase, 800e-12).split()[2:]]
    # ck180 falls at its delay plus rise time plus width; ck0 rises at its delay, one period apart at most
    falling = ck180[0] + ck180[1] + ck180[3]
    assert round(1000 * ((falling - ck0[0]) % 1600)) == 0
    assert (ck180[0] - ck0[0]) % 1600 == pytest.approx(800, abs=1e-9)
    # the edge is halfway up at the phase, so the pulse starts half its 100 ps rise earlier
    assert ck0[0] == pytest.approx((1e12 * phase - 50) % 1600, abs=1e-3)


def test_aggressors_keep_their_symbols_under_the_compared_ones():
    sequence = lane.lane_sequence(True)
    aggressors = lane.aggressor_streams(sequence, 475e-12, 50e-12)
    generator = np.random.default_rng(7)
    whole_a, whole_b = generator.integers(0, 4, 175), generator.integers(0, 4, 175)
    assert [name for name, _, _ in aggressors] == ["a", "b"]
    assert [skew for _, _, skew in aggressors] == [475e-12, 50e-12]
    assert np.array_equal(aggressors[0][1], whole_a[24:]) and np.array_equal(aggressors[1][1], whole_b[24:])
    assert all(symbols.size == sequence.sent.size for _, symbols, _ in aggressors)
    assert not np.array_equal(aggressors[0][1], aggressors[1][1])


def test_lane_ports_put_supplies_first():
    ports = lane.lane_ports()
    assert ports[:2] == ["vdd", "vss"]
    assert len(ports) == len(set(ports)) == 115


def test_lane_ports_follow_the_cell():
    text = (ROOT / "cells" / "latrel_lane.spice").read_text()
    header = text[:text.index("\n\n")].replace("\n+", " ").split()
    assert header[:2] == [".subckt", "latrel_lane"]
    assert header[2:] == lane.lane_ports()


def test_listed_cells_come_from_the_netlist_and_the_levels_above_from_cells():
    config = tomllib.loads((ROOT / "signoff" / "latrel.toml").read_text())
    listed = config["library"]["cells"]
    assert "summer_tap" in listed and "slicer_bank" in listed
    for bench in config["bench"]:
        if bench["name"] in ("lane", "model", "lane_1g6"):
            assert bench["cell"] == listed, bench["name"]
    assert not set(LANE_CELLS) & set(listed)
    assert all((ROOT / "cells" / f"{name}.spice").exists() for name in LANE_CELLS)


def test_rx_half_holds_its_summer_through_summer_tap():
    text = (ROOT / "cells" / "rx_half.spice").read_text().replace("\n+", " ")
    kinds = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert kinds.count("summer_tap") == 1
    assert not {"summer", "tap_dac", "tap_switch"} & set(kinds)
    line = next(line for line in text.splitlines() if line.endswith(" summer_tap"))
    assert line.split()[1:-1] == ["inp", "inn", "sump", "sumn", "tap4", "tap3", "tap2", "tap1", "tap0", "is0", "is1",
                                  "is2", "ib_sum", "ib_tap0", "ib_tap1", "ib_tap2", "vdd", "vss"]
    ports = re.search(r"\.subckt summer_tap (.*)", (ROOT / "cells" / "summer_tap.spice").read_text()).group(1).split()
    assert ports == ["inp", "inn", "outp", "outn", "tap4", "tap3", "tap2", "tap1", "tap0", "is0", "is1", "is2",
                     "ib_sum", "ib_tap0", "ib_tap1", "ib_tap2", "vdd", "vss"]


def test_lane_deck_has_only_the_channel_before_xlane(tmp_path):
    sequence = lane.lane_sequence(True)
    codes = {"boost": 0, "lfeq": 2, "term": 4, "tap": {"e": 1, "o": 2},
             "thresholds": {"e": [-40, 0, 40, 120], "o": [-40, 0, 40, 120]}}
    env = {"header": "/nowhere/header.spice", "netlist": "/nowhere/cells.spice", "vdd": VDD}
    deck = lane.lane_deck(env, tmp_path, sequence, lane.aggressor_streams(sequence, 50e-12, 475e-12), codes,
                          4.3e-9, 0.5e-9).read_text().splitlines()
    instances = [line.split()[0] for line in deck if line.startswith("x")]
    assert instances == ["xchannel", "xlane"]
    # The draws are printed before the transient
    control = deck[deck.index(".control"):]
    assert [line for line in control if line.startswith("print @")] == [f"print @{name}[delvto]" for name in DRAW_PROBES]
    assert control.index(f"print @{DRAW_PROBES[-1]}[delvto]") < next(k for k, line in enumerate(control) if line.startswith("tran"))


def test_slicer_trips_read_from_the_summer_output():
    time = np.arange(0.0, 20e-9, 10e-12)
    edges = 1e-9 + 1.6e-9 * np.arange(10)
    levels = np.array([-150.0, -50.0, 50.0, 150.0, -150.0, 50.0, -50.0, 150.0, 50.0, -50.0])
    summer = np.interp(time, edges + 30e-12, levels)
    data = {"time": time}
    for k, node in enumerate(lane.decision_nodes("e")):
        trip = (-100.0, 0.0, 100.0, 200.0)[k]
        decided = np.where(levels > trip, VDD, 0.0)
        data[f"v({node})"] = np.interp(time, edges + 0.3e-9, decided)
    instants = edges + 30e-12
    trips = lane.slicer_trips(data, VDD, time, [summer], [instants], 30e-12)
    # The error slicer at 200 mV decides 0 on every sample, so its trip is not read
    assert sorted(trips) == [("e", 0), ("e", 1), ("e", 2)]
    assert (trips["e", 0].below, trips["e", 0].above) == pytest.approx((-150.0, -50.0))
    assert trips["e", 1].middle == pytest.approx(0.0) and trips["e", 2].span == pytest.approx(100.0)
    with pytest.raises(SimulationError, match="did not save"):
        lane.slicer_trips({"time": time}, VDD, time, [summer], [instants], 30e-12)


def test_control_levels_carry_every_code():
    codes = {"boost": 2, "lfeq": 1, "term": 6, "tap": {"e": 31, "o": 1},
             "thresholds": {"e": [-128, 0, 1, 127], "o": [-1, 2, 3, 4]}}
    levels = lane.control_levels(codes, cal=0)
    assert (levels["boost1"], levels["boost0"]) == (1, 0)
    assert (levels["lfeq1"], levels["lfeq0"]) == (0, 1)
    assert (levels["term2"], levels["term1"], levels["term0"]) == (1, 1, 0)
    assert [levels[f"tap_e{bit}"] for bit in range(4, -1, -1)] == [1, 1, 1, 1, 1]
    assert [levels[f"tap_o{bit}"] for bit in range(4, -1, -1)] == [0, 0, 0, 0, 1]
    assert [levels[f"thr_e0_{bit}"] for bit in range(7, -1, -1)] == [1, 0, 0, 0, 0, 0, 0, 0]
    assert [levels[f"thr_o0_{bit}"] for bit in range(7, -1, -1)] == [1] * 8
    assert levels["cal"] == 0
    assert set(levels) | {"vdd", "vss", "rxp", "rxn", "ck0", "ck180", "iref", "div_rst_n", "clk156"} \
        | {f"dout_{half}{bit}" for half in "eo" for bit in range(12)} == set(lane.lane_ports())


# BRING-UP ROUNDS

class FakeModel:
    """Worst skew pair of each boost and lfeq, as a skew sweep would give it."""

    def __init__(self, worst):
        self.worst = worst
        self.written = []

    def write_lane_parameters(self, path, skew_a, skew_b):
        self.written.append((skew_a, skew_b))
        return path

    def skew_sweep(self, setting):
        skew_a, skew_b = self.worst[setting]
        return type("Sweep", (), {"worst": type("Phase", (), {"skew_a": skew_a, "skew_b": skew_b})})


def fake_bring_up(settings, ready=None):
    calls = []

    def bring(parameters, folder):
        number = len(calls)
        calls.append(parameters)
        boost, lfeq = settings[number]
        return {"ready": True if ready is None else ready[number], "boost": boost, "lfeq": lfeq}
    return bring


WORST = {(0, 0): (100e-12, 200e-12), (1, 0): (300e-12, 400e-12), (2, 1): (500e-12, 600e-12),
         (3, 0): (0.0, 700e-12), (1, 2): (25e-12, 650e-12)}


def test_rounds_stop_when_the_boost_and_lfeq_repeat(tmp_path):
    model = FakeModel(WORST)
    rounds = lane.bring_up_rounds(model, tmp_path, fake_bring_up([(1, 2), (1, 2), (3, 0)]))
    assert [entry["skews"] for entry in rounds] == [(0.0, 0.0), WORST[1, 2]]
    assert [entry["result"]["lfeq"] for entry in rounds] == [2, 2]
    assert model.written == [(0.0, 0.0), WORST[1, 2]]


def test_rounds_go_on_when_only_the_lfeq_changes(tmp_path):
    model = FakeModel(WORST)
    rounds = lane.bring_up_rounds(model, tmp_path, fake_bring_up([(1, 0), (1, 2), (1, 2)]))
    assert [entry["skews"] for entry in rounds] == [(0.0, 0.0), WORST[1, 0], WORST[1, 2]]


def test_rounds_end_after_three(tmp_path):
    model = FakeModel(WORST)
    rounds = lane.bring_up_rounds(model, tmp_path, fake_bring_up([(0, 0), (2, 1), (3, 0), (1, 0)]))
    assert [entry["skews"] for entry in rounds] == [(0.0, 0.0), WORST[0, 0], WORST[2, 1]]
    assert rounds[-1]["result"]["boost"] == 3


def test_rounds_stop_at_a_failed_bring_up(tmp_path):
    model = FakeModel(WORST)
    rounds = lane.bring_up_rounds(model, tmp_path, fake_bring_up([(2, 1), (None, None), (2, 1)],
                                                                  ready=[True, False, True]))
    assert len(rounds) == 2 and not rounds[-1]["result"]["ready"]


def test_given_skews_take_one_round_at_that_pair(tmp_path):
    model = FakeModel(WORST)
    rounds = lane.bring_up_rounds(model, tmp_path, fake_bring_up([(1, 0), (1, 2)]), (475e-12, 50e-12))
    assert [entry["skews"] for entry in rounds] == [(475e-12, 50e-12)]
    assert model.written == [(475e-12, 50e-12)]


class FixedModel(FakeModel):
    """Held-eye delay of each setting, its coarse least 20 ps later and its fine least 3 ps after that."""

    def __init__(self, worst):
        super().__init__(worst)
        self.searched = []

    def write_lane_parameters(self, path, skew_a, skew_b, fixed=None):
        self.written.append((skew_a, skew_b, dict(fixed)))
        return path

    @staticmethod
    def held_delay(setting):
        return (600 + 40 * setting[0] + 7 * setting[1]) * 1e-12

    def best_phase(self, setting, skew_a, skew_b):
        return type("Phase", (), {"delay": self.held_delay(setting)})

    def coarse_least_phase(self, setting, skew_a, skew_b, around):
        self.searched.append((setting, round(1e12 * around), False))
        return around + 20e-12, None, None

    def least_estimate_phase(self, setting, skew_a, skew_b, around, fine=True):
        self.searched.append((setting, round(1e12 * around), fine))
        return type("PhaseSearch", (), {"delay": around + 3e-12, "error_ratio": 1e-9})


def coarse_delay(setting):
    return FixedModel.held_delay(setting) + 20e-12


def test_phase_round_refines_the_chosen_setting_and_brings_up_again(tmp_path):
    model = FixedModel(WORST)
    result, search, attempts = lane.phase_round(model, tmp_path, 25e-12, 650e-12, fake_bring_up([(1, 2), (1, 2)]))
    assert (result["boost"], result["lfeq"]) == (1, 2) and attempts == 2
    assert search.delay == pytest.approx(coarse_delay((1, 2)) + 3e-12)
    first, second = (fixed for _, _, fixed in model.written)
    assert len(first) == 16 and first[(1, 2)] == pytest.approx(coarse_delay((1, 2)))
    assert first[(2, 1)] == pytest.approx(coarse_delay((2, 1)))
    assert second[(1, 2)] == pytest.approx(coarse_delay((1, 2)) + 3e-12)
    assert second[(2, 1)] == first[(2, 1)]
    assert ((1, 2), round(1e12 * coarse_delay((1, 2))), True) in model.searched
    assert all((skew_a, skew_b) == (25e-12, 650e-12) for skew_a, skew_b, _ in model.written)


def test_phase_round_follows_a_setting_that_moves(tmp_path):
    model = FixedModel(WORST)
    result, search, attempts = lane.phase_round(model, tmp_path, 0.0, 0.0, fake_bring_up([(1, 2), (0, 3), (0, 3)]))
    assert (result["boost"], result["lfeq"]) == (0, 3) and attempts == 3
    assert search.delay == pytest.approx(coarse_delay((0, 3)) + 3e-12)
    assert model.written[-1][2][(1, 2)] == pytest.approx(coarse_delay((1, 2)) + 3e-12)


def test_phase_round_that_never_repeats_stops_the_lane(tmp_path):
    with pytest.raises(lane.BringUpFailure, match="another setting in each of 3"):
        lane.phase_round(FixedModel(WORST), tmp_path, 0.0, 0.0, fake_bring_up([(1, 2), (0, 3), (2, 0)]))


def test_phase_round_that_fails_stops_the_lane(tmp_path):
    with pytest.raises(lane.BringUpFailure, match="least-estimate phases failed"):
        lane.phase_round(FixedModel(WORST), tmp_path, 0.0, 0.0, fake_bring_up([(1, 2)], [False]))


# LINE COMPARISON

def two_symbols_late():
    """The lane sequence and the line two symbols late, as the lane's latches decide it."""
    sequence = lane.lane_sequence(True)
    return sequence, np.concatenate((np.zeros(2, dtype=int), sequence.sent))[:sequence.sent.size]


def test_line_comparison_reads_the_even_symbol_first():
    sequence, stream = two_symbols_late()
    result, interleaved = lane.line_comparison(sequence, {"e": stream[0::2], "o": stream[1::2]})
    assert result.errors == 0 and result.latency == 2
    assert np.array_equal(interleaved, stream[:interleaved.size])


def test_line_comparison_keeps_its_order_when_the_odd_symbol_comes_first():
    sequence, stream = two_symbols_late()
    # The lane delivers each pair odd symbol first, which rx_logic would read swapped
    result, _ = lane.line_comparison(sequence, {"o": stream[0::2], "e": stream[1::2]})
    swapped = stream[:stream.size // 2 * 2].reshape(-1, 2)[:, ::-1].reshape(-1)
    window = slice(sequence.first_compared, sequence.first_compared + sequence.compared)
    latencies = range(1 - sequence.first_compared, swapped.size - window.stop + 1)
    assert result.errors > sequence.compared // 4
    assert result.errors == min(int(np.count_nonzero(swapped[window.start + latency:window.stop + latency]
                                                     != sequence.sent[window])) for latency in latencies)
