import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

import acpr
import compression
import model
import ofdm
import rf

RATE = ofdm.SAMPLE_RATE
FREQUENCY = 2.5e9


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    return model.ModelBench(tmp_path_factory.mktemp("pa_model"))


def table_file(path, amplitude, gain, phase):
    model.write_table(path, np.column_stack([amplitude, gain, phase]))
    return path


# SPECTRUM AND ACPR

def tone(frequency, power, count, phase=0.0):
    return math.sqrt(power) * np.exp(1j * (2 * math.pi * frequency * np.arange(count) / RATE + phase))


def ratios_of(samples):
    return acpr.acpr(*acpr.spectrum(samples, RATE))


def test_single_tone_leaves_the_adjacent_channels_empty():
    found = ratios_of(tone(3.1e6, 1.0, 2 ** 16))
    assert found["lower"] < -100 and found["upper"] < -100


def test_tone_in_an_adjacent_channel_gives_its_ratio():
    samples = tone(-2.3e6, 1.0, 2 ** 16) + tone(23.7e6, 10 ** -3.5, 2 ** 16, phase=1.0)
    found = ratios_of(samples)
    assert found["upper"] == pytest.approx(-35.0, abs=0.01)
    assert found["worst"] == found["upper"]
    assert found["lower"] < -90


def test_white_noise_is_flat_at_zero_dbc():
    generator = np.random.default_rng(5)
    noise = generator.normal(size=2 ** 18) + 1j * generator.normal(size=2 ** 18)
    found = ratios_of(noise)
    assert found["lower"] == pytest.approx(0.0, abs=0.1)
    assert found["upper"] == pytest.approx(0.0, abs=0.1)


def flat_bands(lower_db, upper_db, periods=8, seed=9):
    """Flat main and adjacent bands, kept 1 MHz inside the measured ones, and their exact ratios.

    The tones sit on every third Welch bin of a signal that repeats every segment, so the Hann
    window spreads each tone over its own three bins and the band powers carry no cross terms.
    """
    frequency = np.fft.fftfreq(acpr.SEGMENT, 1 / RATE)
    comb = np.round(frequency * acpr.SEGMENT / RATE).astype(int) % 3 == 0
    main = comb & (np.abs(frequency) <= 8e6)
    lower = comb & (frequency >= -28e6) & (frequency <= -12e6)
    upper = comb & (frequency >= 12e6) & (frequency <= 28e6)
    level = np.zeros(acpr.SEGMENT)
    level[main] = 1.0
    level[lower] = 10 ** (lower_db / 10)
    level[upper] = 10 ** (upper_db / 10)
    phase = np.random.default_rng(seed).uniform(0, 2 * math.pi, acpr.SEGMENT)
    period = np.fft.ifft(np.sqrt(level) * np.exp(1j * phase)) * acpr.SEGMENT
    expected = {name: 10 * math.log10(level[band].sum() / level[main].sum())
                for name, band in (("lower", lower), ("upper", upper))}
    return np.tile(period, periods), expected


@pytest.mark.parametrize("lower_db, upper_db", [(-40.0, -33.0), (-33.0, -40.0)])
def test_unequal_adjacent_bands_in_both_orders(lower_db, upper_db):
    samples, expected = flat_bands(lower_db, upper_db)
    found = ratios_of(samples)
    assert found["lower"] == pytest.approx(expected["lower"], abs=1e-6)
    assert found["upper"] == pytest.approx(expected["upper"], abs=1e-6)
    assert found["worst"] == pytest.approx(max(expected.values()), abs=1e-6)
    assert found["worst"] == found["upper" if upper_db > lower_db else "lower"]


def test_band_past_the_spectrum_is_an_error():
    frequency, density = acpr.spectrum(tone(1e6, 1.0, 2 ** 14), 40e6)
    with pytest.raises(rf.MeasureError, match="runs past"):
        acpr.acpr(frequency, density)


# TEST SIGNAL

