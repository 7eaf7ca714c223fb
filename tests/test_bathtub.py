import copy
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

from latrel.bathtub import Settings, check_scan, error_scan, nominal_settings, opening, read_scan, scan_record
from latrel.model import LaneModel

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_bathtub", ROOT / "tools" / "plot_bathtub.py")
plot_bathtub = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_bathtub)

UI = 800e-12
STEP = 1e-12
LENGTH = 16 * 800 + 1
TIME = STEP * np.arange(LENGTH)
OUTER = 0.5


def triangle(peak, centre, half_width):
    return peak * np.clip(1 - np.abs(TIME - centre) / half_width, 0.0, None)


def make_blocks(victim, a=None, tap=None):
    quiet = np.zeros(LENGTH)
    a = quiet if a is None else a
    record = {"victim_mv_per_v": {"e": victim.tolist(), "o": victim.tolist()},
              "aggressor_a_mv_per_v": {"e": a.tolist(), "o": a.tolist()},
              "aggressor_b_mv_per_v": {"e": quiet.tolist(), "o": quiet.tolist()},
              "ctle_cm_v": 1.3}
    curve = (3.5 * np.arange(-128, 128)).tolist()
    return {"format": "latrel-blocks-2", "corner": "tt", "vdd": 1.8, "unit_interval_s": UI,
            "outer_level_v": OUTER, "time_step_s": STEP, "boosts": [copy.deepcopy(record) for _ in range(4)],
            "tap_outer_mv": (2.0 * np.arange(32) if tap is None else np.asarray(tap)).tolist(),
            "thresholds_mv": {"e": [curve] * 4, "o": [curve] * 4}, "dac_tau_s": 1.9e-9,
            "offsets_mv": {"e": [0.0] * 4, "o": [0.0] * 4},
            "clock_insertion_s": 100e-12, "sampling_instant_s": 30e-12, "aperture_s": 20e-12,
            "term_code": 3, "term_ohm": 100.0, "trip_ratio": {"codes": [40, 100], "e": [1.0, 1.0], "o": [1.0, 1.0]},
            "lfeq_ratio": {"frequency_hz": [1e6, 2e10],
                           "boosts": [[{"re": [1.0, 1.0], "im": [0.0, 0.0]}] * 4 for _ in range(4)]}}


def q_tail(x):
    return 0.5 * erfc(x / np.sqrt(2))


# Outer cursor 30 mV at the peak, 1.2 ns after the pulse start, with no ISI at the peak
PEAK = 1.2e-9
CLEAN = triangle(60.0, PEAK, UI)


def scan_of(victim, delay=PEAK, tap=None, a=None, **options):
    model = LaneModel(make_blocks(victim, a=a, tap=tap))
    options.setdefault("span_ui", 0.25)
    return model, error_scan(model, (0, 0), 0.0, 0.0, delay, **options)


# KNOWN ANSWERS

def test_clean_eye_is_the_textbook_pam4_error_ratio():
    _, scan = scan_of(CLEAN, noise_mv=2.5, jitter_ui=0.0)
    centre = int(np.argmin(np.abs(scan.offsets)))
    # Half the level spacing is 10 mV, 4 sigma, and 3 of 4 levels have two neighbours' worth of edges
    assert scan.error_ratio[centre] == pytest.approx(1.5 * q_tail(4.0), rel=1e-3)
    assert np.allclose(scan.settings.thresholds_mv["e"], [-20.0, 0.0, 20.0])


def test_held_thresholds_against_a_shrinking_cursor():
    _, scan = scan_of(CLEAN, noise_mv=2.0, jitter_ui=0.0)
    index = int(np.argmin(np.abs(scan.offsets - 80e-12)))
    # 80 ps late the cursor is 0.9 of its peak and one neighbour 0.1, with thresholds held at the peak's
    cursor, tail = 27.0, 3.0
    levels = cursor * np.array([-1, -1 / 3, 1 / 3, 1])
    thresholds = [-20.0, 0.0, 20.0]
    expected = 0.0
    for level_index, level in enumerate(levels):
        for other in tail * np.array([-1, -1 / 3, 1 / 3, 1]):
            received = level + other
            if level_index > 0:
                expected += q_tail((received - thresholds[level_index - 1]) / 2.0)
            if level_index < 3:
                expected += q_tail((thresholds[level_index] - received) / 2.0)
    assert scan.error_ratio[index] == pytest.approx(expected / 16, rel=1e-3)


def test_scan_at_its_own_phase_is_the_model_estimate():
    victim = triangle(60.0, PEAK, UI) + triangle(12.0, PEAK + UI, 500e-12)
    spike = triangle(8.0, PEAK + 100e-12, 300e-12)
    model, scan = scan_of(victim, a=spike, span_ui=0.1)
    centre = int(np.argmin(np.abs(scan.offsets)))
    assert scan.error_ratio[centre] == pytest.approx(model.detector_error_ratio((0, 0), PEAK, 0.0, 0.0), rel=1e-6)


@pytest.mark.parametrize("late", [False, True])
def test_bathtub_bottom_lies_on_the_pulse_peak(late):
    # The scan centres 100 ps off the peak on either side, with the peak's thresholds, and must find the peak
    delay = PEAK + (100e-12 if late else -100e-12)
    model = LaneModel(make_blocks(CLEAN))
    settings = nominal_settings(model, (0, 0), PEAK, {"a": 0.0, "b": 0.0})
    scan = error_scan(model, (0, 0), 0.0, 0.0, delay, settings=settings, span_ui=0.3)
    assert delay + scan.offsets[int(np.argmin(scan.error_ratio))] == pytest.approx(PEAK, abs=2.5e-12)
    assert delay + scan.offsets[int(np.nanargmax(scan.eye_mv))] == pytest.approx(PEAK, abs=2.5e-12)


