import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "sequencer"))
import run_bench  # noqa: E402
import run_reset  # noqa: E402
from run_bench import BenchError  # noqa: E402
from run_reset import ResetTestError  # noqa: E402

NAMES = ["clean", "weak"]


def check(name, passed, detail=""):
    return {"name": name, "passed": passed, "detail": detail}


def write_checks(path, cases):
    path.write_text(json.dumps({"table": {}, "cases": cases}))
    return path


def case(checks, finished=True):
    return {"about": "", "finished": finished, "checks": checks}


def write_xml(path, failed=()):
    tests = "".join(
        f'<testcase classname="sequencer_screen" name="{name}">'
        + ('<failure message="failed checks" />' if name in failed else "") + "</testcase>"
        for name in NAMES)
    path.write_text(f'<testsuites><testsuite name="sequencer_screen">{tests}</testsuite></testsuites>')
    return path


# CHECK LOG

def test_failed_checks_are_counted(tmp_path):
    path = write_checks(tmp_path / "c.json", {
        "clean": case([check("code", True), check("found", False, "found 0, expected 1")]),
        "weak": case([check("code", False, "code 2, expected 3"), check("busy", False)]),
    })
    failed = run_bench.read_checks(path, NAMES)
    assert failed == [("clean", "found", "found 0, expected 1"), ("weak", "code", "code 2, expected 3"),
                      ("weak", "busy", "")]


def test_missing_check_log_fails(tmp_path):
    with pytest.raises(BenchError, match="did not run"):
        run_bench.read_checks(tmp_path / "none.json", NAMES)


def test_garbled_check_log_fails(tmp_path):
    path = tmp_path / "c.json"
    path.write_text('{"cases": {"clean": ')
    with pytest.raises(BenchError, match="garbled"):
        run_bench.read_checks(path, NAMES)


@pytest.mark.parametrize("cases", [
    {"clean": case([check("code", True)])},
    {"clean": case([check("code", True)]), "weak": case([check("code", True)], finished=False)},
    {"clean": case([check("code", True)]), "weak": case([])},
    {"clean": case([check("code", True)]), "weak": case([{"name": "code", "passed": "yes"}])},
    {"clean": case([check("code", True)]), "weak": case([check("code", True)]), "extra": case([check("x", True)])},
])
def test_incomplete_check_log_fails(tmp_path, cases):
    with pytest.raises(BenchError):
        run_bench.read_checks(write_checks(tmp_path / "c.json", cases), NAMES)


# RESULTS FILE

def test_results_file_verdicts(tmp_path):
    outcome = run_bench.read_results_xml(write_xml(tmp_path / "r.xml", failed={"weak"}))
    assert outcome == {"clean": False, "weak": True}


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no results file"):
        run_bench.read_results_xml(tmp_path / "none.xml")


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "r.xml"
    path.write_text("<testsuites><testsuite><testcase name=")
    with pytest.raises(BenchError, match="garbled"):
        run_bench.read_results_xml(path)
    path.write_text("<testsuites></testsuites>")
    with pytest.raises(BenchError, match="no test"):
        run_bench.read_results_xml(path)


def test_log_and_results_agree(tmp_path):
    checks = write_checks(tmp_path / "c.json", {"clean": case([check("code", True)]),
                                                "weak": case([check("code", False)])})
    failed = run_bench.count_failures(checks, write_xml(tmp_path / "r.xml", failed={"weak"}), NAMES)
    assert len(failed) == 1


def test_crashed_test_fails(tmp_path):
    checks = write_checks(tmp_path / "c.json", {"clean": case([check("code", True)]),
                                                "weak": case([check("code", True)])})
    with pytest.raises(BenchError, match="disagree"):
        run_bench.count_failures(checks, write_xml(tmp_path / "r.xml", failed={"clean"}), NAMES)


# RESET TEST PRINTOUT

def test_reset_printout():
    text = "# unknown: code[1]\n# unknown: found\n# reset test: 49 samples\nunknown_outputs = 2\n"
    assert run_reset.parse_output(text) == (2, ["code[1]", "found"])
    assert run_reset.parse_output("# reset test: 49 samples\nunknown_outputs = 0\n") == (0, [])


@pytest.mark.parametrize("text", [
    "",
    "# reset test: 49 samples\n",
    "# reset test: 49 samples\nunknown_outputs = x\n",
    "# reset test: 49 samples\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "# reset test: 0 samples\nunknown_outputs = 0\n",
    "unknown_outputs = 0\n",
    "# unknown: found\n# reset test: 49 samples\nunknown_outputs = 0\n",
])
def test_bad_reset_printout_fails(text):
    with pytest.raises(ResetTestError):
        run_reset.parse_output(text)
