import re
from pathlib import Path

import numpy as np
import pytest

from latrel import blocks
from latrel.spice import SimulationError
from stand_ins import stand_in_cells, without_cell

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8
UI = blocks.UI


# PULSE WINDOWS

def pulse_record(shapes, step=5e-12):
    """Summer outputs holding each shape (a function of time from its pulse start, volts) times its height."""
    plan = blocks.pulse_plan()
    stop = plan["linearity"][0] + (blocks.LINEARITY_UI + 1) * UI
    time = np.arange(0.0, stop, step)
    even = np.full(time.size, 0.05)
    for name, (start, height) in plan.items():
        after = np.clip(time - start, 0.0, None)
        even = even + height * np.where(time >= start, shapes[name](after), 0.0)
    return {"time": time, "v(sume_p)": 1.4 + even / 2, "v(sume_n)": 1.4 - even / 2,
            "v(sumo_p)": 1.4 + 0.8 * even / 2, "v(sumo_n)": 1.4 - 0.8 * even / 2}


def triangle(peak, at=400e-12, width=300e-12):
    return lambda t: peak * np.clip(1 - np.abs(t - at) / width, 0.0, None)


def test_pulse_windows_per_volt_from_each_start():
    shapes = {"victim": triangle(0.3), "aggressor_a": triangle(0.04, at=300e-12), "aggressor_b": triangle(-0.02),
              "linearity": triangle(0.3)}
    windows = blocks.pulse_windows(pulse_record(shapes), blocks.pulse_plan())
    assert windows["victim"]["e"].size == int(round(blocks.RECORD_UI * UI / blocks.TIME_STEP)) + 1
    assert windows["linearity"]["e"].size == int(round(blocks.LINEARITY_UI * UI / blocks.TIME_STEP)) + 1
    assert windows["victim"]["e"][0] == pytest.approx(0.0, abs=1e-9)
    assert windows["victim"]["e"][400] == pytest.approx(300.0, rel=1e-3)
    assert windows["victim"]["o"][400] == pytest.approx(240.0, rel=1e-3)
    assert windows["aggressor_a"]["e"][300] == pytest.approx(40.0, rel=1e-3)
    assert windows["aggressor_b"]["e"][400] == pytest.approx(-20.0, rel=1e-3)
    assert blocks.worst_nonlinearity(windows) == pytest.approx(0.0, abs=1e-6)


def test_pulse_plan_windows_do_not_overlap():
    plan = sorted(blocks.pulse_plan().values())
    for (start, _), (following, _) in zip(plan, plan[1:]):
        assert following - start >= blocks.RECORD_UI * UI


@pytest.mark.parametrize("compressed", ["e", "o"])
def test_worst_nonlinearity_takes_the_worse_half(compressed):
    windows = {"victim": {}, "linearity": {}}
    for half in blocks.HALVES:
        response = 100 * np.sin(np.linspace(0, np.pi, 801))
        windows["victim"][half] = response
        windows["linearity"][half] = response[:401] * (0.96 if half == compressed else 0.99)
    assert blocks.worst_nonlinearity(windows) == pytest.approx(4.0, rel=1e-6)


def test_pulse_windows_missing_output_fails():
    record = pulse_record({name: triangle(0.1) for name in blocks.pulse_plan()})
    del record["v(sumo_n)"]
    with pytest.raises(SimulationError, match="sumo_n"):
        blocks.pulse_windows(record, blocks.pulse_plan())


def test_pulse_windows_short_record_fails():
    record = pulse_record({name: triangle(0.1) for name in blocks.pulse_plan()})
    keep = record["time"] < blocks.pulse_plan()["linearity"][0]
    with pytest.raises(SimulationError, match="linearity"):
        blocks.pulse_windows({name: values[keep] for name, values in record.items()}, blocks.pulse_plan())


def test_nonlinearity_garbled_fails():
    with pytest.raises(ValueError):
        blocks.nonlinearity_pct(np.zeros(10), np.zeros(5))
    with pytest.raises(ValueError):
        blocks.nonlinearity_pct([1.0, np.nan], [1.0])



def boost_response(boost, nonlinearity=0.5):
    shape = {half: [float(boost), 1.23456, -2.0 if half == "o" else 2.0] for half in blocks.HALVES}
    return {"victim": shape, "aggressor_a": shape, "aggressor_b": shape, "ctle_cm_v": 1.1 + 0.01 * boost,
            "nonlinearity_pct": nonlinearity}


def test_boost_records_keep_the_boost_order():
    records = blocks.boost_records([boost_response(boost) for boost in blocks.BOOSTS])
    assert [record["victim_mv_per_v"]["e"][0] for record in records] == [0.0, 1.0, 2.0, 3.0]
    assert records[2]["ctle_cm_v"] == pytest.approx(1.12)
    assert records[0]["aggressor_b_mv_per_v"]["o"] == [0.0, 1.2346, -2.0]


@pytest.mark.parametrize("nonlinear", [0, 3])
def test_boost_records_refuse_a_nonlinear_boost(nonlinear):
    responses = [boost_response(boost, 9.0 if boost == nonlinear else 0.5) for boost in blocks.BOOSTS]
    with pytest.raises(SimulationError, match=f"boost {nonlinear}"):
        blocks.boost_records(responses)


def test_boost_records_refuse_a_missing_boost_or_a_garbled_figure():
    with pytest.raises(ValueError, match="4 boosts"):
        blocks.boost_records([boost_response(boost) for boost in range(3)])
    with pytest.raises(SimulationError):
        blocks.boost_records([boost_response(boost, float("nan")) for boost in blocks.BOOSTS])


# TAP CONTRIBUTION

