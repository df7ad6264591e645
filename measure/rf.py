"""Tone, compression and two-port figures from ngspice output."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

Z0 = 50.0


class MeasureError(Exception):
    """The input can't give the figure: a missing file or column, too few points, or no compression."""


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header line starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (only {', '.join(header)})")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 4:
        raise MeasureError(f"{path} has {len(rows)} rows, not a table of {len(header)} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} holds a non-finite value or time that runs backwards")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def phasor(time, value, frequency, start, stop, points_per_cycle=64):
    """Complex amplitude of one tone over a window of whole cycles (peak, not rms)."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds {cycles:.4f} cycles, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start - 2 / frequency) & (time <= stop + 2 / frequency)
    if inside.sum() < 8 * round(cycles):
        raise MeasureError(f"only {inside.sum()} points in a window of {round(cycles)} cycles")
    times, keep = np.unique(time[inside], return_index=True)
    spline = CubicSpline(times, value[inside][keep])
    count = int(round(cycles)) * points_per_cycle
    grid = start + np.arange(count) * (stop - start) / count
    return 2.0 / count * np.sum(spline(grid) * np.exp(-2j * math.pi * frequency * grid))


def mean_over(time, value, start, stop):
    """Time average of a waveform over a window, by the trapezoid rule."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# The RF source of benches/compression.sp: 14 power steps of 8 ns from 900 ns,
# each ramping in its first 0.3 ns, so the first 4 ns of a step are left out.
STEPPED_TONE = {"freq": 2.5e9, "first": 900e-9, "step": 8e-9, "settle": 4e-9, "steps": 14}


def add_sweep_arguments(parser):
    """The stepped-tone options that the compression and model scripts share, by default those of the compression deck."""
    parser.add_argument("--file", default="compression.txt")
    parser.add_argument("--freq", type=float, default=STEPPED_TONE["freq"])
    parser.add_argument("--first", type=float, default=STEPPED_TONE["first"], help="start of the first power step, s")
    parser.add_argument("--step", type=float, default=STEPPED_TONE["step"], help="length of a power step, s")
    parser.add_argument("--settle", type=float, default=STEPPED_TONE["settle"],
                        help="time left out at the start of each step, s")
    parser.add_argument("--steps", type=int, default=STEPPED_TONE["steps"])


def step_windows(first, step, settle, steps):
    """(start, stop) of each power step's measuring window, after its settle time."""
    return [(first + k * step + settle, first + (k + 1) * step) for k in range(steps)]


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def available_power(source_peak):
    """Available power of a source of this open-circuit peak amplitude behind Z0."""
    return abs(source_peak) ** 2 / (8 * Z0)


def load_power(load_peak):
    return abs(load_peak) ** 2 / (2 * Z0)


# COMPRESSION

def compression_point(input_dbm, output_dbm, drop_db=1.0):
    """(input, output) in dBm where the gain first falls drop_db below its value at the lowest input power."""
    pin, pout = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    if len(pin) < 3 or len(pin) != len(pout) or np.any(np.diff(pin) <= 0):
        raise MeasureError("a compression sweep needs three or more input powers, rising")
    gain = pout - pin
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if not len(below):
        raise MeasureError(f"the gain fell only {gain[0] - gain.min():.2f} dB over the sweep, not {drop_db} dB")
    k = below[0]
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return pin[k - 1] + share * (pin[k] - pin[k - 1]), pout[k - 1] + share * (pout[k] - pout[k - 1])


def at_input(input_dbm, values, where):
    """A quantity of the sweep interpolated at an input power."""
    return float(np.interp(where, np.asarray(input_dbm, float), np.asarray(values, float)))


# TWO-PORTS

def mu_factor(s):
    """Edwards-Sinsky mu of the output port for an array of 2x2 S-matrices; above 1 is unconditionally stable."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def in_band(frequency, values, low, high):
    """The values inside [low, high], with both edges interpolated, since a log sweep misses them."""
    frequency = np.asarray(frequency)
    values = np.asarray(values)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not band.any():
        raise MeasureError(f"no frequency point between {low:.4g} and {high:.4g} Hz")
    edges = [np.interp(edge, frequency, values) for edge in (low, high) if frequency[0] <= edge <= frequency[-1]]
    return np.concatenate([values[band], edges])


def read_touchstone(path):
    """(frequency in Hz, S-matrices) of a two-port Touchstone file, read with scikit-rf."""
    import skrf

    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a bad file
        raise MeasureError(f"can't read {path} as Touchstone: {error}") from None
    if network.nports != 2 or len(network.f) < 2:
        raise MeasureError(f"{path} is not a two-port with two or more frequencies")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path} holds a non-finite S-parameter")
    return network.f, network.s
