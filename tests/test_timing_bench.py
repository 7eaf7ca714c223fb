import math
from pathlib import Path

import pytest

from latrel.spice import SimulationError, run
from stand_ins import stand_in_deck, stand_in_figures, without_cell

IDEAL = Path(__file__).parent / "cases" / "timing" / "ideal_cells.spice"
CELLS = Path(__file__).resolve().parents[1] / "cells"

# Stand-in summer: 400 ohm loads with 100 fF in the cell
SA_DELAY = 100
TAU = 400 * 100e-15 * 1e12
OVERDRIVES = ("", "_8mv", "_2mv", "_0p5mv")
OFFSET = 0.37              # mV, the stand-in StrongARM's own

# Copy b's other-half summer takes the stand-in with ideal_c_late, because both copies step at once
OTHER_SUMMER_B = "xsumb suminpb suminnb sumpb sumnb vdd vdd vdd vdd vdd isb0 isb1 isb2 ib_sumb ib_tapb0 ib_tapb1 ib_tapb2 vdd vss"
LATE_SUMMER = {f"{OTHER_SUMMER_B} summer_tap": f"{OTHER_SUMMER_B} summer_tap_late"}


def stand_in_cells():
    """The ideal leaf cells under the real slicer bank and summer_tap, whose subcircuits hold only
    instances of them, and a copy of summer_tap on the late summer."""
    summer_tap = (CELLS / "summer_tap.spice").read_text()
    late = summer_tap.replace(".subckt summer_tap ", ".subckt summer_tap_late ").replace(" summer\n", " summer_late\n")
    late = late.replace(".ends summer_tap", ".ends summer_tap_late")
    if late.count("summer_late") != 1:
        raise ValueError("summer_tap does not hold exactly one summer")
    return IDEAL.read_text() + (CELLS / "slicer_bank.spice").read_text() + summer_tap + late


def bench_deck(folder, vdd=1.8, **params):
    params.setdefault("cells", stand_in_cells())
    return stand_in_deck("timing", IDEAL, folder, vdd=vdd, edits=LATE_SUMMER, **params)


def figures(folder, **params):
    params.setdefault("cells", stand_in_cells())
    return stand_in_figures("timing", IDEAL, folder, edits=LATE_SUMMER, **params)


def settling(first, second, tau=TAU):
    """Time from the clock to 10 % error when half the step starts at each gate edge."""
    early, late = sorted((first, second))
    return early + tau * math.log(5 * (1 + math.exp((late - early) / tau)))


def test_known_delays(tmp_path):
    result = figures(tmp_path)
    expected = SA_DELAY + 60 + TAU * math.log(10)
    for suffix in OVERDRIVES:
        assert result[f"sa{suffix}_ps"] == pytest.approx(SA_DELAY, abs=3)
        assert result[f"q{suffix}_ps"] == pytest.approx(SA_DELAY + 60, abs=3)
        assert result[f"qb{suffix}_ps"] == pytest.approx(SA_DELAY + 60, abs=3)
        assert result[f"tap_all{suffix}_ps"] == pytest.approx(expected, abs=4)
        assert result[f"tap_single{suffix}_ps"] == pytest.approx(expected, abs=4)
        assert result[f"clock_to_tap{suffix}_ps"] == pytest.approx(expected, abs=4)
    assert result["tap_ps"] == result["clock_to_tap_ps"]
    assert result["clock_to_latch_ps"] == pytest.approx(SA_DELAY + 60, abs=3)
    assert result["latch_ps"] == pytest.approx(60, abs=3)
    assert result["settle_ps"] == pytest.approx(TAU * math.log(10), abs=4)




def test_no_release_kick_and_no_drift_on_ideal_cells(tmp_path):
    result = figures(tmp_path)
    assert result["release_kick_pct"] == pytest.approx(0, abs=0.2)
    assert result["drift_2mv_pct"] == pytest.approx(0, abs=0.2)
    assert result["drift_0p5mv_pct"] == pytest.approx(0, abs=0.2)