def tap_log(path, low, high, common=1.38, skip=None):
    lines = ["ngspice 1 -> op"]
    for code in range(32):
        for state, value in ((0, low[code]), (1, high[code])):
            if (code, state) == skip:
                continue
            lines += [f"tap_point {code} {state} {value:.9e}", f"tap_common {code} {state} {common:.6f}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tap_sweep_points_known_values(tmp_path):
    codes = np.arange(32)
    low, high = 0.004 * codes, -0.004 * codes
    curve, common = blocks.tap_sweep_points(tap_log(tmp_path / "tap.log", low, high))
    assert curve[31] == pytest.approx(124.0)
    assert curve[1] == pytest.approx(4.0)
    assert common == pytest.approx(1.38)


def test_tap_sweep_points_swapped_switch_gives_a_falling_curve(tmp_path):
    codes = np.arange(32)
    curve, _ = blocks.tap_sweep_points(tap_log(tmp_path / "tap.log", -0.004 * codes, 0.004 * codes))
    assert curve[31] == pytest.approx(-124.0)


def test_tap_sweep_points_missing_point_fails(tmp_path):
    codes = np.arange(32)
    with pytest.raises(SimulationError, match="64 points"):
        blocks.tap_sweep_points(tap_log(tmp_path / "tap.log", 0.004 * codes, -0.004 * codes, skip=(17, 1)))


def test_tap_sweep_points_garbled_line_fails(tmp_path):
    log = tmp_path / "tap.log"
    log.write_text("tap_point 3 0 oops\n")
    with pytest.raises(SimulationError, match="garbled"):
        blocks.tap_sweep_points(log)


def path_record(first, outputs, step=5e-12):
    """Bank decisions (1 = top level) and summer differential output (volts) in each tap phase."""
    end = sum(blocks.TAP_PHASES)
    time = np.arange(0.0, end + step, step)
    second = time >= blocks.TAP_PHASES[0]
    level = np.where(second, 1 - first, first) * VDD
    output = np.where(second, outputs[1], outputs[0])
    return {"time": time, "v(sump)": 1.4 + output / 2, "v(sumn)": 1.4 - output / 2,
            "v(t0)": level, "v(t1)": level, "v(t2)": level}


@pytest.mark.parametrize("first", [1, 0])
def test_tap_path_sign_follows_the_decisions(first):
    # The summer output falls by 0.24 V from the bottom to the top decision, in either phase order
    outputs = (-0.12, 0.12) if first == 1 else (0.12, -0.12)
    assert blocks.tap_path_contribution(path_record(first, outputs), VDD) == pytest.approx(120.0)


def test_tap_path_swapped_switch_is_negative():
    assert blocks.tap_path_contribution(path_record(1, (0.12, -0.12)), VDD) == pytest.approx(-120.0)


def test_tap_path_bank_split_fails():
    record = path_record(1, (-0.12, 0.12))
    record["v(t2)"] = np.zeros_like(record["time"])
    with pytest.raises(SimulationError, match="outer level"):
        blocks.tap_path_contribution(record, VDD)


def test_tap_path_same_level_in_both_phases_fails():
    record = path_record(1, (-0.12, 0.12))
    for node in ("t0", "t1", "t2"):
        record[f"v({node})"] = np.full_like(record["time"], VDD)
    with pytest.raises(SimulationError, match="same level"):
        blocks.tap_path_contribution(record, VDD)


def test_scaled_tap_curve_takes_sign_and_size_from_the_path():
    sweep = np.linspace(0.0, 240.0, 32)
    assert blocks.scaled_tap_curve(sweep, 120.0)[31] == pytest.approx(120.0)
    assert blocks.scaled_tap_curve(sweep, -240.0)[16] == pytest.approx(-sweep[16])
    assert blocks.scaled_tap_curve(-sweep, -240.0)[16] == pytest.approx(sweep[16] * -1)
    with pytest.raises(SimulationError, match="too little"):
        blocks.scaled_tap_curve(np.zeros(32), 120.0)
    with pytest.raises(ValueError):
        blocks.scaled_tap_curve(sweep[:31], 120.0)


# TAP STEP

def step_record(odd_high=(0.6e-9, 1.42e-9), even_high=(3.0e-9, 3.83e-9), step=1e-12, flips=("o", "e")):
    """One clock pulse on each half, every latch of the flipping half going from 0 to 1 180 ps after its edge,
    and each measured summer output stepping by -0.2 V with a 20 mV bump 200 ps after its edge."""
    time = np.arange(0.0, 4.2e-9, step)
    record = {"time": time}
    highs = {"o": odd_high, "e": even_high}
    for half, (rise, fall) in highs.items():
        record[f"v(ck{half})"] = np.where((time >= rise) & (time < fall), VDD, 0.0)
        level = np.where(time >= rise + 180e-12, VDD, 0.0) if half in flips else np.zeros(time.size)
        for k in range(3):
            record[f"v(t{half}{k})"] = level
    for measured, flipping in (("e", "o"), ("o", "e")):
        rise = highs[flipping][0]
        output = 0.1 - 0.2 * (time >= rise + 150e-12) + 0.02 * (np.abs(time - rise - 200e-12) < 10e-12)
        record[f"v(sum{measured}_p)"] = 1.4 + output / 2
        record[f"v(sum{measured}_n)"] = 1.4 - output / 2
    return record


def test_tap_step_records_known_answer():
    steps = blocks.tap_step_records(step_record(), VDD)
    assert steps["code"] == 31
    # The even bank's pulse is 10 ps longer, so both records take the odd bank's 820 ps
    assert steps["at_code_mv"].size == steps["at_zero_mv"].size
    assert steps["at_code_mv"].size in (819, 820)
    for name in ("at_code_mv", "at_zero_mv"):
        record = steps[name]
        assert np.allclose(record[:140], 0.0) and np.allclose(record[400:], 100.0)
        assert record[200] == pytest.approx(90.0)


def test_tap_step_records_take_the_shorter_pulse_either_way():
    longer_odd = blocks.tap_step_records(step_record(odd_high=(0.6e-9, 1.45e-9)), VDD)
    assert longer_odd["at_code_mv"].size in (829, 830)


def test_tap_step_bank_that_does_not_flip_fails():
    with pytest.raises(SimulationError, match="slicer e0"):
        blocks.tap_step_records(step_record(flips=("o",)), VDD)


def test_tap_step_missing_vector_or_clock_fails():
    record = step_record()
    del record["v(to2)"]
    with pytest.raises(SimulationError, match="did not save"):
        blocks.tap_step_records(record, VDD)
    record = step_record()
    record["v(cko)"] = np.zeros(record["time"].size)
    with pytest.raises(SimulationError, match="cko"):
        blocks.tap_step_records(record, VDD)


@pytest.mark.parametrize("ui", [800e-12, 625e-12])
def test_tap_step_even_dac_changes_after_the_odd_record(ui):
    deck = blocks.tap_step_deck({"header": "h.spice", "netlist": "n.spice", "vdd": VDD, "unit_interval": ui})
    corners = [float(value) for value in next(line for line in deck.splitlines() if line.startswith("vtap "))
               .split("pwl(")[1].rstrip(")").split()[0::2]]
    # The odd clock falls one UI after its rise at the source, and reaches the bank up to 0.3 ns later
    assert corners[1] >= blocks.TAP_CLOCK + ui + blocks.CLOCK_EDGE / 2 + 0.3e-9


def test_tap_step_deck_clocks_each_bank_once():
    deck = blocks.tap_step_deck({"header": "h.spice", "netlist": "n.spice", "vdd": VDD})
    assert "set num_threads=1" in deck
    clocks = {name: next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
              for name in ("ck0", "ck180")}
    for name, first in (("ck180", blocks.TAP_CLOCK), ("ck0", blocks.TAP_CLOCK + 3 * UI)):
        corners = [float(value) for value in clocks[name].split("pwl(")[1].rstrip(")").split()[0::2]]
        assert corners[1] == pytest.approx(first - blocks.CLOCK_EDGE / 2) and len(corners) == 5
    # Thresholds 18 codes below 0 on every slicer of both banks, every latch at the bottom level
    thresholds = " ".join(["high high high low high high high low"] * 3)
    assert all(f"xbank{half} sum{half}_p sum{half}_n ck{half} {thresholds} " in deck for half in "eo")
    assert "v(xbanke.q0)=0" in deck and "v(xbanko.qb2)=1.8" in deck
    assert "xsume ctle_p ctle_n sume_p sume_n tap tap tap tap tap" in deck


# THRESHOLD DAC SETTLING

def exponential_step(time, start, initial, final, tau):
    return np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))


