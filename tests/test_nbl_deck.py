import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_benches  # noqa: E402

GENERATOR = """.subckt nbl_unit FIRE FIRE_B CHG_B NVSS VDD VSS
Xcouple NVSS FIRE sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends nbl_unit
.subckt nbl_generator NVSS FIRE0A CLAMP_G FIRE0_B FIRE1_B FIRE2_B CHG0_B CHG1_B CHG2_B VDD VSS
Xunit0a FIRE0A FIRE0_B CHG0_B NVSS VDD VSS nbl_unit
Xunit0b fire0b FIRE0_B CHG0_B NVSS VDD VSS nbl_unit
Xballast0 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast1 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xother a b sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends nbl_generator
"""


def test_units_on_nvss_are_counted():
    assert gen_benches.mim_units(GENERATOR) == 4


def test_generator_without_units_fails():
    with pytest.raises(ValueError):
        gen_benches.mim_units(GENERATOR.replace("nbl_generator", "nbl_other"))


def test_unit_size_is_read_from_the_unit():
    netlist = GENERATOR.replace("w=4.3 l=4.3", "w=3 l=2.5")
    assert gen_benches.mim_unit_size(netlist) == (3.0, 2.5)


def test_netlist_without_a_unit_capacitor_fails():
    netlist = GENERATOR.replace("Xcouple NVSS FIRE sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3\n", "")
    with pytest.raises(ValueError):
        gen_benches.mim_unit_size(netlist)


def test_ballast_of_another_size_fails():
    netlist = GENERATOR.replace("Xballast1 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3",
                                "Xballast1 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4")
    with pytest.raises(ValueError):
        gen_benches.mim_unit_size(netlist)


def test_nbl_deck_prints_the_nvss_figures():
    deck = gen_benches.nbl_deck()
    units = gen_benches.mim_units(gen_benches.DRIVER.read_text())
    assert f"(c_total - {units} * unit)" in deck
    assert "c_fixed_ff c_total_ff clamp_after_bitline_ps" in deck
    assert "fire_high_mv = fire_edge * 1000" in deck


def test_nbl_deck_uses_the_netlist_unit():
    deck = gen_benches.nbl_deck()
    width, length = gen_benches.mim_unit_size(gen_benches.DRIVER.read_text())
    assert f"({width:g} + sw_cap_mim_dw * 1e6) * ({length:g} + sw_cap_mim_dw * 1e6)" in deck
