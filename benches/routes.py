#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel import channel                        # noqa: E402
from latrel.spice import SimulationError          # noqa: E402

FOLDER = ROOT / "build" / "routes"
FIGURES = ("loss_db", "dc_loss_db", "return_loss_db", "fext_a_db", "fext_b_db", "fext_over_through_db")

# Limits of the checks
DC_TOLERANCE_DB = 0.01              # against the ladder's series resistance
SPECIFIED_LOSS_DB = (8.0, 0.05)     # the segment's fit at 625 MHz
SPECIFIED_FEXT_DB = (-26.0, 0.1)
LOSS_PER_SEGMENT_SPREAD = 0.15      # of the specified channel's loss per segment
APART_FEXT_SPREAD_DB = 1.0
COUPLED_FEXT_RISE_DB = 2.0


def either_way(text):
    """Route of one of the two ways from SEGMENTS or SEGMENTS/25; argparse reports the ValueError."""
    route = channel.Route.parse(text)
    if route.segments < channel.SPECIFIED_SEGMENTS:
        raise ValueError(f"route {text!r} is shorter than the specification's {channel.SPECIFIED_SEGMENTS} segments")
    if route.coupled not in (route.segments, channel.SPECIFIED_SEGMENTS):
        raise ValueError(f"route {text!r} is neither fully coupled nor coupled for "
                         f"{channel.SPECIFIED_SEGMENTS} segments")
    return route


def arguments(argv):
    parser = argparse.ArgumentParser(prog="routes.py", description="Loss and crosstalk of routes of chained segments.")
    parser.add_argument("routes", nargs="*", metavar="ROUTE",
                        help="SEGMENTS (every segment coupled) or SEGMENTS/25 (default: every length both ways)")
    parser.add_argument("--table", type=Path, default=FOLDER / "routes.md",
                        help="markdown table written, with the route netlists beside it")
    parsed = parser.parse_args(argv)
    routes = []
    for text in parsed.routes:
        try:
            routes.append(either_way(text))
        except ValueError as exc:
            parser.error(str(exc))
    return routes or list(channel.ROUTES), parsed.table


def tag(route):
    return f"{route.segments}_{route.coupled}"


def way(route):
    return "coupled" if route.coupled == route.segments else "apart"


# CHECKS

def check_routes(table):
    """Failures of the figures against the ladder's DC loss, the specified channel and the scaling with length."""
    reference = table.get(channel.SPECIFIED)
    if reference is None:
        return [f"the specified route {channel.SPECIFIED.name} was not run, so nothing can be scaled"]
    failures = []

    # Specified channel
    for name, (value, tolerance) in (("loss_db", SPECIFIED_LOSS_DB), ("fext_a_db", SPECIFIED_FEXT_DB),
                                     ("fext_b_db", SPECIFIED_FEXT_DB)):
        if abs(reference[name] - value) > tolerance:
            failures.append(f"route 25: {name} is {reference[name]:.3f}, not {value} +- {tolerance}")

    # Every route
    per_segment = reference["loss_db"] / channel.SPECIFIED_SEGMENTS
    for route, figures in table.items():
        expected = channel.dc_loss_db(route)
        if abs(figures["dc_loss_db"] - expected) > DC_TOLERANCE_DB:
            failures.append(f"route {route.name}: DC loss {figures['dc_loss_db']:.3f} dB, "
                            f"the ladder's resistance gives {expected:.3f} dB")
        ratio = figures["loss_db"] / route.segments / per_segment
        if abs(ratio - 1) > LOSS_PER_SEGMENT_SPREAD:
            failures.append(f"route {route.name}: loss per segment is {ratio:.2f} of the specified channel's")
        rise = figures["fext_over_through_db"] - reference["fext_over_through_db"]
        if route.coupled == channel.SPECIFIED_SEGMENTS and abs(rise) > APART_FEXT_SPREAD_DB:
            failures.append(f"route {route.name}: crosstalk over through loss moved {rise:+.2f} dB "
                            "with the coupled part held")
        if route.coupled > channel.SPECIFIED_SEGMENTS and rise < COUPLED_FEXT_RISE_DB:
            failures.append(f"route {route.name}: crosstalk over through loss rose only {rise:+.2f} dB")

    # Order by length within each way
    for name in ("coupled", "apart"):
        routes = sorted((route for route in table if way(route) == name or route == channel.SPECIFIED),
                        key=lambda route: route.segments)
        for shorter, longer in zip(routes, routes[1:]):
            for figure in ("loss_db", "dc_loss_db") + (("fext_over_through_db",) if name == "coupled" else ()):
                if table[longer][figure] <= table[shorter][figure]:
                    failures.append(f"{figure} does not rise from route {shorter.name} to {longer.name}")
    return failures


# TABLE

def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return result.stdout.strip()


def markdown(table):
    lines = [f"Channel model in ngspice ac at {commit()}, benches/routes.py. Losses at 625 MHz unless marked DC.", "",
             "| segments | coupled | mm | loss (dB) | DC loss (dB) | return loss (dB) | FEXT A (dB) | FEXT B (dB) "
             "| FEXT over through (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for route in sorted(table, key=lambda route: (way(route) != "coupled", route.segments)):
        figures = table[route]
        lines.append(f"| {route.segments} | {route.coupled} | {route.length_mm:.1f} | "
                     + " | ".join(f"{figures[name]:.2f}" for name in FIGURES) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    routes, table_path = arguments(argv)
    if channel.SPECIFIED not in routes:
        routes.insert(0, channel.SPECIFIED)
    try:
        table = channel.route_figures_table(routes, table_path.parent)
        failures = check_routes(table)
    except (SimulationError, ValueError) as exc:
        print(f"routes bench failed: {exc}", file=sys.stderr)
        return 1

    for route, figures in table.items():
        for name in FIGURES:
            print(f"{name}_{tag(route)} = {figures[name]:.2f}")
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(markdown(table))
    print(f"wrote {table_path}", file=sys.stderr)

    for failure in failures:
        print(f"route check failed: {failure}", file=sys.stderr)
    print(f"route_check_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
