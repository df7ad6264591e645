#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
DESIGN = ["rtl/trim_sar.sv", "rtl/code_override.sv", "rtl/trim_logic.sv"]
BUDGET_NS = 63   # analog settling that the trim timing allows
LATE_NS = 71     # just past the falling-edge capture at 70 ns, so it must fail


class BenchError(RuntimeError):
    pass


# SIMULATOR CALLS

def call(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} can't run: {error}") from None


def compile_bench(top, root, folder):
    image = Path(folder) / f"{top}.vvp"
    sources = [BENCH / f"{top}.sv", *(Path(root) / name for name in DESIGN)]
    run = call(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)])
    # Icarus reports unsupported constructs as "sorry" and may still write an image.
    if run.returncode != 0 or re.search(r"error|sorry", run.stderr, re.I):
        raise BenchError(f"iverilog failed on {top}:\n{run.stderr}")
    return image


def simulate(image, *plusargs):
    run = call(["vvp", "-n", str(image), *plusargs])
    if run.returncode != 0 or re.search(r"error|fatal", run.stderr, re.I):
        raise BenchError(f"vvp {Path(image).name} failed with exit code {run.returncode}:\n"
                         f"{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


# SUMMARY LINES

def read_count(text, name):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines start with '{name}'")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise BenchError(f"garbled summary line {lines[0]!r}")
    return int(match[1])


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


# BENCH

def run_bench(folder, root=ROOT, late_ns=LATE_NS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loop = compile_bench("tb_logic", root, folder)
    power_up = compile_bench("tb_reset", root, folder)

    budget = simulate(loop, f"+settle_ns={BUDGET_NS}")
    late = simulate(loop, f"+settle_ns={late_ns}")
    reset = simulate(power_up)
    (folder / "budget.log").write_text(budget)
    (folder / "late.log").write_text(late)
    (folder / "reset.log").write_text(reset)

    report = failure_lines(budget) + failure_lines(reset)
    failures = read_count(budget, "failures")
    late_failures = read_count(late, "failures")
    if late_failures == 0:
        failures += 1
        report.append(f"FAIL the bench passed with {late_ns} ns settling, so it no longer sees a late decision")
    return {"failures": failures, "late_settling_failures": late_failures,
            "reset_unknowns": read_count(reset, "reset_unknowns"), "report": report}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("run_logic.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = run_bench(folder)
    except BenchError as error:
        print(f"run_logic.py: {error}", file=sys.stderr)
        return 1
    for line in result["report"]:
        print(line)
    for name in ("late_settling_failures", "failures", "reset_unknowns"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
