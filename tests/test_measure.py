import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import compression
import restart
import rf
import sparam
import tone
import trim

FREQUENCY = 2.5e9


def uneven_grid(stop, step=10e-12, seed=7):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(stop / step * 1.2)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# TONES

def test_phasor_amplitude_and_sign():
    time = uneven_grid(4e-9)
    wave = 0.3 * np.cos(2 * math.pi * FREQUENCY * time) + 0.05
    found = rf.phasor(time, wave, FREQUENCY, 0.8e-9, 3.2e-9)
    assert abs(abs(found) - 0.3) < 1e-4
    assert abs(found.imag) < 1e-4 and found.real > 0
    flipped = rf.phasor(time, -wave, FREQUENCY, 0.8e-9, 3.2e-9)
    assert flipped.real < 0


def test_phasor_needs_whole_cycles_inside_the_run():
    time = uneven_grid(4e-9)
    wave = np.sin(2 * math.pi * FREQUENCY * time)
    with pytest.raises(rf.MeasureError, match="whole number"):
        rf.phasor(time, wave, FREQUENCY, 0.8e-9, 3.0e-9)
    with pytest.raises(rf.MeasureError, match="outside"):
        rf.phasor(time, wave, FREQUENCY, 2.0e-9, 4.4e-9)


def test_powers_of_known_amplitudes():
    assert rf.available_power(2.0) == pytest.approx(0.01)
    assert rf.load_power(1.0) == pytest.approx(0.01)
    assert rf.dbm(0.01) == pytest.approx(10.0)


def test_tone_gain(tmp_path, monkeypatch, capsys):
    time = uneven_grid(6e-9)
    source = 0.02 * np.sin(2 * math.pi * FREQUENCY * time)
    load = 0.1 * np.sin(2 * math.pi * FREQUENCY * time + 1.0)
    write_wrdata(tmp_path / "tone.txt", {"time": time, "vs": source, "vo": load})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tone.main(["--start", "2e-9", "--stop", "6e-9"])
    gain = float(capsys.readouterr().out.split("=")[1])
    # 0.1 V peak in 50 ohm against 0.02 V open circuit behind 50 ohm: 100 times the power.
    assert gain == pytest.approx(20.0, abs=0.01)


# COMPRESSION

def rapp(pin_dbm, gain_db=20.0, psat_dbm=10.0, smoothness=2.0):
    amplitude = np.sqrt(10 ** ((np.asarray(pin_dbm) + gain_db) / 10))
    limit = np.sqrt(10 ** (psat_dbm / 10))
    return 10 * np.log10((amplitude / (1 + (amplitude / limit) ** (2 * smoothness)) ** (1 / (2 * smoothness))) ** 2)


def test_compression_point_of_a_known_curve():
    fine = np.linspace(-40, 0, 40001)
    gain = rapp(fine) - fine
    expected_in = fine[np.argmax(gain <= gain[0] - 1)]
    pin = np.arange(-40, 1, 0.5)
    found_in, found_out = rf.compression_point(pin, rapp(pin))
    assert found_in == pytest.approx(expected_in, abs=0.05)
    assert found_out == pytest.approx(float(rapp(expected_in)), abs=0.05)


def test_compression_point_missing_is_an_error():
    pin = np.arange(-40, -20, 1.0)
    with pytest.raises(rf.MeasureError, match="fell only"):
        rf.compression_point(pin, pin + 20)
    with pytest.raises(rf.MeasureError, match="rising"):
        rf.compression_point(pin[::-1], rapp(pin[::-1]))


