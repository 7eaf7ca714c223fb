#!/usr/bin/env python3
"""Eye of the transistor lane at the slicer inputs, from a lane bench run folder."""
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

UI = 800e-12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the lane bench's folder of one corner (holds lane/lane.txt)")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", default="tt")
    parser.add_argument("--skip", type=float, default=30e-9, help="start-up time left out")
    parser.add_argument("--output", default="doc/img/eye_tt.png")
    args = parser.parse_args()

    data = read_wrdata(Path(args.run) / "lane" / "lane.txt")
    time = data[next(iter(data))]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, half, name in zip(axes, ("e", "o"), ("even half", "odd half")):
        edges, _ = crossings(time, data[f"v(xlane.ck{half})"], args.vdd / 2, direction=1)
        edges = edges[edges > args.skip]
        differential = 1e3 * (data[f"v(xlane.sum{half}_p)"] - data[f"v(xlane.sum{half}_n)"])

        # Two UI around each sampling edge of this half
        window = np.linspace(-UI, UI, 321)
        for edge in edges[:-1]:
            axis.plot(1e12 * window, np.interp(edge + window, time, differential), color="tab:blue",
                      linewidth=0.4, alpha=0.5)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title(f"summer output, {name}")
        axis.set_xlabel("time from the slicer clock edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential (mV)")
    figure.suptitle(f"Transistor lane at {args.label}, schematic, lane bench run", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
