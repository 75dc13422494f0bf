"""Draws doc/tuning_tt.png from the tuning.csv that `make tuning` leaves in its run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_folder, output="doc/tuning_tt.png"):
    data = np.loadtxt(Path(run_folder) / "tuning.csv", delimiter=",")
    if data.ndim != 2 or data.shape[1] != 3:
        raise SystemExit(f"{run_folder}/tuning.csv is not a tuning record")
    figure, axes = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    for band in range(16):
        rows = data[data[:, 0] == band]
        if rows.size == 0:
            raise SystemExit(f"band {band} is missing from {run_folder}/tuning.csv")
        axes.plot(rows[:, 1], rows[:, 2], ".-", linewidth=0.8, markersize=3, label=str(band))
    for level in (500, 800):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("oscillator bands 0 to 15, tt, 1.8 V, 27 C (schematic)", fontsize=9)
    axes.legend(ncol=1, fontsize=6, title="band", title_fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
