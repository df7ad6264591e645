"""Third-order intermodulation of two tones 10 MHz apart, on the transistors and through the model: prints im3 figures."""

import argparse
import os
import sys
import tempfile

import numpy as np

import model
import rf

LOWER = 2.49e9
UPPER = 2.50e9
START = 1000e-9
STOP = 1100e-9
MODEL_RATE = 160e6
MODEL_SAMPLES = 1024


def transistor_im3(data):
    """Source tone phasor and lower and upper IM3 of the load against their neighbouring tones, dBc."""
    spacing = UPPER - LOWER
    tone = {f: rf.phasor(data["time"], data["vo"], f, START, STOP) for f in (LOWER, UPPER)}
    im3 = {f: rf.phasor(data["time"], data["vo"], f, START, STOP) for f in (LOWER - spacing, UPPER + spacing)}
    source = rf.phasor(data["time"], data["vs"], LOWER, START, STOP)
    return (source,
            20 * np.log10(abs(im3[LOWER - spacing]) / abs(tone[LOWER])),
            20 * np.log10(abs(im3[UPPER + spacing]) / abs(tone[UPPER])))


def model_im3(table_path, source):
    """The same two tones as a complex envelope about their centre, through the model."""
    offset = (UPPER - LOWER) / 2
    time = np.arange(MODEL_SAMPLES) / MODEL_RATE
    amplitude = abs(source) / 2  # incident wave of a source behind 50 ohm, as in the table
    envelope = amplitude * (np.exp(-2j * np.pi * offset * time) + np.exp(2j * np.pi * offset * time))
    with tempfile.TemporaryDirectory(prefix="pa_model_") as scratch:
        output = model.ModelBench(scratch).run(table_path, envelope)
    line = {k: np.mean(output * np.exp(-2j * np.pi * k * offset * time)) for k in (-3, -1, 1, 3)}
    return 20 * np.log10(abs(line[-3]) / abs(line[-1])), 20 * np.log10(abs(line[3]) / abs(line[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="twotone.txt")
    parser.add_argument("--table", required=True, help="the model's table from the tone sweep")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = rf.read_wrdata(os.path.join(folder, args.file), ["vs", "vo"])
    source, lower, upper = transistor_im3(data)
    model_lower, model_upper = model_im3(os.path.join(folder, args.table), source)
    print(f"tone_dbm = {float(rf.dbm(rf.available_power(source))):.4f}")
    print(f"im3_lower_dbc = {lower:.4f}")
    print(f"im3_upper_dbc = {upper:.4f}")
    print(f"model_im3_lower_dbc = {model_lower:.4f}")
    print(f"model_im3_upper_dbc = {model_upper:.4f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"twotone: {error}")
