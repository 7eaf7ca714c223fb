#!/usr/bin/env python3
import functools
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import (BringUpFailure, bring_up_rounds, cpu_seconds, environment, phase_round,  # noqa: E402
                          trained_tap)
from latrel import channel                                           # noqa: E402
from latrel.blocks import BOOSTS, WORKERS, boost_records, pulse_responses, run_blocks  # noqa: E402
from latrel.bringup import SimulationError as LogicSimulationError, bring_up   # noqa: E402
from latrel.channel import SPECIFIED_SEGMENTS, Route                 # noqa: E402
from latrel.model import HALVES, LaneModel                           # noqa: E402
from latrel.spice import SimulationError                             # noqa: E402

MODES = {"held": 0, "own": None}        # boost override of each mode
LIMITS = {"": 1e-6, "_1e12": 1e-12}     # estimate at the reach, by figure suffix
WAYS = ("coupled", "apart")
# While designing, LATREL_REACH_ROUTES limits the run to some routes, for example "25,50/25"
ROUTES_VARIABLE = "LATREL_REACH_ROUTES"


# ROUTES

def all_routes():
    """Every length with every segment coupled, then with the specification's coupled part and the rest apart."""
    return list(channel.ROUTES)


def selected_routes(text=None):
    """All routes, or those of a comma list such as "25,50/25", which must be among them."""
    routes = all_routes()
    if text is None or not text.strip():
        return routes
    chosen = [Route.parse(part) for part in text.split(",")]
    unknown = [route.name for route in chosen if route not in routes]
    if unknown:
        raise ValueError(f"routes {', '.join(unknown)} are not in the reach sweep")
    return [route for route in routes if route in chosen]


def tag(route):
    return f"r{route.segments}c{route.coupled}"


def way_of(route):
    """The ways a route belongs to; the specification's route belongs to both."""
    ways = []
    if route.coupled == route.segments:
        ways.append("coupled")
    if route.coupled == SPECIFIED_SEGMENTS:
        ways.append("apart")
    return ways


def reach_segments(estimates, limit):
    """Longest route length whose estimate is at or under limit, 0 where none is.

    estimates maps a length in segments to the estimate there, None for a failed bring-up.
    """
    for segments, estimate in estimates.items():
        if isinstance(segments, bool) or not isinstance(segments, int) or segments <= 0:
            raise ValueError(f"a route length is a positive number of segments, got {segments!r}")
        if estimate is not None and not (isinstance(estimate, (int, float)) and np.isfinite(estimate) and estimate >= 0):
            raise ValueError(f"the estimate at {segments} segments is {estimate!r}")
    passing = [segments for segments, estimate in estimates.items() if estimate is not None and estimate <= limit]
    return max(passing, default=0)


# SIMULATIONS OF THE ROUTES

def route_simulations(env, blocks, routes, folder):
    """Each route's blocks dict, with its own pulse responses in place of the specification's, and its
    channel figures. Every ngspice run goes through one pool of WORKERS."""
    env = dict(env, term_code=blocks["term_code"], term_ohm=blocks["term_ohm"])
    longest_first = sorted(routes, key=lambda route: -route.segments)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pulses = {(route, boost): pool.submit(pulse_responses, dict(env, route=route),
                                              folder / tag(route) / f"pulse{boost}", boost)
                  for route in longest_first if not route.specified for boost in BOOSTS}
        losses = {route: pool.submit(channel.route_figures, route, folder / tag(route)) for route in routes}
        futures = list(losses.values()) + list(pulses.values())
        errors = [future.exception() for future in futures]
    failures = [error for error in errors if error is not None]
    if failures:
        raise failures[0]

    results = {}
    for route in routes:
        own = blocks
        if not route.specified:
            own = dict(blocks, boosts=boost_records([pulses[route, boost].result() for boost in BOOSTS]))
        results[route] = {"blocks": own, "channel": losses[route].result()}
    return results


# BRING-UP AND FIGURES OF ONE ROUTE AND MODE

def mode_figures(model, setting, delay, skews, taps):
    """Figures of a ready bring-up at its setting, delay and trained taps."""
    trained = trained_tap(model, setting, delay, taps)
    worst = model.skew_sweep(setting).worst
    estimate = model.detector_error_ratio(setting, delay, worst.skew_a, worst.skew_b)
    events = model.trained_events(setting, delay, taps)
    budget = model.budget(setting, worst.skew_a, worst.skew_b, delay, tap_codes=taps)
    samples, cursor = model.per_ui(setting, delay)
    outer = model.blocks.outer_level
    left, second = [], []
    for half in HALVES:
        victim = samples["victim"][half]
        left.append(abs(outer * victim[cursor + 1] - model.blocks.tap_outer_mv[taps[half]]) / (outer * victim[cursor]))
        second.append(abs(victim[cursor + 2]) / victim[cursor])
    limiting = budget.limiting_half
    return {"tap_over_cursor": trained["tap_over_cursor"],
            "h1_over_cursor": trained["h1_over_cursor"],
            "h1_left_over_cursor": max(left),
            "h2_over_cursor": max(second),
            "code31_reach": model.reach(setting),
            "der_ppm": 1e6 * estimate,
            "events_over_two_pct": events.over_two_pct,
            "error_events": events.worst.events,
            "cursor_mv": budget.cursor_mv[limiting],
            "isi_mv": budget.residual_isi_mv[limiting],
            "crosstalk_mv": sum(budget.crosstalk_mv[name][limiting] for name in budget.crosstalk_mv),
            "eye_mv": budget.smallest_mv,
            "skew_a_ps": 1e12 * worst.skew_a,
            "skew_b_ps": 1e12 * worst.skew_b,
            "round_skew_a_ps": 1e12 * skews[0],
            "round_skew_b_ps": 1e12 * skews[1],
            "sampling_delay_ps": 1e12 * delay}