@pytest.mark.parametrize("tau", [0.8e-9, 1.6e-9, 3.0e-9])
def test_settling_time_constant_known_answer(tau):
    time = np.linspace(0, 20e-9, 4001)
    values = exponential_step(time, 1e-9, -150.0, 150.0, tau)
    assert blocks.settling_time_constant(time, values, 1.3e-9, 16e-9) == pytest.approx(tau, rel=1e-3)


def test_settling_time_constant_unsettled_fails():
    time = np.linspace(0, 20e-9, 4001)
    values = exponential_step(time, 1e-9, -150.0, 150.0, 8e-9)
    with pytest.raises(ValueError, match="not settled"):
        blocks.settling_time_constant(time, values, 1.3e-9, 16e-9)


def test_settling_time_constant_flat_fails():
    time = np.linspace(0, 20e-9, 4001)
    with pytest.raises(ValueError):
        blocks.settling_time_constant(time, np.ones_like(time), 1.3e-9, 16e-9)


def dac_step_record(taus):
    time = np.linspace(0, blocks.DAC_STEP_TIME + 2 * blocks.DAC_HOLD, 6001)
    up, down = blocks.DAC_STEP_TIME, blocks.DAC_STEP_TIME + blocks.DAC_HOLD
    record = {"time": time}
    for name, tau in zip(blocks.dac_names(), taus):
        rising = exponential_step(time, up, -0.15, 0.15, tau)
        record[f"v(p{name})-v(n{name})"] = np.where(time < down, rising, exponential_step(time, down, 0.15, -0.15, tau))
    return record


@pytest.mark.parametrize("slowest", [0, 7])
def test_settling_constants_finds_the_slowest_dac(slowest):
    taus = [1.5e-9] * 8
    taus[slowest] = 2.0e-9
    found = blocks.settling_constants(dac_step_record(taus))
    assert max(found, key=found.get) == blocks.dac_names()[slowest]
    assert max(found.values()) == pytest.approx(2.0e-9, rel=1e-3)


def test_settling_constants_missing_dac_fails():
    record = dac_step_record([1.5e-9] * 8)
    del record["v(po3)-v(no3)"]
    with pytest.raises(SimulationError, match="po3"):
        blocks.settling_constants(record)


# OFFSET SEARCH

def searched_flip(flip):
    """Run the search logic against a noiseless slicer that decides 1 up to code flip, None past the range."""
    low = high = None
    trial = blocks.next_trial(low, high)
    steps = 0
    while trial is not None:
        if trial <= flip:
            low = trial
        else:
            high = trial
        steps += 1
        limit = blocks.clipped_flip(low, high)
        if limit is not None:
            return limit, steps
        trial = blocks.next_trial(low, high)
    return low, steps


@pytest.mark.parametrize("flip", [-32, -31, -9, -3, -1, 0, 1, 2, 5, 17, 31])
def test_search_ends_on_the_flip_code(flip):
    found, steps = searched_flip(flip)
    assert found == flip
    assert steps <= 12


@pytest.mark.parametrize("flip, limit", [(-33, -33), (-90, -33), (32, 32), (90, 32)])
def test_search_beyond_its_range_stops_at_the_limit(flip, limit):
    found, steps = searched_flip(flip)
    assert found == limit
    assert steps <= 8


def test_search_inside_its_range_is_not_clipped():
    assert blocks.clipped_flip(31, None) is None
    assert blocks.clipped_flip(None, -31) is None
    assert blocks.clipped_flip(-32, -31) is None


def test_search_of_an_offset_near_zero_takes_two_decisions():
    assert searched_flip(0) == (0, 2)
    assert searched_flip(-1) == (-1, 2)


def test_search_schedule_scales_with_the_step():
    tau = 1.6e-9
    assert blocks.search_schedule(0, tau) == 0.0
    assert blocks.search_schedule(1, tau) == pytest.approx(blocks.SETTLE_MARGIN * tau * np.log(2))
    assert blocks.search_schedule(16, tau) == pytest.approx(blocks.SETTLE_MARGIN * tau * np.log(32))


