import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt          # noqa: E402
import numpy as np                       # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from latrel.bathtub import read_scan     # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUN = ROOT / "build" / "signoff" / "latrel_sweeps.sim.bathtub" / "spec" / "bathtub"
FLOOR = 1e-9                             # drawn floor of the log axis


def scan_paths(run, corners):
    return [Path(run) / corner / "bathtub.json" for corner in corners]


def read_scans(paths):
    scans = [read_scan(path) for path in paths]
    settings = {(scan["noise_mv"], scan["jitter_ui"], scan["unit_interval_s"]) for scan in scans}
    if len(settings) != 1:
        raise ValueError(f"the scans assume different noise, jitter or UI: {sorted(settings)}")
    corners = [scan["corner"] for scan in scans]
    if len(set(corners)) != len(corners):
        raise ValueError(f"a corner is scanned twice: {corners}")
    return scans


def plot(scans, output, run_name):
    noise, jitter, unit_interval = scans[0]["noise_mv"], scans[0]["jitter_ui"], scans[0]["unit_interval_s"]
    figure, (errors, eyes) = plt.subplots(1, 2, figsize=(7, 4), sharex=True)
    for scan in scans:
        offsets = scan["offsets_s"] / unit_interval
        label = f"{scan['corner']} boost {scan['boost']}, lfeq {scan['lfeq']}"
        line, = errors.semilogy(offsets, np.maximum(scan["error_ratio"], FLOOR), lw=1.2, label=label)
        eyes.plot(offsets, scan["held_mv"], lw=1.2, color=line.get_color(), label=label)
        eyes.plot(offsets, scan["eye_mv"], lw=0.6, ls=":", color=line.get_color())
        centre = int(np.argmin(np.abs(offsets)))
        errors.plot(0, max(scan["error_ratio"][centre], FLOOR), "o", ms=4, color=line.get_color())

    # Marks
    errors.axhline(1e-6, color="0.4", lw=0.8, ls="--")
    errors.axvline(0, color="0.6", lw=0.8)
    eyes.axhline(0, color="0.4", lw=0.8, ls="--")
    eyes.axvline(0, color="0.6", lw=0.8)
    errors.set_ylim(FLOOR, 1)
    errors.set_xlabel("sampling phase from the lane's own (UI)")
    eyes.set_xlabel("sampling phase from the lane's own (UI)")
    errors.set_ylabel("estimated symbol error ratio")
    eyes.set_ylabel("smallest eye, held (solid) and point (dotted), mV")
    eyes.set_ylim(-150, max(40.0, np.nanmax([np.nanmax(scan["eye_mv"]) for scan in scans]) + 10))
    errors.legend(fontsize=7, loc="lower center")
    for axes in (errors, eyes):
        axes.grid(True, which="major", lw=0.3)
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(8)
        axes.yaxis.label.set_size(8)
    figure.suptitle(f"Lane model at the worst skew pair, taps and thresholds held at the lane's phase (dot)\n"
                    f"{noise:g} mV rms noise, {jitter:g} UI rms jitter, dashed 1 ppm; run {run_name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    return Path(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the model's bathtub curves from the bathtub bench's scans.")
    parser.add_argument("--run", default=str(RUN), help="folder holding CORNER/bathtub.json")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "bathtub.png"))
    arguments = parser.parse_args(argv)
    try:
        scans = read_scans(scan_paths(arguments.run, arguments.corners.split(",")))
    except ValueError as exc:
        print(f"plot_bathtub failed: {exc}", file=sys.stderr)
        return 1
    run = Path(arguments.run)
    name = str(run.relative_to(ROOT)) if run.is_absolute() and run.is_relative_to(ROOT) else str(run)
    plot(scans, arguments.output, f"signoff sim, {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
