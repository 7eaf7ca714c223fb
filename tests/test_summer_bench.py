import math
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "summer" / "ideal_cells.spice"
SUMMER_TAP = Path(__file__).resolve().parents[1] / "cells" / "summer_tap.spice"

# Stand-in values: 400 ohm loads, 100 fF on each output, 6 uA a unit, three taps and a 1.5 mA tail.
LOAD = 400
TAU = LOAD * 100e-15
UNIT = 6e-6


def stand_in_cells():
    """The ideal leaf cells under the real summer_tap, whose subcircuit holds only instances of them."""
    return IDEAL.read_text() + SUMMER_TAP.read_text()


def bench_deck(folder, vdd=1.8, **params):
    params.setdefault("cells", stand_in_cells())
    return stand_in_deck("summer", IDEAL, folder, vdd=vdd, **params)


def figures(folder, **params):
    params.setdefault("cells", stand_in_cells())
    return stand_in_figures("summer", IDEAL, folder, **params)


def loaded_gain_db(gain, extra_p, extra_n):
    """Stand-in gain with extra conductance (S) on each output beside its 400 ohm load."""
    parallel = [1 / (1 / LOAD + extra) for extra in (extra_p, extra_n)]
    return 20 * math.log10(gain * sum(parallel) / (2 * LOAD))


def test_known_tap_curve_gain_and_supply(tmp_path):
    result = figures(tmp_path)
    step_mv = 3 * UNIT * LOAD * 1000
    assert result["tap_outer_mv"] == pytest.approx(31 * step_mv, abs=0.5)
    assert result["tap_code0_mv"] < 0.05
    assert result["tap_min_step_mv"] == pytest.approx(step_mv, abs=0.1)
    assert result["tap_mv_16"] == pytest.approx(16 * step_mv, abs=0.3)
    cm = 1.8 - LOAD * (1.5e-3 + 93 * UNIT) / 2
    assert result["cm_min_v"] == pytest.approx(cm, abs=1e-3)
    assert result["cm_max_v"] == pytest.approx(cm, abs=1e-3)
    assert result["cm_shift_mv"] < 0.5
    assert result["gain_dc_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert result["gain_code0_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert result["gain_code31_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    pole = 1 / math.sqrt(1 + (2 * math.pi * 625e6 * TAU) ** 2)
    assert result["gain_625_db"] == pytest.approx(20 * math.log10(0.8 * pole), abs=0.02)
    assert result["supply_ma"] == pytest.approx(1.5 + 93 * UNIT * 1000, abs=0.005)
    assert result["settle_ps"] == pytest.approx(1e12 * TAU * math.log(10), abs=4)


def test_swapped_tap_polarity_gives_a_negative_tap(tmp_path):
    result = figures(tmp_path, ideal_polarity=-1)
    assert result["tap_outer_mv"] == pytest.approx(-31 * 3 * UNIT * LOAD * 1000, abs=0.5)


@pytest.mark.parametrize("leak", [0.5, -0.5])
def test_code0_is_a_magnitude(tmp_path, leak):
    result = figures(tmp_path, ideal_leak=leak)
    assert result["tap_code0_mv"] == pytest.approx(0.5 * 3 * UNIT * LOAD * 1000, abs=0.05)


@pytest.mark.parametrize("code", [5, 25])
def test_smallest_step_finds_a_step_back(tmp_path, code):
    result = figures(tmp_path, ideal_bump_code=code, ideal_bump=-1.5)
    assert result["tap_min_step_mv"] == pytest.approx(-0.5 * 3 * UNIT * LOAD * 1000, abs=0.1)


@pytest.mark.parametrize("comp, low_code", [(0, 31), (2, 0)])
def test_common_mode_window_in_both_orders(tmp_path, comp, low_code):
    result = figures(tmp_path, ideal_comp=comp)
    # Without compensation the tap current alone sets the shift, so the extremes are at codes 0 and 31
    taps = {0: 0.0, 31: 93 * UNIT}
    if comp == 2:
        taps = {0: 2 * 93 * UNIT, 31: 93 * UNIT}
    levels = {code: 1.8 - LOAD * (1.5e-3 + current) / 2 for code, current in taps.items()}
    assert result["cm_min_v"] == pytest.approx(min(levels.values()), abs=1e-3)
    assert result["cm_max_v"] == pytest.approx(max(levels.values()), abs=1e-3)
    assert result["cm_min_v"] == pytest.approx(levels[low_code], abs=1e-3)
    assert result["cm_shift_mv"] == pytest.approx(1000 * abs(levels[0] - levels[31]), abs=1)


@pytest.mark.parametrize("set_lag, reset_lag", [("40p", "1p"), ("1p", "40p")])
def test_settling_is_the_worse_edge_from_the_later_gate(tmp_path, set_lag, reset_lag):
    # On the lagging edge half the step comes 40 ps (one time constant) before the later gate edge,
    # so that edge settles in ln(5 (1 + 1/e)) time constants and the other in ln(10).
    result = figures(tmp_path, ideal_set_lag=set_lag, ideal_reset_lag=reset_lag)
    assert result["settle_ps"] == pytest.approx(1e12 * TAU * math.log(10), abs=4)


def test_settling_measured_from_the_later_gate(tmp_path):
    result = figures(tmp_path, ideal_set_lag="40p", ideal_reset_lag="40p")
    expected = 1e12 * TAU * math.log(5 * (1 + math.exp(-1)))
    assert result["settle_ps"] == pytest.approx(expected, abs=4)


def test_a_latch_that_never_sets_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_never_set=1)


@pytest.mark.parametrize("cell", ["tap_switch", "summer_tap"])
def test_a_missing_cell_fails(tmp_path, cell):
    deck = bench_deck(tmp_path, cells=without_cell(stand_in_cells(), cell))
    with pytest.raises(SimulationError):
        run(deck, tmp_path)


@pytest.mark.parametrize("gain, worse", [(1.0, "gain_code0_db"), (1.5, "gain_code31_db")])
def test_gain_is_judged_at_the_code_farther_from_0db(tmp_path, gain, worse):
    # At code 0 the three compensation switches put half of 93 units on each output; at code 31 the
    # other half's switches, with q low, put all 93 on outn. Each drain adds its current over 0.5 V.
    result = figures(tmp_path, ideal_gain=gain, ideal_va=0.5)
    half_current = 93 * UNIT / 2 / 0.5
    code0 = loaded_gain_db(gain, half_current, half_current)
    code31 = loaded_gain_db(gain, 0, 2 * half_current)
    assert result["gain_code0_db"] == pytest.approx(code0, abs=0.02)
    assert result["gain_code31_db"] == pytest.approx(code31, abs=0.02)
    assert result["gain_dc_db"] == result[worse]
    assert abs(code31 - code0) > 0.25


def test_tap_and_tail_currents_come_from_the_bias_cell(tmp_path):
    result = figures(tmp_path, ideal_bias=2)
    assert result["tap_outer_mv"] == pytest.approx(2 * 31 * 3 * UNIT * LOAD * 1000, abs=1)
    cm = 1.8 - LOAD * 2 * (1.5e-3 + 93 * UNIT) / 2
    assert result["cm_min_v"] == pytest.approx(cm, abs=1e-3)
    assert result["supply_ma"] == pytest.approx(2 * (1.5 + 93 * UNIT * 1000), abs=0.01)


@pytest.mark.parametrize("cell", ["bias", "ctle"])
def test_a_missing_front_end_cell_fails(tmp_path, cell):
    deck = bench_deck(tmp_path, cells=without_cell(stand_in_cells(), cell))
    with pytest.raises(SimulationError):
        run(deck, tmp_path)
