import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import reach                          # noqa: E402
from latrel import channel                          # noqa: E402
from latrel.channel import Route                   # noqa: E402
from tests.test_model import make_blocks, staircase  # noqa: E402
from latrel.model import LaneModel                 # noqa: E402


# ROUTES

def test_every_length_both_ways_with_the_specification_once():
    routes = reach.all_routes()
    assert len(routes) == 13 and len(set(routes)) == 13
    assert routes[0] == Route(25, 25)
    assert Route(100, 100) in routes and Route(100, 25) in routes and Route(38, 25) in routes
    assert sorted({route.segments for route in routes}) == list(channel.ROUTE_SEGMENTS)


def test_selected_routes_keep_the_sweep_order():
    assert reach.selected_routes("100, 50/25") == [Route(50, 25), Route(100, 100)]
    assert reach.selected_routes("") == reach.all_routes()
    assert reach.selected_routes(None) == reach.all_routes()


@pytest.mark.parametrize("text", ["40", "50/30", "fifty", "50/", "100,"])
def test_unknown_or_garbled_routes_are_refused(text):
    with pytest.raises(ValueError):
        reach.selected_routes(text)


def test_ways_and_tags():
    assert reach.way_of(Route(25, 25)) == ["coupled", "apart"]
    assert reach.way_of(Route(63, 63)) == ["coupled"]
    assert reach.way_of(Route(63, 25)) == ["apart"]
    assert reach.tag(Route(63, 25)) == "r63c25"


# REACH

@pytest.mark.parametrize("order", [1, -1])
def test_reach_is_the_longest_length_under_the_limit(order):
    estimates = dict(list({25: 1e-15, 38: 1e-9, 50: 2e-6, 63: 4e-3}.items())[::order])
    assert reach.reach_segments(estimates, 1e-6) == 38
    assert reach.reach_segments(estimates, 1e-12) == 25
    assert reach.reach_segments(estimates, 1e-2) == 63


def test_reach_counts_a_failed_bring_up_as_short_and_none_as_zero():
    assert reach.reach_segments({25: 1e-9, 38: None, 50: 1e-8}, 1e-6) == 50
    assert reach.reach_segments({25: None, 38: 1e-3}, 1e-6) == 0
    assert reach.reach_segments({}, 1e-6) == 0


@pytest.mark.parametrize("estimates", [{25: float("nan")}, {25: -1e-9}, {25: "1e-9"}, {0: 1e-9}, {"25": 1e-9}])
def test_reach_refuses_garbled_estimates(estimates):
    with pytest.raises(ValueError):
        reach.reach_segments(estimates, 1e-6)


# FIGURES OF A READY BRING-UP

def test_mode_figures_of_a_known_pulse():
    # Outer cursor 150 mV, first post-cursor 60 mV, second 15 mV, tap 2 mV a code
    model = LaneModel(make_blocks(victim=staircase([0, 300, 120, 30])))
    figures = reach.mode_figures(model, (0, 0), 1.2e-9, (0.0, 0.0), {"e": 25, "o": 30})
    assert figures["tap_over_cursor"] == pytest.approx(50.0 / 150.0)
    assert figures["h1_over_cursor"] == pytest.approx(0.4)
    assert figures["h1_left_over_cursor"] == pytest.approx(10.0 / 150.0)
    assert figures["h2_over_cursor"] == pytest.approx(0.1)
    assert figures["code31_reach"] == pytest.approx(62.0 / 150.0)
    assert figures["cursor_mv"] == pytest.approx(150.0)
    assert 0 < figures["der_ppm"] < 1e6
    assert figures["sampling_delay_ps"] == pytest.approx(1200.0)
