#!/usr/bin/env python3
"""Channel waveform plot

Draws G and OUT through power-up, calibration and one read from the channel bench's
data file, for the README.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, column, read_table  # noqa: E402


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_channel.py CHANNEL_DAT TITLE OUTPUT_PNG")
    try:
        table = read_table(argv[1])
        times = [t * 1e6 for t in column(table, "time")]
        series = {name: column(table, name) for name in ("g", "out", "hold_reset", "hold_signal")}
    except MeasureError as error:
        sys.exit(f"plot_channel: {error}")
    print(f"plot_channel: {len(times)} points from {argv[1]}")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(times, series["out"], label="OUT", linewidth=0.8)
    axis.plot(times, series["g"], label="G", linewidth=0.8)
    axis.plot(times, series["hold_reset"], label="HR", linewidth=0.8, linestyle="--")
    axis.plot(times, series["hold_signal"], label="HS", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(0, 1.9)
    axis.set_title(argv[2], fontsize=9)
    axis.legend(fontsize=7, loc="upper left", ncol=4)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[3])
    print(f"plot_channel: wrote {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
