import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import sweep_devices as sweep  # noqa: E402

THERMAL_V = 0.025852


# GM/ID

def test_gm_over_id_exponential():
    vgs = np.arange(0.0, 0.4001, 0.005)
    slope = 1 / (1.4 * THERMAL_V)
    current = 1e-12 * np.exp(slope * vgs)
    ratio = sweep.gm_over_id(vgs, current)
    assert np.allclose(ratio, slope, rtol=0.01)


def test_gm_over_id_square_law():
    vth = 0.45
    vgs = np.arange(0.6, 1.8001, 0.005)
    current = 2e-4 * (vgs - vth) ** 2
    ratio = sweep.gm_over_id(vgs, current)
    assert np.allclose(ratio, 2 / (vgs - vth), rtol=0.02)


def test_gm_over_id_rejects_negative_current():
    vgs = np.linspace(0, 1, 11)
    with pytest.raises(sweep.SweepError):
        sweep.gm_over_id(vgs, -1e-6 * np.exp(vgs))


# THRESHOLD

def test_constant_current_vth():
    vgs = np.arange(0.0, 1.0001, 0.02)
    slope = 1 / (1.5 * THERMAL_V)
    current = 1e-9 * np.exp(slope * (vgs - 0.3))
    target = 1e-9 * np.exp(slope * 0.211)
    assert sweep.constant_current_vth(vgs, current, target) == pytest.approx(0.511, abs=1e-4)


def test_vth_outside_sweep_raises():
    vgs = np.linspace(0, 0.5, 26)
    with pytest.raises(sweep.SweepError):
        sweep.constant_current_vth(vgs, 1e-12 * np.exp(10 * vgs), 1e-6)


# DELAY

def pulse(time, first, second, rising_first, vdd, edge=40e-12):
    """Two linear edges with their 50 % points at first and second."""
    up = np.clip((time - first) / edge + 0.5, 0, 1)
    down = np.clip((time - second) / edge + 0.5, 0, 1)
    shape = up - down
    return vdd * (shape if rising_first else 1 - shape)


def synthetic_inverter(input_rises_first, vdd=1.8):
    time = np.arange(0, 1000e-12, 0.5e-12)
    vin = pulse(time, 100e-12, 500e-12, input_rises_first, vdd)
    if input_rises_first:
        vout = pulse(time, 130e-12, 545e-12, False, vdd)
    else:
        vout = pulse(time, 145e-12, 530e-12, True, vdd)
    return time, vin, vout


@pytest.mark.parametrize("input_rises_first", [True, False])
def test_inverter_delays_both_edge_orders(input_rises_first):
    time, vin, vout = synthetic_inverter(input_rises_first)
    tphl, tplh = sweep.inverter_delays(time, vin, vout, 1.8)
    assert tphl == pytest.approx(30e-12, abs=0.2e-12)
    assert tplh == pytest.approx(45e-12, abs=0.2e-12)


def test_delay_without_output_edge_raises():
    time = np.linspace(0, 1e-9, 1001)
    vin = pulse(time, 100e-12, 500e-12, True, 1.8)
    vout = np.full_like(time, 1.8)
    with pytest.raises(sweep.SweepError):
        sweep.inverter_delays(time, vin, vout, 1.8)


# NGSPICE OUTPUT

WRDATA = """ v-sweep         i(vd0)          i(vd1)
 0.00000000e+00 -9.81761547e-13  2.98954268e-11
 1.00000000e-01 -2.00949500e-12  2.34618242e-10
 2.00000000e-01 -1.60869356e-11  1.28384159e-09
"""


def test_parse_wrdata():
    columns = sweep.parse_wrdata(WRDATA, ["i(vd0)", "i(vd1)"])
    assert columns["scale"] == pytest.approx([0.0, 0.1, 0.2])
    assert columns["i(vd1)"][2] == pytest.approx(1.28384159e-09)


def test_parse_wrdata_missing_vector_raises():
    with pytest.raises(sweep.SweepError):
        sweep.parse_wrdata(WRDATA, ["i(vd0)", "i(vd1)", "i(vd2)"])


@pytest.mark.parametrize("bad_line", [
    " 3.00000000e-01 -2.1e-10",
    " 3.00000000e-01 -2.1e-10 garbage",
    " 3.00000000e-01 nan 1.0e-9",
])
def test_parse_wrdata_garbled_line_raises(bad_line):
    with pytest.raises(sweep.SweepError):
        sweep.parse_wrdata(WRDATA + bad_line + "\n", ["i(vd0)", "i(vd1)"])


def test_parse_wrdata_empty_raises():
    with pytest.raises(sweep.SweepError):
        sweep.parse_wrdata("", ["i(vd0)"])


def test_check_log_flags_errors():
    log = "Circuit: * sweeps\nError on line 12 or its substitute:\ncould not find a valid modelname\n"
    with pytest.raises(sweep.SweepError):
        sweep.check_log(log, "tt_dc")
    sweep.check_log("Circuit: * sweeps\nNo. of Data Rows : 361\n", "tt_dc")


def test_value_at_missing_point_raises():
    scale = np.linspace(0, 1.5, 301)
    with pytest.raises(sweep.SweepError):
        sweep.value_at(scale, scale, 1.8)


# TABLE FORMAT

def test_table_rejects_non_finite():
    with pytest.raises(sweep.SweepError):
        sweep.format_table([], ["corner", "value"], ["", ".3f"], [("tt", float("nan"))])


def test_table_header():
    text = sweep.format_table([], ["corner", "value"], ["", ".3f"], [("tt", 1.0)])
    lines = text.splitlines()
    assert lines[0] == sweep.GENERATED
    assert lines[-2:] == ["corner,value", "tt,1.000"]
