import numpy as np
from scipy import signal

SAMPLE_RATE = 160e6
FFT_SIZE = 512          # 312.5 kHz bins at 160 MS/s, the 20 MHz grid's spacing
PREFIX = 128
SUBCARRIERS = np.r_[-26:0, 1:27]
SYMBOLS = 100
SEED = 1

PASSBAND = 8.3e6
STOPBAND = 11e6
ATTENUATION_DB = 66     # design target, above the 60 dB needed from STOPBAND


def qam16(count, generator):
    levels = np.array([-3.0, -1.0, 1.0, 3.0]) / np.sqrt(10)
    return generator.choice(levels, count) + 1j * generator.choice(levels, count)


def lowpass():
    """Linear-phase FIR taps with unit gain at DC (Kaiser window, odd length)."""
    count, beta = signal.kaiserord(ATTENUATION_DB, (STOPBAND - PASSBAND) / (SAMPLE_RATE / 2))
    return signal.firwin(count | 1, (PASSBAND + STOPBAND) / 2, window=("kaiser", beta), fs=SAMPLE_RATE)


def subcarrier_values(symbols=SYMBOLS, seed=SEED):
    """The 16-QAM value of every occupied subcarrier, one row a symbol."""
    return qam16(symbols * len(SUBCARRIERS), np.random.default_rng(seed)).reshape(symbols, len(SUBCARRIERS))


def raw_symbols(values):
    bins = np.zeros((len(values), FFT_SIZE), dtype=complex)
    bins[:, SUBCARRIERS % FFT_SIZE] = values
    body = np.fft.ifft(bins, axis=1)
    return np.concatenate([body[:, -PREFIX:], body], axis=1).ravel()


def signal_samples(symbols=SYMBOLS, seed=SEED):
    """Filtered OFDM at SAMPLE_RATE with unit mean |x|^2."""
    raw = raw_symbols(subcarrier_values(symbols, seed))
    taps = lowpass()

    # Filter circularly, so the frame repeats without a start-up transient.
    wrapped = np.concatenate([raw[-(len(taps) - 1):], raw])
    filtered = signal.lfilter(taps, 1.0, wrapped)[len(taps) - 1:]
    return filtered / np.sqrt(np.mean(np.abs(filtered) ** 2))


def papr_db(samples):
    power = np.abs(samples) ** 2
    return float(10 * np.log10(power.max() / power.mean()))
