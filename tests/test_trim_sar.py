import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
sys.path.insert(0, str(BENCH))

from run_logic import BUDGET_NS, BenchError, read_count, run_bench, simulate  # noqa: E402

RUNNER = BENCH / "run_logic.py"
PLANTED_FAULT = ROOT / "tests" / "faults" / "cmp_rising_edge.patch"
REP_EN_EARLY = ROOT / "tests" / "faults" / "rep_en_early.patch"
STALE_CMP = ROOT / "tests" / "cases" / "stale_cmp.patch"
SEARCHES = 90 + 8 * 8 + 8 * 5   # every target in three tables, eight runs of the six sequences and of the GAIN_LO cases


def copy_project(folder, patch=None):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(BENCH, folder / "benches" / "logic", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    return folder


def start_runner(runner, signoff_dir):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(runner)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.fixture(scope="session")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return folder, start_runner(RUNNER, folder)


# BENCH ON THE DESIGN

def test_runner_prints_figures(clean_run):
    _, run = clean_run
    assert run.returncode == 0, run.stderr
    assert read_count(run.stdout, "failures") == 0
    assert read_count(run.stdout, "reset_unknowns") == 0
    assert read_count(run.stdout, "late_settling_failures") > 0
    assert "FAIL" not in run.stdout


def test_budget_settling_checks_every_search(clean_run):
    folder, _ = clean_run
    log = (folder / "budget.log").read_text()
    searches, decisions = map(int, re.search(r"checked (\d+) searches and (\d+) decisions", log).groups())
    assert searches == SEARCHES
    assert decisions >= 5 * SEARCHES
    assert read_count(log, "failures") == 0


def test_late_settling_lands_on_wrong_codes(clean_run):
    folder, _ = clean_run
    log = (folder / "late.log").read_text()
    assert read_count(log, "failures") > 0
    assert re.search(r"every target, table \d+, target \d+: landed on code", log)


def test_reset_run_finishes_a_search(clean_run):
    folder, _ = clean_run
    log = (folder / "reset.log").read_text()
    assert "code 12, DONE 1 and REP_EN 0 at the end" in log
    assert read_count(log, "reset_unknowns") == 0


def test_gain_lo_moves_only_outside_searches(clean_run):
    folder, _ = clean_run
    log = (folder / "budget.log").read_text()
    edges, changes = map(int, re.search(r"GAIN_LO moved (\d+) times, (\d+) times at the latch output", log).groups())
    assert edges > 200
    assert 0 < changes < edges / 2


def test_lost_sensitivity_is_a_failure(tmp_path):
    result = run_bench(tmp_path, late_ns=BUDGET_NS)
    assert result["late_settling_failures"] == 0
    assert result["failures"] == 1
    assert "no longer sees a late decision" in result["report"][-1]


# DESIGNS THAT MUST FAIL

@pytest.mark.parametrize("patch, message", [
    (PLANTED_FAULT, "landed on code"),
    (STALE_CMP, "landed on code"),
    (REP_EN_EARLY, "REP_EN 0 at the capture for bit 0"),
], ids=["cmp_rising_edge", "stale_cmp", "rep_en_early"])
def test_patched_design_fails(tmp_path, patch, message):
    root = copy_project(tmp_path / "copy", patch)
    result = run_bench(tmp_path / "run", root=root)
    assert result["failures"] > 0
    assert result["reset_unknowns"] == 0
    assert any(message in line for line in result["report"])


# REP_EN as NOT DONE rises with the restart edge, 70 ns before the first capture.
def test_replica_raised_with_the_restart_fails(tmp_path):
    root = copy_project(tmp_path / "copy")
    design = root / "rtl" / "trim_sar.sv"
    text = design.read_text()
    assert text.count("~done | trim_start |") == 1
    design.write_text(text.replace("~done | trim_start |", "~done |"))
    result = run_bench(tmp_path / "run", root=root)
    assert result["failures"] > 0
    assert all("REP_EN high for only 70.0 ns at the capture for bit 4" in line for line in result["report"])


# RUNNER FAILURES

def test_compile_error_exits_nonzero(tmp_path):
    root = copy_project(tmp_path / "copy")
    design = root / "rtl" / "trim_sar.sv"
    design.write_text(design.read_text()[:-200])
    with pytest.raises(BenchError, match="iverilog failed"):
        run_bench(tmp_path / "run", root=root)
    run = start_runner(root / "benches" / "logic" / "run_logic.py", tmp_path / "command")
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_missing_signoff_dir_exits_nonzero():
    run = start_runner(RUNNER, None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


def test_vvp_crash_raises(tmp_path):
    image = tmp_path / "broken.vvp"
    image.write_text("#! /usr/bin/vvp\n:garbage\n")
    with pytest.raises(BenchError, match="vvp broken.vvp failed"):
        simulate(image)


def test_missing_summary_raises(clean_run):
    folder, _ = clean_run
    text = simulate(folder / "tb_logic.vvp")
    assert "no +settle_ns" in text
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        read_count(text, "failures")


@pytest.mark.parametrize("text", ["failures = 3x", "failures = ", "failures=2", "failures = -1",
                                  "failures = 1\nfailures = 0"])
def test_garbled_summary_raises(text):
    with pytest.raises(BenchError):
        read_count(text, "failures")