def bring_up_route(blocks, folder, held):
    """rx_logic's bring-up as the lane bench runs it, with the boost held or the logic's own.

    Returns (ready, figures, cause, parameters file of the ready bring-up).
    """
    model = LaneModel(blocks)
    bring = functools.partial(bring_up, boost_override=held)
    rounds = bring_up_rounds(model, folder, bring)
    result = rounds[-1]["result"]
    figures = {}
    if not result["ready"]:
        return False, figures, result["fail_cause"], None
    skews = rounds[-1]["skews"]
    boosts = BOOSTS if held is None else [held]
    try:
        result, search, attempts = phase_round(model, folder, *skews, bring, boosts=boosts)
    except BringUpFailure as exc:
        return False, figures, str(exc), None
    setting = (result["boost"], result["lfeq"])
    figures = {"boost": result["boost"], "lfeq": result["lfeq"], "tap_e": result["tap"]["e"],
               "tap_o": result["tap"]["o"], "phase_attempts": attempts}
    if held is not None and result["boost"] != held:
        return False, figures, f"boost {result['boost']} in use with {held} held", None
    figures |= mode_figures(model, setting, search.delay, skews, result["tap"])
    # The phase was searched at the last round's skew pair, which can differ from the chosen setting's worst one
    figures["der_round_ppm"] = 1e6 * search.error_ratio
    return True, figures, None, folder / f"phase{attempts - 1}.json"


def route_task(blocks, folder, held):
    """bring_up_route in a worker process, with its CPU time."""
    began = cpu_seconds()
    ready, figures, cause, parameters = bring_up_route(blocks, Path(folder), held)
    return {"ready": ready, "figures": figures, "cause": cause, "parameters": parameters,
            "cpu_s": cpu_seconds() - began}


# FIGURES

def print_route(route, loss, outcomes):
    name = tag(route)
    print(f"{name}_segments = {route.segments}")
    print(f"{name}_coupled = {route.coupled}")
    print(f"{name}_loss_db = {loss['loss_db']:.3f}")
    print(f"{name}_fext_a_db = {loss['fext_a_db']:.3f}")
    print(f"{name}_fext_b_db = {loss['fext_b_db']:.3f}")
    for mode, outcome in outcomes.items():
        prefix = f"{name}_{mode}"
        print(f"{prefix}_ready = {int(outcome['ready'])}")
        if not outcome["ready"]:
            print(f"{prefix}: bring-up failed: {outcome['cause']}", file=sys.stderr)
        for figure, value in outcome["figures"].items():
            print(f"{prefix}_{figure} = {value:.6g}" if isinstance(value, float) else f"{prefix}_{figure} = {value}")
        print(f"{prefix}_cpu_s = {outcome['cpu_s']:.1f}")


def main():
    env = environment("reach bench")
    work = Path(env["dir"])
    routes = selected_routes(os.environ.get(ROUTES_VARIABLE))
    started = time.monotonic()

    # BLOCKS ON THE SPECIFICATION'S ROUTE
    blocks = run_blocks(env, work / "blocks", tap_step=False)
    print(f"offsets_clipped = {blocks['offsets_clipped']}")

    # PULSES AND LOSS OF EVERY ROUTE
    simulated = route_simulations(env, blocks, routes, work / "routes")
    print(f"wall_simulations_s = {time.monotonic() - started:.0f}")

    # BRING-UPS
    # Each bring-up runs the model in its own process beside one Icarus run.
    parameters = work / "parameters"
    parameters.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=WORKERS, mp_context=get_context("spawn")) as pool:
        tasks = {(route, mode): pool.submit(route_task, simulated[route]["blocks"],
                                            work / "bringup" / f"{tag(route)}_{mode}", held)
                 for route in routes for mode, held in MODES.items()}
        outcomes = {key: task.result() for key, task in tasks.items()}

    estimates = {way: {} for way in WAYS}
    for route in routes:
        held = outcomes[route, "held"]
        if held["parameters"] is not None:
            shutil.copyfile(held["parameters"], parameters / f"{tag(route)}_held.json")
        print_route(route, simulated[route]["channel"], {mode: outcomes[route, mode] for mode in MODES})
        estimate = 1e-6 * held["figures"]["der_ppm"] if held["ready"] else None
        for way in way_of(route):
            estimates[way][route.segments] = estimate

    # REACH AT THIS CORNER
    for way in WAYS:
        for suffix, limit in LIMITS.items():
            print(f"reach{suffix}_{way}_segments = {reach_segments(estimates[way], limit)}")
    print(f"routes = {len(routes)}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    if sys.argv[1:]:
        raise SystemExit("usage: reach.py")
    try:
        main()
    except (SimulationError, LogicSimulationError, ValueError) as exc:
        print(f"reach bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
