import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import snm  # noqa: E402

VDD = 1.8


def steep_inverter(vin, threshold, gain=400.0):
    """A near-ideal inverter switching at the threshold: the butterfly of two of these has
    square lobes whose sides follow from the thresholds alone."""
    return np.clip(VDD / 2 - gain * (vin - threshold), 0.0, VDD)


def write_curves(path, threshold_a, threshold_b):
    vin = np.linspace(0.0, VDD, 721)
    rows = np.column_stack([vin, steep_inverter(vin, threshold_a), steep_inverter(vin, threshold_b)])
    path.write_text(" v-sweep v(out_a) v(out_b)\n" + "\n".join(" ".join(f"{x:.7e}" for x in row) for row in rows))
    return path


def test_known_lobes(tmp_path):
    # Upper-left lobe: min(threshold_a, VDD - threshold_b); lower-right: min(VDD - threshold_a, threshold_b)
    low, high = snm.lobes(*snm.read_curves(write_curves(tmp_path / "a.txt", 0.6, 1.0)))
    assert high == pytest.approx(0.6, abs=0.01)
    assert low == pytest.approx(1.0, abs=0.01)


def test_lobes_follow_the_curves_in_both_orders(tmp_path):
    low, high = snm.lobes(*snm.read_curves(write_curves(tmp_path / "b.txt", 1.0, 0.6)))
    assert high == pytest.approx(1.0, abs=0.01)
    assert low == pytest.approx(0.6, abs=0.01)


def test_main_prints_the_smaller_lobe(tmp_path, capsys):
    assert snm.main(["snm.py", str(write_curves(tmp_path / "c.txt", 0.6, 1.0))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["snm_mv"]) == pytest.approx(600, abs=10)
    assert float(printed["snm_high_mv"]) == pytest.approx(600, abs=10)
    assert float(printed["snm_low_mv"]) == pytest.approx(1000, abs=10)


def test_monotonic_curve_is_accepted(tmp_path):
    vin = np.linspace(0, VDD, 200)
    snm.check_inverting("out", vin, VDD - vin)


def test_a_climbing_curve_fails():
    vin = np.linspace(0, VDD, 200)
    out = VDD - vin
    out[120:] += 0.2
    with pytest.raises(snm.SnmError, match="rises"):
        snm.check_inverting("out", vin, out)


def test_a_follower_fails():
    vin = np.linspace(0, VDD, 200)
    with pytest.raises(snm.SnmError, match="does not invert"):
        snm.check_inverting("out", vin, vin.copy())


def test_monostable_pair_fails(tmp_path):
    # Both thresholds at the rail: one lobe vanishes
    with pytest.raises(snm.SnmError, match="one lobe"):
        snm.lobes(*snm.read_curves(write_curves(tmp_path / "d.txt", 0.0, 0.0)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(snm.SnmError, match="no such file"):
        snm.read_curves(tmp_path / "none.txt")
    assert snm.main(["snm.py", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = write_curves(tmp_path / "e.txt", 0.6, 1.0)
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-01 garbage 1.0"
    path.write_text("\n".join(lines))
    with pytest.raises(snm.SnmError, match="not a row of numbers"):
        snm.read_curves(path)


def test_short_file_fails(tmp_path):
    path = tmp_path / "f.txt"
    path.write_text("0 1.8 1.8\n0.1 1.7 1.7\n")
    with pytest.raises(snm.SnmError, match="points"):
        snm.read_curves(path)
