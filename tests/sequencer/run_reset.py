import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "trim_sequencer.sv"
TESTBENCH = HERE / "reset_tb.sv"
TIMEOUT_S = 120

FIGURE = re.compile(r"^unknown_outputs = (\d+)$")
SAMPLES = re.compile(r"^# reset test: (\d+) samples$")


class ResetTestError(Exception):
    pass


def parse_output(text):
    """Unknown output bits and the lines that name them, from the testbench's printout."""
    figures = []
    samples = []
    names = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("unknown_outputs"):
            match = FIGURE.match(line)
            if not match:
                raise ResetTestError(f"garbled figure line: {line!r}")
            figures.append(int(match.group(1)))
        elif line.startswith("# reset test"):
            match = SAMPLES.match(line)
            if not match:
                raise ResetTestError(f"garbled sample line: {line!r}")
            samples.append(int(match.group(1)))
        elif line.startswith("# unknown: "):
            names.append(line[len("# unknown: "):])

    if len(figures) != 1:
        raise ResetTestError(f"expected one unknown_outputs line, found {len(figures)}")
    if len(samples) != 1 or samples[0] == 0:
        raise ResetTestError("the testbench sampled no outputs")
    if figures[0] != len(names):
        raise ResetTestError(f"unknown_outputs {figures[0]} but {len(names)} outputs named")
    return figures[0], names


def work_directory():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return Path(tempfile.mkdtemp(prefix="sequencer_reset_"))


def run(command, work, log_name):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetTestError(f"{command[0]} did not run ({error})") from error
    (work / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    work = work_directory()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    try:
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_tb", "-o", str(image), str(TESTBENCH), str(RTL)],
            work, "compile.log")
        output = run(["vvp", "-n", str(image)], work, "run.log")
        unknown, names = parse_output(output)
    except ResetTestError as error:
        print(f"sequencer reset test: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(f"# unknown after reset: {name}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
