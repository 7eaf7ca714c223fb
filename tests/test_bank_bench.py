import math
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "bank" / "ideal_cells.spice"

# The stand-in runs the kit-free bank, so the bench's own includes of the real cells go.
NO_INCLUDES = {f".include cells/{cell}.spice": f"* {cell} from the stand-ins"
               for cell in ("bias", "tap_dac", "tap_switch")}

# Stand-in output and latch time constants, in ps
OUTPUT_TAU = 30
STATE_TAU = 10


def figures(folder, **params):
    return stand_in_figures("bank", IDEAL, folder, edits=NO_INCLUDES, **params)


def latch_delay():
    """Time for q to cross half the supply: the 10 ps state into the 30 ps output filter."""
    low, high = 0.0, 500.0
    for _ in range(60):
        t = (low + high) / 2
        q = 1 - (OUTPUT_TAU * math.exp(-t / OUTPUT_TAU) - STATE_TAU * math.exp(-t / STATE_TAU)) / (OUTPUT_TAU - STATE_TAU)
        low, high = (t, high) if q < 0.5 else (low, t)
    return low


def test_known_decision_times(tmp_path):
    result = figures(tmp_path)
    assert result["sa_20mv_ps"] == pytest.approx(OUTPUT_TAU * math.log(2), abs=2)
    assert result["clock_to_q_ps"] == pytest.approx(latch_delay(), abs=3)


@pytest.mark.parametrize("flips", [(-2.125, 0.625, 1.375), (1.375, 0.625, -2.125)])
def test_flip_points_and_the_worst_in_both_orders(tmp_path, flips):
    params = {f"ideal_flip{index}": f"{flip}m" for index, flip in enumerate(flips)}
    result = figures(tmp_path, **params)
    for index, flip in enumerate(flips):
        assert result[f"flip_mv_{index}"] == pytest.approx(flip, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(2.125, abs=1e-6)


def test_a_shared_input_is_run_once(tmp_path):
    # Two slicers in one search bin share all eight inputs, and the third parts from them after
    # six, so the bank runs 6 + 2 + 2 inputs.
    result = figures(tmp_path, ideal_flip0="0.625m", ideal_flip1="0.625m", ideal_flip2="1.375m")
    assert result["flip_mv_0"] == pytest.approx(0.625, abs=1e-6)
    assert result["flip_mv_1"] == pytest.approx(0.625, abs=1e-6)
    assert result["flip_mv_2"] == pytest.approx(1.375, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(1.375, abs=1e-6)
    assert result["search_runs"] == 10


def test_a_flip_outside_the_search_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_flip1="40m")


def test_a_missing_cell_fails(tmp_path):
    cells = without_cell(IDEAL.read_text(), "slicer_bank")
    with pytest.raises(SimulationError):
        run(stand_in_deck("bank", IDEAL, tmp_path, cells=cells, edits=NO_INCLUDES), tmp_path)
