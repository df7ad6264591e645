"""Gain settling after GAIN_LO edges from the gain_step bench: prints the two steps' gains, settling times and clock spurs."""

import argparse
import os
import sys

import numpy as np

import rf

FREQUENCY = 2.5e9
WINDOW = 2e-9        # five carrier cycles
RISE = 950.5e-9      # GAIN_LO edges, as the deck drives them
FALL = 1100.5e-9
END = 1250e-9
SETTLED = 20e-9      # the last stretch before each edge or the end, taken as settled
SPURS = (2.45e9, 2.55e9)  # trim clock harmonics beside the carrier
SPUR_WINDOW = (1200e-9, 1240e-9)  # two clock periods apart from whole carrier cycles


def gain_track(data, start, stop):
    """Gain in dB of each WINDOW from start to stop, with the window start times."""
    starts = np.arange(start, stop - WINDOW / 2, WINDOW)
    gains = []
    for begin in starts:
        source = rf.phasor(data["time"], data["vs"], FREQUENCY, begin, begin + WINDOW)
        load = rf.phasor(data["time"], data["vo"], FREQUENCY, begin, begin + WINDOW)
        gains.append(float(rf.dbm(rf.load_power(load)) - rf.dbm(rf.available_power(source))))
    return starts, np.array(gains)


def settling_ns(starts, gains, edge, final, within_db):
    """Time from the edge to the end of the last window outside final +/- within_db."""
    outside = np.nonzero(np.abs(gains - final) > within_db)[0]
    if len(outside) == 0:
        return 0.0
    return 1e9 * (starts[outside[-1]] + WINDOW - edge)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="gain_step.txt")
    args = parser.parse_args(argv)
    data = rf.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file), ["vs", "vo"])
    high_starts, high_gains = gain_track(data, RISE - SETTLED, RISE - WINDOW / 2)
    low_starts, low_gains = gain_track(data, RISE + 0.5e-9, FALL - 0.5e-9)
    back_starts, back_gains = gain_track(data, FALL + 0.5e-9, END - 0.5e-9)
    high = float(np.mean(high_gains))
    low = float(np.mean(low_gains[low_starts >= FALL - SETTLED - WINDOW]))
    back = float(np.mean(back_gains[back_starts >= END - SETTLED - WINDOW]))
    print(f"gain_high_db = {high:.4f}")
    print(f"gain_low_db = {low:.4f}")
    print(f"gain_step_db = {high - low:.4f}")
    print(f"gain_back_db = {back:.4f}")
    for spur in SPURS:
        level = rf.dbm(rf.load_power(rf.phasor(data["time"], data["vo"], spur, *SPUR_WINDOW)))
        print(f"spur_{spur / 1e6:.0f}mhz_dbm = {float(level):.2f}")
    for within in (0.5, 0.1):
        label = str(within).replace(".", "p")
        print(f"settle_low_{label}db_ns = {settling_ns(low_starts, low_gains, RISE, low, within):.2f}")
        print(f"settle_high_{label}db_ns = {settling_ns(back_starts, back_gains, FALL, back, within):.2f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"gain_step: {error}")
