"""Real-number model fitted to a stepped 2.5 GHz tone, with OFDM through it: prints op1db_dbm, op1db_error_db and acpr_dbc."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import acpr
import ofdm
import rf

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl" / "pa_model.sv"
BENCH = ROOT / "benches" / "model" / "tb_pa_model.sv"

BACKOFF_DB = 6.0          # OFDM average output below the model's OP1dB
DRIVE_TOLERANCE_DB = 0.05
DRIVE_RUNS = 8
REACH_DB = 6.0            # the tone sweep must pass its input 1 dB point by this much
SWEEP_SPAN_DB = 40.0      # model tone sweep, below the table's last amplitude
SWEEP_STEP_DB = 0.05


# MODEL BENCH

class ModelBench:
    """The model and its testbench compiled once by Icarus into a scratch folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.image = self.folder / "tb_pa_model.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.image), str(MODEL), str(BENCH)]
        try:
            run = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise rf.MeasureError(f"can't run iverilog: {error.strerror}") from None
        if run.returncode != 0 or not self.image.is_file():
            raise rf.MeasureError(f"iverilog failed on the model:\n{run.stdout}{run.stderr}")
        self.runs = 0

    def run(self, table_path, samples):
        """Output samples of the model for complex input samples (peak volts)."""
        samples = np.asarray(samples, dtype=complex).ravel()
        self.runs += 1
        input_path = self.folder / f"input_{self.runs}.txt"
        output_path = self.folder / f"output_{self.runs}.txt"
        np.savetxt(input_path, np.column_stack([samples.real, samples.imag]), fmt="%.17g")
        command = ["vvp", "-n", str(self.image), f"+table={table_path}", f"+input={input_path}",
                   f"+output={output_path}"]
        try:
            run = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise rf.MeasureError(f"can't run vvp: {error.strerror}") from None
        log = (run.stdout + run.stderr).strip()
        if run.returncode != 0:
            raise rf.MeasureError(f"the model run failed:\n{log}")
        if f"tb_pa_model: {len(samples)} samples" not in run.stdout:
            raise rf.MeasureError(f"the model run did not report {len(samples)} samples:\n{log}")
        try:
            values = np.loadtxt(output_path, ndmin=2)
        except (OSError, ValueError) as error:
            raise rf.MeasureError(f"can't read the model output: {error}") from None
        if values.shape != (len(samples), 2) or not np.all(np.isfinite(values)):
            raise rf.MeasureError(f"the model wrote {values.shape[0]} rows for {len(samples)} samples, or a non-finite one")
        input_path.unlink()
        output_path.unlink()
        return values[:, 0] + 1j * values[:, 1]


# TABLE

def tone_steps(data, frequency, first, step, settle, steps):
    """Source and load phasors (peak volts) and mean supply current of each power step."""
    source, load, supply = [], [], []
    for start, stop in rf.step_windows(first, step, settle, steps):
        source.append(rf.phasor(data["time"], data["vs"], frequency, start, stop))
        load.append(rf.phasor(data["time"], data["vo"], frequency, start, stop))
        supply.append(rf.mean_over(data["time"], data["isup"], start, stop))
    return np.array(source), np.array(load), np.array(supply)


def fit_table(source, load):
    """Rows of input amplitude (V peak), gain and phase (rad), led by a row at amplitude 0 equal to the first step."""
    amplitude = np.abs(source) / 2  # the incident wave of a source behind 50 ohm
    if np.any(np.diff(amplitude) <= 0) or not amplitude[0] > 0:
        raise rf.MeasureError("the tone steps do not rise in amplitude")
    gain = np.abs(load) / amplitude
    phase = np.unwrap(np.angle(load) - np.angle(source))
    phase -= phase[0]
    return np.column_stack([np.r_[0.0, amplitude], np.r_[gain[0], gain], np.r_[0.0, phase]])


def write_table(path, table):
    np.savetxt(path, table, fmt="%.17g", header="amplitude_v gain phase_rad")


def envelope_dbm(samples):
    """Average power of a complex envelope in peak volts, into 50 ohm."""
    return float(rf.dbm(np.mean(rf.load_power(samples))))


