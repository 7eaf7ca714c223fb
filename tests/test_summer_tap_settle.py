import math
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "summer" / "ideal_cells.spice"
SUMMER_TAP = Path(__file__).resolve().parents[1] / "cells" / "summer_tap.spice"

# The stand-ins replace the cells that the drawn block's deck includes from cells/.
NO_INCLUDES = {f".include cells/{cell}.spice": f"* {cell} from the stand-ins"
               for cell in ("bias", "ctle", "summer", "tap_switch", "sr_latch", "strongarm")}

# Stand-in summer: 400 ohm loads with 100 fF in the cell and the deck's 20 fF of wire, 6 uA a unit
LOAD = 400
TAU = LOAD * 120e-15
UNIT = 6e-6


def cells():
    return IDEAL.read_text() + SUMMER_TAP.read_text()


def figures(folder, **params):
    params.setdefault("cells", cells())
    return stand_in_figures("summer_tap_settle", IDEAL, folder, edits=NO_INCLUDES, **params)


def test_known_settling_and_step(tmp_path):
    result = figures(tmp_path)
    assert result["settle_ps"] == pytest.approx(1e12 * TAU * math.log(10), abs=4)
    assert result["step_mv"] == pytest.approx(2 * 31 * 3 * UNIT * LOAD * 1000, abs=2)


@pytest.mark.parametrize("set_lag, reset_lag", [("40p", "1p"), ("1p", "40p")])
def test_settling_is_the_worse_edge_from_the_later_gate(tmp_path, set_lag, reset_lag):
    # The edge whose gates switch together settles in ln(10) time constants from the later gate, the
    # lagging one sooner, because half its step starts 40 ps before the later gate.
    result = figures(tmp_path, ideal_set_lag=set_lag, ideal_reset_lag=reset_lag)
    assert result["settle_ps"] == pytest.approx(1e12 * TAU * math.log(10), abs=4)


def test_a_latch_that_never_sets_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_never_set=1)


@pytest.mark.parametrize("cell", ["summer_tap", "bias"])
def test_a_missing_cell_fails(tmp_path, cell):
    deck = stand_in_deck("summer_tap_settle", IDEAL, tmp_path, cells=without_cell(cells(), cell), edits=NO_INCLUDES)
    with pytest.raises(SimulationError):
        run(deck, tmp_path)
