"""Draws doc/phase_noise.png from the phase_noise.csv that the blocks bench writes in its run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.noise import SOURCES, read_table  # noqa: E402

LABELS = {"vco": "ring", "pump": "pump", "r1": "R1", "reference": "reference receiver", "divider": "divider",
          "detector": "detector", "buffer": "phase buffer", "total": "total"}


def main(run_folder, run_name, output="doc/phase_noise.png"):
    comment, hertz, columns = read_table(Path(run_folder) / "phase_noise.csv")
    missing = [name for name in (*SOURCES, "total") if name not in columns]
    if missing:
        raise SystemExit(f"{run_folder}/phase_noise.csv lacks {', '.join(missing)}")
    corner = comment.split(" at ", 1)[1].split()[0] if " at " in comment else "?"

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for name in (*SOURCES, "total"):
        level = 10 * np.log10(np.maximum(columns[name], 1e-30) / 2)
        axes.semilogx(hertz, level, linewidth=1.8 if name == "total" else 1.0,
                      color="black" if name == "total" else None, label=LABELS[name])
    axes.axvspan(100e3, 50e6, color="0.92", zorder=0)
    axes.set_xlim(hertz[0], hertz[-1])
    top = 10 * np.log10(np.max(columns["total"]) / 2)
    axes.set_ylim(10 * np.floor(top / 10) - 80, 10 * np.ceil(top / 10) + 5)
    axes.set_xlabel("offset from 800 MHz (Hz), integration band shaded")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.set_title(f"estimated phase noise by source at {corner}, loop model on block noise from schematic\n"
                   f"netlists with the detector, pump, ring and buffers extracted, {run_name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: phase_noise.py RUN_FOLDER RUN_NAME [OUTPUT]")
    main(*sys.argv[1:])
