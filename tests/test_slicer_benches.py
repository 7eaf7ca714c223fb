import math
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "slicer" / "ideal_cells.spice"


def bench_deck(bench, folder, vdd=1.8, **params):
    return stand_in_deck(bench, IDEAL, folder, vdd=vdd, every=True, **params)


def figures(bench, folder, **params):
    return stand_in_figures(bench, IDEAL, folder, every=True, **params)


# THRESHOLD DAC BENCH

def test_thr_dac_known_lsb_and_range(tmp_path):
    result = figures("thr_dac", tmp_path, ideal_lsb="3.5m")
    assert result["lsb_mv"] == pytest.approx(3.5, abs=0.01)
    assert result["range_pos_mv"] == pytest.approx(127 * 3.5, abs=0.1)
    assert result["range_neg_mv"] == pytest.approx(128 * 3.5, abs=0.1)
    assert result["inl_lsb"] < 0.01
    assert result["monotonic"] == 1
    assert result["supply_ua"] == pytest.approx(110, abs=1)


def test_thr_dac_lsb_follows_the_bias_current(tmp_path):
    result = figures("thr_dac", tmp_path, ideal_bias=2)
    assert result["lsb_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["supply_ua"] == pytest.approx(120, abs=1)


@pytest.mark.parametrize("first, second", [(0.6, -0.3), (-0.3, 0.6)])
def test_thr_dac_inl_is_the_worst_bump(tmp_path, first, second):
    result = figures("thr_dac", tmp_path, ideal_bump_code=-40, ideal_bump=first,
                     ideal_bump2_code=70, ideal_bump2=second)
    assert result["inl_lsb"] == pytest.approx(0.6, abs=0.02)
    assert result["monotonic"] == 1


def test_thr_dac_flags_a_missing_code(tmp_path):
    result = figures("thr_dac", tmp_path, ideal_bump_code=20, ideal_bump=-1.5)
    assert result["monotonic"] == 0
    assert result["inl_lsb"] == pytest.approx(1.5, abs=0.02)


def test_thr_dac_without_a_code_response_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures("thr_dac", tmp_path, ideal_flat=1)


@pytest.mark.parametrize("resistance", [2e3, 4e3])
def test_thr_dac_known_step_settling(tmp_path, resistance):
    result = figures("thr_dac", tmp_path, ideal_settle=1, ideal_rise=resistance, ideal_fall=resistance)
    tau_ns = resistance * 1e-12 * 1e9
    assert result["step_mv"] == pytest.approx(75 * 3.5, abs=0.5)
    assert result["tau_ns"] == pytest.approx(tau_ns, abs=0.05)
    assert result["settle_10pct_ns"] == pytest.approx(tau_ns * math.log(10), abs=0.15)
    assert result["settle_lsb_ns"] == pytest.approx(tau_ns * math.log(75), abs=0.15)


@pytest.mark.parametrize("rise, fall", [(2e3, 3e3), (3e3, 2e3)])
def test_thr_dac_settling_is_the_slower_step(tmp_path, rise, fall):
    result = figures("thr_dac", tmp_path, ideal_settle=1, ideal_rise=rise, ideal_fall=fall)
    assert result["tau_ns"] == pytest.approx(3.0, abs=0.05)
    assert result["settle_10pct_ns"] == pytest.approx(3.0 * math.log(10), abs=0.15)


def test_thr_dac_that_does_not_settle_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures("thr_dac", tmp_path, ideal_settle=1, ideal_rise=20e3, ideal_fall=20e3)


@pytest.mark.parametrize("cell", ["bias", "strongarm", "thr_dac"])
def test_thr_dac_bench_with_a_missing_cell_fails(tmp_path, cell):
    deck = bench_deck("thr_dac", tmp_path, cells=without_cell(IDEAL.read_text(), cell))
    with pytest.raises(SimulationError):
        run(deck, tmp_path)


# SLICER TRIM BENCH

@pytest.mark.parametrize("offset_mv, code, residual_mv", [(20, -6, -1.0), (-20, 5, -2.5)])
def test_slicer_trim_finds_the_code(tmp_path, offset_mv, code, residual_mv):
    result = figures("slicer", tmp_path, ideal_vos=f"{offset_mv}m")
    assert result["raw_offset_mv"] == pytest.approx(20, abs=0.5)
    assert result["trim_code"] == code
    assert result["residual_mv"] == pytest.approx(residual_mv, abs=0.3)
    assert result["offset_mv"] == pytest.approx(abs(residual_mv), abs=0.3)


@pytest.mark.parametrize("offset_mv, code, residual_mv", [(20, -3, -1.0), (-20, 2, -6.0)])
def test_slicer_trim_follows_the_bias_current(tmp_path, offset_mv, code, residual_mv):
    # Twice the bias current doubles the threshold LSB to 7 mV, so the trim code halves.
    result = figures("slicer", tmp_path, ideal_vos=f"{offset_mv}m", ideal_bias=2)
    assert result["trim_code"] == code
    assert result["residual_mv"] == pytest.approx(residual_mv, abs=0.3)


def test_slicer_offset_beyond_the_search_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures("slicer", tmp_path, ideal_vos="300m")


# STRONGARM AND LATCH TIMING BENCH

@pytest.mark.parametrize("rise, fall", [("60p", "120p"), ("120p", "60p")])
def test_latch_timing_takes_the_slower_edge(tmp_path, rise, fall):
    result = figures("sr_latch", tmp_path, ideal_vos=0, ideal_q_rise=rise, ideal_q_fall=fall,
                     ideal_qb_rise="80p", ideal_qb_fall="40p")
    for overdrive in ("20mv", "8mv"):
        assert result[f"sa_{overdrive}_ps"] == pytest.approx(100, abs=8)
        assert result[f"q_{overdrive}_ps"] - result[f"sa_{overdrive}_ps"] == pytest.approx(120, abs=8)
        assert result[f"qb_{overdrive}_ps"] - result[f"sa_{overdrive}_ps"] == pytest.approx(80, abs=8)
    assert result["latch_later_ps"] == pytest.approx(120, abs=8)


def test_latch_timing_without_a_decision_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures("sr_latch", tmp_path, ideal_vos="100m")


@pytest.mark.parametrize("bench", ["slicer", "sr_latch"])
@pytest.mark.parametrize("cell", ["bias", "tap_dac"])
def test_slicer_benches_with_a_missing_cell_fail(tmp_path, bench, cell):
    deck = bench_deck(bench, tmp_path, cells=without_cell(IDEAL.read_text(), cell))
    with pytest.raises(SimulationError):
        run(deck, tmp_path)
