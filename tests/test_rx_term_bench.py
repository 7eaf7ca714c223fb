from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "frontend" / "ideal_term.spice"


def bench_deck(folder, cells=None, **params):
    return stand_in_deck("rx_term", IDEAL, folder, cells=cells, **params)


def figures(folder, **params):
    return stand_in_figures("rx_term", IDEAL, folder, **params)


def test_known_resistance_and_capacitance(tmp_path):
    result = figures(tmp_path)
    assert result["r_diff_ohm"] == pytest.approx(100, abs=0.01)
    assert result["pad_cap_ff"] == pytest.approx(200, abs=0.1)


@pytest.mark.parametrize("rp, rn", [(30, 90), (90, 30)])
def test_unequal_halves_add(tmp_path, rp, rn):
    result = figures(tmp_path, ideal_rp=rp, ideal_rn=rn)
    assert result["r_diff_ohm"] == pytest.approx(120, abs=0.01)


def test_capacitance_scales(tmp_path):
    result = figures(tmp_path, ideal_cpad="100f")
    assert result["pad_cap_ff"] == pytest.approx(100, abs=0.1)


def test_missing_termination_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(bench_deck(tmp_path, cells=without_cell(IDEAL.read_text(), "rx_term")), tmp_path)