def compression_record(path, pin_dbm, vdd, supply):
    first, step, points = 1e-9, 4e-9, len(pin_dbm)
    time = uneven_grid(first + step * points, step=8e-12)
    index = np.clip(((time - first) // step).astype(int), 0, points - 1)
    source = np.sqrt(8 * 50 * 10 ** ((np.asarray(pin_dbm) - 30) / 10))[index]
    load = np.sqrt(2 * 50 * 10 ** ((rapp(pin_dbm) - 30) / 10))[index]
    phase = 2 * math.pi * FREQUENCY * time
    columns = {"time": time, "vs": source * np.sin(phase), "vi": 0.5 * source * np.sin(phase),
               "ii": 0.5 * source / 50 * np.sin(phase), "vo": load * np.sin(phase + 0.3),
               "isup": np.full_like(time, supply), "pw": 0.2 + 1e-3 * np.sin(phase)}
    write_wrdata(path, columns)
    return first, step


def test_compression_bench_figures(tmp_path, monkeypatch, capsys):
    pin = np.arange(-30, 1, 2.0)
    first, step = compression_record(tmp_path / "compression.txt", pin, 1.8, 0.03)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    compression.main(["--first", str(first), "--step", str(step), "--settle", "1.6e-9", "--steps", str(len(pin))])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    p1_in, p1_out = rf.compression_point(pin, rapp(pin))
    assert float(printed["op1db_dbm"]) == pytest.approx(p1_out, abs=0.02)
    delivered = 10 ** ((p1_in - 30) / 10)  # a matched input takes all of the available power
    output = 10 ** ((p1_out - 30) / 10)
    assert float(printed["pae_pct"]) == pytest.approx(100 * (output - delivered) / (1.8 * 0.03), rel=0.03)
    assert float(printed["pw_ripple_mv"]) == pytest.approx(2.0, rel=0.02)


def test_compression_without_vdd_fails(tmp_path, monkeypatch):
    pin = np.arange(-30, 1, 2.0)
    first, step = compression_record(tmp_path / "compression.txt", pin, 1.8, 0.03)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(rf.MeasureError, match="SIGNOFF_VDD"):
        compression.main(["--first", str(first), "--step", str(step), "--settle", "1.6e-9", "--steps", str(len(pin))])


# INPUT FILES

def test_wrdata_faults(tmp_path):
    with pytest.raises(rf.MeasureError, match="can't read"):
        rf.read_wrdata(tmp_path / "absent.txt", ["vo"])
    (tmp_path / "columns.txt").write_text("time vs\n0 1\n1 2\n2 3\n3 4\n")
    with pytest.raises(rf.MeasureError, match="no column vo"):
        rf.read_wrdata(tmp_path / "columns.txt", ["vo"])
    (tmp_path / "garbled.txt").write_text("time vo\n0 1\n1 x\n2 3\n3 4\n")
    with pytest.raises(rf.MeasureError, match="not all numbers"):
        rf.read_wrdata(tmp_path / "garbled.txt", ["vo"])
    (tmp_path / "short.txt").write_text("time vo\n0 1\n1 2 5\n")
    with pytest.raises(rf.MeasureError):
        rf.read_wrdata(tmp_path / "short.txt", ["vo"])


# TWO-PORTS

def test_mu_of_known_two_ports():
    attenuator = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    assert rf.mu_factor(attenuator)[0] == pytest.approx(4.0)
    amplifier = np.array([[[0.5, 0.1], [2.0, 0.2]]], dtype=complex)
    assert rf.mu_factor(amplifier)[0] == pytest.approx(0.75 / 0.45)
    unstable = np.array([[[0, 1.2], [1.2, 0]]], dtype=complex)
    assert rf.mu_factor(unstable)[0] < 1


def touchstone(path, frequency, s):
    lines = ["# Hz S RI R 50"]
    for f, m in zip(frequency, s):
        lines.append(" ".join([f"{f:.6e}"] + [f"{part:.9e}" for element in (m[0, 0], m[1, 0], m[0, 1], m[1, 1])
                                              for part in (element.real, element.imag)]))
    path.write_text("\n".join(lines) + "\n")


def sweep_of(s21_db, s11_db, mu_scale=1.0):
    frequency = np.linspace(0.1e9, 10e9, 100)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20)
    s[:, 0, 1] = 0.01 * mu_scale
    s[:, 1, 1] = 1e-6
    return frequency, s


def test_band_worsts_in_both_orders():
    frequency, _ = sweep_of(np.zeros(100), np.zeros(100))
    band = (frequency >= 2.3e9) & (frequency <= 2.7e9)
    positions = np.nonzero(band)[0]
    for low, high in ((positions[0], positions[-1]), (positions[-1], positions[0])):
        s21 = np.full(100, 18.0)
        s21[low], s21[high] = 12.0, 15.0
        s11 = np.full(100, -15.0)
        s11[low], s11[high] = -6.0, -9.0
        s21[0], s11[0] = -30.0, 0.0  # outside the band, never judged
        found = sparam.figures(*sweep_of(s21, s11))
        assert found["s21_min_db"] == pytest.approx(12.0)
        assert found["s11_max_db"] == pytest.approx(-6.0)


def low_step_files(folder, fall_db=6.0):
    """Low-step Touchstone files: each high-step file's sweep with S21 fall_db lower."""
    for high, low in (("board_q10", "low_q10"), ("board_q40", "low_q40"), ("core", "core_low")):
        frequency, s = rf.read_touchstone(folder / f"{high}.s2p")
        s = s.copy()
        s[:, 1, 0] *= 10 ** (-np.asarray(fall_db) / 20)
        touchstone(folder / f"{low}.s2p", frequency, s)


def test_lower_mu_of_the_two_boards_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    touchstone(tmp_path / "core.s2p", *sweep_of(np.full(100, 15.0), np.full(100, -12.0)))
    for first, second in ((1.0, 3.0), (3.0, 1.0)):
        touchstone(tmp_path / "board_q10.s2p", *sweep_of(np.full(100, 15.0), np.full(100, -12.0), first))
        touchstone(tmp_path / "board_q40.s2p", *sweep_of(np.full(100, 15.0), np.full(100, -12.0), second))
        low_step_files(tmp_path)
        sparam.main([])
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        worst = min(float(printed["mu_min_q10"]), float(printed["mu_min_q40"]))
        assert float(printed["mu_min"]) == pytest.approx(worst)
        assert float(printed["mu_min_q10"]) != pytest.approx(float(printed["mu_min_q40"]))
        expected = (1 - 10 ** (-12 / 10)) / (10 ** (-12 / 20) * 0.01 * max(first, second) * 10 ** (15 / 20)
                                             + 0.01 * max(first, second) * 10 ** (15 / 20))
        assert float(printed["mu_min"]) == pytest.approx(expected, rel=1e-3)


LOG_GRID = 0.1e9 * 10 ** (np.arange(401) / 200)


def dip_of_mu(frequency, lowest, at_hz, width=0.05):
    """Near-matched two-port whose mu is 1/|S12 S21| to 1 ppm: 2 away from the dip, lowest at at_hz."""
    loop_gain = 0.5 + (1 / lowest - 0.5) * np.exp(-(np.log10(frequency / at_hz) / width) ** 2)
    s = np.full((len(frequency), 2, 2), 1e-9, dtype=complex)
    s[:, 1, 0] = -10 * loop_gain * np.exp(-1j * frequency / 1e9)
    s[:, 0, 1] = 0.1
    return frequency, s


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


@pytest.mark.parametrize("index", [0, 37, 290, 400])
def test_mu_minimum_and_its_frequency(index):
    lowest, at_hz = sparam.mu_minimum(*dip_of_mu(LOG_GRID, 0.8, LOG_GRID[index]))
    assert lowest == pytest.approx(0.8, rel=1e-6)
    assert at_hz == pytest.approx(LOG_GRID[index], rel=1e-9)


def test_mu_minimum_outside_the_span_is_ignored():
    wide = 0.05e9 * 10 ** (np.arange(501) / 200)
    frequency, s = dip_of_mu(wide, 0.9, wide[450])
    s[:, 1, 0] *= np.where(wide < 0.1e9 * (1 - 1e-9), 3.0, 1.0)
    lowest, at_hz = sparam.mu_minimum(frequency, s)
    assert lowest == pytest.approx(0.9, rel=1e-6)
    assert at_hz == pytest.approx(wide[450], rel=1e-9)


def test_mu_minimum_needs_the_whole_span():
    with pytest.raises(rf.MeasureError, match="sweep runs"):
        sparam.mu_minimum(*dip_of_mu(LOG_GRID[20:], 0.8, LOG_GRID[100]))
    with pytest.raises(rf.MeasureError, match="sweep runs"):
        sparam.mu_minimum(*dip_of_mu(LOG_GRID[:-20], 0.8, LOG_GRID[100]))


def test_core_and_board_mu_with_their_frequencies(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    touchstone(tmp_path / "core.s2p", *dip_of_mu(LOG_GRID, 1.3, LOG_GRID[330]))
    for first, second in ((1.1, 1.6), (1.6, 1.1)):
        touchstone(tmp_path / "board_q10.s2p", *dip_of_mu(LOG_GRID, first, LOG_GRID[60]))
        touchstone(tmp_path / "board_q40.s2p", *dip_of_mu(LOG_GRID, second, LOG_GRID[250]))
        low_step_files(tmp_path)
        sparam.main([])
        printed = printed_figures(capsys)
        assert printed["mu_min_q10"] == pytest.approx(first, abs=1e-4)
        assert printed["mu_min_q40"] == pytest.approx(second, abs=1e-4)
        assert printed["mu_min"] == pytest.approx(1.1, abs=1e-4)
        worst_hz = LOG_GRID[60] if first < second else LOG_GRID[250]
        assert printed["mu_min_ghz"] == pytest.approx(worst_hz / 1e9, abs=1e-4)
        assert printed["mu_core_min"] == pytest.approx(1.3, abs=1e-4)
        assert printed["mu_core_min_ghz"] == pytest.approx(LOG_GRID[330] / 1e9, abs=1e-4)
        assert "core_s11_peak" in printed and "core_s22_peak" in printed


def test_low_step_fall_in_band_and_low_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency, s = sweep_of(np.full(100, 20.0), np.full(100, -12.0))
    touchstone(tmp_path / "core.s2p", frequency, s)
    touchstone(tmp_path / "board_q10.s2p", frequency, s)
    touchstone(tmp_path / "board_q40.s2p", frequency, s)
    band = (frequency >= 2.3e9) & (frequency <= 2.7e9)
    fall = np.where(band, 6.0, 0.0)
    fall[np.nonzero(band)[0][0]] = 4.0
    fall[np.nonzero(band)[0][-1]] = 7.0
    fall[0] = 20.0  # outside the band, never judged
    low_step_files(tmp_path, fall)
    sparam.main([])
    printed = printed_figures(capsys)
    assert printed["s21_step_min_db"] == pytest.approx(4.0, abs=1e-4)
    assert printed["s21_step_max_db"] == pytest.approx(7.0, abs=1e-4)
    assert printed["s21_low_min_db"] == pytest.approx(13.0, abs=1e-4)
    assert printed["s11_low_max_db"] == pytest.approx(-12.0, abs=1e-4)
    assert printed["mu_low_min"] >= printed["mu_min"] and "mu_core_low_min" in printed


def test_low_step_missing_or_on_another_grid_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency, s = sweep_of(np.full(100, 20.0), np.full(100, -12.0))
    for name in ("core", "board_q10", "board_q40"):
        touchstone(tmp_path / f"{name}.s2p", frequency, s)
    with pytest.raises(rf.MeasureError, match="low_q10.s2p"):
        sparam.main([])
    low_step_files(tmp_path)
    other_grid = np.linspace(0.1e9, 10e9, 100)
    other_grid[1:-1] *= 1.001
    touchstone(tmp_path / "low_q10.s2p", other_grid, s)
    with pytest.raises(rf.MeasureError, match="same frequencies"):
        sparam.main([])


@pytest.mark.parametrize("s11_peak, s22_peak", [(0.9, 1.02), (1.02, 0.9)])
def test_largest_reflections_of_each_port(s11_peak, s22_peak):
    frequency = LOG_GRID
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = 0.3
    s[:, 1, 1] = 0.4
    s[120, 0, 0] = s11_peak
    s[300, 1, 1] = -s22_peak
    s[-1, 1, 1] = 2.0
    found = sparam.largest_reflections(frequency, s, span=(0.1e9, frequency[-2]))
    assert found == pytest.approx((s11_peak, s22_peak), abs=1e-9)


def test_core_touchstone_missing_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("board_q10.s2p", "board_q40.s2p"):
        touchstone(tmp_path / name, *dip_of_mu(LOG_GRID, 1.2, LOG_GRID[100]))
    script = Path(sparam.__file__)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}

    with pytest.raises(rf.MeasureError, match="core.s2p"):
        sparam.main([])
    run = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "core.s2p" in run.stderr

    (tmp_path / "core.s2p").write_text("# Hz S RI R 50\n1e8 0 0 0.1 0 1 0 0 0\n5e9 0 0 0.1 0 x 0 0 0\n")
    with pytest.raises(rf.MeasureError, match="core.s2p"):
        sparam.main([])
    run = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "core.s2p" in run.stderr and "mu_core_min" not in run.stdout


def test_garbled_touchstone_fails(tmp_path):
    (tmp_path / "bad.s2p").write_text("# Hz S RI R 50\n1e9 0 0 x 0 0 0 0 0\n")
    with pytest.raises(rf.MeasureError):
        rf.read_touchstone(tmp_path / "bad.s2p")
    with pytest.raises(rf.MeasureError):
        rf.read_touchstone(tmp_path / "absent.s2p")


# TRIM

def trim_values(path, iq, code=19, lines=None):
    bits = {f"bit{k}": 1.8 if code >> k & 1 else 0.0 for k in range(5)}
    values = {"vdd_level": 1.8, "iq": iq, "iq_low": iq / 2, "iq_untrimmed": 14.6e-3, "t_start": 400.5e-9, "t_done": 838.9e-9, **bits}
    with open(path, "w") as stream:
        for name, value in values.items():
            stream.write(f"{name} = {value:.10e}\n")
        for line in lines or []:
            stream.write(line + "\n")


@pytest.mark.parametrize("iq, signed", [(15.2e-3, -5.0), (16.8e-3, 5.0), (11.0e-3, -31.25), (17.6e-3, 10.0)])
def test_trim_error_is_a_magnitude_low_and_high(tmp_path, iq, signed):
    trim_values(tmp_path / "values.txt", iq)
    found = trim.figures(trim.read_values(tmp_path / "values.txt"))
    assert found["iq_error_signed_pct"] == pytest.approx(signed, abs=1e-6)
    assert found["iq_error_pct"] == pytest.approx(abs(signed), abs=1e-6)
    assert found["iq_low_error_signed_pct"] == pytest.approx(signed, abs=1e-6)
    assert found["iq_low_error_pct"] == pytest.approx(abs(signed), abs=1e-6)
    assert found["code"] == 19
    assert found["done_cycles"] == pytest.approx(21.92, abs=1e-3)


def test_trim_code_reads_each_bit(tmp_path):
    for code in (1, 2, 4, 8, 16, 21, 30):
        trim_values(tmp_path / "values.txt", 16e-3, code=code)
        assert trim.figures(trim.read_values(tmp_path / "values.txt"))["code"] == code


@pytest.mark.parametrize("code, at_rail", [(0, 1), (31, 1), (1, 0), (30, 0)])
def test_trim_at_a_rail_is_flagged(tmp_path, code, at_rail):
    trim_values(tmp_path / "values.txt", 15.2e-3, code=code)
    found = trim.figures(trim.read_values(tmp_path / "values.txt"))
    assert found["at_rail"] == at_rail
    assert found["code"] == code
    assert found["iq_error_pct"] == pytest.approx(5.0, abs=1e-6)


def test_trim_values_missing_or_garbled_fail(tmp_path, monkeypatch):
    with pytest.raises(rf.MeasureError, match="can't read"):
        trim.read_values(tmp_path / "absent.txt")
    trim_values(tmp_path / "values.txt", 16e-3, lines=["iq_extra = nan"])
    with pytest.raises(rf.MeasureError, match="can't read the line"):
        trim.read_values(tmp_path / "values.txt")
    trim_values(tmp_path / "values.txt", 16e-3, lines=["garbage"])
    with pytest.raises(rf.MeasureError, match="can't read the line"):
        trim.read_values(tmp_path / "values.txt")
    (tmp_path / "short.txt").write_text("vdd_level = 1.8\niq = 1.6e-2\n")
    with pytest.raises(rf.MeasureError, match="no value for"):
        trim.read_values(tmp_path / "short.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rf.MeasureError):
        trim.main(["--file", "absent.txt"])


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_band_edges_off_a_log_grid_are_judged(slope):
    frequency = LOG_GRID
    s21_db = 20 + slope * 10 * (frequency - 2.5e9) / 1e9
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 0] = 10 ** ((-20 + slope * 10 * (frequency - 2.5e9) / 1e9) / 20)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 1e-6
    assert not np.isclose(frequency, 2.3e9, rtol=1e-6).any()
    assert not np.isclose(frequency, 2.7e9, rtol=1e-6).any()
    found = sparam.figures(frequency, s)
    assert found["s21_min_db"] == pytest.approx(18.0, abs=1e-3)
    assert found["s11_max_db"] == pytest.approx(-18.0, abs=1e-3)


# RESTART

def restart_values(path, code=19, restart_code=None, t_restart_done=1331.75e-9, skip=(), lines=None):
    restart_code = code if restart_code is None else restart_code
    values = {"vdd_level": 1.8, "t_done": 831.7e-9, "t_trim": 870.75e-9, "t_restart_done": t_restart_done,
              "iq": 16.4e-3, "iq_replica_on": 16.36e-3}
    values.update({f"bit{k}": 1.8 if code >> k & 1 else 0.0 for k in range(5)})
    values.update({f"restart_bit{k}": 1.8 if restart_code >> k & 1 else 0.0 for k in range(5)})
    with open(path, "w") as stream:
        for name, value in values.items():
            if name not in skip:
                stream.write(f"{name} = {value:.10e}\n")
        for line in lines or []:
            stream.write(line + "\n")


def test_restart_cycles_and_codes(tmp_path, monkeypatch, capsys):
    restart_values(tmp_path / "restart_values.txt", code=21)
    found = restart.figures(trim.read_values(tmp_path / "restart_values.txt", restart.NAMES))
    assert found == {"code": 21, "restart_code": 21, "done_cycles": pytest.approx(23.05, abs=1e-6),
                     "iq_ma": pytest.approx(16.4), "iq_error_signed_pct": pytest.approx(2.5),
                     "iq_error_pct": pytest.approx(2.5), "replica_off_step_pct": pytest.approx(100 * 0.04 / 16.36)}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    restart.main([])
    assert "done_cycles = 23.05\n" in capsys.readouterr().out


def test_restart_on_another_code_fails_after_printing(tmp_path, monkeypatch, capsys):
    restart_values(tmp_path / "restart_values.txt", code=19, restart_code=18)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rf.MeasureError, match="code 18, the power-up trim on 19"):
        restart.main([])
    printed = capsys.readouterr().out
    assert "code = 19\n" in printed and "restart_code = 18\n" in printed


def test_restart_done_before_trim_fails(tmp_path):
    restart_values(tmp_path / "restart_values.txt", t_restart_done=850e-9)
    with pytest.raises(rf.MeasureError, match="out of order"):
        restart.figures(trim.read_values(tmp_path / "restart_values.txt", restart.NAMES))


def test_restart_values_missing_or_garbled_fail(tmp_path):
    script = Path(restart.__file__)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "restart_values.txt" in run.stderr

    restart_values(tmp_path / "restart_values.txt", skip=("t_restart_done",))
    run = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "no value for t_restart_done" in run.stderr
    assert "done_cycles" not in run.stdout

    restart_values(tmp_path / "restart_values.txt", lines=["t_trim = garbage"])
    with pytest.raises(rf.MeasureError, match="can't read the line"):
        trim.read_values(tmp_path / "restart_values.txt", restart.NAMES)
