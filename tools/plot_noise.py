#!/usr/bin/env python3
"""Noise spectrum plot"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import (CDS_INTERVAL, MeasureError, cds_noise, column, read_scalars,  # noqa: E402
                     read_table, scalar)


def segment_weights(frequencies, interval):
    """Centre and mean CDS weight 2(1 - cos 2 pi f dt) of each segment of the sweep.

    The cosine turns many times within one segment of a log sweep at high frequency, so
    the weight is averaged exactly over the segment, as the noise bench integrates it.
    """
    if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    omega = 2 * math.pi * interval
    weights = []
    for f0, f1 in zip(frequencies, frequencies[1:]):
        area = 2 * (f1 - f0) - 2 * (math.sin(omega * f1) - math.sin(omega * f0)) / omega
        weights.append((math.sqrt(f0 * f1), area / (f1 - f0)))
    return weights


def cumulative_noise(frequencies, densities, interval, gain):
    """Input-referred rms noise of the CDS up to each frequency, with the bench's own
    integration, so that the last value is the noise bench's vn_uv."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("the spectrum needs at least two points")
    totals = [0.0]
    for end in range(2, len(frequencies) + 1):
        totals.append(cds_noise(frequencies[:end], densities[:end], interval, gain))
    return totals


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_noise.py NOISE_RUN_FOLDER TITLE OUTPUT_PNG")
    folder, title, output = argv[1:]
    try:
        table = read_table(os.path.join(folder, "noise.dat"))
        gain = scalar(read_scalars(os.path.join(folder, "noise.txt")), "gain")
        frequencies = column(table, "frequency")
        densities = column(table, "onoise_spectrum")
        totals = cumulative_noise(frequencies, densities, CDS_INTERVAL, gain)
    except MeasureError as error:
        sys.exit(f"plot_noise: {error}")
    print(f"plot_noise: {len(frequencies)} points from {folder}, gain {gain:.4f}, "
          f"vn_uv = {totals[-1] * 1e6:.2f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # input-referred densities, without and with the CDS weight
    referred = [density / gain * 1e9 for density in densities]
    weights = segment_weights(frequencies, CDS_INTERVAL)
    weighted = [math.sqrt((d0 * d0 + d1 * d1) / 2 * weight)
                for d0, d1, (_, weight) in zip(referred, referred[1:], weights)]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.loglog(frequencies, referred, label="at PIX", linewidth=0.9)
    axis.loglog([centre for centre, _ in weights], weighted, label="at PIX, with the CDS weight",
                linewidth=0.9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density at PIX (nV/sqrt(Hz))")
    axis.set_ylim(bottom=1)
    axis.grid(alpha=0.3, which="both")
    total_axis = axis.twinx()
    total_axis.semilogx(frequencies, [total * 1e6 for total in totals], color="black",
                        linewidth=0.9, label="integrated, rms")
    total_axis.set_ylabel("integrated noise at PIX (uV rms)")
    total_axis.set_ylim(bottom=0)
    lines = axis.get_lines() + total_axis.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower left")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_noise: wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
