import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots  # noqa: E402


def log_line(supply, levels):
    figures = ", ".join(f"level_code{code}_mv={level}" for code, level in enumerate(levels))
    return f"nbl_trim tt vdd={supply}: supply={supply}, {figures}, step_min_mv=40"


def test_levels_come_back_sorted_by_supply(tmp_path):
    lines = [log_line(supply, [-100 * supply, -150 * supply, -200 * supply, -250 * supply])
             for supply in reversed(plots.LEVEL_SUPPLIES)]
    path = tmp_path / "run.log"
    path.write_text("\n".join(["row nbl_step_min, met", *lines]) + "\n")
    supplies, levels = plots.levels_against_supply(plots.read_bench_lines(path, "nbl_trim"))
    assert list(supplies) == list(plots.LEVEL_SUPPLIES)
    assert levels[1][0] == pytest.approx(-180.0)        # code 1 at 1.2 V
    assert levels[3][-1] == pytest.approx(-487.5)       # code 3 at 1.95 V
    assert np.all(np.diff(levels[2]) < 0)


def test_a_missing_supply_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_line(1.5, [-100, -150, -200, -250]) + "\n")
    with pytest.raises(plots.DataError):
        plots.levels_against_supply(plots.read_bench_lines(path, "nbl_trim"))


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("nbl_trim tt vdd=1.5: level_code0_mv=-1o0\n")
    with pytest.raises(plots.DataError):
        plots.read_bench_lines(path, "nbl_trim")


def test_a_log_without_results_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ngspice stopped\n")
    with pytest.raises(plots.DataError):
        plots.read_bench_lines(path, "nbl_trim")
