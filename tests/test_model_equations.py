import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import equations  # noqa: E402


def test_k_decay_known_answer():
    # (1 - exp(-0.1)) / 0.1
    assert equations.k_decay(1e-9, 1e-10) == pytest.approx(0.951626, abs=1e-6)


def test_k_decay_tends_to_one_for_a_slow_drain():
    assert equations.k_decay(1.0, 1e-12) == pytest.approx(1.0, abs=1e-9)


def test_k_decay_rejects_a_zero_time():
    with pytest.raises(ValueError):
        equations.k_decay(0.0, 1e-10)


def test_v_nbl_known_answer_is_negative():
    # -0.9 * 1.8 V * 120 fF / 1000 fF * 0.95
    level = equations.v_nbl(1.8, 120e-15, 1000e-15, 0.9, 0.95)
    assert level == pytest.approx(-0.18468, abs=1e-6)


def test_v_nbl_start_offset_raises_the_level():
    level = equations.v_nbl(1.8, 120e-15, 1000e-15, 0.9, 0.95, v_start=0.01)
    assert level == pytest.approx(0.9 * (0.01 - 0.2052), abs=1e-6)


def test_nvss_offset_takes_off_the_coupled_share():
    # a tenth of 1.8 V through 60 fF of 500 fF took NVSS down by 21.6 mV
    assert equations.nvss_offset(-0.05, 1.8, 0.1, 60e-15, 500e-15) == pytest.approx(-0.0284)
    assert equations.nvss_offset(-0.05, 1.8, 0.0, 60e-15, 500e-15) == pytest.approx(-0.05)


def test_v_start_drained_known_answer():
    # one time constant leaves exp(-1) of the offset, with its sign
    assert equations.v_start_drained(-0.02, 0.2e-9, 0.2e-9) == pytest.approx(-0.0073576, abs=1e-7)
    assert equations.v_start_drained(0.01, 0.1e-9, 0.2e-9) == pytest.approx(0.0060653, abs=1e-7)
    assert equations.v_start_drained(-0.02, 0.0, 0.2e-9) == pytest.approx(-0.02)


def test_v_start_drained_rejects_a_release_after_the_top_or_no_tau():
    with pytest.raises(ValueError):
        equations.v_start_drained(-0.02, -0.1e-9, 0.2e-9)
    with pytest.raises(ValueError):
        equations.v_start_drained(-0.02, 0.1e-9, 0.0)


def test_coupling_units_follow_the_code():
    assert [equations.coupling_units(code) for code in equations.CODES] == [2, 3, 4, 5]
    with pytest.raises(ValueError):
        equations.coupling_units(4)


def test_ramp_and_capacitance_helpers():
    assert equations.ramp_time(80e-12) == pytest.approx(100e-12)
    assert equations.c_fixed(965e-15, 40e-15, 17) == pytest.approx(285e-15)
    assert equations.tau(1e-12, 500.0) == pytest.approx(0.5e-9)
    assert equations.k_div(-0.18, -0.2) == pytest.approx(0.9)


def test_worst_error_in_both_orders():
    model = {0: -0.100, 1: -0.200}
    assert equations.worst_error(model, {0: -0.110, 1: -0.230}) == (pytest.approx(0.030), 1)
    assert equations.worst_error(model, {0: -0.130, 1: -0.210}) == (pytest.approx(0.030), 0)


def test_worst_error_needs_every_code():
    with pytest.raises(ValueError):
        equations.worst_error({0: -0.1}, {0: -0.1, 1: -0.2})
    with pytest.raises(ValueError):
        equations.worst_error({0: -0.1}, {})


def test_p_fail_known_answer():
    # Phi(-3); a swapped sign gives 0.99865 and a doubled sigma 0.0668
    assert equations.p_fail(0.3, 0.1) == pytest.approx(1.3499e-3, rel=1e-3)


def test_log10_p_fail_matches_and_survives_underflow():
    assert equations.log10_p_fail(0.3, 0.1) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert equations.p_fail(4.0, 0.1) == 0.0
    assert equations.log10_p_fail(4.0, 0.1) == pytest.approx(-349.4, abs=0.2)


def test_p_fail_rejects_a_zero_sigma():
    with pytest.raises(ValueError):
        equations.p_fail(0.3, 0.0)


def test_sigma_margin_adds_devices_in_quadrature():
    sigma = equations.sigma_margin({"pass": -1.0, "up": 0.5}, {"pass": 0.03, "up": 0.04})
    assert sigma == pytest.approx(math.sqrt(0.03 ** 2 + 0.02 ** 2))
    with pytest.raises(ValueError):
        equations.sigma_margin({"pass": -1.0}, {"up": 0.04})


def test_interpolate_grid_is_bilinear_and_bounded():
    table = [[0.0, 1.0], [2.0, 3.0]]
    assert equations.interpolate_grid([1.0, 2.0], [-0.4, 0.0], table, 1.5, -0.2) == pytest.approx(1.5)
    assert equations.interpolate_grid([1.0, 2.0], [-0.4, 0.0], table, 2.0, -0.4) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        equations.interpolate_grid([1.0, 2.0], [-0.4, 0.0], table, 2.5, -0.2)
