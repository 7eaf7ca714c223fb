import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reach"
spec = importlib.util.spec_from_file_location("plot_reach", ROOT / "tools" / "plot_reach.py")
plot_reach = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_reach)


def test_routes_of_a_command_log_both_ways():
    rows = plot_reach.corner_routes(plot_reach.read_figures(CASES / "command.log"), "case")
    assert [row[:2] for row in rows] == [("apart", 25), ("apart", 50), ("coupled", 25), ("coupled", 50),
                                         ("coupled", 100)]
    apart_50 = rows[1]
    assert apart_50[2] == pytest.approx(15.5) and apart_50[3] == pytest.approx(1.5e-4) and apart_50[4] == 0.2
    assert rows[3][3] == pytest.approx(2e-11)
    assert math.isnan(rows[4][3]) and math.isnan(rows[4][4])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("r50c50_held_der_ppm = 2e-05", "r50c50_held_der_ppm = 2e-0x"), "not a number"),
    (lambda text: text.replace("r50c50_held_der_ppm = 2e-05\n", ""), "r50c50_held_der_ppm"),
    (lambda text: text.replace("r50c25_loss_db = 15.5\n", ""), "r50c25_loss_db"),
    (lambda text: text.replace("r50c25_held_ready = 1", "r50c25_held_ready = 2"), "ready is 2"),
    (lambda text: text + "r25c25_loss_db = 8.0\n", "twice"),
    (lambda text: text.replace("r50c25_segments = 50", "r50c30_segments = 50").replace("r50c25_", "r50c30_"),
     "neither way"),
])
def test_garbled_logs_are_refused(tmp_path, change, message):
    log = tmp_path / "command.log"
    log.write_text(change((CASES / "command.log").read_text()))
    with pytest.raises(ValueError, match=message):
        plot_reach.corner_routes(plot_reach.read_figures(log), "case")


def test_a_log_without_routes_is_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offsets_clipped = 0\nreach bench failed: ngspice error\n")
    with pytest.raises(ValueError, match="no route"):
        plot_reach.corner_routes(plot_reach.read_figures(log), "case")


def test_plot_needs_every_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text((CASES / "command.log").read_text())
    output = tmp_path / "reach.png"
    assert plot_reach.main(["--run", str(tmp_path), "--corners", "tt,ss_cold", "--commit", "abc1234",
                            "--output", str(output)]) == 0
    assert output.stat().st_size > 1000
    assert plot_reach.main(["--run", str(tmp_path), "--corners", "tt,ff_hot", "--commit", "abc1234",
                            "--output", str(output)]) == 1


# DATASHEET TABLE

def own_figures(prefix):
    return (f"{prefix}_own_boost = 1\n{prefix}_own_lfeq = 2\n{prefix}_own_tap_e = 2\n{prefix}_own_tap_o = 3\n"
            f"{prefix}_own_tap_over_cursor = 0.1\n{prefix}_own_der_ppm = 0\n{prefix}_own_events_over_two_pct = 0\n")


def table_log(tmp_path, corner, text):
    (tmp_path / corner).mkdir(parents=True)
    (tmp_path / corner / "command.log").write_text(text)


HELD = ("r50c25_segments = 50\nr50c25_loss_db = 14.93\nr50c25_held_ready = 1\nr50c25_held_boost = 0\n"
        "r50c25_held_lfeq = 3\nr50c25_held_tap_e = 3\nr50c25_held_tap_o = 4\nr50c25_held_tap_over_cursor = 0.1779\n"
        "r50c25_held_der_ppm = 165.5\nr50c25_held_events_over_two_pct = 0.25\nr50c25_own_ready = 1\n")
FAILED = ("r100c100_segments = 100\nr100c100_loss_db = 34.06\nr100c100_held_ready = 0\n"
          "r100c100_held: bring-up failed: lock time-out\nr100c100_own_ready = 1\n")


def test_table_rows_of_a_ready_and_a_failed_bring_up(tmp_path):
    table_log(tmp_path, "tt", HELD + own_figures("r50c25") + FAILED + own_figures("r100c100"))
    rows = plot_reach.table(tmp_path, ["tt"]).splitlines()
    assert rows[2] == "| 50, 25 | 14.9 dB | tt | 3; 3 / 4 | 0.18 | 1.7e-04 | 0.2 % | 1, 2; 2 / 3 | 0.10 | 0 | 0.0 % |"
    assert rows[3].startswith("| 100, 100 | 34.1 dB | tt | failed (lock time-out) |  |  |  | 1, 2; 2 / 3 |")


def test_table_refuses_a_failure_without_its_cause_or_a_missing_route(tmp_path):
    table_log(tmp_path, "tt", FAILED.replace("r100c100_held: bring-up failed: lock time-out\n", "")
              + own_figures("r100c100"))
    with pytest.raises(ValueError, match="no cause"):
        plot_reach.table(tmp_path, ["tt"])
    table_log(tmp_path / "two", "tt", HELD + own_figures("r50c25") + FAILED + own_figures("r100c100"))
    table_log(tmp_path / "two", "ff_hot", HELD + own_figures("r50c25"))
    with pytest.raises(ValueError, match="ff_hot's command log lacks route r100c100"):
        plot_reach.table(tmp_path / "two", ["ff_hot", "tt"])


@pytest.mark.parametrize("cause, short", [
    ("lock time-out", "lock time-out"),
    ("the bring-up at the least-estimate phases failed: lock time-out", "lock time-out at the least-estimate phases"),
    ("the bring-up at the least-estimate phases chose another setting in each of 3 attempts: [(1, 2), (2, 0)]",
     "no setting repeated at the least-estimate phases"),
])
def test_failure_causes_are_cut_to_their_gist(cause, short):
    assert plot_reach.short_cause(cause) == short