def test_each_overdrive_takes_its_own_decisions(tmp_path):
    # 50 ps more below 12 mV, 30 more below 4 mV and 20 more below 1 mV
    result = figures(tmp_path, ideal_sa_small_extra="50p", ideal_sa_tiny_extra="30p", ideal_sa_least_extra="20p")
    for suffix, extra in zip(OVERDRIVES, (0, 50, 80, 100)):
        assert result[f"sa{suffix}_ps"] == pytest.approx(SA_DELAY + extra, abs=3)
        assert result[f"q{suffix}_ps"] == pytest.approx(SA_DELAY + extra + 60, abs=3)
        assert result[f"clock_to_tap{suffix}_ps"] == pytest.approx(SA_DELAY + extra + 60 + TAU * math.log(10), abs=4)
    assert result["clock_to_latch_ps"] == pytest.approx(SA_DELAY + 60, abs=3)


@pytest.mark.parametrize("offset", [1.3, -2.1])
def test_small_decisions_are_set_from_the_searched_trip(tmp_path, offset):
    # The stand-in trips at its offset in both directions, so each bracket must close on it and the
    # small decisions land their overdrive past it, not past the DAC threshold.
    result = figures(tmp_path, ideal_sa_offset=f"{offset}m", ideal_sa_tiny_extra="30p", ideal_sa_least_extra="20p")
    assert result["trip_span_mv"] < 0.6
    for name in ("trip_rise_a_mv", "trip_fall_a_mv", "trip_rise_b_mv", "trip_fall_b_mv"):
        assert result[name] == pytest.approx(offset, abs=result["trip_span_mv"] / 2 + 0.01)
    assert result["overdrive_2mv_mv"] == pytest.approx(2, abs=0.1)
    assert result["overdrive_0p5mv_mv"] == pytest.approx(0.5, abs=0.1)
    assert result["sa_2mv_ps"] == pytest.approx(SA_DELAY + 30, abs=3)
    assert result["sa_0p5mv_ps"] == pytest.approx(SA_DELAY + 50, abs=3)


def test_a_late_decision_at_half_a_millivolt_is_held(tmp_path):
    # The slowest decision of the design review's table, about 626 ps from the clock edge at ss_cold
    result = figures(tmp_path, ideal_sa_small_extra="200p", ideal_sa_tiny_extra="150p", ideal_sa_least_extra="116p")
    assert result["sa_0p5mv_ps"] == pytest.approx(566, abs=3)
    assert result["tap_0p5mv_ps"] == pytest.approx(626 + TAU * math.log(10), abs=4)


def test_a_decision_past_the_window_fails(tmp_path):
    # Every decision within 12 mV of the trip comes 1.6 ns after its clock edge
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_sa_small_extra="1.5n")


def test_a_slicer_too_slow_near_its_trip_moves_the_trip(tmp_path):
    # Within 1 mV of the trip a decision comes after the latches are read, so the search finds the
    # overdrive at which the slicer still turns in time, 1 mV past the stand-in's own trip.
    result = figures(tmp_path, ideal_sa_least_extra="1.5n")
    assert result["trip_rise_b_mv"] == pytest.approx(OFFSET + 1, abs=result["trip_span_mv"] / 2 + 0.01)
    assert result["trip_fall_b_mv"] == pytest.approx(OFFSET - 1, abs=result["trip_span_mv"] / 2 + 0.01)
    assert result["sa_0p5mv_ps"] == pytest.approx(SA_DELAY, abs=3)


@pytest.mark.parametrize("offset", ["10m", "-10m"])
def test_a_wrong_decision_fails(tmp_path, offset):
    # An offset beyond 8 mV turns one of the 8 mV decisions round
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_sa_offset=offset)


