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
