#!/usr/bin/env python3
"""Draw the datasheet plots in doc/plots from the run folders of one signoff run of signoff/cumbodytrim.toml."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import compression  # noqa: E402
import rf  # noqa: E402

CORNERS = (("tt", 1.8), ("ss", 1.62), ("ff", 1.98))


def need(path):
    if not path.is_file():
        sys.exit(f"plot_datasheet: {path} is missing")
    return path


def finish(figure, label, path):
    figure.suptitle(label, fontsize=8, y=0.01, va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# COMPRESSION AND PAE

def plot_compression(run, label, out):
    figure, (power, gain, efficiency) = plt.subplots(1, 3, figsize=(10, 3.2))
    for corner, vdd in CORNERS:
        data = rf.read_wrdata(need(run / "spec" / "compression" / corner / "compression.txt"),
                              ["vs", "vi", "ii", "vo", "isup", "pw"])
        tone = rf.STEPPED_TONE
        table = compression.sweep(data, tone["freq"], tone["first"], tone["step"], tone["settle"], tone["steps"], vdd)
        available, delivered, output, dc = table.T
        pin, pout = rf.dbm(available), rf.dbm(output)
        power.plot(pin, pout, marker=".", label=corner)
        gain.plot(pin, pout - pin, marker=".", label=corner)
        efficiency.plot(pin, 100 * (output - delivered) / dc, marker=".", label=corner)
    power.set_ylabel("Output power into 50 ohm (dBm)")
    gain.set_ylabel("Gain (dB)")
    efficiency.set_ylabel("PAE (%)")
    for axis in (power, gain, efficiency):
        axis.set_xlabel("Available input power (dBm)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    finish(figure, label, out / "compression.png")


# S-PARAMETERS AND MU

def plot_sparam(run, label, out):
    figure, (gains, stability) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner, _ in CORNERS:
        network = skrf.Network(str(need(run / "spec" / "sparam" / corner / "board_q10.s2p")))
        frequency = network.f / 1e9
        s = network.s
        gains.plot(frequency, 20 * np.log10(np.abs(s[:, 1, 0])), label=f"S21 {corner}")
        gains.plot(frequency, 20 * np.log10(np.abs(s[:, 0, 0])), linestyle="--", label=f"S11 {corner}")
        stability.plot(frequency, rf.mu_factor(s), label=corner)
    gains.axvspan(2.3, 2.7, color="grey", alpha=0.15)
    gains.set_ylabel("dB")
    gains.set_ylim(-40, 40)
    stability.axhline(1, color="black", linewidth=0.8)
    stability.set_ylabel("mu")
    stability.set_yscale("log")
    for axis in (gains, stability):
        axis.set_xscale("log")
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7, ncol=2)
    finish(figure, label, out / "sparam.png")


# TRIMMED AND UNTRIMMED IQ

def read_samples(run, row):
    values = {}
    with open(need(run / "spec" / "values.csv")) as stream:
        for record in csv.DictReader(stream):
            if record["row"] != row or " sample " not in record["where"]:
                continue
            corner, _, number = record["where"].split()
            values.setdefault(corner, []).append((int(number), float(record["value"])))
    if not values:
        sys.exit(f"plot_datasheet: no samples of {row} in values.csv")
    return {corner: np.array([value for _, value in sorted(pairs)]) for corner, pairs in values.items()}


def plot_iq(run, label, out):
    trimmed = read_samples(run, "iq_trimmed_mismatch")
    untrimmed = read_samples(run, "iq_untrimmed")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for position, (corner, _) in enumerate(CORNERS):
        before, after = untrimmed[corner], trimmed[corner]
        if len(before) != len(after):
            sys.exit(f"plot_datasheet: {corner} has {len(before)} untrimmed and {len(after)} trimmed samples")
        jitter = np.linspace(-0.15, 0.15, len(before))
        axis.scatter(position - 0.2 + jitter, before, s=8, color="tab:red", label="untrimmed, mid-code" if position == 0 else None)
        axis.scatter(position + 0.2 + jitter, after, s=8, color="tab:blue", label="after trim (magnitude)" if position == 0 else None)
    axis.axhspan(-6, 6, color="tab:blue", alpha=0.08)
    axis.set_xticks(range(len(CORNERS)), [corner for corner, _ in CORNERS])
    axis.set_ylabel("Iq error against 16 mA (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, label, out / "iq_mismatch.png")


# ACPR SPECTRUM

def plot_acpr(run, label, out):
    folder = run / "spec" / "model" / "ss"
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for name, text in (("model_spectrum_input.txt", "clean input"), ("model_spectrum_output.txt", "model output, ss")):
        frequency, density = np.loadtxt(need(folder / name), unpack=True)
        axis.plot(frequency / 1e6, density - density.max(), linewidth=0.8, label=text)
    for centre in (-20, 0, 20):
        axis.axvspan(centre - 9, centre + 9, color="grey", alpha=0.1)
    axis.set_xlim(-60, 60)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("Offset from the carrier (MHz)")
    axis.set_ylabel("PSD relative to peak (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(figure, label, out / "acpr.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the signoff output folder, such as build/signoff/cumbodytrim")
    parser.add_argument("--label", required=True, help="the run named under each plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_compression(run, args.label, out)
    plot_sparam(run, args.label, out)
    plot_iq(run, args.label, out)
    plot_acpr(run, args.label, out)


if __name__ == "__main__":
    main()
