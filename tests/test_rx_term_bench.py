from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "frontend" / "ideal_term.spice"
BENT_PCT = 100 * (1 - (1 + 0.0025) / (1 + 0.04))    # cubic term of 0.02 A/V^3 on 50 ohm a side


def bench_deck(folder, cells=None, **params):
    return stand_in_deck("rx_term", IDEAL, folder, cells=cells, **params)


def figures(folder, **params):
    return stand_in_figures("rx_term", IDEAL, folder, **params)


def ohm_at(code, total=100, ratio=1.05):
    return total * ratio ** (code - 4)


def test_known_figures(tmp_path):
    result = figures(tmp_path)
    assert result["term_code"] == 4
    assert result["r_diff_ohm"] == pytest.approx(100, abs=0.01)
    assert result["r_untrimmed_ohm"] == pytest.approx(100, abs=0.01)
    assert result["term_step_pct"] == pytest.approx(5, abs=0.01)
    assert result["line_cap_ff"] == pytest.approx(200, abs=0.1)
    assert result["pad_cap_ff"] == pytest.approx(200, abs=0.1)
    assert result["term_large_signal_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("side, code", [(55, 2), (45, 6)])
def test_trim_moves_either_way(tmp_path, side, code):
    result = figures(tmp_path, ideal_rp=side, ideal_rn=side)
    assert result["term_code"] == code
    assert result["r_diff_ohm"] == pytest.approx(ohm_at(code, 2 * side), abs=0.01)
    assert result["r_untrimmed_ohm"] == pytest.approx(2 * side, abs=0.01)


@pytest.mark.parametrize("rp, rn", [(30, 90), (90, 30)])
def test_unequal_halves_add(tmp_path, rp, rn):
    result = figures(tmp_path, ideal_rp=rp, ideal_rn=rn)
    assert result["r_untrimmed_ohm"] == pytest.approx(120, abs=0.01)
    assert result["term_code"] == 0
    assert result["r_diff_ohm"] == pytest.approx(ohm_at(0, 120), abs=0.01)


def test_nearest_in_ohms_not_in_ratio(tmp_path):
    # 95 and 105.2 ohm: 95 is nearer in ohms, 105.2 in ratio
    result = figures(tmp_path, ideal_rp=47.5, ideal_rn=47.5, ideal_ratio=105.2 / 95)
    assert result["term_code"] == 4
    assert result["r_diff_ohm"] == pytest.approx(95, abs=0.01)


def test_tie_takes_the_lower_code(tmp_path):
    result = figures(tmp_path, ideal_ratio=1)
    assert result["term_code"] == 0


def test_step_scales(tmp_path):
    result = figures(tmp_path, ideal_ratio=1.03)
    assert result["term_step_pct"] == pytest.approx(3, abs=0.01)


def test_line_capacitance_adds_the_termination(tmp_path):
    result = figures(tmp_path, ideal_cline="50f")
    assert result["line_cap_ff"] == pytest.approx(250, abs=0.1)
    assert result["pad_cap_ff"] == pytest.approx(200, abs=0.1)


def test_pad_capacitance_scales(tmp_path):
    result = figures(tmp_path, ideal_cpad="100f")
    assert result["pad_cap_ff"] == pytest.approx(100, abs=0.1)
    assert result["line_cap_ff"] == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("low, high", [(0.02, 0.01), (0.01, 0.02)])
def test_large_signal_takes_the_worse_common_mode(tmp_path, low, high):
    result = figures(tmp_path, ideal_bend_low=low, ideal_bend_high=high)
    assert result["term_large_signal_pct"] == pytest.approx(BENT_PCT, abs=0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_large_signal_takes_either_sign(tmp_path, sign):
    result = figures(tmp_path, ideal_bend_high=0.02, ideal_bend_sign=sign)
    assert result["term_large_signal_pct"] == pytest.approx(BENT_PCT, abs=0.001)


@pytest.mark.parametrize("cell", ["rx_term", "rx_pad"])
def test_missing_cell_fails(tmp_path, cell):
    with pytest.raises(SimulationError):
        run(bench_deck(tmp_path, cells=without_cell(IDEAL.read_text(), cell)), tmp_path)
