import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import assist_gain  # noqa: E402
from datasheet_plots import DataError  # noqa: E402

SUPPLIES_MV = (900, 1000, 1100, 1200, 1300)


def write_samples(root, needed, weak=None, count=30, spread=50.0):
    """Sample folders whose levels are needed(supply) + spread * z, with z of mean 0 and sigma 1."""
    z = np.linspace(-1, 1, count)
    z = (z - z.mean()) / z.std(ddof=1)
    folders = []
    for index in range(count):
        folder = root / f"sf_sample_{index + 1}"
        folder.mkdir()
        lines = []
        for supply in SUPPLIES_MV:
            lines.append(f"needed_{supply}_mv = {needed(supply / 1000) + spread * z[index]:.6e}")
            if weak:
                lines.append(f"weak_needed_{supply}_mv = {weak(supply / 1000) + spread * z[index]:.6e}")
        (folder / "run.log").write_text("\n".join(lines) + "\n")
        folders.append(folder)
    return folders


def level_log(path, rows):
    """Rows of (supply, code 1 level, code 3 level[, spare before WREN falls, for both codes or
    for code 1 and code 3])."""
    lines = []
    for supply, one, three, *spares in rows:
        spare1, spare3 = (spares * 2)[:2] if spares else (5.0, 5.0)
        lines.append(f"nbl_low_band sf vdd={supply}: supply={supply}, level_code1_mv={one}, level_code3_mv={three}, "
                     f"fire_to_release_code1_ns={spare1}, fire_to_release_code3_ns={spare3}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_six_sigma_is_taken_below_the_mean(tmp_path):
    cell, _ = assist_gain.read_needed(write_samples(tmp_path, lambda v: 500 * v - 200))
    supplies, mean, sigma, hard = assist_gain.statistics(cell)
    assert list(supplies) == [s / 1000 for s in SUPPLIES_MV]
    assert mean[1] == pytest.approx(300.0)
    assert sigma[1] == pytest.approx(50.0)
    assert hard[1] == pytest.approx(0.0, abs=1e-3)      # 300 - 6 x 50


def test_vmin_known_answers(tmp_path):
    # mean - 6 sigma = 500 V - 500 mV: 0 mV at 1.0 V; code 1 at -25 mV crosses at 0.95 V and
    # code 3 at -40 mV at 0.92 V
    cell, _ = assist_gain.read_needed(write_samples(tmp_path, lambda v: 500 * v - 200))
    levels = assist_gain.read_nbl_levels([level_log(tmp_path / "levels.log",
                                                    [(0.8, -25, -40), (1.4, -25, -40)])])
    result = assist_gain.figures(cell, levels)
    assert result["vmin_off_v"] == pytest.approx(1.0)
    assert result["vmin_code1_v"] == pytest.approx(0.95)
    assert result["gain_code1_mv"] == pytest.approx(50.0)
    assert result["vmin_code3_v"] == pytest.approx(0.92)
    with pytest.raises(DataError):                      # code 3 writes down to 0.9 V: no crossing
        assist_gain.figures(cell, assist_gain.read_nbl_levels([level_log(tmp_path / "deep.log",
                                                              [(0.8, -50, -400), (1.4, -50, -400)])]))


def test_vmin_takes_the_highest_failing_supply_in_either_order():
    supplies = [0.9, 1.0, 1.1, 1.2, 1.3]
    needed = [-10.0, 20.0, -30.0, 40.0, 60.0]           # fails again at 1.1 V after writing at 1.0 V
    expected = 1.1 + 0.1 * 30 / 70
    assert assist_gain.vmin(supplies, needed, np.zeros(5)) == pytest.approx(expected)
    assert assist_gain.vmin(supplies[::-1], needed[::-1], np.zeros(5)) == pytest.approx(expected)


def test_level_sign_matters():
    # a level of +50 mV is above ground, so it costs margin instead of adding it
    supplies, needed = [1.0, 1.1, 1.2], [-20.0, 20.0, 60.0]
    assert assist_gain.vmin(supplies, needed, [50.0] * 3) == pytest.approx(1.1 + 0.1 * 30 / 40)
    with pytest.raises(DataError):
        assist_gain.vmin(supplies, needed, [-50.0] * 3)


def test_weak_cell_skew_in_sigmas(tmp_path):
    folders = write_samples(tmp_path, lambda v: 300.0, weak=lambda v: 0.0)
    cell, weak = assist_gain.read_needed(folders)
    assert assist_gain.skew(cell, weak, 1.2) == pytest.approx(6.0)
    with pytest.raises(DataError):
        assist_gain.skew(cell, weak, 1.25)


def test_a_missing_sample_level_fails(tmp_path):
    folders = write_samples(tmp_path, lambda v: 100.0)
    log = folders[3] / "run.log"
    log.write_text("\n".join(log.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(DataError):
        assist_gain.read_needed(folders)


def test_too_few_samples_fail(tmp_path):
    cell, _ = assist_gain.read_needed(write_samples(tmp_path, lambda v: 100.0, count=29))
    with pytest.raises(DataError):
        assist_gain.statistics(cell)


def test_a_garbled_level_fails(tmp_path):
    folders = write_samples(tmp_path, lambda v: 100.0)
    (folders[0] / "run.log").write_text("needed_900_mv = 1.0e+02x\n")
    with pytest.raises(DataError):
        assist_gain.read_needed(folders)


def test_an_empty_log_fails(tmp_path):
    folders = write_samples(tmp_path, lambda v: 100.0)
    (folders[0] / "run.log").write_text("ngspice stopped\n")
    with pytest.raises(DataError):
        assist_gain.read_needed(folders)


def test_a_level_run_without_code_3_fails(tmp_path):
    path = tmp_path / "levels.log"
    path.write_text("nbl_low_band sf vdd=1.0: supply=1, level_code1_mv=-80\n")
    with pytest.raises(DataError):
        assist_gain.read_nbl_levels([path])


def test_a_fire_after_the_write_has_no_level(tmp_path):
    supplies, levels, fires = assist_gain.read_nbl_levels([level_log(tmp_path / "late.log",
                                                                     [(0.9, -1, -1, -4.5), (1.0, -80, -120)])])
    assert np.isnan(levels[1][0]) and np.isnan(levels[3][0])
    assert list(fires[1]) == [False, True]
    assert levels[3][1] == -120


def test_a_fire_after_the_write_at_the_highest_supply_fails(tmp_path):
    levels = assist_gain.read_nbl_levels([level_log(tmp_path / "late.log",
                                                    [(1.0, -80, -120), (1.4, -1, -1, 5.0, -4.5)])])
    cell, _ = assist_gain.read_needed(write_samples(tmp_path, lambda v: 500 * v - 250))
    with pytest.raises(DataError):
        assist_gain.figures(cell, levels)


def test_vmin_set_by_the_fire_timing(tmp_path):
    # mean - 6 sigma = 500 V - 550 mV: 0 mV at 1.1 V. Code 1 (-25 mV) fires everywhere and crosses
    # at 1.05 V. Code 3 (-400 mV) writes wherever it fires, from 1.0 V, and misses at 0.9 V, so its
    # Vmin lies between 0.9 and 1.0 V and is given as 1.0 V.
    cell, _ = assist_gain.read_needed(write_samples(tmp_path, lambda v: 500 * v - 250))
    rows = [(0.8, -25, -400, 5.0, -1.0), (0.9, -25, -400, 5.0, -1.0), (1.0, -25, -400), (1.4, -25, -400)]
    for name, order in (("up.log", rows), ("down.log", rows[::-1])):
        result = assist_gain.figures(cell, assist_gain.read_nbl_levels([level_log(tmp_path / name, order)]))
        assert result["vmin_off_v"] == pytest.approx(1.1)
        assert result["vmin_code1_v"] == pytest.approx(1.05)
        assert "vmin_code1_fire_floor_v" not in result
        assert result["vmin_code3_v"] == pytest.approx(1.0)
        assert result["vmin_code3_fire_floor_v"] == pytest.approx(0.9)
        assert result["gain_code3_mv"] == pytest.approx(100.0)


def test_fire_range_takes_the_run_that_ends_at_the_top():
    supplies = np.array([0.8, 0.9, 1.0, 1.1, 1.2])
    assert assist_gain.fire_range(supplies, np.array([True, False, True, True, True])) == (1.0, 0.9)
    assert assist_gain.fire_range(supplies, np.array([True] * 5)) == (0.8, None)
    with pytest.raises(DataError):
        assist_gain.fire_range(supplies, np.array([True, True, True, True, False]))


def test_a_fire_floor_where_the_cell_writes_unassisted_fails(tmp_path):
    # the cell writes without the assist from 1.1 V, so a fire that misses only at 1.2 V cannot
    # set its Vmin; code 1, 60 mV above ground, crosses at 1.22 V on its own
    cell, _ = assist_gain.read_needed(write_samples(tmp_path, lambda v: 500 * v - 250))
    levels = assist_gain.read_nbl_levels([level_log(tmp_path / "high.log",
                                                    [(1.2, 60, -400, 5.0, -1.0), (1.3, 60, -400)])])
    with pytest.raises(DataError, match="without the assist"):
        assist_gain.figures(cell, levels)


def test_levels_come_back_sorted(tmp_path):
    supplies, levels, fires = assist_gain.read_nbl_levels([level_log(tmp_path / "a.log", [(1.2, -100, -170)]),
                                                           level_log(tmp_path / "b.log", [(0.9, -70, -120)])])
    assert list(supplies) == [0.9, 1.2]
    assert list(levels[1]) == [-70, -100]
    assert list(levels[3]) == [-120, -170]
    assert fires[1].all() and fires[3].all()
