import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow_figures as figures  # noqa: E402
from flow_figures import FlowReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RULE = "-" * 66


def case(name):
    return (CASES / name).read_text()


def report(check, groups, worst=None):
    """An endpoint report as report_checks -format end and report_worst_slack print it."""
    header, side = figures.CHECKS[check]
    lines, slacks = [], []
    for group, rows in groups:
        lines += [f"{header} group {group}", "", " " * 38 + "Required    Actual",
                  "Endpoint" + " " * 33 + "Delay     Delay     Slack", RULE]
        for endpoint, required, arrival in rows:
            slack = required - arrival if check == "setup" else arrival - required
            verdict = "VIOLATED" if slack < 0 else "MET"
            lines.append(f"{endpoint}   {required:.4f}    {arrival:.4f}    {slack:.4f} ({verdict})")
            slacks.append(slack)
        lines.append("")
    lines.append(f"worst slack {side} {min(slacks) if worst is None else worst:.4f}")
    return "\n".join(lines) + "\n"


# ROUTING

def test_route_clean_reads_the_last_count():
    assert figures.route_violations(case("flow_route_clean_drt.txt"), case("flow_route_clean_drc.rpt")) == 0


def test_route_dirty_count():
    assert figures.route_violations(case("flow_route_dirty_drt.txt"), case("flow_route_dirty_drc.rpt")) == 3


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowReportError, match="3 violations and the routing log 0"):
        figures.route_violations(case("flow_route_clean_drt.txt"), case("flow_route_dirty_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError, match="DRT-0199"):
        figures.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_route_garbled_report_fails():
    with pytest.raises(FlowReportError, match="unparsed"):
        figures.route_violations(case("flow_route_clean_drt.txt"), "Segmentation fault\n")


# DERATE

def test_derate_known_answer():
    assert figures.derate_pct(case("flow_applied.sdc")) == pytest.approx(5.0, abs=1e-6)


def test_derate_swapped_sides_is_negative():
    text = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    assert figures.derate_pct(text) == pytest.approx(-5.0, abs=1e-6)


def test_derate_takes_the_smaller_side_in_either_order():
    early_first = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0300\n"
    late_first = "set_timing_derate -late 1.1000\nset_timing_derate -early 0.9700\n"
    assert figures.derate_pct(early_first) == pytest.approx(3.0, abs=1e-6)
    assert figures.derate_pct(late_first) == pytest.approx(3.0, abs=1e-6)


def test_derate_on_cells_alone_leaves_nets_at_zero():
    text = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    assert figures.derate_pct(text) == 0.0


def test_derate_narrowed_to_data_paths_counts_where_smaller():
    text = case("flow_applied.sdc") + "set_timing_derate -late -data 1.0200\n"
    assert figures.derate_pct(text) == pytest.approx(2.0, abs=1e-6)


def test_no_derate_is_zero():
    assert figures.derate_pct("create_clock -name clk -period 10.0000 [get_ports {clk}]\n") == 0.0


def test_garbled_derate_fails():
    with pytest.raises(FlowReportError):
        figures.derate_pct("set_timing_derate -early\n")
    with pytest.raises(FlowReportError, match="unknown option"):
        figures.derate_pct("set_timing_derate -sideways 0.9500\n")


# SLACK

def test_setup_known_answer():
    assert figures.worst_slack(case("flow_slow_setup.rpt"), "setup") == pytest.approx(0.2629, abs=1e-6)


def test_hold_known_answer():
    assert figures.worst_slack(case("flow_fast_hold.rpt"), "hold") == pytest.approx(0.2482, abs=1e-6)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_is_picked_in_both_orders(check):
    near = ("near/D (sky130_fd_sc_hd__dfrtp_1)", 10.0, 9.85) if check == "setup" else \
        ("near/D (sky130_fd_sc_hd__dfrtp_1)", 0.30, 0.45)
    far = ("far/D (sky130_fd_sc_hd__dfrtp_1)", 10.0, 7.0) if check == "setup" else \
        ("far/D (sky130_fd_sc_hd__dfrtp_1)", 0.30, 1.10)
    for groups in ([("clk", [near, far])], [("clk", [far, near])],
                   [("asynchronous", [near]), ("clk", [far])], [("asynchronous", [far]), ("clk", [near])]):
        assert figures.worst_slack(report(check, groups), check) == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_negative_slack_is_kept_in_both_orders(check):
    late = ("late/D (sky130_fd_sc_hd__dfrtp_1)", 10.0, 10.15) if check == "setup" else \
        ("late/D (sky130_fd_sc_hd__dfrtp_1)", 0.30, 0.15)
    fine = ("fine (output)", 8.0, 2.0) if check == "setup" else ("fine (output)", 0.10, 0.40)
    for rows in ([late, fine], [fine, late]):
        assert figures.worst_slack(report(check, [("clk", rows)]), check) == pytest.approx(-0.15, abs=1e-6)


def test_swapped_slack_sign_fails():
    text = case("flow_slow_setup.rpt").replace("0.2629 (MET)", "-0.2629 (VIOLATED)")
    with pytest.raises(FlowReportError, match="does not follow"):
        figures.worst_slack(text, "setup")


def test_setup_report_read_as_hold_fails():
    with pytest.raises(FlowReportError, match="max_delay/setup"):
        figures.worst_slack(case("flow_slow_setup.rpt"), "hold")


def test_worst_line_must_match_the_endpoints():
    text = report("setup", [("clk", [("a/D (x)", 10.0, 9.0)])], worst=0.5)
    with pytest.raises(FlowReportError, match="differ"):
        figures.worst_slack(text, "setup")


def test_missing_worst_line_fails():
    text = case("flow_slow_setup.rpt").replace("worst slack max 0.2629\n", "")
    with pytest.raises(FlowReportError, match="0 worst slack lines"):
        figures.worst_slack(text, "setup")


def test_truncated_row_fails():
    text = case("flow_fast_hold.rpt").replace("0.4824    0.2482 (MET)", "0.48")
    with pytest.raises(FlowReportError, match="unparsed"):
        figures.worst_slack(text, "hold")


def test_empty_report_fails():
    with pytest.raises(FlowReportError, match="no timed endpoint"):
        figures.worst_slack("", "setup")


# WHOLE RUN

def timing_folder(folder):
    for corner in figures.CORNERS:
        shutil.copy(CASES / "flow_slow_setup.rpt", folder / f"{corner}_setup.rpt")
        shutil.copy(CASES / "flow_fast_hold.rpt", folder / f"{corner}_hold.rpt")
        shutil.copy(CASES / "flow_applied.sdc", folder / f"{corner}_applied.sdc")
    return folder


def arguments(folder):
    return ["--route-log", str(CASES / "flow_route_clean_drt.txt"), "--drc-report", str(CASES / "flow_route_clean_drc.rpt"),
            "--timing-dir", str(folder)]


def test_main_prints_every_figure(tmp_path, capsys):
    assert figures.main(arguments(timing_folder(tmp_path))) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"route_violations": "0", "derate_pct": "5.0",
                       "setup_slack_slow_ns": "0.2629", "hold_slack_slow_ns": "0.2482",
                       "setup_slack_fast_ns": "0.2629", "hold_slack_fast_ns": "0.2482"}


def test_missing_report_prints_no_figure(tmp_path, capsys):
    (timing_folder(tmp_path) / "fast_hold.rpt").unlink()
    assert figures.main(arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "fast_hold.rpt is missing" in output.err


def test_missing_drc_report_fails(tmp_path, capsys):
    given = arguments(timing_folder(tmp_path))
    given[3] = str(tmp_path / "5_route_drc.rpt")
    assert figures.main(given) == 1
    assert "5_route_drc.rpt is missing" in capsys.readouterr().err
