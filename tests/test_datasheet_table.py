import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table as table  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_margin_of_a_maximum_is_limit_minus_figure():
    row = {"name": "nbl_level_slow", "max": -120}
    assert table.margin(row, -149.8) == pytest.approx(29.8)
    assert table.margin(row, -100.0) == pytest.approx(-20.0)


def test_margin_of_a_minimum_is_figure_minus_limit():
    row = {"name": "write_margin", "min": 150}
    assert table.margin(row, 510.6) == pytest.approx(360.6)
    assert table.margin(row, 75.0) == pytest.approx(-75.0)


def test_row_with_both_limits_takes_the_nearer_one():
    row = {"name": "step", "min": 40, "max": 80}
    assert table.margin(row, 70.0) == pytest.approx(10.0)
    assert table.margin(row, 45.0) == pytest.approx(5.0)


def test_line_from_the_signoff_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| energy per write | at most 3 | 3.8479 | pJ | tt | 3.8479 | 3.8479 | missed on the schematic |\n")
    rows = [{"name": "write_energy", "figure": "energy.charge_pj", "max": 3, "unit": "pJ", "about": "energy per write"}]
    [line] = table.table_lines("terneg", rows, table.read_signoff_table(path))
    assert line == "| write_energy | at most 3 pJ | tt | 3.848 pJ | -0.8479 pJ | extracted cell and column | missed |"


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| energy per write | at most 3 | 3.8479 |\n")
    with pytest.raises(table.TableError):
        table.read_signoff_table(path)


def test_missing_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| something else | at most 3 | 1 | pJ | tt | 1 | 1 | met |\n")
    rows = [{"name": "write_energy", "figure": "energy.charge_pj", "max": 3, "about": "energy per write"}]
    with pytest.raises(table.TableError):
        table.table_lines("terneg", rows, table.read_signoff_table(path))


def test_unreadable_figure_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| energy per write | at most 3 | n/a | pJ | tt | | | met |\n")
    rows = [{"name": "write_energy", "figure": "energy.charge_pj", "max": 3, "about": "energy per write"}]
    with pytest.raises(table.TableError):
        table.table_lines("terneg", rows, table.read_signoff_table(path))


def test_a_bench_without_corners_shows_no_corner(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |\n")
    rows = [{"name": "sequencer_bench", "figure": "sequencer.failures", "max": 0, "about": "failed checks"}]
    [line] = table.table_lines("terneg", rows, table.read_signoff_table(path), {"sequencer"})
    assert line == "| sequencer_bench | at most 0 | no corner | 0 | 0 | RTL | met |"


WEAK_ROW = {"name": "weak_cell_flip", "figure": "weak_cell.flip_ns", "max": 0.5, "unit": "ns",
            "samples": 30, "about": "flip time of the skewed cell"}
WEAK_LINE = "| flip time of the skewed cell | at most 0.5 |  | ns |  |  |  | not measured |\n"


def weak_item(text, status="fail"):
    return {"weak_cell_flip": {"name": "weak_cell_flip", "status": status, "text": text}}


def test_a_row_that_no_sample_met_reads_missed(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + WEAK_LINE)
    items = weak_item("30 of 30 runs gave no value: at sf seed 3, no line 'flip_ns = number' was printed")
    [line] = table.table_lines("terneg", [WEAK_ROW], table.read_signoff_table(path), items=items)
    assert line == ("| weak_cell_flip | at most 0.5 ns | | no flip (0 of 30 written) | | "
                    "extracted cell and column, skewed cell schematic | missed |")


def test_a_row_that_some_samples_met_counts_the_rest(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + WEAK_LINE)
    items = weak_item("4 of 30 runs gave no value: at sf seed 7, no line 'flip_ns = number' was printed")
    [line] = table.table_lines("terneg", [WEAK_ROW], table.read_signoff_table(path), items=items)
    assert "| no flip in 4 of 30 runs |" in line and line.endswith("| missed |")


def test_a_row_that_could_not_run_stays_not_measured(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + WEAK_LINE)
    items = weak_item("30 of 30 runs gave no value: at sf seed 0, ngspice stopped", status="error")
    [line] = table.table_lines("terneg", [WEAK_ROW], table.read_signoff_table(path), items=items)
    assert line.endswith("| | | | extracted cell and column, skewed cell schematic | not measured |")


def test_a_row_without_figure_or_report_item_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + WEAK_LINE)
    with pytest.raises(table.TableError):
        table.table_lines("terneg", [WEAK_ROW], table.read_signoff_table(path), items={})


def test_garbled_count_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + WEAK_LINE)
    for text in ("thirty of 30 runs gave no value: at sf", "31 of 30 runs gave no value: at sf"):
        with pytest.raises(table.TableError):
            table.table_lines("terneg", [WEAK_ROW], table.read_signoff_table(path), items=weak_item(text))


def test_report_without_spec_items_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"drc": {"items": []}}}')
    with pytest.raises(table.TableError):
        table.read_report_items(path)
    path.write_text('{"checks": {"spec": {"items": [{"name": "weak_cell_flip"')
    with pytest.raises(table.TableError):
        table.read_report_items(path)
    path.write_text('{"checks": {"spec": {"items": [{"name": "weak_cell_flip", "status": "fail", "text": "x"}]}}}')
    assert table.read_report_items(path)["weak_cell_flip"]["text"] == "x"
