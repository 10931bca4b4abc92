import json
import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

from sequencer_cases import CASE_NAMES, TABLE  # noqa: E402

RTL = ROOT / "rtl" / "trim_sequencer.sv"
TOP = "trim_sequencer"
TEST_MODULE = "sequencer_screen"
COCOTB_SEED = 1


class BenchError(Exception):
    pass


# RESULTS

def read_checks(path, case_names=CASE_NAMES):
    """Failed checks as (case, check, detail), from the log that the cocotb module writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no check log, so the bench did not run")
    try:
        record = json.loads(path.read_text())
        cases = record["cases"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: check log is garbled ({error})") from error
    if not isinstance(cases, dict):
        raise BenchError(f"{path}: check log is garbled (cases is not an object)")

    missing = [name for name in case_names if name not in cases]
    if missing:
        raise BenchError(f"{path}: cases never ran: {', '.join(missing)}")
    unknown = [name for name in cases if name not in case_names]
    if unknown:
        raise BenchError(f"{path}: cases not in the case list: {', '.join(unknown)}")

    failed = []
    for name in case_names:
        entry = cases[name]
        if not isinstance(entry, dict) or entry.get("finished") is not True:
            raise BenchError(f"{path}: case {name} did not finish")
        checks = entry.get("checks")
        if not isinstance(checks, list) or not checks:
            raise BenchError(f"{path}: case {name} holds no checks")
        for check in checks:
            if (not isinstance(check, dict) or not isinstance(check.get("name"), str)
                    or not isinstance(check.get("passed"), bool)):
                raise BenchError(f"{path}: case {name} holds a garbled check {check!r}")
            if not check["passed"]:
                failed.append((name, check["name"], check.get("detail", "")))
    return failed


def read_results_xml(path):
    """Test name to whether it failed, from cocotb's xUnit results."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results file, so the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: results file is garbled ({error})") from error

    outcome = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path}: a test case has no name")
        if testcase.find("skipped") is not None:
            raise BenchError(f"{path}: test {name} was skipped")
        outcome[name] = testcase.find("failure") is not None or testcase.find("error") is not None
    if not outcome:
        raise BenchError(f"{path}: results file lists no test")
    return outcome


def count_failures(checks_path, results_path, case_names=CASE_NAMES):
    failed = read_checks(checks_path, case_names)
    outcome = read_results_xml(results_path)

    missing = [name for name in case_names if name not in outcome]
    if missing:
        raise BenchError(f"{results_path}: no result for {', '.join(missing)}")

    # A test that failed in the simulator with no failed check behind it crashed.
    failing_cases = {case for case, _, _ in failed}
    for name in case_names:
        if outcome[name] != (name in failing_cases):
            raise BenchError(f"test {name}: the simulator's verdict and the check log disagree")
    return failed


# SIMULATION

def work_directory():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return Path(tempfile.mkdtemp(prefix="sequencer_bench_"))


def simulate(work):
    from cocotb_tools.runner import get_runner

    build = work / "sim_build"
    checks = work / "sequencer_checks.json"
    results = work / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 always=True, log_file=work / "build.log")
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=work,
                results_xml=str(results), seed=COCOTB_SEED, log_file=work / "sim.log",
                extra_env={"SEQUENCER_CHECKS": str(checks),
                           "SEQUENCER_TABLE": os.environ.get("SEQUENCER_TABLE", str(TABLE))})
    return checks, results


def main():
    work = work_directory()
    work.mkdir(parents=True, exist_ok=True)
    try:
        checks, results = simulate(work)
        failed = count_failures(checks, results)
    except (BenchError, RuntimeError, SystemExit, OSError) as error:
        print(f"sequencer bench: {error} (logs in {work})", file=sys.stderr)
        return 1

    record = json.loads(checks.read_text())
    table = record.get("table") or {}
    print(f"# dies drawn from the {table.get('corner')} table at {table.get('supply_v', 0):.3f} V "
          f"({table.get('made_by')})")
    for case, check, detail in failed:
        # A stray "=" would read as a figure
        print(f"# miss: {case}: {check}: {detail}".replace("=", ":"))
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
