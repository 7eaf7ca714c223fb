import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from latrel.spice import Session, SimulationError, failure_lines, process_cpu_seconds, read_wrdata, run

CASES = Path(__file__).parent / "cases"


def copy_case(name, folder):
    shutil.copy(CASES / name, folder)
    return name


def test_good_deck_runs_and_reads_back(tmp_path):
    log = run(copy_case("spice_divider.sp", tmp_path), tmp_path, outputs=["divider.txt"])
    assert log.is_file()
    data = read_wrdata(tmp_path / "divider.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert data["time"][-1] == pytest.approx(1e-9)
    assert np.allclose(data["v(b)"], data["v(a)"] / 2, atol=1e-9)
    # Source current is negative while the source delivers power
    assert np.allclose(data["i(v1)"], -data["v(a)"] / 2000, atol=1e-12)
    assert data["i(v1)"][-1] == pytest.approx(-0.5e-3)


def test_stale_output_is_removed_before_the_run(tmp_path):
    (tmp_path / "absent.txt").write_text(" time v(a)\n 0 0\n")
    with pytest.raises(SimulationError, match="absent.txt"):
        run(copy_case("spice_divider.sp", tmp_path), tmp_path, outputs=["divider.txt", "absent.txt"])
    assert not (tmp_path / "absent.txt").exists()


def test_unknown_subckt_raises(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        run(copy_case("spice_unknown_subckt.sp", tmp_path), tmp_path)


def test_timestep_too_small_raises(tmp_path):
    with pytest.raises(SimulationError, match="Timestep too small"):
        run(copy_case("spice_timestep.sp", tmp_path), tmp_path)


def test_failed_measurement_raises_although_ngspice_exits_0(tmp_path):
    with pytest.raises(SimulationError, match="failed"):
        run(copy_case("spice_failed_meas.sp", tmp_path), tmp_path)


def test_batch_deck_may_pause_at_its_own_stops(tmp_path):
    log = run(copy_case("spice_paused.sp", tmp_path), tmp_path)
    final = float(next(line for line in log.read_text().splitlines() if line.startswith("final = ")).split()[-1])
    # 1 V from 1 ns and 2 V from 2 ns into 1 ns time constants
    assert final == pytest.approx(2 - (1 + np.exp(-1)) * np.exp(-1), abs=0.01)


def test_an_interruption_beyond_the_stops_met_fails(tmp_path):
    deck = (CASES / "spice_paused.sp").read_text().replace("tran 10p 3n", "tran 10p 3n\necho simulation interrupted")
    (tmp_path / "extra.sp").write_text(deck)
    with pytest.raises(SimulationError, match="interrupted"):
        run("extra.sp", tmp_path)


def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(ValueError, match="num_threads"):
        run(copy_case("spice_no_threads.sp", tmp_path), tmp_path)


def test_missing_deck_or_folder_is_refused(tmp_path):
    with pytest.raises(ValueError):
        run("nothing.sp", tmp_path)
    with pytest.raises(ValueError):
        run("spice_divider.sp", tmp_path / "nowhere")


def test_missing_program_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        run(copy_case("spice_divider.sp", tmp_path), tmp_path, program="no-such-ngspice")


@pytest.mark.parametrize("line, expected", [
    ("Error: unknown subckt: x1 a 0 nosuch", True),
    ("Too few parameters for subcircuit type \"two\" (instance: xx1)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5e-16, timestep = 1.00399e-26", True),
    ("could not find a valid modelname", True),
    ("Warning: 'r1 a' is not a valid resistor instance line, ignored!", True),
    ("    Simulation interrupted due to error!", True),
    ("symbol_errors = 0", False),
    ("Note: No compatibility mode selected!", False),
    ("No. of Data Rows : 108", False),
])
def test_failure_wording(line, expected):
    assert bool(failure_lines(line)) == expected


def test_wrdata_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert np.allclose(data["v(b)"], [0.0, 0.05, 0.1])


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text_value.txt", "wrdata_empty.txt",
                                  "wrdata_header_only.txt", "wrdata_no_names.txt", "wrdata_own_scales.txt",
                                  "wrdata_missing.txt"])
def test_garbled_wrdata_raises(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


# PIPE-MODE SESSION

def test_session_stops_alters_and_resumes(tmp_path):
    copy_case("spice_session.sp", tmp_path)
    with Session("spice_session.sp", tmp_path) as session:
        session.command("save v(b)\nstop when time > 5n\ntran 10p 10n", expect_stop=True)
        session.command("alter v1 dc=2\ndelete all\nresume")
        session.command("wrdata resumed.txt v(b)")
    data = read_wrdata(tmp_path / "resumed.txt")
    time, value = data["time"], data["v(b)"]
    # 1 V before the stop, then a 1 ns time constant towards 2 V
    assert np.interp(4.9e-9, time, value) == pytest.approx(1.0, abs=1e-3)
    assert np.interp(6e-9, time, value) == pytest.approx(2 - np.exp(-1), abs=0.01)
    assert value[-1] == pytest.approx(2.0, abs=0.01)


def test_session_refuses_a_stop_it_did_not_expect(tmp_path):
    copy_case("spice_session.sp", tmp_path)
    with Session("spice_session.sp", tmp_path) as session:
        with pytest.raises(SimulationError, match="unexpected stop"):
            session.command("stop when time > 5n\ntran 10p 10n")


def test_session_refuses_a_missing_stop(tmp_path):
    copy_case("spice_session.sp", tmp_path)
    with Session("spice_session.sp", tmp_path) as session:
        with pytest.raises(SimulationError, match="before its stop"):
            session.command("stop when time > 50n\ntran 10p 10n", expect_stop=True)


def test_session_raises_on_a_bad_command(tmp_path):
    copy_case("spice_session.sp", tmp_path)
    with Session("spice_session.sp", tmp_path) as session:
        with pytest.raises(SimulationError):
            session.command("print v(nonexistent)")


def test_session_needs_its_deck(tmp_path):
    with pytest.raises(ValueError, match="no deck"):
        Session("absent.sp", tmp_path)


def test_process_cpu_seconds_of_this_process():
    spent = time.process_time()
    assert process_cpu_seconds(os.getpid()) == pytest.approx(spent, abs=0.05)


def test_process_cpu_seconds_of_no_process_fails():
    with pytest.raises(SimulationError):
        process_cpu_seconds(2 ** 22 + 1)


def test_session_keeps_its_cpu_time(tmp_path):
    copy_case("spice_session.sp", tmp_path)
    with Session("spice_session.sp", tmp_path) as session:
        session.command("tran 10p 10n")
    assert session.cpu_seconds is not None and session.cpu_seconds >= 0
