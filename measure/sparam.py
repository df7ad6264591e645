"""Band figures and mu from the Touchstone files of the sparam bench: prints s21_min_db, s11_max_db and mu_min."""

import argparse
import os
import sys

import numpy as np

import rf


def figures(frequency, s, band=(2.3e9, 2.7e9), span=(0.1e9, 10e9)):
    decibels = 20 * np.log10(np.abs(s))
    return {
        "s21_min_db": float(rf.in_band(frequency, decibels[:, 1, 0], *band).min()),
        "s11_max_db": float(rf.in_band(frequency, decibels[:, 0, 0], *band).max()),
        "s22_max_db": float(rf.in_band(frequency, decibels[:, 1, 1], *band).max()),
        "mu_min": float(rf.in_band(frequency, rf.mu_factor(s), *span).min()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", default="board_q10.s2p", help="board parts with Q = 10 at 2.5 GHz")
    parser.add_argument("--high_q", default="board_q40.s2p", help="board parts with Q of 10 or more up to 10 GHz")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    nominal = figures(*rf.read_touchstone(os.path.join(folder, args.nominal)))
    high_q = figures(*rf.read_touchstone(os.path.join(folder, args.high_q)))
    for name in ("s21_min_db", "s11_max_db", "s22_max_db"):
        print(f"{name} = {nominal[name]:.4f}")
    # A loss that falls with frequency flatters mu above the band, so the lower of the two boards is judged.
    print(f"mu_min_q10 = {nominal['mu_min']:.4f}")
    print(f"mu_min_q40 = {high_q['mu_min']:.4f}")
    print(f"mu_min = {min(nominal['mu_min'], high_q['mu_min']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"sparam: {error}")
