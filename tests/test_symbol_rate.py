import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from latrel import blocks
from latrel.bringup import clock_period_ps
from latrel.channel import SPECIFIED, Route
from latrel.model import check_blocks, per_ui
from latrel.symbol_lane import SymbolLane
from latrel.transmitter import lane_sequence, pwl_waveform

ROOT = Path(__file__).resolve().parents[1]
FAST = 625e-12              # 1.6 GBd


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = bench("lane")


# LANE BENCH ARGUMENTS

@pytest.mark.parametrize("argv, expected", [([], (False, 800e-12)), (["model"], (True, 800e-12)),
                                            (["--baud", "1.6e9"], (False, FAST)),
                                            (["model", "--baud=1.6e9"], (True, FAST)),
                                            (["--baud", "1.25e9"], (False, 800e-12))])
def test_rate_arguments(argv, expected):
    model_only, ui, route, held, skews = lane.arguments(argv)
    # Exactly the literal, so the 1.25 GBd decks are written as before
    assert (model_only, ui) == expected
    assert route == SPECIFIED and held is None and skews is None


@pytest.mark.parametrize("argv, expected", [(["--route", "50"], (Route(50, 50), None)),
                                            (["model", "--route", "63/25", "--boost-override", "0"], (Route(63, 25), 0)),
                                            (["--boost-override=2"], (SPECIFIED, 2))])
def test_route_and_mode_arguments(argv, expected):
    assert lane.arguments(argv)[2:4] == expected


@pytest.mark.parametrize("argv, expected", [(["--skews", "475,50"], (475e-12, 50e-12)),
                                            (["model", "--skews=0,799"], (0.0, 799e-12)),
                                            (["--skews", "600, 624", "--baud", "1.6e9"], (600e-12, 624e-12))])
def test_skew_arguments(argv, expected):
    assert lane.arguments(argv)[4] == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("argv", [["--skews", "475"], ["--skews", "475,50,25"], ["--skews", "475,"],
                                  ["--skews", "-25,50"], ["--skews", "47.5,50"], ["--skews", "800,0"],
                                  ["--skews", "625,0", "--baud", "1.6e9"], ["--skews", "a,b"], ["--skews", "1e2,0"],
                                  ["--skews", "475;50"], ["--skews"]])
def test_garbled_skews_fail(argv, capsys):
    with pytest.raises(SystemExit) as stopped:
        lane.arguments(argv)
    assert stopped.value.code != 0
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--route", "25/30"], ["--route", "0"], ["--route", "50/"], ["--route", "fifty"],
                                  ["--route", "-5"], ["--boost-override", "4"], ["--boost-override", "-1"],
                                  ["--boost-override", "low"]])
def test_garbled_route_and_mode_fail(argv, capsys):
    with pytest.raises(SystemExit) as stopped:
        lane.arguments(argv)
    assert stopped.value.code != 0
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--baud", "1.6x9"], ["--baud", "fast"], ["--baud", "nan"], ["--baud", "inf"],
                                  ["--baud", "-1.6e9"], ["--baud", "0"], ["--baud", "1.6"], ["--baud", "3e9"],
                                  ["--baud", "1.3e9"], ["--baud"], ["lane"], ["model", "model"],
                                  ["--rate", "1.6e9"]])
def test_garbled_rate_arguments_fail(argv, capsys):
    with pytest.raises(SystemExit) as stopped:
        lane.arguments(argv)
    assert stopped.value.code != 0
    assert "usage" in capsys.readouterr().err


def test_rate_that_is_no_whole_number_of_picoseconds_is_named():
    with pytest.raises(ValueError, match="769.231 ps"):
        lane.unit_interval(1.3e9)


def test_phase_scan_reaches_one_ui_either_side():
    assert np.array_equal(lane.scan_offsets(800e-12), np.arange(-800, 801, 10) * 1e-12)
    offsets = lane.scan_offsets(FAST)
    assert offsets[0] == pytest.approx(-620e-12) and offsets[-1] == pytest.approx(620e-12)
    assert np.allclose(np.diff(offsets), 10e-12)
    assert np.any(np.isclose(offsets, 600e-12)) and np.any(np.isclose(offsets, 0.0))


def test_lane_clocks_at_1g6():
    fields = lane.clock_pulse(1.3e-9, FAST, FAST).split()
    delay, width, period = (1e-12 * float(fields[index].removesuffix("p")) for index in (2, 5, 6))
    # ck180 one UI after ck0, wrapped into one 1.25 ns clock period
    assert delay == pytest.approx((1.3e-9 + FAST - 50e-12) % 1.25e-9)
    assert width == pytest.approx(525e-12)
    assert period == pytest.approx(1.25e-9)