def linear_curves(lsb=4.0, offset=0.0):
    codes = np.arange(-128, 128)
    return {half: np.array([offset + lsb * codes] * 4) for half in blocks.HALVES}


def test_offsets_from_flips_known_values():
    flips = {"e": [2, 2, -1, 0], "o": [-3, 0, 0, 0]}
    offsets = blocks.offsets_from_flips(linear_curves(), flips)
    # Flip between codes 2 and 3 puts minus the offset at 10 mV
    assert offsets["e"][0] == pytest.approx(-10.0)
    assert offsets["e"][2] == pytest.approx(2.0)
    assert offsets["o"][0] == pytest.approx(10.0)


def test_offsets_from_flips_top_code_fails():
    with pytest.raises(ValueError, match="upper neighbour"):
        blocks.offsets_from_flips(linear_curves(), {"e": [127, 0, 0, 0], "o": [0, 0, 0, 0]})


def test_offsets_from_flips_short_curve_fails():
    curves = linear_curves()
    curves["o"] = curves["o"][:, :200]
    with pytest.raises(ValueError):
        blocks.offsets_from_flips(curves, {"e": [0, 0, 0, 0], "o": [0, 0, 0, 0]})


def test_latch_decisions_reads_undecided_as_none():
    time = np.linspace(0, 3e-9, 301)
    values = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 0, VDD, VDD])
    assert blocks.latch_decisions(time, values, [0.5e-9, 1.5e-9, 2.5e-9], VDD) == [0, None, 1]
    with pytest.raises(SimulationError, match="outside"):
        blocks.latch_decisions(time, values, [4e-9], VDD)


# APERTURE

def window_heights(positions, instant, width, floor=None):
    sigma = width / (2 * np.sqrt(2 * np.log(2)))
    sensitivity = np.exp(-0.5 * ((positions - instant) / sigma) ** 2)
    heights = 0.02 / sensitivity
    if floor is not None:
        heights[heights > floor] = np.inf
    return heights


@pytest.mark.parametrize("instant, width", [(30e-12, 40e-12), (55e-12, 25e-12), (-10e-12, 60e-12)])
def test_sensitivity_window_known_answer(instant, width):
    positions = np.arange(-100e-12, 150e-12, 4e-12)
    found_instant, found_width = blocks.sensitivity_window(positions, window_heights(positions, instant, width, 0.64))
    assert found_instant == pytest.approx(instant, abs=0.5e-12)
    assert found_width == pytest.approx(width, rel=0.03)


def test_sensitivity_window_lopsided_window():
    positions = np.arange(0, 120e-12, 5e-12)
    sensitivity = np.interp(positions, [0, 20e-12, 30e-12, 90e-12, 120e-12], [0.01, 0.01, 1.0, 0.01, 0.01])
    instant, width = blocks.sensitivity_window(positions, 1 / sensitivity)
    assert instant == pytest.approx(30e-12, abs=3e-12)
    # Half height at 25 and 60 ps
    assert width == pytest.approx(35e-12, abs=1e-12)


def test_sensitivity_window_peak_at_grid_edge_fails():
    positions = np.arange(0, 100e-12, 5e-12)
    with pytest.raises(ValueError, match="edge"):
        blocks.sensitivity_window(positions, window_heights(positions, 0.0, 30e-12))


def test_sensitivity_window_narrow_grid_fails():
    positions = np.arange(20e-12, 40e-12, 4e-12)
    with pytest.raises(ValueError, match="half"):
        blocks.sensitivity_window(positions, window_heights(positions, 30e-12, 60e-12))


def test_sensitivity_window_nothing_flipped_fails():
    positions = np.arange(0, 100e-12, 5e-12)
    with pytest.raises(ValueError, match="no pulse"):
        blocks.sensitivity_window(positions, np.full(positions.size, np.inf))


def test_sensitivity_window_garbled_fails():
    positions = np.arange(0, 100e-12, 5e-12)
    with pytest.raises(ValueError):
        blocks.sensitivity_window(positions, np.ones(3))
    with pytest.raises(ValueError):
        blocks.sensitivity_window(positions[::-1], window_heights(positions, 50e-12, 30e-12))


def test_fine_grid_spans_the_flipped_positions():
    coarse = np.arange(-96, 160, 16) * 1e-12
    flipped = (coarse >= 0) & (coarse <= 48e-12)
    grid = blocks.fine_grid(coarse, flipped, 12)
    assert grid[0] == pytest.approx(-16e-12) and grid[-1] == pytest.approx(64e-12) and grid.size == 12


def test_fine_grid_refuses_a_window_at_the_scan_edge():
    coarse = np.arange(-96, 160, 16) * 1e-12
    with pytest.raises(ValueError, match="edge"):
        blocks.fine_grid(coarse, coarse >= 100e-12, 12)
    with pytest.raises(ValueError, match="no coarse"):
        blocks.fine_grid(coarse, np.zeros(coarse.size, dtype=bool), 12)


# DECKS

ENV = {"corner": "tt", "header": "/nowhere/header.spice", "netlist": "/nowhere/cells.spice", "vdd": VDD, "term_code": 4}


def test_tap_path_deck_starts_the_latches_decided():
    deck = blocks.tap_path_deck(ENV)
    assert ".ic v(xbank.q0)=1.8 v(xbank.qb0)=0" in deck
    assert "xbank inp inn cko" in deck and "sump sumn is0 is1 is2 vdd 0 slicer_bank" in deck
    assert "xsume ctle_p ctle_n sump sumn high high high high high is0 is1 is2 ib_sume ib_tape0 ib_tape1 ib_tape2 " \
           "vdd 0 summer_tap" in deck.splitlines()


def test_tap_sweep_deck_codes_the_summer_tap_bits():
    lines = blocks.tap_sweep_deck(ENV).splitlines()
    assert "xsume ctle_p ctle_n sump sumn b4 b3 b2 b1 b0 is0 is1 is2 ib_sume ib_tape0 ib_tape1 ib_tape2 " \
           "vdd 0 summer_tap" in lines
    assert [line for line in lines if line.startswith("xsw")] == [f"xsw{k} q qb sump sumn is{k} 0 tap_switch"
                                                                  for k in range(3)]
    assert not any(line.split()[-1] in ("summer", "tap_dac") for line in lines if line.startswith("x"))


