import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import digital_words  # noqa: E402

VDD = 1.8
STEP = 10e-12
PERIOD = 1.6e-9
START = 1.05e-9
DELAY = 0.1e-9


def ramp_wave(time, edges, levels, initial):
    """Piecewise-linear logic wave with 100 ps ramps centred on the edges."""
    wave = np.full(time.size, VDD * initial, dtype=float)
    value = initial
    for edge, level in zip(edges, levels):
        span = (time >= edge - 50e-12)
        ramp = np.clip((time - (edge - 50e-12)) / 100e-12, 0, 1)
        wave[span] = VDD * (value + (level - value) * ramp[span])
        value = level
    return wave


def clock(time, first):
    rises = np.arange(first, time[-1], PERIOD)
    edges = np.sort(np.concatenate([rises, rises + PERIOD / 2]))
    return ramp_wave(time, edges, [1, 0] * rises.size, 0)


def synthetic_run(levels, errors, offset_ns=0.6, shift=0, swap=False, late_change=False, odd_first=False):
    """A run as the bench writes it, with dout driven as the design intends."""
    time = np.arange(0, 40e-9, STEP)
    run = {"time": time, "offset_ns": np.full(time.size, offset_ns),
           "clock_delay_ns": np.full(time.size, DELAY * 1e9)}
    for half, first in (("e", START), ("o", START + PERIOD / 2)):
        source = "v(ck0s)" if half == "e" else "v(ck180s)"
        capture = "v(cked)" if half == "e" else "v(ckod)"
        run[source] = clock(time, first)
        run[capture] = clock(time, first + DELAY)

        # Latch outputs
        changes = first + DELAY + offset_ns * 1e-9 + PERIOD * np.arange(len(levels))
        for index, name in enumerate(("t0", "t1", "t2")):
            bits = [int(level > index) for level in levels]
            run[f"v({name}{half}s)"] = ramp_wave(time, changes[1:], bits[1:], bits[0])
        run[f"v(err{half}s)"] = ramp_wave(time, changes[1:], errors[1:], errors[0])

        # Loads four shift edges apart, half a period after a shift edge, the odd one a UI after the even
        # one, or a UI before it with odd_first
        loads = first + DELAY + PERIOD * np.arange(5, 22, 4) + PERIOD / 2
        if half == "o" and odd_first:
            loads = loads - PERIOD
        run[f"v(ld_{half})"] = ramp_wave(time, np.sort(np.concatenate([loads, loads + 3.2e-9])),
                                         [1, 0] * len(loads), 0)
        words = [np.zeros(12, dtype=int)]
        for load in loads:
            last = int(round((load - first - DELAY) / PERIOD - 0.5)) + shift
            word = digital_words.expected_word(np.array(levels), np.array(errors), last)
            words.append(np.zeros(12, dtype=int) if word is None else word)
        for bit in range(12):
            column = [w[bit] for w in words]
            if swap and bit % 3 in (0, 1):
                column = [w[bit + 1 if bit % 3 == 0 else bit - 1] for w in words]
            change = loads + (2.6e-9 if late_change else 0.2e-9)
            run[f"v(dout_{half}{bit})"] = ramp_wave(time, change, column[1:], column[0])
        if half == "e":
            run["v(clk156)"] = VDD - run["v(ld_e)"]
    return run


@pytest.fixture
def sequence():
    generator = np.random.default_rng(7)
    return list(generator.integers(0, 4, 24)), list(generator.integers(0, 2, 24))


def test_clean_run_has_no_errors(sequence):
    wrong, checked, _ = digital_words.check_run(synthetic_run(*sequence))
    assert wrong == 0
    assert checked == 8


def test_word_one_symbol_off_fails(sequence):
    for shift in (1, -1):
        wrong, checked, _ = digital_words.check_run(synthetic_run(*sequence, shift=shift))
        assert wrong == checked


def test_swapped_level_bits_fail(sequence):
    wrong, _, _ = digital_words.check_run(synthetic_run(*sequence, swap=True))
    assert wrong > 0


def test_dout_change_near_read_edge_fails(sequence):
    wrong, checked, _ = digital_words.check_run(synthetic_run(*sequence, late_change=True))
    assert wrong == checked


def test_errors_in_either_half_count(sequence):
    for half in ("e", "o"):
        run = synthetic_run(*sequence)
        run[f"v(dout_{half}4)"] = VDD - run[f"v(dout_{half}4)"]
        wrong, checked, _ = digital_words.check_run(run)
        assert wrong == 4
        assert checked == 8


def test_early_offset_reads_the_same_words(sequence):
    wrong, checked, _ = digital_words.check_run(synthetic_run(*sequence, offset_ns=0.2))
    assert (wrong, checked) == (0, 8)


