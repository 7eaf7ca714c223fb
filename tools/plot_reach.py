import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt          # noqa: E402
import numpy as np                       # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUN = ROOT / "build" / "reach" / "spec" / "reach"
FLOOR = 1e-20                            # drawn floor of the log axis
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ROUTE = re.compile(r"^r(\d+)c(\d+)_segments$")
FAILED = re.compile(r"^(r\d+c\d+_(?:held|own)): bring-up failed: (.+)$")
MODE = "held"
PHASE_FAILED = "the bring-up at the least-estimate phases failed: "
PHASE_UNSETTLED = "the bring-up at the least-estimate phases chose another setting"
STYLES = {"coupled": "-", "apart": "--"}


def read_figures(path):
    """Figures printed as NAME = number in a command log; other lines are the bench's messages."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no command log {path}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as exc:
            raise ValueError(f"{path}:{number}: {name} is {text!r}, not a number") from exc
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    return figures


def corner_routes(figures, where):
    """Rows of one corner's held-boost results: way, segments, loss, estimate and tap over cursor.

    A failed bring-up has no estimate and no tap (nan).
    """
    rows = []
    for name in figures:
        match = ROUTE.match(name)
        if not match:
            continue
        segments, coupled = int(match.group(1)), int(match.group(2))
        prefix = f"r{segments}c{coupled}"
        needed = [f"{prefix}_loss_db", f"{prefix}_{MODE}_ready"]
        missing = [key for key in needed if key not in figures]
        if missing:
            raise ValueError(f"{where} lacks {', '.join(missing)}")
        ready = figures[f"{prefix}_{MODE}_ready"]
        if ready not in (0.0, 1.0):
            raise ValueError(f"{where}: {prefix}_{MODE}_ready is {ready:g}")
        estimate = tap = float("nan")
        if ready:
            for figure in ("der_ppm", "tap_over_cursor"):
                if f"{prefix}_{MODE}_{figure}" not in figures:
                    raise ValueError(f"{where} lacks {prefix}_{MODE}_{figure} of a ready bring-up")
            estimate = 1e-6 * figures[f"{prefix}_{MODE}_der_ppm"]
            tap = figures[f"{prefix}_{MODE}_tap_over_cursor"]
        ways = (["coupled"] if coupled == segments else []) + (["apart"] if coupled == 25 else [])
        if not ways:
            raise ValueError(f"{where}: route {prefix} belongs to neither way")
        for way in ways:
            rows.append((way, segments, figures[f"{prefix}_loss_db"], estimate, tap))
    if not rows:
        raise ValueError(f"{where} holds no route")
    return sorted(rows)


def failure_causes(path):
    """Cause of each failed bring-up, keyed by route and mode (r50c25_held), from the bench's messages."""
    causes = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FAILED.match(line)
        if match:
            causes[match.group(1)] = match.group(2)
    return causes


def short_cause(cause):
    """A failure cause as the table gives it; the phase round's own messages are cut to their gist."""
    if cause.startswith(PHASE_FAILED):
        return f"{cause[len(PHASE_FAILED):]} at the least-estimate phases"
    if cause.startswith(PHASE_UNSETTLED):
        return "no setting repeated at the least-estimate phases"
    return cause


def estimate_text(ppm):
    ratio = 1e-6 * ppm
    return "0" if ratio == 0 else f"{ratio:.1e}"


def mode_cells(figures, causes, key, own):
    """Table cells of one route and mode: setting and taps, tap over cursor, estimate, events over two."""
    if figures[f"{key}_ready"] != 1:
        if key not in causes:
            raise ValueError(f"{key} failed with no cause printed")
        return [f"failed ({short_cause(causes[key])})", "", "", ""]
    needed = ["boost", "lfeq", "tap_e", "tap_o", "tap_over_cursor", "der_ppm", "events_over_two_pct"]
    missing = [name for name in needed if f"{key}_{name}" not in figures]
    if missing:
        raise ValueError(f"{key} lacks {', '.join(missing)}")
    value = {name: figures[f"{key}_{name}"] for name in needed}
    setting = f"{value['boost']:.0f}, {value['lfeq']:.0f}" if own else f"{value['lfeq']:.0f}"
    return [f"{setting}; {value['tap_e']:.0f} / {value['tap_o']:.0f}", f"{value['tap_over_cursor']:.2f}",
            estimate_text(value["der_ppm"]), f"{value['events_over_two_pct']:.1f} %"]


