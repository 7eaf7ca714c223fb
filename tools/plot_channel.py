#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from latrel import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "img" / "channel_loss.png"


def main():
    network = channel.s_parameters(step=10e6, stop=3e9)
    frequency = network.frequency.f
    keep = frequency > 0
    curves = [("victim SDD21", "nv", "-", "C0"),
              ("FEXT from A", "na", "-", "C3"),
              ("FEXT from B", "nb", "--", "C1")]
    figures = channel.channel_figures(network)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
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
    axes.set_title("Channel model, ngspice ac: victim loss and far-end crosstalk", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=9)
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