def test_filter_is_linear_phase_and_60_db_down_from_11_mhz():
    taps = ofdm.lowpass()
    assert np.allclose(taps, taps[::-1])
    frequency, response = signal.freqz(taps, worN=2 ** 16, fs=RATE)
    level = 20 * np.log10(np.abs(response))
    assert level[frequency >= 11e6].max() <= -60
    assert np.ptp(level[frequency <= 8.3e6]) < 0.05


def test_signal_carries_16qam_on_52_subcarriers_with_a_prefix():
    values = ofdm.subcarrier_values()
    assert values.shape == (100, 52)
    assert sorted(set(np.round(values.real * math.sqrt(10)).ravel())) == [-3, -1, 1, 3]
    symbols = ofdm.raw_symbols(values).reshape(len(values), ofdm.PREFIX + ofdm.FFT_SIZE)
    assert np.allclose(symbols[:, :ofdm.PREFIX], symbols[:, -ofdm.PREFIX:])
    bins = np.fft.fft(symbols[:, ofdm.PREFIX:], axis=1)
    occupied = ofdm.SUBCARRIERS % ofdm.FFT_SIZE
    assert np.allclose(bins[:, occupied], values)
    empty = np.delete(bins, occupied, axis=1)
    assert empty.shape[1] == 460 and np.abs(empty).max() < 1e-12


def test_signal_is_repeatable_and_its_own_acpr_is_below_45_dbc():
    samples = ofdm.signal_samples()
    assert np.array_equal(samples, ofdm.signal_samples())
    assert len(samples) == 100 * 640
    assert np.mean(np.abs(samples) ** 2) == pytest.approx(1.0)
    assert ratios_of(samples)["worst"] < -45


# MODEL IN ICARUS

def test_cubic_compression_point_through_the_model(bench, tmp_path):
    a1, a3 = 10.0, 36.0
    corner = math.sqrt(4 / 3 * a1 / a3 * (1 - 10 ** (-1 / 20)))
    amplitude = np.linspace(0.0, 2 * corner, 101)
    table = np.column_stack([amplitude, a1 - 0.75 * a3 * amplitude ** 2, np.zeros_like(amplitude)])
    path = tmp_path / "cubic.txt"
    model.write_table(path, table)
    found_in, found_out = model.model_compression(bench, path, table)
    expected_in = float(rf.dbm(corner ** 2 / (2 * rf.Z0)))
    assert found_in == pytest.approx(expected_in, abs=0.01)
    assert found_out == pytest.approx(expected_in + 20 * math.log10(a1) - 1, abs=0.01)


def test_model_follows_its_equation(bench, tmp_path):
    path = table_file(tmp_path / "table.txt", [0.0, 0.5, 1.0], [10.0, 8.0, 5.0], [0.0, 0.1, 0.3])
    samples = np.array([0.2, 0.5j, 0.6 + 0.8j, -0.3 - 0.4j, 0.0])
    output = bench.run(path, samples)
    gain = np.interp(np.abs(samples), [0.0, 0.5, 1.0], [10.0, 8.0, 5.0])
    phase = np.interp(np.abs(samples), [0.0, 0.5, 1.0], [0.0, 0.1, 0.3])
    assert np.allclose(output, gain * np.exp(1j * phase) * samples, rtol=1e-12, atol=1e-15)


def test_phase_only_table_moves_no_power(bench, tmp_path):
    amplitude = np.linspace(0.0, 1.0, 21)
    phase = 0.8 * amplitude ** 2
    path = table_file(tmp_path / "phase.txt", amplitude, np.full_like(amplitude, 3.0), phase)
    generator = np.random.default_rng(11)
    samples = 0.7 * (generator.uniform(-1, 1, 2000) + 1j * generator.uniform(-1, 1, 2000))
    output = bench.run(path, samples)
    assert np.allclose(np.abs(output), 3.0 * np.abs(samples), rtol=1e-12)
    assert np.allclose(np.angle(output / samples), np.interp(np.abs(samples), amplitude, phase), atol=1e-9)
    with pytest.raises(rf.MeasureError, match="fell only"):
        model.model_compression(bench, path, np.column_stack([amplitude, np.full_like(amplitude, 3.0), phase]))


