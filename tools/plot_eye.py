#!/usr/bin/env python3
"""Eyes of the transistor lane at the slicer inputs, one panel a corner, from lane bench run folders."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from latrel.spice import read_wrdata          # noqa: E402
from latrel.waveform import crossings         # noqa: E402


def figures(log):
    """name = number lines of a lane bench log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="the lane bench's folder of each corner (lane/lane.txt, command.log)")
    parser.add_argument("--skip", type=float, default=10.4e-9, help="start-up and preamble time left out")
    parser.add_argument("--output", default="doc/img/eyes.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(args.runs), figsize=(2.6 * len(args.runs), 3.0), sharey=True, squeeze=False)
    for axis, run in zip(axes[0], args.runs):
        run = Path(run)
        data = read_wrdata(run / "lane" / "lane.txt")
        printed = figures(run / "command.log")
        time = data[next(iter(data))]
        clock = data["v(xlane.cke)"]
        edges, _ = crossings(time, clock, (clock.max() + clock.min()) / 2, direction=1)
        ui = float(np.median(np.diff(edges))) / 2     # each half samples every other symbol
        edges = edges[(edges > args.skip) & (edges < time[-1] - ui)]
        differential = 1e3 * (data["v(xlane.sume_p)"] - data["v(xlane.sume_n)"])

        # Two UI around each sampling edge of the even half
        window = np.linspace(-ui, ui, 321)
        for edge in edges:
            axis.plot(1e12 * window, np.interp(edge + window, time, differential), color="tab:blue",
                      linewidth=0.4, alpha=0.5)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"{run.name}, boost {printed.get('boost', float('nan')):.0f}, "
                       f"lfeq {printed.get('lfeq', float('nan')):.0f}, "
                       f"eye {printed.get('eye_min_mv', float('nan')):.1f} mV", fontsize=8)
        axis.set_xlabel("ps from the clock edge", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("even summer output, differential (mV)", fontsize=8)
    figure.suptitle("Transistor lane at the worst skew pair, slicer banks and summers extracted, lane bench runs", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=64)


if __name__ == "__main__":
    main()