def table(run, corners):
    """Markdown rows of every route, corner and mode, for the datasheet."""
    logs = {corner: Path(run) / corner / "command.log" for corner in corners}
    figures = {corner: read_figures(path) for corner, path in logs.items()}
    causes = {corner: failure_causes(path) for corner, path in logs.items()}
    routes = sorted({(int(match.group(1)), int(match.group(2))) for values in figures.values() for name in values
                     for match in [ROUTE.match(name)] if match}, key=lambda route: (route[0], -route[1]))
    lines = ["| route (segments, coupled) | loss at 625 MHz | corner | held: lfeq; taps e / o | tap / cursor | "
             "estimate | events over two | own: boost, lfeq; taps e / o | tap / cursor | estimate | events over two |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for segments, coupled in routes:
        prefix = f"r{segments}c{coupled}"
        for corner in corners:
            if f"{prefix}_loss_db" not in figures[corner]:
                raise ValueError(f"{corner}'s command log lacks route {prefix}")
            cells = [f"{segments}, {coupled}", f"{figures[corner][f'{prefix}_loss_db']:.1f} dB", corner]
            cells += mode_cells(figures[corner], causes[corner], f"{prefix}_held", False)
            cells += mode_cells(figures[corner], causes[corner], f"{prefix}_own", True)
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def read_run(run, corners):
    return {corner: corner_routes(read_figures(Path(run) / corner / "command.log"), f"{corner}'s command log")
            for corner in corners}


def plot(results, output, title):
    figure, (errors, taps) = plt.subplots(1, 2, figsize=(8, 3.8), sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    lengths, losses = [], []
    for index, (corner, rows) in enumerate(results.items()):
        colour = colours[index % len(colours)]
        for way, style in STYLES.items():
            own = [row for row in rows if row[0] == way]
            if not own:
                continue
            segments = np.array([row[1] for row in own])
            estimate = np.array([row[3] for row in own])
            tap = np.array([row[4] for row in own])
            label = f"{corner}, {'every segment coupled' if way == 'coupled' else '25 coupled'}"
            errors.semilogy(segments, np.maximum(estimate, FLOOR), style, marker="o", ms=3, lw=1.1, color=colour,
                            label=label)
            failed = np.isnan(estimate)
            errors.plot(segments[failed], np.full(failed.sum(), 0.3), "x", ms=6, color=colour)
            taps.plot(segments, tap, style, marker="o", ms=3, lw=1.1, color=colour)
            if way == "coupled":
                lengths += [row[1] for row in own]
                losses += [row[2] for row in own]

    # Marks
    for limit in (1e-6, 1e-12):
        errors.axhline(limit, color="0.4", lw=0.8, ls=":")
    taps.axhline(0.5, color="0.4", lw=0.8, ls=":")
    errors.set_ylim(FLOOR, 1)
    taps.set_ylim(0, max(1.0, np.nanmax([row[4] for rows in results.values() for row in rows] + [0.0]) + 0.05))
    errors.set_ylabel("estimated symbol error ratio, boost held at 0")
    taps.set_ylabel("trained tap over outer cursor, boost held at 0")
    order = np.argsort(lengths)
    known = (np.array(lengths)[order], np.array(losses)[order])
    for axes in (errors, taps):
        axes.set_xlabel("route length (segments of 1.6 mm)")
        axes.grid(True, which="major", lw=0.3)
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(8)
        axes.yaxis.label.set_size(8)
        if len(known[0]) >= 2:
            top = axes.secondary_xaxis("top", functions=(lambda x: np.interp(x, *known),
                                                         lambda y: np.interp(y, known[1], known[0])))
            # Ticks only inside the routes' own losses, because the mapping is clamped beyond them
            top.set_xticks([loss for loss in range(5, 60, 5) if known[1][0] <= loss <= known[1][-1]])
            top.set_xlabel("loss at 625 MHz, every segment coupled (dB)", fontsize=8)
            top.tick_params(labelsize=7)
    errors.legend(fontsize=6, loc="lower left", ncol=2)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return Path(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the dominant-tap reach from the reach bench's command logs.")
    parser.add_argument("--run", default=str(RUN), help="folder holding CORNER/command.log")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--commit", help="commit the run was made on, which the plot names")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "reach.png"))
    parser.add_argument("--table", action="store_true", help="print the datasheet's table instead of drawing")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            print(table(arguments.run, arguments.corners.split(",")), end="")
            return 0
        if not arguments.commit:
            raise ValueError("the plot needs --commit")
        results = read_run(arguments.run, arguments.corners.split(","))
    except ValueError as exc:
        print(f"plot_reach failed: {exc}", file=sys.stderr)
        return 1
    plot(results, arguments.output,
         f"Lane model, boost held at 0, lfeq and tap trained by rx_logic, worst skew pair; x a failed bring-up\n"
         f"2 mV rms noise, 0.02 UI rms jitter, dotted 1e-6 and 1e-12; make reach on {arguments.commit}, "
         f"both drawn blocks extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