def test_pulse_deck_loads_each_summer_as_in_the_lane(tmp_path):
    lines = blocks.pulse_deck(ENV, tmp_path, 2).read_text().splitlines()
    banks = [line for line in lines if line.startswith("xbank")]
    # Each bank reads its own summer and steers its tap switches into the other half's summer
    assert [line.split()[:3] for line in banks] == [["xbanke", "sume_p", "sume_n"], ["xbanko", "sumo_p", "sumo_n"]]
    assert "sumo_p sumo_n iso0 iso1 iso2 vdd 0 slicer_bank" in banks[0]
    assert "sume_p sume_n ise0 ise1 ise2 vdd 0 slicer_bank" in banks[1]
    assert all(line.split()[3] == "low" for line in banks)
    assert sum(" strongarm" in line for line in lines) == 2 and not any(" tap_switch" in line for line in lines)
    # Each summer at code 0, its tap currents into the other half's bank
    summers = [line.split() for line in lines if line.endswith(" summer_tap")]
    assert [fields[:5] for fields in summers] == [["xsume", "ctle_p", "ctle_n", "sume_p", "sume_n"],
                                                 ["xsumo", "ctle_p", "ctle_n", "sumo_p", "sumo_n"]]
    assert summers[0][5:] == ["low"] * 5 + ["ise0", "ise1", "ise2", "ib_sume", "ib_tape0", "ib_tape1", "ib_tape2",
                                            "vdd", "0", "summer_tap"]
    assert not any(line.startswith("c") and "sum" in line.split()[1] for line in lines)
    assert "vboost1 boost1 0 {vdd * 1}" in lines and "vboost0 boost0 0 {vdd * 0}" in lines
    ic = next(line for line in lines if line.startswith(".ic"))
    assert ic.count("=") == 12 and f"v(xbanko.q2)={VDD}" in ic and "v(xbanke.qb0)=0" in ic


def test_offset_deck_calibrates_the_lane_itself():
    lines = blocks.offset_deck(ENV).splitlines()
    # xlane is the only instance, so ngspice gives it the draws that the lane deck gives its own
    assert [line for line in lines if line.startswith("x")] == ["xlane " + " ".join(blocks.lane_ports()) + " latrel_lane"]
    assert "vcal cal 0 {vdd * 1}" in lines
    assert sum(line.startswith("vthr_") for line in lines) == 64
    assert all(f"v{pin} {pin} 0 {{vdd * 0}}" in lines for pin in ("boost1", "boost0", "lfeq1", "lfeq0", "tap_e4", "tap_o0"))
    assert ["vterm2 term2 0 {vdd * 1}", "vterm1 term1 0 {vdd * 0}", "vterm0 term0 0 {vdd * 0}"] == \
        [line for line in lines if line.startswith("vterm")]
    assert "rlinep line rxp 50" in lines and "rlinen line rxn 50" in lines
    assert set(blocks.DIVIDER_RESET) <= set(lines)
    assert any(line.startswith(".include") and line.endswith("latrel_lane.spice") for line in lines)


DRAWN = """@m.xlane.xctle.xmip.msky130_fd_pr__nfet_01v8_lvt[delvto] = -1.437185090e-03
@m.xlane.xe.xsa3.xm1.msky130_fd_pr__nfet_01v8[delvto] = 2.051226581e-03
@m.xlane.xo.xsa3.xm2.msky130_fd_pr__nfet_01v8[delvto] = 0.000000000e+00
"""


def test_read_draws_known_values():
    draws = blocks.read_draws("Circuit: lane\n" + DRAWN)
    assert list(draws) == list(blocks.DRAW_PROBES)
    assert draws["m.xlane.xe.xsa3.xm1.msky130_fd_pr__nfet_01v8"] == pytest.approx(2.051226581e-3)
    assert blocks.same_draws(draws, dict(draws))


@pytest.mark.parametrize("text", [DRAWN.replace("2.051226581e-03", "2.05x"), DRAWN.split("\n", 1)[1], ""])
def test_read_draws_garbled_or_missing_fails(text):
    with pytest.raises(SimulationError):
        blocks.read_draws(text)


def test_same_draws_sees_one_moved_device():
    draws = blocks.read_draws(DRAWN)
    moved = dict(draws) | {"m.xlane.xo.xsa3.xm2.msky130_fd_pr__nfet_01v8": 1e-6}
    assert not blocks.same_draws(draws, moved)
    assert not blocks.same_draws(draws, {name: value for name, value in draws.items() if "xo" not in name})


# LOW-FREQUENCY EQUALIZER

def test_lfeq_deck_sweeps_every_setting():
    deck = blocks.lfeq_deck(ENV)
    lines = deck.splitlines()
    assert "xctle rxp rxn ctle_p ctle_n low boost1 boost0 lfeq1 lfeq0 ib_ctle vdd 0 ctle" in lines
    assert blocks.instance_line("xterm", "rxp", "rxn", 4, "vdd", "0") in lines
    assert "set num_threads=1" in lines
    summers = [line for line in lines if line.endswith(" summer_tap")]
    assert summers == ["xsume ctle_p ctle_n sume_p sume_n low low low low low vdd vdd vdd ib_sume ib_tape0 ib_tape1 "
                       "ib_tape2 vdd 0 summer_tap",
                       "xsumo ctle_p ctle_n sumo_p sumo_n low low low low low vdd vdd vdd ib_sumo ib_tapo0 ib_tapo1 "
                       "ib_tapo2 vdd 0 summer_tap"]
    # The tap DACs draw from the bias cell, and the slicer banks' load stays as an estimate
    assert not any(line.startswith("rib_tap") for line in lines)
    assert sum(line.startswith("cs") and line.endswith(" 50f") for line in lines) == 4
    assert sum(line == blocks.LFEQ_AC for line in lines) == 16
    # boost 2, lfeq 1: the four pins set just before the sweep that writes its file
    end = lines.index("wrdata ctle_b2_l1.txt h_re h_im")
    assert lines[end - 7:end - 3] == ["alter vboost1 dc = 1.8", "alter vboost0 dc = 0.0",
                                      "alter vlfeq1 dc = 0.0", "alter vlfeq0 dc = 1.8"]


