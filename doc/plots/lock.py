"""Draws doc/lock_tt.png from the offsets.csv that the loop bench writes in its run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_folder, output="doc/lock_tt.png"):
    data = np.loadtxt(Path(run_folder) / "offsets.csv", delimiter=",")
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 50:
        raise SystemExit(f"{run_folder}/offsets.csv is not a loop bench record")
    time, offset, control = data[:, 0] * 1e6, data[:, 1] * 1e12, data[:, 2]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, offset, ".-", markersize=2, linewidth=0.6)
    top.set_ylabel("fdiv - fref (ps)")
    top.grid(alpha=0.3)
    bottom.plot(time, control, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("closed loop on transistors, tt, 800 MHz (detector, pump, ring and buffers extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
