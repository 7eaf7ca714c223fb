#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from latrel import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "img" / "channel_loss.png"


def frequency_panel(axes):
    network = channel.s_parameters(step=10e6, stop=3e9)
    frequency = network.frequency.f
    keep = frequency > 0
    curves = [("victim SDD21", "nv", "-", "C0"),
              ("FEXT from A", "na", "-", "C3"),
              ("FEXT from B", "nb", "--", "C1")]
    figures = channel.channel_figures(network)

    for label, source, style, colour in curves:
        values = channel.sdd(network, source, "fv")[keep]
        axes.plot(frequency[keep] / 1e9, 20 * np.log10(np.abs(values)), style, color=colour, label=label)

    # NYQUIST MARKERS
    axes.axvline(channel.NYQUIST / 1e9, color="grey", linestyle=":", linewidth=1)
    for key, colour in (("victim_db", "C0"), ("fext_a_db", "C3")):
        axes.plot(channel.NYQUIST / 1e9, figures[key], "o", color=colour)
    axes.annotate(f"{figures['victim_db']:.2f} dB", (channel.NYQUIST / 1e9, figures["victim_db"]),
                  xytext=(8, 4), textcoords="offset points")
    axes.annotate(f"{figures['fext_a_db']:.1f} dB (A), {figures['fext_b_db']:.1f} dB (B)",
                  (channel.NYQUIST / 1e9, figures["fext_a_db"]), xytext=(8, 6), textcoords="offset points")

    axes.set_xlim(0, 3)
    axes.set_ylim(-45, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB, 100 ohm differential)")
    axes.set_title(f"Specified channel, {channel.SPECIFIED_SEGMENTS} segments", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=9)


def length_panel(axes):
    with tempfile.TemporaryDirectory(prefix="latrel_routes_") as folder:
        table = channel.route_figures_table(channel.ROUTES, folder)

    for coupled, style, way in ((None, "-o", "every segment coupled"),
                                (channel.SPECIFIED_SEGMENTS, "--s", f"{channel.SPECIFIED_SEGMENTS} coupled, rest apart")):
        routes = [channel.Route(segments, segments if coupled is None else coupled)
                  for segments in channel.ROUTE_SEGMENTS]
        segments = [route.segments for route in routes]
        axes.plot(segments, [-table[route]["loss_db"] for route in routes], style, color="C0", markersize=4,
                  label=f"SDD21 at 625 MHz, {way}")
        axes.plot(segments, [table[route]["fext_over_through_db"] for route in routes], style, color="C3",
                  markersize=4, label=f"FEXT over through, {way}")

    axes.set_xticks(channel.ROUTE_SEGMENTS)
    axes.set_xlim(20, 105)
    axes.set_ylim(-40, 0)
    axes.set_xlabel(f"route length (segments of {channel.SEGMENT_MM:g} mm)")
    axes.set_ylabel("dB at 625 MHz")
    axes.set_title("Longer routes, both ways", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)


def main():
    figure, (left, right) = plt.subplots(1, 2, figsize=(11.0, 4.4), dpi=100)
    frequency_panel(left)
    length_panel(right)
    figure.suptitle("Channel model, ngspice ac: victim loss and far-end crosstalk", fontsize=11)
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
