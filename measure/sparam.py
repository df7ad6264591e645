"""Band figures and mu from the Touchstone files of the sparam bench, on the board and of the bare core."""

import argparse
import os
import sys

import numpy as np

import rf


def mu_minimum(frequency, s, span=(0.1e9, 10e9)):
    """Lowest mu over the span and the frequency in Hz where it falls."""
    if frequency.min() > span[0] * (1 + 1e-6) or frequency.max() < span[1] * (1 - 1e-6):
        raise rf.MeasureError(f"the sweep runs from {frequency.min():.4g} to {frequency.max():.4g} Hz, "
                              f"not over {span[0]:.4g} to {span[1]:.4g} Hz")
    mu = rf.in_band(frequency, rf.mu_factor(s), *span)
    if not np.all(np.isfinite(mu)):
        raise rf.MeasureError("mu is not finite at every frequency")
    where = rf.in_band(frequency, frequency, *span)
    lowest = int(np.argmin(mu))
    return float(mu[lowest]), float(where[lowest])


def largest_reflections(frequency, s, span=(0.1e9, 10e9)):
    """Largest |S11| and |S22| over the span, as linear magnitudes."""
    return tuple(float(rf.in_band(frequency, np.abs(s[:, port, port]), *span).max()) for port in (0, 1))


def figures(frequency, s, band=(2.3e9, 2.7e9), span=(0.1e9, 10e9)):
    decibels = 20 * np.log10(np.abs(s))
    mu_min, mu_min_hz = mu_minimum(frequency, s, span)
    return {
        "s21_min_db": float(rf.in_band(frequency, decibels[:, 1, 0], *band).min()),
        "s11_max_db": float(rf.in_band(frequency, decibels[:, 0, 0], *band).max()),
        "s22_max_db": float(rf.in_band(frequency, decibels[:, 1, 1], *band).max()),
        "mu_min": mu_min,
        "mu_min_hz": mu_min_hz,
    }


def step_db(high, low, band=(2.3e9, 2.7e9)):
    """Least and greatest in-band fall of S21 from the high step to the low step, in dB."""
    (frequency, s_high), (frequency_low, s_low) = high, low
    if frequency.shape != frequency_low.shape or not np.allclose(frequency, frequency_low):
        raise rf.MeasureError("the two steps were not swept at the same frequencies")
    fall = 20 * np.log10(np.abs(s_high[:, 1, 0]) / np.abs(s_low[:, 1, 0]))
    fall = rf.in_band(frequency, fall, *band)
    return float(fall.min()), float(fall.max())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", default="board_q10.s2p", help="board parts with Q = 10 at 2.5 GHz")
    parser.add_argument("--high_q", default="board_q40.s2p", help="board parts with Q of 10 or more up to 10 GHz")
    parser.add_argument("--core", default="core.s2p", help="bare core between 50 ohm ports")
    parser.add_argument("--low", default="low_q10.s2p", help="low gain step, board parts with Q = 10")
    parser.add_argument("--low_high_q", default="low_q40.s2p", help="low gain step, board parts of high Q")
    parser.add_argument("--core_low", default="core_low.s2p", help="low gain step, bare core")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    board_high = rf.read_touchstone(os.path.join(folder, args.nominal))
    nominal = figures(*board_high)
    high_q = figures(*rf.read_touchstone(os.path.join(folder, args.high_q)))
    core = rf.read_touchstone(os.path.join(folder, args.core))
    core_mu, core_hz = mu_minimum(*core)
    core_s11, core_s22 = largest_reflections(*core)
    for name in ("s21_min_db", "s11_max_db", "s22_max_db"):
        print(f"{name} = {nominal[name]:.4f}")

    # A loss that falls with frequency flatters mu above the band, so the lower of the two boards is judged.
    worst = min((nominal, high_q), key=lambda found: found["mu_min"])
    print(f"mu_min_q10 = {nominal['mu_min']:.4f}")
    print(f"mu_min_q40 = {high_q['mu_min']:.4f}")
    print(f"mu_min = {worst['mu_min']:.4f}")
    print(f"mu_min_ghz = {worst['mu_min_hz'] / 1e9:.4f}")

    # The output match sets mu at the board plane at low frequency, so the bare core's margin is printed apart.
    print(f"mu_core_min = {core_mu:.4f}")
    print(f"mu_core_min_ghz = {core_hz / 1e9:.4f}")
    print(f"core_s11_peak = {core_s11:.4f}")
    print(f"core_s22_peak = {core_s22:.4f}")

    # LOW STEP
    board_low = rf.read_touchstone(os.path.join(folder, args.low))
    low = figures(*board_low)
    low_high_q = figures(*rf.read_touchstone(os.path.join(folder, args.low_high_q)))
    core_low_mu, core_low_hz = mu_minimum(*rf.read_touchstone(os.path.join(folder, args.core_low)))
    fall_min, fall_max = step_db(board_high, board_low)
    low_worst = min((low, low_high_q), key=lambda found: found["mu_min"])
    print(f"s21_low_min_db = {low['s21_min_db']:.4f}")
    print(f"s11_low_max_db = {low['s11_max_db']:.4f}")
    print(f"s21_step_min_db = {fall_min:.4f}")
    print(f"s21_step_max_db = {fall_max:.4f}")
    print(f"mu_low_min = {low_worst['mu_min']:.4f}")
    print(f"mu_low_min_ghz = {low_worst['mu_min_hz'] / 1e9:.4f}")
    print(f"mu_core_low_min = {core_low_mu:.4f}")
    print(f"mu_core_low_min_ghz = {core_low_hz / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"sparam: {error}")