def write_sweeps(folder, transfer, frequency=None):
    frequency = np.logspace(6, np.log10(2e10), 87) if frequency is None else frequency
    for boost in blocks.BOOSTS:
        for lfeq in blocks.LFEQS:
            values = transfer(boost, lfeq, frequency)
            rows = [" frequency h_re h_im"] + [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, values)]
            (folder / blocks.lfeq_file(boost, lfeq)).write_text("\n".join(rows) + "\n")


def first_order(boost, lfeq, frequency):
    """A CTLE whose DC gain falls by 5 % each lfeq step, with its zero near 95 MHz, and more gain each boost."""
    gain = (0.5 + 0.1 * boost) * (1 - 0.05 * lfeq)
    return gain * (1 + 1j * frequency / 95e6 * (1 - 0.05 * lfeq)) / (1 + 1j * frequency / 2e9)


def test_lfeq_ratios_known_answer(tmp_path):
    write_sweeps(tmp_path, first_order)
    ratios = blocks.lfeq_ratios(tmp_path)
    frequency = np.asarray(ratios["frequency_hz"])
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(2e10)
    ratio = np.asarray(ratios["boosts"][3][2]["re"]) + 1j * np.asarray(ratios["boosts"][3][2]["im"])
    expected = first_order(3, 2, frequency) / first_order(3, 0, frequency)
    assert np.allclose(ratio, expected, rtol=1e-6)
    assert abs(ratio[0]) == pytest.approx(0.9, rel=1e-4)
    assert np.allclose(ratios["boosts"][1][0]["re"], 1.0) and np.allclose(ratios["boosts"][1][0]["im"], 0.0)


def test_lfeq_ratios_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, first_order)
    (tmp_path / blocks.lfeq_file(2, 3)).unlink()
    with pytest.raises(SimulationError, match="ctle_b2_l3"):
        blocks.lfeq_ratios(tmp_path)


@pytest.mark.parametrize("case", ["short grid", "other grid", "garbled", "zero"])
def test_lfeq_ratios_garbled_sweep_fails(tmp_path, case):
    if case == "short grid":
        write_sweeps(tmp_path, first_order, np.logspace(6, 9, 40))
    else:
        write_sweeps(tmp_path, first_order)
    name = tmp_path / blocks.lfeq_file(1, 1)
    if case == "other grid":
        grid = np.logspace(6, np.log10(2e10), 60)
        rows = [" frequency h_re h_im"] + [f" {f:.8e} 1 0" for f in grid]
        name.write_text("\n".join(rows) + "\n")
    elif case == "garbled":
        name.write_text(name.read_text().replace("e+06", "e+0x", 1))
    elif case == "zero":
        rows = name.read_text().splitlines()
        rows[5] = " ".join(rows[5].split()[:1] + ["0", "0"])
        name.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError):
        blocks.lfeq_ratios(tmp_path)


def test_bias_lines_refuse_an_unknown_output():
    with pytest.raises(ValueError, match="no bias output"):
        blocks.bias_lines(["ib_thrx9"])


def test_pulse_response_gives_the_lane_its_cursors(monkeypatch, tmp_path):
    grid = blocks.TIME_STEP * np.arange(int(round(blocks.RECORD_UI * UI / blocks.TIME_STEP)) + 1)
    response = 300.0 * np.clip(1 - np.abs(grid - 700e-12) / 400e-12, 0.0, None)
    result = {"victim": {"e": response, "o": 0.5 * response}, "ctle_cm_v": 1.36}
    monkeypatch.setattr(blocks, "pulse_responses", lambda env, folder, boost: result)
    cursors, common = blocks.pulse_response(ENV, tmp_path)
    assert common == 1.36
    assert cursors["e"].delay == pytest.approx(700e-12, abs=2e-12)
    assert cursors["e"].samples[cursors["e"].cursor] == pytest.approx(300.0, rel=1e-2)
    assert cursors["o"].samples[cursors["o"].cursor] == pytest.approx(150.0, rel=1e-2)
    assert cursors["e"].samples[0] == pytest.approx(0.0)


# THRESHOLD DAC CURVES

def dac_points(lsb_mv=3.6, bow_mv=0.0):
    """Operating points (volts) of an ideal two's complement DAC with an optional bow across the codes."""
    codes = blocks.DAC_BASIS + blocks.DAC_CHECKS
    return {code: 1e-3 * (-0.14 + lsb_mv * code + bow_mv * (code / 128) ** 2) for code in codes}


def test_dac_curve_from_points_known_line():
    curve, worst = blocks.dac_curve_from_points(dac_points())
    assert curve.size == 256
    assert curve[128] == pytest.approx(-0.14)
    assert curve[255] == pytest.approx(-0.14 + 3.6 * 127)
    assert curve[0] == pytest.approx(-0.14 - 3.6 * 128)
    assert curve[128 - 37] == pytest.approx(-0.14 - 3.6 * 37)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_dac_curve_from_points_refuses_a_bowed_dac():
    with pytest.raises(ValueError, match="sum of its bits"):
        blocks.dac_curve_from_points(dac_points(bow_mv=2.0))


def test_dac_curve_from_points_missing_code_fails():
    points = dac_points()
    del points[64]
    with pytest.raises(ValueError, match="64"):
        blocks.dac_curve_from_points(points)


def test_dac_code_deck_sets_every_code():
    deck = blocks.dac_code_deck(ENV, [0, -1, 5])
    assert deck.count("\nop\n") == 3
    assert "alter vd7 dc = 1.8" in deck and 'echo "dac_point 7 5 $&value"' in deck


# APERTURE SLICERS TRIMMED

