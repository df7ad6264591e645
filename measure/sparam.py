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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", default="board_q10.s2p", help="board parts with Q = 10 at 2.5 GHz")
    parser.add_argument("--high_q", default="board_q40.s2p", help="board parts with Q of 10 or more up to 10 GHz")
    parser.add_argument("--core", default="core.s2p", help="bare core between 50 ohm ports")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    nominal = figures(*rf.read_touchstone(os.path.join(folder, args.nominal)))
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


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"sparam: {error}")
