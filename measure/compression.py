"""Compression and PAE from a stepped 2.5 GHz tone: prints op1db_dbm, pae_pct and the stress figures."""

import argparse
import os
import sys

import numpy as np

import rf


def sweep(data, frequency, first, step, settle, steps, vdd):
    """Per power step: available and delivered input power, output power and DC power, in W."""
    rows = []
    for start, stop in rf.step_windows(first, step, settle, steps):
        source = rf.phasor(data["time"], data["vs"], frequency, start, stop)
        port_v = rf.phasor(data["time"], data["vi"], frequency, start, stop)
        port_i = rf.phasor(data["time"], data["ii"], frequency, start, stop)
        load = rf.phasor(data["time"], data["vo"], frequency, start, stop)
        supply = rf.mean_over(data["time"], data["isup"], start, stop)
        rows.append((rf.available_power(source), 0.5 * (port_v * np.conj(port_i)).real, rf.load_power(load), vdd * supply))
    return np.array(rows)


def window_peak(data, name, first, stop):
    inside = (data["time"] >= first) & (data["time"] <= stop)
    return float(np.max(np.abs(data[name][inside])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    rf.add_sweep_arguments(parser)
    parser.add_argument("--stress", nargs="*", default=[], help="columns whose peak magnitude is printed, in V")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise rf.MeasureError("SIGNOFF_VDD is not set")
    data = rf.read_wrdata(path, ["vs", "vi", "ii", "vo", "isup", "pw", *args.stress])
    table = sweep(data, args.freq, args.first, args.step, args.settle, args.steps, vdd)
    available, delivered, output, dc = table.T
    pin_db, pout_db = rf.dbm(available), rf.dbm(output)
    p1_in, p1_out = rf.compression_point(pin_db, pout_db)
    pae = 100 * (output - delivered) / dc
    print(f"gain_ss_db = {pout_db[0] - pin_db[0]:.4f}")
    print(f"ip1db_dbm = {p1_in:.4f}")
    print(f"op1db_dbm = {p1_out:.4f}")
    print(f"pae_pct = {rf.at_input(pin_db, pae, p1_in):.4f}")
    print(f"pdc_p1db_mw = {1e3 * rf.at_input(pin_db, dc, p1_in):.4f}")
    end = args.first + args.steps * args.step
    ripple = [np.ptp(data["pw"][(data["time"] >= start) & (data["time"] <= stop)])
              for start, stop in rf.step_windows(args.first, args.step, args.settle, args.steps)]
    print(f"pw_ripple_mv = {1e3 * max(ripple):.4f}")
    for name in args.stress:
        print(f"{name}_peak_v = {window_peak(data, name, args.first, end):.4f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"compression: {error}")
