from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "kickback" / "ideal_cells.spice"
SUMMER_TAP = Path(__file__).resolve().parents[1] / "cells" / "summer_tap.spice"


def stand_in_cells():
    """The ideal leaf cells under the real summer_tap, whose subcircuit holds only instances of them."""
    return IDEAL.read_text() + SUMMER_TAP.read_text()


def bench_deck(folder, vdd=1.8, **params):
    params.setdefault("cells", stand_in_cells())
    return stand_in_deck("kickback", IDEAL, folder, vdd=vdd, **params)


def figures(folder, **params):
    params.setdefault("cells", stand_in_cells())
    return stand_in_figures("kickback", IDEAL, folder, **params)


def test_known_kick_and_margin(tmp_path):
    result = figures(tmp_path)
    assert result["kick_mv"] == pytest.approx(3, abs=0.2)
    assert result["margin_mv"] == pytest.approx(-6, abs=0.2)
    assert result["input_gain"] == pytest.approx(1, abs=0.01)
    assert result["decision_ok"] == 1


@pytest.mark.parametrize("odd, even", [("4m", "-10m"), ("-10m", "4m")])
def test_worst_edge_in_both_orders(tmp_path, odd, even):
    # A kick away from the threshold is still counted, and the decision stays right.
    result = figures(tmp_path, ideal_kick_odd=odd, ideal_kick_even=even)
    assert result["kick_mv"] == pytest.approx(10, abs=0.2)
    assert result["decision_ok"] == 1


@pytest.mark.parametrize("odd, even", [("2m", "9m"), ("9m", "2m")])
def test_a_kick_past_the_threshold_flips_the_decision(tmp_path, odd, even):
    result = figures(tmp_path, ideal_kick_odd=odd, ideal_kick_even=even)
    assert result["kick_mv"] == pytest.approx(9, abs=0.2)
    assert result["decision_ok"] == 0


def test_input_follows_the_summer_gain(tmp_path):
    result = figures(tmp_path, ideal_gain=0.5)
    assert result["input_gain"] == pytest.approx(0.5, abs=0.01)
    assert result["margin_mv"] == pytest.approx(-6, abs=0.2)


def test_a_slicer_that_never_decides_is_not_ok(tmp_path):
    result = figures(tmp_path, ideal_sa_dead=1)
    assert result["decision_ok"] == 0


def test_a_dead_summer_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_gain=0)


@pytest.mark.parametrize("cell", ["thr_dac", "bias", "ctle", "summer_tap"])
def test_a_missing_cell_fails(tmp_path, cell):
    deck = bench_deck(tmp_path, cells=without_cell(stand_in_cells(), cell))
    with pytest.raises(SimulationError):
        run(deck, tmp_path)