def test_tap_cancels_the_first_postcursor_and_a_swapped_sign_would_not():
    victim = CLEAN + triangle(20.0, PEAK + UI, 200e-12)
    _, cancelled = scan_of(victim, noise_mv=3.0, jitter_ui=0.0, span_ui=0.05)
    _, clean = scan_of(CLEAN, noise_mv=3.0, jitter_ui=0.0, span_ui=0.05)
    centre = int(np.argmin(np.abs(clean.offsets)))
    assert cancelled.settings.tap_codes["e"] == 5         # 10 mV outer post-cursor, 2 mV a code
    assert cancelled.error_ratio[centre] == pytest.approx(clean.error_ratio[centre], rel=1e-3)

    # A tap curve that falls with its code adds the post-cursor a second time
    model = LaneModel(make_blocks(victim, tap=-2.0 * np.arange(32)))
    swapped = error_scan(model, (0, 0), 0.0, 0.0, PEAK, settings=Settings({"e": 5, "o": 5}, cancelled.settings.thresholds_mv),
                         noise_mv=3.0, jitter_ui=0.0, span_ui=0.05)
    assert swapped.error_ratio[centre] > 10 * clean.error_ratio[centre]


def test_crosstalk_at_its_skew_raises_the_floor():
    spike = triangle(10.0, PEAK, 100e-12)
    model = LaneModel(make_blocks(CLEAN, a=spike))
    on = error_scan(model, (0, 0), 0.0, 0.0, PEAK, noise_mv=2.0, jitter_ui=0.0, span_ui=0.05)
    off = error_scan(model, (0, 0), 400e-12, 0.0, PEAK, noise_mv=2.0, jitter_ui=0.0, span_ui=0.05)
    centre = int(np.argmin(np.abs(on.offsets)))
    assert on.error_ratio[centre] > 100 * off.error_ratio[centre]
    assert off.error_ratio[centre] == pytest.approx(1.5 * q_tail(5.0), rel=1e-3)


def test_nominal_settings_follow_the_cursor():
    model = LaneModel(make_blocks(CLEAN))
    settings = nominal_settings(model, (0, 0), PEAK - 80e-12, {"a": 0.0, "b": 0.0})
    assert np.allclose(settings.thresholds_mv["o"], [-18.0, 0.0, 18.0])


@pytest.mark.parametrize("order", [1, -1])
def test_opening_is_the_span_around_the_lane_phase(order):
    offsets = np.arange(-5, 6) * 1e-12
    ratio = np.array([1e-1, 1e-3, 1e-7, 1e-8, 1e-7, 1e-8, 1e-7, 1e-5, 1e-7, 1e-8, 1e-1])[::order]
    assert opening(offsets, ratio, 1e-6) == pytest.approx(4e-12)
    assert opening(offsets, np.full(11, 1e-3), 1e-6) == 0.0


# SCAN FILES

def record_of(corner="tt"):
    _, scan = scan_of(CLEAN, span_ui=0.05)
    return scan_record(corner, (0, 0), 0.0, 0.0, PEAK, UI, scan)


def test_scan_record_round_trip(tmp_path):
    path = tmp_path / "bathtub.json"
    path.write_text(json.dumps(record_of()))
    scan = read_scan(path)
    assert scan["corner"] == "tt" and scan["offsets_s"].size == scan["error_ratio"].size


@pytest.mark.parametrize("case", ["format", "missing", "length", "ratio", "nan", "order", "no_zero", "corner"])
def test_garbled_scans_are_refused(case):
    record = record_of()
    if case == "format":
        record["format"] = "latrel-bathtub-0"
    elif case == "missing":
        del record["held_mv"]
    elif case == "length":
        record["error_ratio"] = record["error_ratio"][:-1]
    elif case == "ratio":
        record["error_ratio"][3] = 1.5
    elif case == "nan":
        record["error_ratio"][3] = float("nan")
    elif case == "order":
        record["offsets_s"] = record["offsets_s"][::-1]
    elif case == "no_zero":
        record["offsets_s"] = [value + 1e-12 for value in record["offsets_s"]]
    elif case == "corner":
        record["corner"] = ""
    with pytest.raises(ValueError):
        check_scan(record)


def test_missing_or_broken_files_are_refused(tmp_path):
    with pytest.raises(ValueError, match="no scan file"):
        read_scan(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"format": "latrel-bathtub-1", "offsets_s": [')
    with pytest.raises(ValueError, match="not JSON"):
        read_scan(broken)


def test_plot_needs_every_corner(tmp_path, capsys):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "bathtub.json").write_text(json.dumps(record_of(corner)))
    output = tmp_path / "bathtub.png"
    assert plot_bathtub.main(["--run", str(tmp_path), "--corners", "tt,ss_cold", "--output", str(output)]) == 0
    assert output.stat().st_size > 1000
    assert plot_bathtub.main(["--run", str(tmp_path), "--corners", "tt,ss_cold,ff_hot", "--output", str(output)]) == 1
    assert "ff_hot" in capsys.readouterr().err


def test_plot_refuses_mixed_assumptions(tmp_path):
    paths = []
    for corner, noise in (("tt", 2.0), ("ff_hot", 3.0)):
        record = record_of(corner)
        record["noise_mv"] = noise
        paths.append(tmp_path / f"{corner}.json")
        paths[-1].write_text(json.dumps(record))
    with pytest.raises(ValueError, match="different noise"):
        plot_bathtub.read_scans(paths)
