#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from latrel.bringup import bring_up, clock_period_ps  # noqa: E402
from latrel.symbol_lane import load_parameters        # noqa: E402

OUTPUT = ROOT / "doc" / "img" / "training_trace.png"
PARAMETERS = ROOT / "tests" / "cases" / "rtl" / "lane_tt.json"


def main():
    parser = argparse.ArgumentParser(description="Draw the lane codes of one bring-up of rx_logic")
    parser.add_argument("--parameters", default=str(PARAMETERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "plot_training"))
    arguments = parser.parse_args()

    result = bring_up(arguments.parameters, arguments.folder, seed=arguments.seed, precode=True)
    if not result.get("trace"):
        sys.exit(f"the bring-up left no trace: {result['fail_cause']}")
    trace = np.array(result["trace"])
    clock_ps = clock_period_ps(load_parameters(arguments.parameters)["unit_interval_s"])
    time_us = trace[:, 0] * clock_ps * 1e-6
    cal, boost, lfeq, tap_e, tap_o = trace[:, 1], trace[:, 2], trace[:, 3], trace[:, 4], trace[:, 5]
    thresholds = {"e": trace[:, 6:10], "o": trace[:, 10:14]}
    ready_us = result["cycles"] * clock_ps * 1e-6

    figure, (boost_axes, tap_axes, code_axes) = plt.subplots(
        3, 1, figsize=(7.0, 6.4), dpi=90, sharex=True, gridspec_kw={"height_ratios": [1, 1.3, 3]})

    # BOOST, LFEQ AND CALIBRATION
    boost_axes.step(time_us, boost, where="post", color="C4", label="boost")
    boost_axes.step(time_us, lfeq, where="post", color="C5", linestyle="--", label="lfeq")
    boost_axes.set_ylim(-0.5, 3.5)
    boost_axes.set_yticks(range(4))
    boost_axes.set_ylabel("setting")
    boost_axes.legend(loc="upper right", fontsize=8, ncol=2)

    # TAPS
    tap_axes.step(time_us, tap_e, where="post", color="C0", label="tap_e")
    tap_axes.step(time_us, tap_o, where="post", color="C1", linestyle="--", label="tap_o")
    tap_axes.set_ylabel("tap code")
    tap_axes.legend(loc="upper right", fontsize=8, ncol=2)

    # THRESHOLDS
    for half, style in (("e", "-"), ("o", "--")):
        for slicer, colour in zip(range(3), ("C2", "C0", "C3")):
            code_axes.plot(time_us, thresholds[half][:, slicer], style, color=colour, linewidth=1,
                           label=f"thr_{half}{slicer}")
        code_axes.plot(time_us, thresholds[half][:, 3], ".", color="grey", markersize=2,
                       label=f"thr_{half}3 (error slicer)" if half == "e" else None)
    code_axes.set_ylim(-130, 130)
    code_axes.set_ylabel("threshold code")
    code_axes.set_xlabel(f"time (us at {1e6 / clock_ps:.2f} MHz)")
    code_axes.legend(loc="lower right", fontsize=7, ncol=3)

    for axes in (boost_axes, tap_axes, code_axes):
        axes.grid(True, alpha=0.3)
        axes.axvline(ready_us, color="black", linewidth=1, linestyle=":")
        in_cal = np.flatnonzero(cal)
        if in_cal.size:
            axes.axvspan(time_us[in_cal[0]], time_us[in_cal[-1]], color="grey", alpha=0.15)
    boost_axes.set_title(f"Bring-up of rx_logic on the symbol-level lane ({Path(arguments.parameters).name}, "
                         f"seed {arguments.seed}): calibration shaded, ready dotted", fontsize=9)
    figure.text(0.99, 0.005, "made by tools/plot_training.py", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
