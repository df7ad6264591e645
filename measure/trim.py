"""Quiescent-current error and trim time from the trim bench's measured values."""

import argparse
import math
import os
import sys

import rf

TARGET = 16e-3      # A, output-stage quiescent current
TARGET_LOW = 8e-3   # A, half A alone in the low gain step
PERIOD = 20e-9   # s, trim clock
NAMES = ("vdd_level", "iq", "iq_low", "iq_untrimmed", "t_start", "t_done", "bit4", "bit3", "bit2", "bit1", "bit0")


def read_values(path, names=NAMES):
    """The 'name = value' lines that ngspice's print wrote, as {name: float}."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise rf.MeasureError(f"can't read {path}: {error.strerror}") from None
    values = {}
    for line in lines:
        name, equals, number = line.partition("=")
        try:
            value = float(number)
        except ValueError:
            raise rf.MeasureError(f"{path}: can't read the line '{line}'") from None
        if not equals or not math.isfinite(value):
            raise rf.MeasureError(f"{path}: can't read the line '{line}'")
        values[name.strip()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise rf.MeasureError(f"{path} has no value for {', '.join(missing)}")
    return values


def read_code(values, prefix="bit"):
    """The code from the five CODE pin levels named PREFIX4 to PREFIX0."""
    half = values["vdd_level"] / 2
    return sum(1 << k for k in range(5) if values[f"{prefix}{k}"] > half)


def figures(values):
    code = read_code(values)
    signed = 100 * (values["iq"] - TARGET) / TARGET
    signed_low = 100 * (values["iq_low"] - TARGET_LOW) / TARGET_LOW
    return {
        "code": code,
        # A search that ends on a rail has run out of range, whatever its current, so rows hold this to 0.
        "at_rail": int(code in (0, 31)),
        "iq_ma": 1e3 * values["iq"],
        "iq_error_signed_pct": signed,
        "iq_error_pct": abs(signed),
        "iq_low_ma": 1e3 * values["iq_low"],
        "iq_low_error_signed_pct": signed_low,
        "iq_low_error_pct": abs(signed_low),
        "iq_untrimmed_error_pct": 100 * (values["iq_untrimmed"] - TARGET) / TARGET,
        "done_cycles": (values["t_done"] - values["t_start"]) / PERIOD,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="trim_values.txt")
    args = parser.parse_args(argv)
    values = read_values(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file))
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"trim: {error}")
