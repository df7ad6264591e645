#!/usr/bin/env python3
import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT_CONFIG = ROOT / "signoff" / "cumbodytrim.toml"
LIMITS = ROOT / "signoff" / "cumbodytrim.limits.toml"

# CROSSINGS
# name, nominal corner it starts from, settings moved, description
CROSSINGS = [
    ("ss_cold", "ss", {"temp": -40}, "slow process, cold"),
    ("ff_hot_low", "ff", {"temp": 85, "vdd": 1.62}, "fast process, hot, low supply"),
    ("ss_rc_low", "ss", {"res": "low", "cap": "low"}, "slow transistors, low R and C"),
    ("ff_rc_high", "ff", {"res": "high", "cap": "high"}, "fast transistors, high R and C"),
]
NOMINAL = ["tt", "ss", "ff"]

# BENCHES
SIGNOFF_BENCHES = {
    "replica": "benches/replica.sp",
    "comparator": "benches/comparator.sp",
    "buffer_loop": "benches/buffer_loop.sp",
    "pwell": "benches/pwell.sp",
    "mirror": "benches/mirror.sp",
    "preamp_ac": "benches/preamp_ac.sp",
}
DAC_DECK = "benches/dac_transfer.sp"
DAC_TEMPLATE_BENCH = "pwell"  # holds every cell that the DAC deck needs
DAC_CORNERS = ["ss_cold", "ss"]

