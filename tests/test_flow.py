from pathlib import Path

import pytest

from latrel.flow_reports import (ReportError, antenna_count, applied_derate_pct, flow_metric,
                                 liberty_cell_area, route_drc_count, unconstrained_endpoints, worst_slack,
                                 yosys_areas)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# SLACK

@pytest.mark.parametrize("name", ["sta_session.log", "sta_session_reversed.log"])
def test_worst_setup_and_hold_in_either_order(name):
    text = case(name)
    assert worst_slack(text, "setup") == pytest.approx(0.8765)
    assert worst_slack(text, "hold") == pytest.approx(-0.0512)


def test_missing_section_raises():
    with pytest.raises(ReportError, match="hold"):
        worst_slack(case("sta_no_hold.log"), "hold")


def test_unclosed_section_raises():
    with pytest.raises(ReportError, match="not closed"):
        worst_slack(case("sta_cut_short.log"), "hold")


def test_garbled_slack_raises():
    with pytest.raises(ReportError, match="not a number"):
        worst_slack(case("sta_garbled_slack.log"), "setup")


def test_no_timed_path_raises():
    with pytest.raises(ReportError, match="no timed path"):
        worst_slack(case("sta_no_paths.log"), "setup")


def test_slack_marked_against_its_sign_raises():
    text = "== setup\n   -0.2000   slack (MET)\n== end\n"
    with pytest.raises(ReportError, match="marked"):
        worst_slack(text, "setup")


def test_unconstrained_endpoints():
    assert unconstrained_endpoints(case("sta_session.log")) == 3
    assert unconstrained_endpoints(case("sta_session_reversed.log")) == 0


# DERATE

def test_derate_written_for_cells_and_nets_together():
    assert applied_derate_pct(case("derate_written.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_least_of_cells_and_nets():
    assert applied_derate_pct(case("derate_split.sdc")) == pytest.approx(3.0)


def test_derate_missing_on_nets_raises():
    with pytest.raises(ReportError, match="net"):
        applied_derate_pct(case("derate_cells_only.sdc"))


def test_garbled_derate_raises():
    with pytest.raises(ReportError, match="not a number"):
        applied_derate_pct(case("derate_garbled.sdc"))


def test_no_derate_raises():
    with pytest.raises(ReportError):
        applied_derate_pct("create_clock -name clk156 -period 6.4000 [get_ports {clk156}]\n")


# ROUTER

def test_route_count_is_the_last_iteration():
    assert route_drc_count(case("route_clean.log"), "") == 0


def test_route_count_matches_its_report():
    assert route_drc_count(case("route_two_left.log"), case("route_two_left.rpt")) == 2


def test_route_count_against_a_different_report_raises():
    with pytest.raises(ReportError, match="lists 0"):
        route_drc_count(case("route_two_left.log"), "")


def test_route_log_without_count_raises():
    with pytest.raises(ReportError, match="no violation count"):
        route_drc_count("[INFO DRT-0194] Start detail routing.\n", "")


def test_antenna_count_sums_nets_and_pins():
    assert antenna_count(case("route_two_left.log")) == 3
    assert antenna_count(case("route_clean.log")) == 0


def test_antenna_count_missing_raises():
    with pytest.raises(ReportError, match="antenna"):
        antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


# FLOW METRICS

def test_flow_metric():
    text = '{"finish__design__instance__count__stdcell": 9120, "finish__design__core__area": 25000.5}'
    assert flow_metric(text, "finish__design__instance__count__stdcell") == 9120
    assert flow_metric(text, "finish__design__core__area") == pytest.approx(25000.5)


def test_flow_metric_missing_or_not_a_number_raises():
    with pytest.raises(ReportError, match="missing"):
        flow_metric('{"finish__design__core__area": 1.0}', "finish__design__instance__count__stdcell")
    with pytest.raises(ReportError, match="not a number"):
        flow_metric('{"finish__design__core__area": "N/A"}', "finish__design__core__area")
    with pytest.raises(ReportError, match="JSON"):
        flow_metric('{"finish__design__core__area": ', "finish__design__core__area")


# YOSYS GATE COUNT

def test_yosys_areas():
    total, sequential = yosys_areas(case("yosys_stat.log"))
    assert total == pytest.approx(2323.4784)
    assert sequential == pytest.approx(950.912)


def test_yosys_without_liberty_areas_raises():
    with pytest.raises(ReportError, match="chip area"):
        yosys_areas(case("yosys_stat_no_area.log"))


def test_garbled_yosys_area_raises():
    with pytest.raises(ReportError, match="not a number"):
        yosys_areas(case("yosys_stat_garbled.log"))


def test_nand2_area_from_liberty():
    text = case("cells.lib")
    assert liberty_cell_area(text, "sky130_fd_sc_hd__nand2_1") == pytest.approx(3.7536)
    assert liberty_cell_area(text, "sky130_fd_sc_hd__nand2_2") == pytest.approx(6.256)


def test_area_is_not_taken_from_the_next_cell():
    with pytest.raises(ReportError, match="no area"):
        liberty_cell_area(case("cells.lib"), "sky130_fd_sc_hd__nor2_1")


def test_missing_cell_raises():
    with pytest.raises(ReportError, match="not in the Liberty"):
        liberty_cell_area(case("cells.lib"), "sky130_fd_sc_hd__nand3_1")
