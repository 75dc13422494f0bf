#!/usr/bin/env python3
import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from model import analysis, calibration, load_params  # noqa: E402


def spread(params, k0):
    bandwidths, margins, trims = [], [], set()
    for modulus in calibration.MODULI:
        for result in calibration.outcomes(params, modulus, k0):
            if result.failed:
                continue
            figures = analysis.loop_figures(params, result.band, result.trim, modulus)
            bandwidths.append(figures["bandwidth_hz"] / 1e6)
            margins.append(figures["phase_margin_deg"])
            trims.add(result.trim)
    return min(bandwidths), max(bandwidths), min(margins), sorted(trims)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="+")
    parser.add_argument("--k0", type=int, nargs="+", default=[calibration.K0])
    parser.add_argument("--scale", type=float, nargs="+", default=[1.0], help="pump unit current scale")
    arguments = parser.parse_args()
    corners = {(Path(path).parent.name if Path(path).stem == "params" else Path(path).stem): load_params(path)
               for path in arguments.params}
    for scale in arguments.scale:
        for k0 in arguments.k0:
            cells, met = [], True
            for name, params in corners.items():
                scaled = dataclasses.replace(params, unit_up=params.unit_up * scale, unit_dn=params.unit_dn * scale)
                low, high, margin, trims = spread(scaled, k0)
                met &= low >= 2 and high <= 5 and margin >= 50
                cells.append(f"{name} {low:.2f} to {high:.2f} MHz, {margin:.1f} deg, trims {trims}")
            print(f"scale {scale:g} K0 {k0}: {'met' if met else 'missed'}; " + "; ".join(cells))


if __name__ == "__main__":
    main()
