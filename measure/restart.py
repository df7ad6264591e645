"""Restart time, codes and currents from the restart bench's measured values."""

import argparse
import os
import sys

import rf
import trim

BITS = tuple(f"bit{k}" for k in range(5))
NAMES = ("vdd_level", "t_done", "t_trim", "t_restart_done", "iq", "iq_replica_on", *BITS, *(f"restart_{bit}" for bit in BITS))


def figures(values):
    if not values["t_done"] < values["t_trim"] < values["t_restart_done"]:
        raise rf.MeasureError(f"edges out of order: DONE at {values['t_done']:.4g} s, TRIM at "
                              f"{values['t_trim']:.4g} s, DONE again at {values['t_restart_done']:.4g} s")
    signed = 100 * (values["iq"] - trim.TARGET) / trim.TARGET
    return {
        "code": trim.read_code(values),
        "restart_code": trim.read_code(values, "restart_bit"),
        "done_cycles": (values["t_restart_done"] - values["t_trim"]) / trim.PERIOD,
        "iq_ma": 1e3 * values["iq"],
        "iq_error_signed_pct": signed,
        "iq_error_pct": abs(signed),
        "replica_off_step_pct": 100 * (values["iq"] - values["iq_replica_on"]) / values["iq_replica_on"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="restart_values.txt")
    args = parser.parse_args(argv)
    values = trim.read_values(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file), NAMES)
    found = figures(values)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # The figures are printed first, so that the log shows both codes.
    if found["restart_code"] != found["code"]:
        raise rf.MeasureError(f"the restart ended on code {found['restart_code']}, "
                              f"the power-up trim on {found['code']}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"restart: {error}")