def test_lane_transmitters_switch_on_the_625ps_grid(tmp_path):
    lines = lane.transmitters(tmp_path, np.array([0, 3, 3, 1]), [], ui=FAST)
    assert ".include tv_p.inc" in lines
    corners = [line.split() for line in (tmp_path / "tv_p.inc").read_text().splitlines() if line.startswith("+ ") and
               len(line.split()) == 3]
    times = np.array([float(fields[1]) for fields in corners])
    boundaries = lane.START + FAST * np.array([1, 3])
    expected = np.sort(np.concatenate([boundaries - 50e-12, boundaries + 50e-12]))
    assert np.allclose(times[1:5], expected)


# TRANSMITTER AND MODEL AT 625 PS

def test_transmitter_levels_and_edges_at_625ps():
    time, v_p, _ = pwl_waveform([0, 1, 2, 3], period=FAST)
    side = v_p - 1.30
    centres = FAST / 2 + FAST * np.arange(4)
    assert np.allclose(np.interp(centres, time, side), [-0.5, -1 / 6, 1 / 6, 0.5])
    # Each edge is centred on its boundary, so the line is midway between levels there
    boundaries = FAST * np.arange(1, 4)
    assert np.allclose(np.interp(boundaries, time, side), [-1 / 3, 0.0, 1 / 3])
    assert np.allclose(np.interp(boundaries - 50e-12, time, side), [-0.5, -1 / 6, 1 / 6])


def test_lane_sequence_at_625ps_sends_the_same_symbols():
    slow, fast = lane_sequence(True), lane_sequence(True, period=FAST)
    assert np.array_equal(slow.sent, fast.sent)
    assert np.allclose(np.diff(fast.times), FAST)


def test_model_samples_once_every_625ps():
    response = np.zeros(16 * 625 + 1)
    for k, value in enumerate([0, 300, 60, -20, 10]):
        response[k * 625:(k + 1) * 625] = value
    samples, cursor = per_ui(response, 1e-12, FAST, 1.0e-9)
    assert cursor == 1
    assert np.allclose(samples[:6], [0, 300, 60, -20, 10, 0])


def test_symbol_lane_samples_the_dac_at_whole_uis():
    parameters = json.loads((ROOT / "tests" / "cases" / "rtl" / "lane_tt.json").read_text())
    parameters["unit_interval_s"] = FAST
    symbol_lane = SymbolLane(parameters)
    tau = parameters["dac_tau_s"]
    even, odd = symbol_lane.sample_decay[0], symbol_lane.sample_decay[4]
    assert np.allclose(even, np.exp(-FAST * np.array([1, 3, 5, 7]) / tau))
    assert np.allclose(odd, np.exp(-FAST * np.array([2, 4, 6, 8]) / tau))


# BLOCK DECKS AT 625 PS

def test_pulse_plan_at_625ps():
    plan = blocks.pulse_plan(FAST)
    starts = sorted(start for start, _ in plan.values())
    assert np.allclose(starts, FAST * (2 + 18 * np.arange(4)))
    assert plan == blocks.pulse_plan(FAST) and plan != blocks.pulse_plan()


def test_pulse_windows_span_whole_625ps_uis():
    plan = blocks.pulse_plan(FAST)
    time = np.arange(0.0, plan["linearity"][0] + 10 * FAST, 5e-12)
    record = {f"v(sum{half}_{side})": np.full(time.size, 1.4) for half in "eo" for side in "pn"}
    windows = blocks.pulse_windows({"time": time, **record}, plan, FAST)
    assert windows["victim"]["e"].size == blocks.RECORD_UI * 625 + 1
    assert windows["linearity"]["o"].size == blocks.LINEARITY_UI * 625 + 1


def test_block_clocks_at_625ps():
    ck0, _, ck180, _, _ = blocks.clock_sources(ui=FAST)
    for line, delay in ((ck0, blocks.CLOCK_DELAY), (ck180, blocks.CLOCK_DELAY + FAST)):
        fields = line.replace("pulse(", "").replace(")", "").split()
        assert float(fields[5]) == pytest.approx(delay)
        assert float(fields[8]) == pytest.approx(FAST - blocks.CLOCK_EDGE)
        assert float(fields[9]) == pytest.approx(2 * FAST)
    assert blocks.aperture_source_edge(2, FAST) == pytest.approx(blocks.CLOCK_DELAY + blocks.CLOCK_EDGE / 2 + 2.5e-9)
    assert blocks.unit_interval({}) == 800e-12 and blocks.unit_interval({"unit_interval": FAST}) == FAST


def test_blocks_at_a_ui_of_no_whole_step_are_refused():
    with pytest.raises(ValueError, match="divide the UI"):
        check_blocks({"format": "latrel-blocks-2", "corner": "tt", "unit_interval_s": 1 / 1.3e9,
                      "time_step_s": 1e-12})


# BRING-UP CLOCK

def test_bring_up_clock_is_eight_uis():
    assert clock_period_ps(800e-12) == 6400
    assert clock_period_ps(FAST) == 5000


@pytest.mark.parametrize("ui", [625.4e-12, 0.0, -FAST, float("nan")])
def test_bring_up_clock_refuses_a_garbled_ui(ui):
    with pytest.raises(ValueError):
        clock_period_ps(ui)
