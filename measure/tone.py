"""Small-signal gain of one 2.5 GHz tone window: prints gain_db."""

import argparse
import os
import sys

import rf


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="tone.txt")
    parser.add_argument("--freq", type=float, default=2.5e9)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args(argv)
    data = rf.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file), ["vs", "vo"])
    source = rf.phasor(data["time"], data["vs"], args.freq, args.start, args.stop)
    load = rf.phasor(data["time"], data["vo"], args.freq, args.start, args.stop)
    print(f"gain_db = {float(rf.dbm(rf.load_power(load)) - rf.dbm(rf.available_power(source))):.4f}")


if __name__ == "__main__":
    try:
        main()
    except rf.MeasureError as error:
        sys.exit(f"tone: {error}")