@pytest.mark.parametrize("text, message", [
    ("0 10 0\n0.5 8 x\n1 5 0\n", "not three numbers"),
    ("0 10 0\n0.5 8 0 7\n1 5 0\n", "not three numbers"),
    ("0 10 0\n0.5 8\n", "not three numbers"),
    ("0 10 0\n", "fewer than two"),
    ("# amplitude_v gain phase_rad\n", "fewer than two"),
    ("0.1 10 0\n1 5 0\n", "not at 0"),
    ("0 10 0\n0.5 8 0\n0.5 7 0\n", "does not rise"),
])
def test_bad_table_fails(bench, tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(rf.MeasureError, match=message):
        bench.run(path, [0.1])


def test_missing_table_fails(bench, tmp_path):
    with pytest.raises(rf.MeasureError, match="can't open the table"):
        bench.run(tmp_path / "absent.txt", [0.1])


def test_sample_beyond_the_table_fails(bench, tmp_path):
    path = table_file(tmp_path / "table.txt", [0.0, 0.5, 1.0], [10.0, 8.0, 5.0], [0.0, 0.0, 0.0])
    assert len(bench.run(path, [0.6 + 0.79j])) == 1
    with pytest.raises(rf.MeasureError, match="beyond the table"):
        bench.run(path, [0.1, 0.6 + 0.81j, 0.2])


def test_testbench_exits_non_zero_on_its_own(bench, tmp_path):
    path = table_file(tmp_path / "table.txt", [0.0, 1.0], [10.0, 5.0], [0.0, 0.0])
    (tmp_path / "garbled.txt").write_text("0.1 0\n0.2 q\n")
    for table, samples in ((path, tmp_path / "garbled.txt"), (tmp_path / "absent.txt", tmp_path / "garbled.txt")):
        run = subprocess.run(["vvp", "-n", str(bench.image), f"+table={table}", f"+input={samples}",
                              f"+output={tmp_path / 'out.txt'}"], capture_output=True, text=True)
        assert run.returncode != 0
        assert not re.search(r"tb_pa_model: \d+ samples", run.stdout)


# TABLE FROM A TONE SWEEP

GAIN = 10.0               # small-signal voltage gain, 20 dB
SATURATION = 1.0          # V peak on the load
SMOOTHNESS = 2.0
SKEW = 3.0                # rad, puts arg(vo) - arg(vs) across the branch cut


def rapp_gain(incident):
    return GAIN / (1 + (GAIN * incident / SATURATION) ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def rapp_phase(incident):
    return 0.1 * (GAIN * incident / SATURATION) ** 2


def tone_record(path, pin_dbm, first=1e-9, step=4e-9, seed=7):
    """A stepped tone in wrdata form: source behind 50 ohm, load voltage with known gain and phase."""
    count = len(pin_dbm)
    generator = np.random.default_rng(seed)
    stop = first + step * count + 0.2e-9
    time = np.concatenate([[0.0], np.cumsum(8e-12 * (0.5 + generator.random(int(stop / 8e-12 * 1.2))))])
    time = np.append(time[time < stop], stop)

    # Each level changes halfway through the settling time, more than two cycles from every window,
    # because the phasor's spline would ring on a step at a window's edge.
    index = np.clip(((time - first - 1.2e-9) // step).astype(int), 0, count - 1)
    incident = np.sqrt(2 * rf.Z0 * 10 ** ((np.asarray(pin_dbm) - 30) / 10))
    carrier = 2 * math.pi * FREQUENCY * time + 0.4
    columns = {
        "time": time,
        "vs": 2 * incident[index] * np.sin(carrier),
        "vi": incident[index] * np.sin(carrier),
        "ii": incident[index] / rf.Z0 * np.sin(carrier),
        "vo": (rapp_gain(incident) * incident)[index] * np.sin(carrier + SKEW + rapp_phase(incident)[index]),
        "isup": (0.03 + 0.1 * incident)[index],
        "pw": np.full_like(time, 0.2),
    }
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return incident, ["--first", str(first), "--step", str(step), "--settle", "2.4e-9", "--steps", str(count)]


PIN = np.arange(-30.0, 1.0, 2.0)


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def test_tone_sweep_gives_the_known_table_and_op1db(tmp_path, monkeypatch, capsys):
    incident, options = tone_record(tmp_path / "compression.txt", PIN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    model.main(options)
    printed = printed_figures(capsys)

    table = np.loadtxt(tmp_path / "model_table.txt")
    assert table.shape == (len(PIN) + 1, 3) and printed["table_rows"] == len(PIN) + 1
    assert table[0, 0] == 0.0 and table[0, 1] == table[1, 1] and table[0, 2] == 0.0
    assert np.allclose(table[1:, 0], incident, rtol=1e-4)
    assert np.allclose(table[1:, 1], rapp_gain(incident), rtol=1e-4)
    assert np.allclose(table[1:, 2], rapp_phase(incident) - rapp_phase(incident[0]), atol=1e-4)

    output_dbm = 10 * np.log10((rapp_gain(incident) * incident) ** 2 / (2 * rf.Z0) / 1e-3)
    expected_in, expected_out = rf.compression_point(PIN, output_dbm)
    assert printed["op1db_transistor_dbm"] == pytest.approx(expected_out, abs=0.01)
    assert printed["ip1db_transistor_dbm"] == pytest.approx(expected_in, abs=0.01)
    compression.main(options)
    assert printed["op1db_transistor_dbm"] == pytest.approx(printed_figures(capsys)["op1db_dbm"], abs=1e-4)
    assert printed["op1db_error_db"] == pytest.approx(abs(printed["op1db_dbm"] - expected_out), abs=2e-4)
    assert printed["op1db_error_db"] < 0.1
    assert printed["gain_ss_db"] == pytest.approx(20.0 - 5 * math.log10(1 + (GAIN * incident[0]) ** 4), abs=1e-3)

    assert printed["pout_avg_dbm"] == pytest.approx(printed["op1db_dbm"] - 6, abs=0.05)
    assert printed["acpr_input_dbc"] < -45
    assert printed["acpr_input_dbc"] < printed["acpr_dbc"] < -20
    assert printed["acpr_dbc"] == max(printed["acpr_lower_dbc"], printed["acpr_upper_dbc"])
    assert 0 < printed["peak_share_of_table"] < 1
    for name in ("model_spectrum_input.txt", "model_spectrum_output.txt"):
        assert np.loadtxt(tmp_path / name).shape == (acpr.SEGMENT, 2)


def test_sweep_short_of_6_db_past_compression_fails(tmp_path, monkeypatch):
    _, options = tone_record(tmp_path / "compression.txt", PIN[:11])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rf.MeasureError, match="short of 6"):
        model.main([*options, "--vdd", "1.8"])


def test_missing_input_or_supply_fails(tmp_path, monkeypatch):
    _, options = tone_record(tmp_path / "compression.txt", PIN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(rf.MeasureError, match="supply voltage"):
        model.main(options)
    with pytest.raises(rf.MeasureError, match="can't read"):
        model.main([*options, "--vdd", "1.8", "--file", "absent.txt"])
    lines = (tmp_path / "compression.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines))
    with pytest.raises(rf.MeasureError, match="not all numbers"):
        model.main([*options, "--vdd", "1.8", "--file", "garbled.txt"])
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    run = subprocess.run([sys.executable, model.__file__, *options, "--file", "absent.txt"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "absent.txt" in run.stderr and "acpr_dbc" not in run.stdout