def test_pairs_in_order_read_the_even_symbol_first(sequence):
    wrong, _, disorder = digital_words.check_run(synthetic_run(*sequence))
    assert (wrong, disorder) == (0, 0)


def test_odd_word_loaded_a_ui_early_is_out_of_order(sequence):
    wrong, _, disorder = digital_words.check_run(synthetic_run(*sequence, odd_first=True))
    assert wrong == 0
    assert disorder == 4


def test_pair_order_in_both_orders():
    assert digital_words.pair_order_errors({1.0: 5.0e-9, 2.0: 8.2e-9}, {1.0: 5.8e-9, 2.0: 9.0e-9}) == 0
    assert digital_words.pair_order_errors({1.0: 5.8e-9, 2.0: 9.0e-9}, {1.0: 5.0e-9, 2.0: 8.2e-9}) == 2
    # An odd symbol two pairs later is out of order too
    assert digital_words.pair_order_errors({1.0: 5.0e-9}, {1.0: 6.6e-9}) == 1


def test_odd_load_that_never_rises_fails(sequence):
    run = synthetic_run(*sequence)
    run["v(ld_o)"] = np.zeros(run["time"].size)
    with pytest.raises(ValueError, match="half o"):
        digital_words.check_run(run)


def test_nominal_runs_alone_give_words_and_no_margin(sequence):
    values = digital_words.figures([synthetic_run(*sequence, offset_ns=0.6),
                                    synthetic_run(*sequence, offset_ns=0.2)])
    assert (values["word_errors"], values["words_checked"], values["pair_order_errors"]) == (0, 16, 0)
    assert "setup_margin_ps" not in values and "hold_margin_ps" not in values


def test_sweep_runs_give_margins(sequence):
    runs = [synthetic_run(*sequence, offset_ns=offset) for offset in (0.6, 0.2, 0.8, 0.1)]
    runs.append(synthetic_run(*sequence, offset_ns=1.0, shift=1))
    values = digital_words.figures(runs)
    assert values["setup_margin_ps"] == pytest.approx(200)
    assert values["hold_margin_ps"] == pytest.approx(100)


def test_setup_margin_stops_at_first_failure():
    for results in ({0.6: 0, 0.8: 0, 1.0: 0, 1.1: 4, 1.2: 0},
                    {1.2: 0, 1.1: 4, 1.0: 0, 0.8: 0, 0.6: 0}):
        assert digital_words.margin(results, 0.6, +1) == pytest.approx(0.4)


def test_hold_margin_stops_at_first_failure():
    for results in ({0.2: 0, 0.1: 0, 0.0: 2, -0.1: 0}, {-0.1: 0, 0.0: 2, 0.1: 0, 0.2: 0}):
        assert digital_words.margin(results, 0.2, -1) == pytest.approx(0.1)


def test_failing_nominal_gives_negative_margin():
    assert digital_words.margin({0.6: 3, 0.2: 0, 0.8: 0}, 0.6, +1) == pytest.approx(-0.4)
    assert digital_words.margin({0.2: 1, 0.6: 0, 0.1: 0}, 0.2, -1) == pytest.approx(-0.4)
    assert digital_words.margin({0.6: 3}, 0.6, +1) == -1.0


def test_missing_column_fails(sequence):
    run = synthetic_run(*sequence)
    del run["v(dout_o7)"]
    with pytest.raises(ValueError):
        digital_words.check_run(run)


def test_bubble_code_from_bench_fails(sequence):
    run = synthetic_run(*sequence)
    run["v(t2es)"] = np.full(run["time"].size, VDD)
    run["v(t1es)"] = np.zeros(run["time"].size)
    with pytest.raises(ValueError):
        digital_words.check_run(run)


def test_missing_nominal_run_fails(sequence):
    with pytest.raises(ValueError):
        digital_words.figures([synthetic_run(*sequence, offset_ns=0.6)])


def test_empty_or_garbled_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert digital_words.main() == 1
    (tmp_path / "digital_0.6").write_text("time v(ck0s)\n0 0\n1e-9 garbled\n")
    assert digital_words.main() == 1


def test_load_spacing_takes_the_closer_half(sequence):
    run = synthetic_run(*sequence)
    after, before = digital_words.load_spacing(run, VDD)
    assert after == pytest.approx(0.8e-9, abs=5e-12)
    assert before == pytest.approx(0.8e-9, abs=5e-12)
    for half, other in (("e", "o"), ("o", "e")):
        moved = dict(run)
        moved[f"v(ld_{half})"] = np.interp(run["time"] - 0.3e-9, run["time"], run[f"v(ld_{half})"])
        after, before = digital_words.load_spacing(moved, VDD)
        assert after == pytest.approx(0.8e-9, abs=5e-12)
        assert before == pytest.approx(0.5e-9, abs=5e-12)
