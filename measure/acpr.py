import numpy as np
from scipy import signal

import rf

CHANNEL = 18e6
OFFSET = 20e6
SEGMENT = 4096


def spectrum(samples, sample_rate, segment=SEGMENT):
    """Two-sided Welch PSD of a complex envelope with a Hann window, in rising frequency (unit^2/Hz)."""
    samples = np.asarray(samples, dtype=complex)
    if len(samples) < segment:
        raise rf.MeasureError(f"{len(samples)} samples are fewer than one Welch segment of {segment}")
    if not np.all(np.isfinite(samples)):
        raise rf.MeasureError("a sample is not finite")
    frequency, density = signal.welch(samples, fs=sample_rate, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend=False, return_onesided=False,
                                      scaling="density")
    order = np.argsort(frequency)
    return frequency[order], density[order]


def band_power(frequency, density, centre, width):
    """Power between centre -/+ width/2, each bin weighted by the share of it inside the band."""
    step = frequency[1] - frequency[0]
    low, high = centre - width / 2, centre + width / 2
    if low < frequency[0] - step / 2 or high > frequency[-1] + step / 2:
        raise rf.MeasureError(f"the band {low:.4g} to {high:.4g} Hz runs past the spectrum")
    overlap = np.clip(np.minimum(frequency + step / 2, high) - np.maximum(frequency - step / 2, low), 0.0, step)
    return float(np.sum(density * overlap))


def acpr(frequency, density, channel=CHANNEL, offset=OFFSET):
    """Lower, upper and worst adjacent-channel power ratios, in dBc."""
    main = band_power(frequency, density, 0.0, channel)
    if not main > 0:
        raise rf.MeasureError("no power in the main channel")
    lower = 10 * np.log10(band_power(frequency, density, -offset, channel) / main)
    upper = 10 * np.log10(band_power(frequency, density, offset, channel) / main)
    return {"lower": float(lower), "upper": float(upper), "worst": float(max(lower, upper))}
