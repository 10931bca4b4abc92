import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUNDING_NS = 2e-4                       # reports print four decimals

VIOLATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(?P<endpoint>\S+(?: \([^)]*\))?)\s+(?P<required>-?\d+\.\d+)\s+(?P<arrival>-?\d+\.\d+)"
                      r"\s+(?P<slack>-?\d+\.\d+) \((?P<verdict>MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
TABLE_LINES = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
CHECKS = {"setup": ("max_delay/setup", "max"), "hold": ("min_delay/hold", "min")}

DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise", "-fall"}
NARROWING_FLAGS = {"-data", "-clock", "-rise", "-fall"}


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# ROUTING

def route_violations(log_text, report_text):
    """The router's last count, which its DRC report must repeat marker for marker."""
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the detailed routing log has no violation count (DRT-0199)")
    final = int(counts[-1])

    markers, in_marker = 0, False
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers, in_marker = markers + 1, True
        elif line[0].isspace() and in_marker:
            continue
        else:
            raise FlowReportError(f"unparsed line in the DRC report: {line.strip()[:80]}")

    if markers != final:
        raise FlowReportError(f"the DRC report holds {markers} violations and the routing log {final}")
    return final


# DERATE

def derate_pct(sdc_text):
    """The smallest on-chip variation margin, early and late, on cell and net delays, as the SDC writer
    recorded it. A delay type or side with no derate over the whole design counts as 0 %."""
    whole, narrowed = {}, {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-") and not is_number(word)}
        if flags - DERATE_FLAGS:
            raise FlowReportError(f"unknown option in: {line.strip()}")
        factors = [float(word) for word in words[1:] if is_number(word)]
        if len(factors) != 1:
            raise FlowReportError(f"no single derate factor in: {line.strip()}")

        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags]
        if not kinds:
            if "-cell_check" in flags:
                continue
            kinds = ["cell", "net"]
        partial = "[" in line or bool(flags & NARROWING_FLAGS)

        for side in sides:
            margin = (1 - factors[0]) * 100 if side == "early" else (factors[0] - 1) * 100
            for kind in kinds:
                if partial:
                    narrowed[side, kind] = min(narrowed.get((side, kind), math.inf), margin)
                else:
                    whole[side, kind] = margin

    margins = [min(whole.get(key, 0.0), narrowed.get(key, math.inf))
               for key in [(side, kind) for side in ("early", "late") for kind in ("cell", "net")]]
    return round(min(margins), 4)


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# SLACK

def worst_slack(report_text, check):
    """The worst slack of an endpoint report (report_checks -format end) followed by report_worst_slack."""
    header, side = CHECKS[check]
    slacks, worst_lines, group = [], [], None
    for line in report_text.splitlines():
        line = line.strip()
        if not line or TABLE_LINES.match(line):
            continue
        if match := GROUP.match(line):
            if match[1] != header:
                raise FlowReportError(f"a {check} report holds the group '{line}'")
            group = match[2]
        elif match := ENDPOINT.match(line):
            if group is None:
                raise FlowReportError(f"endpoint before any path group: {line[:80]}")
            required, arrival, slack = (float(match[name]) for name in ("required", "arrival", "slack"))
            expected = required - arrival if check == "setup" else arrival - required
            if abs(expected - slack) > ROUNDING_NS:
                raise FlowReportError(f"slack {slack} does not follow from {required} and {arrival} for {check}")
            if (match["verdict"] == "VIOLATED") != (slack < 0):
                raise FlowReportError(f"verdict {match['verdict']} with slack {slack}")
            slacks.append(slack)
        elif match := WORST.match(line):
            if match[1] != side:
                raise FlowReportError(f"a {check} report holds '{line}'")
            if not is_number(match[2]):
                raise FlowReportError(f"worst slack is not a number: {line}")
            worst_lines.append(float(match[2]))
        else:
            raise FlowReportError(f"unparsed line in a {check} report: {line[:80]}")

    if not slacks:
        raise FlowReportError(f"the {check} report has no timed endpoint")
    if len(worst_lines) != 1:
        raise FlowReportError(f"the {check} report has {len(worst_lines)} worst slack lines, not one")
    worst = min(slacks)
    if abs(worst - worst_lines[0]) > ROUNDING_NS:
        raise FlowReportError(f"the worst {check} endpoint ({worst}) and report_worst_slack ({worst_lines[0]}) differ")
    return worst


# FIGURES

def figures(route_log, drc_report, timing_dir):
    timing_dir = Path(timing_dir)
    found = {"route_violations": route_violations(read(route_log), read(drc_report))}
    found["derate_pct"] = min(derate_pct(read(timing_dir / f"{corner}_applied.sdc")) for corner in CORNERS)
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = worst_slack(read(timing_dir / f"{corner}_{check}.rpt"), check)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a finished flow run.")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--timing-dir", required=True)
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.route_log, arguments.drc_report, arguments.timing_dir)
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
