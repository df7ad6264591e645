#!/usr/bin/env python3
"""Plot output power and gain against input power from compression bench runs (writes doc/plots/compression.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import compression  # noqa: E402
import rf  # noqa: E402


def curve(path, vdd):
    data = rf.read_wrdata(path, ["vs", "vi", "ii", "vo", "isup", "pw"])
    table = compression.sweep(data, 2.5e9, 900e-9, 8e-9, 4e-9, 14, vdd)
    return rf.dbm(table[:, 0]), rf.dbm(table[:, 2])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder holding spec/compression/CORNER/compression.txt")
    parser.add_argument("--label", required=True, help="the run named on the plot")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "doc" / "plots" / "compression.png"))
    args = parser.parse_args()
    figure, (power, gain) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, vdd in (("tt", 1.8), ("ss", 1.62), ("ff", 1.98)):
        pin, pout = curve(Path(args.run) / "spec" / "compression" / corner / "compression.txt", vdd)
        power.plot(pin, pout, marker=".", label=corner)
        gain.plot(pin, pout - pin, marker=".", label=corner)
    power.set_xlabel("Available input power (dBm)")
    power.set_ylabel("Output power into 50 ohm (dBm)")
    gain.set_xlabel("Available input power (dBm)")
    gain.set_ylabel("Gain (dB)")
    for axis in (power, gain):
        axis.grid(True, alpha=0.3)
        axis.legend()
    figure.suptitle(f"Compression at 2.5 GHz after trim ({args.label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)


if __name__ == "__main__":
    main()