def amplitude_for(power_dbm):
    return np.sqrt(2 * rf.Z0 * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


# MODEL FIGURES

def model_compression(bench, table_path, table):
    """(input, output) 1 dB points of the model from a tone sweep in fine steps inside the table."""
    # The model takes |x| as a square root, which can land an ulp past the last row.
    top = table[-1, 0] * (1 - 1e-9)
    levels = np.arange(-SWEEP_SPAN_DB, 0.0, SWEEP_STEP_DB)
    amplitude = top * 10 ** (np.r_[levels, 0.0] / 20)
    output = bench.run(table_path, amplitude)
    return rf.compression_point(rf.dbm(rf.load_power(amplitude)), rf.dbm(rf.load_power(output)))


def drive(bench, table_path, unit_signal, target_dbm, small_signal_gain_db):
    """Scales the signal until the model's average output power is within DRIVE_TOLERANCE_DB of target_dbm."""
    input_dbm = target_dbm - small_signal_gain_db
    tried = []
    for _ in range(DRIVE_RUNS):
        samples = unit_signal * amplitude_for(input_dbm)
        output = bench.run(table_path, samples)
        output_dbm = envelope_dbm(output)
        miss = target_dbm - output_dbm
        if abs(miss) <= DRIVE_TOLERANCE_DB:
            return samples, output, len(tried) + 1
        slope = 1.0
        if tried:
            previous_in, previous_out = tried[-1]
            slope = np.clip((output_dbm - previous_out) / (input_dbm - previous_in), 0.2, 2.0)
        tried.append((input_dbm, output_dbm))
        input_dbm += miss / slope
    raise rf.MeasureError(f"the OFDM output stayed {miss:+.3f} dB from its target after {DRIVE_RUNS} model runs")


def write_spectrum(path, frequency, density):
    """Frequency and PSD of a peak-volt envelope, in dBm/Hz into 50 ohm."""
    level = rf.dbm(np.maximum(density, 1e-300) / (2 * rf.Z0))
    np.savetxt(path, np.column_stack([frequency, level]), fmt="%.9g", header="frequency_hz psd_dbm_per_hz")


# ENTRY POINT

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    rf.add_sweep_arguments(parser)
    parser.add_argument("--vdd", type=float, help="supply voltage, V (default SIGNOFF_VDD)")
    parser.add_argument("--out", help="folder for the table and spectra (default SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    out = Path(args.out or folder)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or vdd <= 0:
        raise rf.MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    if args.steps < 3:
        raise rf.MeasureError(f"{args.steps} power steps are too few for a table")

    # TRANSISTOR TONE
    data = rf.read_wrdata(os.path.join(folder, args.file), ["vs", "vo", "isup"])
    source, load, supply = tone_steps(data, args.freq, args.first, args.step, args.settle, args.steps)
    table = fit_table(source, load)
    source_dbm = rf.dbm(rf.available_power(source))
    load_dbm = rf.dbm(rf.load_power(load))
    transistor_in, transistor_out = rf.compression_point(source_dbm, load_dbm)
    if source_dbm[-1] < transistor_in + REACH_DB:
        raise rf.MeasureError(f"the tone sweep ends at {source_dbm[-1]:.2f} dBm, {source_dbm[-1] - transistor_in:.2f} dB "
                              f"past its input 1 dB point of {transistor_in:.2f} dBm, short of {REACH_DB} dB")
    out.mkdir(parents=True, exist_ok=True)
    table_path = out / "model_table.txt"
    write_table(table_path, table)

    with tempfile.TemporaryDirectory(prefix="pa_model_") as scratch:
        bench = ModelBench(scratch)

        # MODEL TONE
        model_in, model_out = model_compression(bench, table_path, table)

        # OFDM
        unit_signal = ofdm.signal_samples()
        gain_db = 20 * np.log10(table[0, 1])
        samples, output, runs = drive(bench, table_path, unit_signal, model_out - BACKOFF_DB, gain_db)

    frequency, input_density = acpr.spectrum(samples, ofdm.SAMPLE_RATE)
    _, output_density = acpr.spectrum(output, ofdm.SAMPLE_RATE)
    input_ratio = acpr.acpr(frequency, input_density)
    output_ratio = acpr.acpr(frequency, output_density)
    write_spectrum(out / "model_spectrum_input.txt", frequency, input_density)
    write_spectrum(out / "model_spectrum_output.txt", frequency, output_density)

    # Quasi-static estimate from the supply current of the tone steps at each sample's amplitude
    pdc = vdd * np.mean(np.interp(np.abs(samples), table[1:, 0], supply))
    output_dbm = envelope_dbm(output)

    figures = {
        "op1db_dbm": model_out,
        "op1db_transistor_dbm": transistor_out,
        "op1db_error_db": abs(model_out - transistor_out),
        "ip1db_dbm": model_in,
        "ip1db_transistor_dbm": transistor_in,
        "acpr_dbc": output_ratio["worst"],
        "acpr_lower_dbc": output_ratio["lower"],
        "acpr_upper_dbc": output_ratio["upper"],
        "acpr_input_dbc": input_ratio["worst"],
        "gain_ss_db": gain_db,
        "papr_db": ofdm.papr_db(samples),
        "peak_share_of_table": np.abs(samples).max() / table[-1, 0],
        "pin_avg_dbm": envelope_dbm(samples),
        "pout_avg_dbm": output_dbm,
        "pdc_ofdm_mw": 1e3 * pdc,
        "efficiency_ofdm_pct": 100 * 10 ** ((output_dbm - 30) / 10) / pdc,
        "sweep_past_ip1db_db": source_dbm[-1] - transistor_in,
        "drive_runs": runs,
        "table_rows": len(table),
    }
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        raise rf.MeasureError(f"non-finite figure {', '.join(broken)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"model: {error}")