# FIGURES
# block, bench, figure, least, greatest, judged against
FIGURES = [
    ("bias_mirror", "mirror", "icmp_error_pct", -1, 1, "reference copy budget, within 1%"),
    ("bias_mirror", "mirror", "ibuf_error_pct", None, None, "printed"),
    ("bias_mirror", "mirror", "icomp_error_pct", None, None, "printed"),
    ("bias_mirror", "mirror", "ilad_error_pct", None, None, "printed"),
    ("bias_mirror", "mirror", "vg_v", None, None, "printed"),
    ("bias_mirror", "mirror", "vbn_v", None, None, "printed"),
    ("bias_mirror", "mirror", "vcas_v", None, None, "printed"),
    ("preamp", "preamp_ac", "gain_db", 6, None, "preamp budget, at least 6 dB at 2.7 GHz"),
    ("preamp", "preamp_ac", "gain_low_db", None, None, "printed"),
    ("preamp", "preamp_ac", "idd_ma", None, None, "printed"),
    ("pa_core", "replica", "ratio_error_pct", -0.4, 0.4, "systematic share of the replica budget, 0.4%"),
    ("pa_core", "replica", "i_main_ma", None, None, "printed"),
    ("trim_comparator", "comparator", "offset_pct", -2, 2, "comparator_offset row, within 2%"),
    ("trim_comparator", "comparator", "delay_ns", None, 25, "decision budget, 25 ns"),
    ("trim_comparator", "comparator", "trip_ma", None, None, "printed"),
    ("trim_comparator", "comparator", "hysteresis_mv", None, None, "printed"),
    ("bb_buffer", "buffer_loop", "pm_deg", 45, None, "buffer_phase_margin row, at least 45 deg"),
    ("bb_buffer", "buffer_loop", "settle_ns", None, 35, "settling budget, 35 ns"),
    ("bb_buffer", "buffer_loop", "dc_error_mv", None, None, "printed"),
    ("bb_ladder", "pwell", "pw_v", None, 0.4, "ladder budget, full scale at most 0.4 V"),
    ("pa_core", "pwell", "diode_ua", None, None, "printed"),
]
DAC_FIGURES = [
    ("bb_ladder", "dac_transfer", "codes", 32, 32, "every code has an operating point"),
    ("bb_ladder", "dac_transfer", "monotonic", 1, None, "ladder budget, monotonic"),
    ("bb_ladder", "dac_transfer", "full_scale_v", None, 0.4, "ladder budget, full scale at most 0.4 V"),
    ("bb_ladder", "dac_transfer", "pw_code0_v", None, None, "printed"),
    ("bb_ladder", "dac_transfer", "pw_code31_v", None, None, "printed"),
    ("bb_ladder", "dac_transfer", "lsb_mv", None, None, "printed"),
    ("bb_ladder", "dac_transfer", "min_step_mv", 0, None, "ladder budget, monotonic"),
    ("bb_ladder", "dac_transfer", "max_step_mv", None, None, "printed"),
    ("bb_buffer", "dac_transfer", "buffer_error_mv", None, None, "printed"),
    ("pa_core", "dac_transfer", "iq_code0_ma", None, 16, "trim reach, 16 mA at or above code 0"),
    ("pa_core", "dac_transfer", "iq_code31_ma", 16, None, "trim reach, 16 mA at or below code 31"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def write_config(path, benches, crossings, purpose):
    """A configuration of kind models with the project's cells and no limits; benches maps a name to its settings."""
    project = tomllib.loads(PROJECT_CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}

    lines = [f'kind = {toml_value(limits["kind"])}', f'kit = {toml_value(limits["kit"])}', ""]
    lines += ["[models]", f"no_liberty = {toml_value(purpose)}", ""]
    for name in NOMINAL:
        lines += corner_lines(dict(corners[name]))
    for name, base, moved, _ in crossings:
        corner = dict(corners[base])
        corner.update(moved)
        corner["name"] = name
        lines += corner_lines(corner)

    # Library, cell and spice settings are copied from the project's configuration, without its
    # limits, so that the drawn blocks run their extractions here too.
    for table in ("library", "spice"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in project[table].items()]
        lines.append("")
    for cell in project.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    for bench, settings in benches.items():
        lines += ["[[bench]]", f'name = "{bench}"']
        lines += [f"{key} = {toml_value(value)}" for key, value in settings.items()] + [""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return corners


def corner_lines(corner):
    lines = ["[[corner]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    return lines + [""]


def run_signoff(config, out, cores, log, benches, corners):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches,
               "--corner", ",".join(corners), "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)

    # Figures as signoff reports them: "BENCH CORNER: name=value, ..."
    figures = {}
    pattern = re.compile(r"^(\w+) (\w+): (.*)$")
    for line in result.stdout.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in benches:
            continue
        for name, value in re.findall(rf"(\w+)=({NUMBER}|nan|inf)(?=,|$)", match.group(3)):
            figures[(match.group(1), match.group(2), name)] = float(value)
    return result.returncode, figures


def run_dac(sim_out, work, corner):
    template_folder = sim_out / "spec" / DAC_TEMPLATE_BENCH / corner
    template = template_folder / "run.sp"
    if not template.exists():
        return None, f"no {DAC_TEMPLATE_BENCH} deck at {corner} to take the models from"

    # Models and settings from signoff's own deck, then the DAC deck without its title and end.
    header = []
    for line in template.read_text().splitlines():
        header.append(line)
        if line.strip().lower() == ".include cells.spice":
            break
    else:
        return None, f"{template} has no cells include"
    body = (ROOT / DAC_DECK).read_text().splitlines()
    body = [line for line in body[1:] if line.strip().lower() != ".end"]

    # signoff's own ngspice settings (HSPICE compatibility among them) change the kit's results.
    spiceinit = sim_out / "spice" / ".spiceinit"
    if not spiceinit.exists():
        return None, f"no ngspice settings at {spiceinit}"

    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    (folder / "cells.spice").write_text((template_folder / "cells.spice").read_text())
    (folder / "run.sp").write_text("\n".join(header + body + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"ngspice exited with {result.returncode} at {corner}"
    if re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        return None, f"ngspice reported an error at {corner}"

    figures = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER}|nan|inf)\s*$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures, None


def verdict(value, least, greatest):
    if value is None:
        return "no figure"
    if least is None and greatest is None:
        return ""
    if value != value:
        return "missed"
    if least is not None and value < least:
        return "missed"
    if greatest is not None and value > greatest:
        return "missed"
    return "met"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/work/crossings")
    parser.add_argument("--results", default="build/crossings")
    parser.add_argument("-j", "--cores", type=int, default=3)
    arguments = parser.parse_args()
    work = ROOT / arguments.work
    results = ROOT / arguments.results
    results.mkdir(parents=True, exist_ok=True)

    # RUN RECORD
    commit = git("rev-parse", "HEAD").strip()
    status = git("status", "--short")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    (results / "run.txt").write_text(
        f"command: {' '.join(sys.argv)}\nstarted: {started}\ncommit: {commit}\n"
        f"uncommitted changes: {'yes' if status.strip() else 'no'}\n{status}")

    # SIGNOFF BENCHES
    config = work / "crossings.toml"
    corners = write_config(config, {bench: {"deck": deck} for bench, deck in SIGNOFF_BENCHES.items()}, CROSSINGS,
                           "scratch runs of the short benches at the crossings, judged by scripts/crossings.py")
    sim_out = work / "sim"
    code, figures = run_signoff(config, sim_out, arguments.cores, results / "signoff.log", list(SIGNOFF_BENCHES),
                                NOMINAL + [name for name, *_ in CROSSINGS])
    problems = [] if code == 0 else [f"signoff sim exited with {code}"]

    # DAC TRANSFER
    dac = {}
    for corner in DAC_CORNERS:
        found, problem = run_dac(sim_out, work / "dac_transfer", corner)
        if problem:
            problems.append(problem)
        for name, value in (found or {}).items():
            dac[(corner, name)] = value

    # JUDGEMENT
    rows = []
    for name, base, _, description in CROSSINGS:
        for block, bench, figure, least, greatest, basis in FIGURES + DAC_FIGURES:
            if bench == "dac_transfer":
                if name not in DAC_CORNERS:
                    continue
                value = dac.get((name, figure))
                nominal = dac.get((base, figure))
            else:
                value = figures.get((bench, name, figure))
                nominal = figures.get((bench, base, figure))
            rows.append({
                "crossing": name, "description": description, "nominal_corner": base,
                "block": block, "bench": bench, "figure": figure,
                "value": value, "nominal": nominal, "least": least, "greatest": greatest,
                "verdict": verdict(value, least, greatest), "basis": basis,
            })
            if value is None:
                problems.append(f"{bench}.{figure} gave no figure at {name}")
            if nominal is None:
                problems.append(f"{bench}.{figure} gave no figure at {base}")

    with open(results / "results.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # DAC TRANSFER TABLE
    with open(results / "dac_transfer.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code"] + DAC_CORNERS)
        for step in range(32):
            writer.writerow([step] + [dac.get((corner, f"pw_code{step}_v"), "") for corner in DAC_CORNERS])

    # SUMMARY
    lines = [f"Crossings at commit {commit}, uncommitted changes: {'yes' if status.strip() else 'no'}", ""]
    for name, base, moved, description in CROSSINGS:
        corner = dict(corners[base])
        corner.update(moved)
        lines.append(f"## {name}: {description} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                     f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')})")
        lines.append("")
        lines.append(f"| Block | Bench | Figure | Result | {base} | Verdict | Judged against |")
        lines.append("|---|---|---|---|---|---|---|")
        for row in rows:
            if row["crossing"] != name:
                continue
            shown = "none" if row["value"] is None else f"{row['value']:.4g}"
            reference = "none" if row["nominal"] is None else f"{row['nominal']:.4g}"
            lines.append(f"| {row['block']} | {row['bench']} | {row['figure']} | {shown} | {reference} | "
                         f"{row['verdict']} | {row['basis']} |")
        lines.append("")
    if problems:
        lines += ["## Runs that gave no figure", ""] + [f"- {problem}" for problem in problems] + [""]
    (results / "results.md").write_text("\n".join(lines))
    print("\n".join(lines))

    missed = [row for row in rows if row["verdict"] == "missed"]
    print(f"{len(rows)} figures, {len(missed)} missed, {len(problems)} runs or figures missing")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
