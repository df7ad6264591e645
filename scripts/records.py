#!/usr/bin/env python3
"""Runs the recorded benches that CI leaves out (the low gain step's compression and model, its gain settling,
and the two-tone comparison of transistors and model) and writes their figures with the run that made them."""
import argparse
import datetime
import subprocess
import sys
import tomllib

from crossings import PROJECT_CONFIG, ROOT, git, run_signoff, write_config

# RECORDED BENCHES
# name, settings, corners
MODEL_CELLS = next(bench["cell"] for bench in tomllib.loads(PROJECT_CONFIG.read_text())["bench"]
                   if bench["name"] == "model")
RECORDS = {
    "lowstep": [
        ("model_low", {"command": "bash benches/model.sh low", "cell": MODEL_CELLS, "minutes": 90}, ["tt", "ss", "ff"]),
        ("gain_step", {"deck": "benches/gain_step.sp", "post": "python3 measure/gain_step.py", "minutes": 90},
         ["tt", "ss", "ff"]),
    ],
    "twotone": [
        ("twotone", {"command": "bash benches/model.sh twotone", "cell": MODEL_CELLS, "minutes": 90}, ["ss"]),
    ],
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("-j", "--cores", type=int, default=3)
    parser.add_argument("--corner", help="only these corners, comma-separated")
    arguments = parser.parse_args()
    work = ROOT / "build" / "work" / arguments.record
    results = ROOT / "build" / "records" / arguments.record
    results.mkdir(parents=True, exist_ok=True)

    commit = git("rev-parse", "HEAD").strip()
    changed = "yes" if git("status", "--short").strip() else "no"
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    config = work / f"{arguments.record}.toml"
    benches = RECORDS[arguments.record]
    write_config(config, {name: settings for name, settings, _ in benches}, [],
                 f"recorded runs of scripts/records.py {arguments.record}, which CI leaves out")

    lines = [f"# {arguments.record}", "", f"Started {started} at commit {commit}, uncommitted changes: {changed}.", ""]
    failures = 0
    for name, _, corners in benches:
        if arguments.corner:
            corners = [corner for corner in corners if corner in arguments.corner.split(",")]
            if not corners:
                continue
        code, figures = run_signoff(config, work / "sim" / name, arguments.cores, results / f"{name}.log",
                                    [name], corners)
        failures += code != 0
        lines += [f"## {name}", "", f"signoff sim exited with {code}.", "", "| Corner | Figure | Value |", "|---|---|---|"]
        lines += [f"| {corner} | {figure} | {value:.4g} |"
                  for (_, corner, figure), value in sorted(figures.items())]
        lines.append("")
    (results / "results.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
