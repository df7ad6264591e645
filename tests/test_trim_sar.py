import re
import shutil
import subprocess
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
DESIGN = TESTS.parent / "rtl" / "trim_sar.sv"
BENCH = TESTS / "tb_trim_sar.sv"
STALE_PATCH = TESTS / "cases" / "stale_cmp.patch"

DONE_LIMIT = 24         # clocks from the start event to DONE
RELEASE_CLOCKS = 23     # after a reset release or an override fall
TRIM_CLOCKS = 24        # after a trim edge, one more for the edge flop
TARGETS = range(1, 31)

# Release times after a rising edge, with three within 100 ps of it on each side.
PHASES_PS = [0, 20, 50, 100, 1000, 2000, 3000, 4000, 5000, 6000, 7000, 9000,
             11000, 13000, 15000, 17000, 19000, 19900, 19950, 19980]

RESULT = re.compile(
    r"RESULT case=(?P<case>search|override|retrim) target=(?P<target>\d+)"
    r" phase_ps=(?P<phase_ps>\d+) code=(?P<code>\d+) done=(?P<done>[01])"
    r" done_cycles=(?P<done_cycles>-?\d+) decisions=(?P<decisions>\d+)"
    r" stale=(?P<stale>\d+) held=(?P<held>\d+)"
    r" hold_breaks=(?P<hold_breaks>\d+) faults=(?P<faults>\d+)")


class BenchError(RuntimeError):
    pass


# RUNNER

def compile_bench(design, folder):
    image = Path(folder) / "tb_trim_sar.vvp"
    run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(BENCH), str(design)],
        capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed on {design}:\n{run.stderr}")
    return image


def parse_results(text):
    results = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = RESULT.fullmatch(line.strip())
        if match is None:
            raise BenchError(f"unparsed bench line: {line!r}")
        fields = match.groupdict()
        results.append({name: value if name == "case" else int(value)
                        for name, value in fields.items()})
    if not results:
        raise BenchError("bench printed no result line")
    return results


def run_bench(image, **plusargs):
    command = ["vvp", "-n", str(image)]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"vvp failed:\n{run.stdout}{run.stderr}")
    return parse_results(run.stdout)


def run_one(image, **plusargs):
    results = run_bench(image, **plusargs)
    if len(results) != 1:
        raise BenchError(f"expected one result line, got {len(results)}")
    return results[0]


def assert_landed(result, target, clocks):
    assert result["code"] == target
    assert result["done"] == 1
    assert result["done_cycles"] == clocks <= DONE_LIMIT
    assert result["decisions"] == 5
    assert result["stale"] == 0
    assert result["hold_breaks"] == 0
    assert result["faults"] == 0


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    return compile_bench(DESIGN, tmp_path_factory.mktemp("trim_sar"))


# SEARCH

@pytest.mark.parametrize("target", TARGETS)
def test_every_target_lands(bench, target):
    result = run_one(bench, case="search", target=target)
    assert_landed(result, target, RELEASE_CLOCKS)
    assert result["held"] > 0


def test_decision_on_previous_code_fails(tmp_path):
    design = tmp_path / "trim_sar.sv"
    shutil.copy(DESIGN, design)
    subprocess.run(["patch", "-s", "-p2", "-d", str(tmp_path), "-i", str(STALE_PATCH)],
                   check=True)
    image = compile_bench(design, tmp_path)

    results = [run_one(image, case="search", target=target) for target in TARGETS]
    assert any(result["code"] != result["target"] for result in results)
    assert any(result["stale"] > 0 for result in results)


# RESET, OVERRIDE AND RESTART

@pytest.mark.parametrize("phase_ps", PHASES_PS)
def test_reset_release_phase(bench, phase_ps):
    result = run_one(bench, case="search", target=19, phase_ps=phase_ps)
    assert_landed(result, 19, RELEASE_CLOCKS)


def test_override_holds_search(bench):
    result = run_one(bench, case="override", target=11, phase_ps=7000)
    assert result["held"] >= 40
    assert_landed(result, 11, RELEASE_CLOCKS)


def test_trim_edge_restarts(bench):
    first, second = run_bench(bench, case="retrim", target=9, retarget=22,
                              phase_ps=13000)
    assert_landed(first, 9, RELEASE_CLOCKS)
    assert second["case"] == "retrim" and second["target"] == 22
    assert_landed(second, 22, TRIM_CLOCKS)


# RUNNER FAILURES

def test_compile_failure_raises(tmp_path):
    broken = tmp_path / "trim_sar.sv"
    broken.write_text(DESIGN.read_text()[:-200])
    with pytest.raises(BenchError, match="iverilog failed"):
        compile_bench(broken, tmp_path)


def test_missing_result_raises(bench):
    with pytest.raises(BenchError, match="unparsed bench line"):
        run_bench(bench, case="unknown")
    with pytest.raises(BenchError, match="no result line"):
        parse_results("\n")


def test_garbled_result_raises():
    line = ("RESULT case=search target=5 phase_ps=0 code=5 done=1 done_cycles=23"
            " decisions=5 stale=0 held=5 hold_breaks=0 faults=0")
    assert parse_results(line)[0]["code"] == 5
    with pytest.raises(BenchError):
        parse_results(line.replace(" stale=0", ""))
    with pytest.raises(BenchError):
        parse_results(line.replace("code=5", "code=x"))
