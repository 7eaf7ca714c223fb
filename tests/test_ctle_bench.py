import math
import tomllib
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "frontend" / "ideal_ctle.spice"
ROOT = Path(__file__).resolve().parents[1]
ROWS = ROOT / "signoff" / "latrel.toml"


def stand_in_cells():
    """The ideal leaf cells under the real summer_tap, whose subcircuit holds only instances of them."""
    return IDEAL.read_text() + (ROOT / "cells" / "summer_tap.spice").read_text()


def bench_deck(folder, cells=None, **params):
    return stand_in_deck("ctle", IDEAL, folder, cells=cells or stand_in_cells(), **params)


def figures(folder, **params):
    params.setdefault("cells", stand_in_cells())
    return stand_in_figures("ctle", IDEAL, folder, **params)


def boost_peaking_db(k):
    return 20 * math.log10(abs(1 + k * (1 + 1j) / 2))


def compression_db(cubic):
    return 20 * math.log10((1 - cubic * 1e-4) / (1 - cubic * 0.47 ** 2))


def stand_in_gain_db(frequency, boost, lfeq, step):
    high = 1j * frequency / 625e6 / (1 + 1j * frequency / 625e6)
    low = 1 / (1 + 1j * frequency / 95e6)
    return 20 * math.log10(abs(1 + boost * high - lfeq * step * low))


def shelf_db(lfeq, boost=0, step=0.06):
    def rise(setting):
        return stand_in_gain_db(300e6, boost, setting, step) - stand_in_gain_db(50e6, boost, setting, step)
    return rise(lfeq) - rise(0)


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
    assert result["lfeq_switch_ohm"] == pytest.approx(500, abs=0.5)


def test_lfeq_figures(tmp_path):
    result = figures(tmp_path)
    assert result["lfeq0_dc_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    for k in (1, 2, 3):
        assert result[f"lfeq{k}_shelf_db"] == pytest.approx(shelf_db(k), abs=0.01)
        assert result[f"lfeq{k}_shelf_b3_db"] == pytest.approx(shelf_db(k, boost=3), abs=0.01)
        assert result[f"lfeq{k}_dc_gain_db"] == pytest.approx(20 * math.log10(0.5 * (1 - 0.06 * k)), abs=0.01)


def test_idle_lfeq_fails_its_rows(tmp_path):
    result = figures(tmp_path, ideal_lfeq_step=0)
    rows = {row["figure"]: row for row in tomllib.loads(ROWS.read_text())["spec"]}
    for k in (1, 2, 3):
        row = rows[f"ctle.lfeq{k}_shelf_db"]
        assert result[f"lfeq{k}_shelf_db"] == pytest.approx(0, abs=1e-3)
        assert result[f"lfeq{k}_shelf_db"] < row["min"]


@pytest.mark.parametrize("slope, worst_ohm", [(1, 500 / 0.9), (-1, 500 / 0.95)])
def test_switch_resistance_takes_the_worse_common_mode(tmp_path, slope, worst_ohm):
    result = figures(tmp_path, ideal_switch_cm=slope)
    assert result["lfeq_switch_ohm"] == pytest.approx(worst_ohm, abs=0.5)


def test_missing_lfeq_switch_fails(tmp_path):
    cells = stand_in_cells().replace("xs2 lc vdd lb vss sky130_fd_pr__nfet_01v8_lvt\n", "")
    with pytest.raises(SimulationError):
        run(bench_deck(tmp_path, cells=cells), tmp_path)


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
        run(bench_deck(tmp_path, cells=without_cell(stand_in_cells(), "ctle")), tmp_path)


def test_ctle_current_comes_from_the_bias_cell(tmp_path):
    result = figures(tmp_path, ideal_bias=2)
    assert result["supply_ma"] == pytest.approx(8.0, abs=1e-3)
    assert result["out_cm_v"] == pytest.approx(0.8, abs=1e-4)


def test_missing_bias_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(bench_deck(tmp_path, cells=without_cell(stand_in_cells(), "bias")), tmp_path)
