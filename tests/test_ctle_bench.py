import math
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "frontend" / "ideal_ctle.spice"


def bench_deck(folder, cells=None, **params):
    return stand_in_deck("ctle", IDEAL, folder, cells=cells, **params)


def figures(folder, **params):
    return stand_in_figures("ctle", IDEAL, folder, **params)


def boost_peaking_db(k):
    return 20 * math.log10(abs(1 + k * (1 + 1j) / 2))


def compression_db(cubic):
    return 20 * math.log10((1 - cubic * 1e-4) / (1 - cubic * 0.47 ** 2))


def test_known_figures(tmp_path):
    result = figures(tmp_path)
    for k in range(4):
        assert result[f"peaking_b{k}_db"] == pytest.approx(boost_peaking_db(k), abs=0.02)
    assert result["peaking_db"] == result["peaking_b3_db"]
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert result["out_cm_v"] == pytest.approx(1.3, abs=1e-4)
    assert result["supply_ma"] == pytest.approx(4.0, abs=1e-3)
    assert result["tail_headroom_mv"] == pytest.approx(150, abs=0.5)
    assert result["compression_db"] == pytest.approx(0, abs=0.01)
    assert result["cal_cm_shift_mv"] == pytest.approx(10, abs=0.05)
    assert result["cal_residual_mv"] == pytest.approx(2.5, abs=0.05)
    assert result["cal_peak_mv"] == pytest.approx(2.5, abs=0.05)


@pytest.mark.parametrize("slope, worst_mv", [(1, 100), (-1, 50)])
def test_headroom_takes_the_worse_common_mode(tmp_path, slope, worst_mv):
    result = figures(tmp_path, ideal_cm_slope=slope)
    assert result["tail_headroom_mv"] == pytest.approx(worst_mv, abs=0.5)


@pytest.mark.parametrize("slope, worst_cubic", [(2, 0.7), (-2, 0.6)])
def test_compression_takes_the_worse_common_mode(tmp_path, slope, worst_cubic):
    result = figures(tmp_path, ideal_cubic=0.5, ideal_cubic_slope=slope)
    assert result["compression_db"] == pytest.approx(compression_db(worst_cubic), abs=0.01)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_cal_residual_takes_the_larger_half(tmp_path, offset):
    result = figures(tmp_path, ideal_offset=offset)
    assert result["cal_residual_mv"] == pytest.approx(0.5 * 0.01 * 0.6 * 1000, abs=0.05)


def test_missing_ctle_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(bench_deck(tmp_path, cells=without_cell(IDEAL.read_text(), "ctle")), tmp_path)


def test_ctle_current_comes_from_the_bias_cell(tmp_path):
    result = figures(tmp_path, ideal_bias=2)
    assert result["supply_ma"] == pytest.approx(8.0, abs=1e-3)
    assert result["out_cm_v"] == pytest.approx(0.8, abs=1e-4)


def test_missing_bias_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(bench_deck(tmp_path, cells=without_cell(IDEAL.read_text(), "bias")), tmp_path)
