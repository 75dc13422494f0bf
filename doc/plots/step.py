"""Draws doc/step_tt.png from the step.csv that the loop bench writes in its run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_folder, output="doc/step_tt.png"):
    data = np.loadtxt(Path(run_folder) / "step.csv", delimiter=",")
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 20:
        raise SystemExit(f"{run_folder}/step.csv is not a loop bench record")
    time, transistor, model = data[:, 0] * 1e9, data[:, 1] * 1e12, data[:, 2] * 1e12
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time, transistor, ".-", markersize=3, linewidth=0.7, label="transistors (schematic)")
    axes.plot(time, model, linewidth=1.0, label="loop model")
    axes.set_xlabel("time after the 100 ps reference step (ns)")
    axes.set_ylabel("fdiv - fref, from settled (ps)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("phase step response, tt, 800 MHz (detector, pump, ring and buffers extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