def test_small_overdrive_figures_come_from_the_8mv_decisions(tmp_path):
    result = figures(tmp_path, ideal_sa_small_extra="50p")
    assert result["sa_ps"] == pytest.approx(SA_DELAY, abs=3)
    assert result["sa_8mv_ps"] == pytest.approx(SA_DELAY + 50, abs=3)
    assert result["clock_to_tap_ps"] == pytest.approx(SA_DELAY + 60 + TAU * math.log(10), abs=4)
    assert result["clock_to_tap_8mv_ps"] == pytest.approx(SA_DELAY + 110 + TAU * math.log(10), abs=4)


@pytest.mark.parametrize("q_rise, q_fall", [(40, 100), (100, 40)])
def test_worse_decision_direction_in_both_orders(tmp_path, q_rise, q_fall):
    # A 1 moves q up and qb down, a 0 the reverse, and half the step follows each gate.
    result = figures(tmp_path, ideal_q_rise=f"{q_rise}p", ideal_q_fall=f"{q_fall}p",
                     ideal_qb_rise="70p", ideal_qb_fall="70p")
    one = settling(q_rise, 70)
    zero = settling(q_fall, 70)
    assert result["q_ps"] == pytest.approx(SA_DELAY + 100, abs=3)
    assert result["qb_ps"] == pytest.approx(SA_DELAY + 70, abs=3)
    assert result["clock_to_tap_ps"] == pytest.approx(SA_DELAY + max(one, zero), abs=4)
    assert result["clock_to_tap_8mv_ps"] == pytest.approx(SA_DELAY + max(one, zero), abs=4)
    # The split is taken from the later gate of each decision, 100 ps for the slower of the two
    assert result["clock_to_latch_ps"] == pytest.approx(SA_DELAY + 100, abs=3)
    assert result["latch_ps"] == pytest.approx(100, abs=3)
    assert result["settle_ps"] == pytest.approx(max(one - max(q_rise, 70), zero - max(q_fall, 70)), abs=4)


@pytest.mark.parametrize("c_early, c_late", [(100, 150), (150, 100)])
def test_worse_of_three_and_one_switch_in_both_orders(tmp_path, c_early, c_late):
    result = figures(tmp_path, ideal_c_early=f"{c_early}f", ideal_c_late=f"{c_late}f")
    tap_all = SA_DELAY + 60 + 400 * c_early * 1e-3 * math.log(10)
    tap_single = SA_DELAY + 60 + 400 * c_late * 1e-3 * math.log(10)
    assert result["tap_all_ps"] == pytest.approx(tap_all, abs=4)
    assert result["tap_single_ps"] == pytest.approx(tap_single, abs=4)
    assert result["clock_to_tap_ps"] == pytest.approx(max(tap_all, tap_single), abs=4)


def test_a_tap_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_polarity=-1)


def test_a_latch_that_never_sets_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_never_set=1)


def test_a_summer_that_never_settles_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, ideal_c_early="2p")


@pytest.mark.parametrize("cell", ["tap_switch", "summer_tap"])
def test_a_missing_cell_fails(tmp_path, cell):
    deck = bench_deck(tmp_path, cells=without_cell(stand_in_cells(), cell))
    with pytest.raises(SimulationError):
        run(deck, tmp_path)


@pytest.mark.parametrize("gain", [0.4, 1.6])
def test_overdrive_is_set_at_the_slicer_through_the_summer_gain(tmp_path, gain):
    result = figures(tmp_path, ideal_gain=gain, ideal_sa_small_extra="50p")
    assert result["input_gain"] == pytest.approx(gain, rel=1e-3)
    assert result["sa_ps"] == pytest.approx(SA_DELAY, abs=3)
    assert result["sa_8mv_ps"] == pytest.approx(SA_DELAY + 50, abs=3)


@pytest.mark.parametrize("cell", ["bias", "ctle"])
def test_a_missing_front_end_cell_fails(tmp_path, cell):
    deck = bench_deck(tmp_path, cells=without_cell(stand_in_cells(), cell))
    with pytest.raises(SimulationError):
        run(deck, tmp_path)