class TrimmedSlicers:
    """Aperture search without ngspice: slicer k trips at lsb * code + trips_mv[k] with its inputs shorted."""

    def __init__(self, trips_mv, lsb=3.7):
        self.search = object.__new__(blocks.ApertureSearch)
        self.search.rounds = 0
        self.trips, self.lsb, self.codes, self.underdrives = trips_mv, lsb, None, []
        self.search.set_codes = self.set_codes
        self.search.set_common_mode = lambda common, underdrive=blocks.APERTURE_UNDERDRIVE: \
            self.underdrives.append(underdrive)
        self.search.first_decisions = self.decide

    def set_codes(self, codes):
        self.codes = [int(code) for code in codes]

    def decide(self):
        trips = [self.lsb * code + trip for code, trip in zip(self.codes, self.trips)]
        return [None if trip == 0 else int(trip < 0) for trip in trips]


def test_aperture_trim_sets_each_zero_code():
    slicers = TrimmedSlicers([9.3, -20.0, 0.5, -0.5])
    zero_codes = slicers.search.trim(1.3)
    assert zero_codes == [-3, 5, -1, 0]
    assert slicers.codes == zero_codes
    assert slicers.underdrives == [0.0]


def test_aperture_trim_of_a_slicer_on_its_flip_point():
    slicers = TrimmedSlicers([7.4, 0.0, 0.0, 0.0])
    assert slicers.search.trim(1.3) == [-2, 0, 0, 0]


def test_aperture_trim_beyond_its_range_fails():
    with pytest.raises(SimulationError, match="offset beyond"):
        TrimmedSlicers([0.0, 0.0, 200.0, 0.0]).search.trim(1.3)


def test_aperture_deck_drives_every_dac_code_bit():
    deck = blocks.aperture_deck(ENV)
    assert "xthr2 a2_7 a2_6 a2_5 a2_4 a2_3 a2_2 a2_1 a2_0 thp2 thn2 ib_thre2 vdd 0 thr_dac" in deck
    assert sum(re.match(r"va\d_\d ", line) is not None for line in deck.splitlines()) == 32


# STRONGARM TRIP

def trip_points(ratios, offsets_mv):
    """Trips and DAC voltages at code 0 and at each slicer's code for known ratios and offsets."""
    dacs = {"ep40": 0.150, "em100": -0.380, "om40": -0.150, "op100": 0.380}
    trips, levels = {}, {}
    for name, dac in dacs.items():
        zero = 0.0005
        offset = 1e-3 * offsets_mv[name]
        trips[name] = (offset + zero, offset + zero + ratios[name] * (dac - zero))
        levels[name] = (zero, dac)
    return trips, levels


def test_trip_ratios_take_the_trip_from_code_0():
    ratios = {"ep40": 1.02, "em100": 1.03, "om40": 1.01, "op100": 0.99}
    result = blocks.trip_ratios(*trip_points(ratios, {"ep40": 20.0, "em100": -15.0, "om40": 9.0, "op100": 0.0}))
    assert result["codes"] == [40, 100]
    assert result["e"] == pytest.approx([1.02, 1.03])
    assert result["o"] == pytest.approx([1.01, 0.99])


def test_trip_ratios_missing_or_wrong_sign_fails():
    trips, levels = trip_points(dict.fromkeys(("ep40", "em100", "om40", "op100"), 1.0), dict.fromkeys(
        ("ep40", "em100", "om40", "op100"), 0.0))
    with pytest.raises(SimulationError, match="no trip"):
        blocks.trip_ratios({name: value for name, value in trips.items() if name != "op100"}, levels)
    trips["em100"] = (trips["em100"][0], -trips["em100"][1])
    with pytest.raises(SimulationError, match="ratio"):
        blocks.trip_ratios(trips, levels)


@pytest.mark.parametrize("dac", [0.150, -0.150, 0.380, -0.380])
@pytest.mark.parametrize("offset, margin", [(0.0, blocks.TRIP_OFFSET_SPAN), (0.012, blocks.TRIP_MARGIN)])
def test_trip_bracket_reaches_further_beyond_the_dac(dac, offset, margin):
    low, high = blocks.trip_bracket(dac, offset, margin)
    centre = dac + offset
    beyond, short = (high - centre, centre - low) if dac > 0 else (centre - low, high - centre)
    assert beyond == pytest.approx(blocks.TRIP_BEYOND * abs(dac) + margin)
    assert short == pytest.approx(blocks.TRIP_SHORT * abs(dac) + margin)


def test_trip_deck_sets_each_slicer_code_on_its_own_half():
    deck = blocks.trip_deck(ENV)
    levels = {line.split()[0][1:]: line.split(None, 3)[3] for line in deck.splitlines() if line.startswith("vcem100_")}
    code = sum((1 << bit) for bit in range(8) if levels[f"cem100_{bit}"] == "{vdd * 1}")
    assert code - 256 == -100
    assert "xsaop100 ipop100 inop100 thpop100 thnop100 cko outpop100 outnop100 vdd 0 strongarm" in deck
    assert "ib_thro1 vdd 0 thr_dac" in deck and "ib_thre1 vdd 0 thr_dac" in deck


# TRIP SEARCH

def searched_trip(trip, low=-0.03, high=0.03, probes=8, reach=0.128):
    """Trip found and levels probed by one slicer's search, on a slicer that trips at trip (V)."""
    bracket = blocks.TripBracket("ep40", low, high, probes, reach)
    levels = []
    while bracket.trip is None:
        levels.append(bracket.level)
        bracket.update([int(bracket.level > trip)] * blocks.TRIP_HOLD)
    return bracket.trip, levels


def test_trip_inside_the_first_bracket_takes_the_halvings_alone():
    trip, levels = searched_trip(0.0123)
    assert trip == pytest.approx(0.0123, abs=0.06 / 2 ** 9)
    low, high = -0.03, 0.03
    for level in levels:
        assert level == (low + high) / 2
        low, high = (low, level) if level > 0.0123 else (level, high)
    assert len(levels) == 8


@pytest.mark.parametrize("known", [0.0437, -0.0971, 0.1262])
def test_trip_beyond_the_first_bracket_is_found_by_widening(known):
    trip, levels = searched_trip(known)
    assert trip == pytest.approx(known, abs=0.06 / 2 ** 9)
    assert 8 + 1 + 1 + 8 <= len(levels) <= blocks.trip_probe_limit(8, 0.03)
    assert max(abs(level) for level in levels) <= 0.128


def test_trip_in_the_outermost_step_takes_one_end_check():
    trip, levels = searched_trip(-0.0299)
    assert levels[-1] == -0.03 and len(levels) == 9
    assert trip == pytest.approx(-0.0299, abs=0.06 / 2 ** 9)


def test_slicer_alternating_at_a_level_trips_there():
    bracket = blocks.TripBracket("om40", -0.16, -0.14, 7, 0.288)
    bracket.update([1, 0])
    assert bracket.trip == pytest.approx(-0.15) and bracket.probes == 1


@pytest.mark.parametrize("known", [0.2, -0.2])
def test_slicer_that_never_flips_fails(known):
    with pytest.raises(SimulationError, match=r"ep40 does not trip inside -(30|128)\.0 to (30|128)\.0 mV"):
        searched_trip(known)


@pytest.mark.parametrize("low, high, reach", [(float("nan"), 0.03, 0.128), (0.03, -0.03, 0.128), (-0.03, 0.03, 0.0)])
def test_trip_bracket_garbled_fails(low, high, reach):
    with pytest.raises(ValueError):
        blocks.TripBracket("ep40", low, high, 8, reach)


@pytest.mark.parametrize("decided", [[], [1, 2], ["1", "1"]])
def test_trip_bracket_garbled_decisions_fail(decided):
    with pytest.raises(ValueError, match="decisions"):
        blocks.TripBracket("ep40", -0.03, 0.03, 8, 0.128).update(decided)


def test_trip_probe_limit_covers_the_widest_search():
    for probes, margin in zip(blocks.TRIP_PROBES, (blocks.TRIP_OFFSET_SPAN, blocks.TRIP_MARGIN)):
        reach = blocks.trip_reach(100)
        for known in (-reach + 1e-4, reach - 1e-4):
            _, levels = searched_trip(known, -margin, margin, probes, reach)
            assert len(levels) <= blocks.trip_probe_limit(probes, margin)


def trip_record(levels, probe=0, step=5e-12):
    """Clocks of both halves and each even trip latch held at its level (V), over one probe."""
    stop = blocks.CLOCK_DELAY + (2 * (probe + 1) * blocks.TRIP_HOLD + 2) * UI
    time = np.arange(0.0, stop, step)
    record = {"time": time}
    for index, half in enumerate(blocks.HALVES):
        phase = (time - blocks.CLOCK_DELAY - index * UI - 100e-12) % (2 * UI)
        record[f"v(ck{half})"] = np.where(phase < UI, VDD, 0.0)
    for name, level in levels.items():
        record[f"v(t{name})"] = np.full(time.size, level)
    return record


def test_trip_decisions_read_each_latch_over_the_probe():
    decisions = blocks.trip_decisions(trip_record({"ep40": VDD, "em100": 0.0}, probe=2), "e", 2, VDD, UI)
    assert decisions == {"ep40": [1] * blocks.TRIP_HOLD, "em100": [0] * blocks.TRIP_HOLD}


def test_trip_decisions_missing_or_garbled_fails():
    with pytest.raises(SimulationError, match="tem100"):
        blocks.trip_decisions(trip_record({"ep40": VDD}), "e", 0, VDD, UI)
    with pytest.raises(ValueError, match="NaN"):
        blocks.trip_decisions(trip_record({"ep40": VDD, "em100": float("nan")}), "e", 0, VDD, UI)
    with pytest.raises(SimulationError, match="clock edges"):
        blocks.trip_decisions(trip_record({"ep40": VDD, "em100": 0.0}), "e", 3, VDD, UI)


# TRIP SEARCH ON STAND-IN CELLS

IDEAL_TRIP = ROOT / "tests" / "cases" / "trip" / "ideal_cells.spice"
TRIP_SLICERS = [name for name, _, _, _ in blocks.trip_names()]


def stand_in_trips(folder, cells=None, **params):
    """Trips and DAC voltages of the trip search on the stand-in cells, and its probes a slicer."""
    netlist = stand_in_cells(IDEAL_TRIP, folder, cells=cells, **params)
    header = folder / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    search = blocks.TripSearch({"corner": "tt", "header": str(header), "netlist": str(netlist), "vdd": VDD},
                               folder / "trip")
    try:
        trips, dacs = search.run(1.4)
    finally:
        search.close()
    return trips, dacs, search.probes


def test_stand_in_trips_inside_the_brackets_take_the_halvings_alone(tmp_path):
    trips, dacs, probes = stand_in_trips(tmp_path, ideal_offset="4.3m")
    assert probes == [dict.fromkeys(TRIP_SLICERS, blocks.TRIP_PROBES[0]), dict.fromkeys(TRIP_SLICERS, blocks.TRIP_PROBES[1])]
    for name in TRIP_SLICERS:
        assert trips[name][0] == pytest.approx(4.3e-3, abs=2e-4)
    ratios = blocks.trip_ratios(trips, dacs)
    assert ratios["e"] + ratios["o"] == pytest.approx([1.0] * 4, abs=2e-3)


def test_stand_in_trips_beyond_the_brackets_are_found_by_widening(tmp_path):
    trips, dacs, probes = stand_in_trips(tmp_path, ideal_offset="43.7m", ideal_ratio=0.93)
    assert all(count > blocks.TRIP_PROBES[0] for count in probes[0].values())
    assert all(count > blocks.TRIP_PROBES[1] for count in probes[1].values())
    for name in TRIP_SLICERS:
        assert trips[name][0] == pytest.approx(43.7e-3, abs=2e-4)
    ratios = blocks.trip_ratios(trips, dacs)
    assert ratios["e"] + ratios["o"] == pytest.approx([0.93] * 4, abs=2e-3)


def test_stand_in_slicer_that_never_flips_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not trip inside"):
        stand_in_trips(tmp_path, ideal_stuck=1)


def test_stand_in_trip_deck_without_its_latch_fails(tmp_path):
    with pytest.raises(SimulationError):
        stand_in_trips(tmp_path, cells=without_cell(IDEAL_TRIP.read_text(), "sr_latch"))
