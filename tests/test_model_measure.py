import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, ngspice  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402

SUPPLY = 1.5


# FLIP POINT

def sweep_with_flip(flip, step=0.002, stop=2.0):
    wordline = np.arange(0.0, stop + step / 2, step)
    node = np.where(wordline < flip, SUPPLY, 0.0)
    return wordline, node


def test_flip_point_known_answer():
    wordline, node = sweep_with_flip(0.8)
    assert measure.flip_point(wordline, node, SUPPLY) == pytest.approx(0.8, abs=0.002)


def test_flip_point_skips_a_dip_that_comes_back():
    wordline, node = sweep_with_flip(0.9)
    node[(wordline > 0.7) & (wordline < 0.71)] = 0.0
    assert measure.flip_point(wordline, node, SUPPLY) == pytest.approx(0.9, abs=0.002)


def test_flip_point_fails_without_a_flip_or_a_high_start():
    wordline = np.arange(0.0, 2.0, 0.01)
    with pytest.raises(MeasureError):
        measure.flip_point(wordline, np.full(wordline.size, SUPPLY), SUPPLY)
    with pytest.raises(MeasureError):
        measure.flip_point(wordline, np.zeros(wordline.size), SUPPLY)


def test_write_margin_sign():
    from model import equations
    assert equations.write_margin(SUPPLY, 0.8) == pytest.approx(0.7)
    assert equations.write_margin(1.0, 1.2) == pytest.approx(-0.2)


# GATE OFFSETS

def subthreshold_currents(offsets, shift):
    # 100 mV a decade, the instance's threshold moved by its offset
    return np.array([1e-9 * 10 ** ((shift - offset) / 0.1) for offset in offsets]).T


def test_gate_offsets_recover_known_offsets():
    offsets = np.linspace(-0.06, 0.06, 21)
    shift = np.arange(-0.3, 0.3001, 0.01)
    found = measure.gate_offsets(shift, subthreshold_currents(offsets, shift))
    assert found == pytest.approx(offsets, abs=1e-4)
    assert measure.effective_sigma(found) == pytest.approx(np.std(offsets, ddof=1), rel=1e-3)


def test_gate_offsets_work_for_a_pmos_sweep():
    offsets = np.linspace(-0.05, 0.05, 11)
    shift = np.arange(-0.3, 0.3001, 0.01)
    currents = subthreshold_currents(-offsets, -shift)
    assert measure.gate_offsets(shift, currents) == pytest.approx(offsets, abs=1e-4)


def test_gate_offsets_reject_bad_instances():
    shift = np.arange(-0.3, 0.3001, 0.01)
    currents = subthreshold_currents(np.zeros(12), shift)
    currents[5, 3] = currents[6, 3] * 2
    with pytest.raises(MeasureError):
        measure.gate_offsets(shift, currents)
    with pytest.raises(MeasureError):
        measure.gate_offsets(shift, currents[:, :5])
    with pytest.raises(MeasureError):
        measure.gate_offsets(shift, np.zeros((shift.size, 12)))


# FIRE EDGE

def fire_waves(fire_at=1.5e-9, fired=True):
    time = np.arange(0.0, 3.0e-9, 5e-12)
    gate = np.where((time > 0.5e-9) & (time < fire_at), 0.0, SUPPLY)
    if not fired:
        gate = np.where(time > 0.5e-9, 0.0, SUPPLY)
    # charge to 1.55 V, droop to 1.45 V, kick up to 1.50 V, then a 100 ps ramp to 0
    fire = np.interp(time, [0, 0.6e-9, 0.8e-9, 1.45e-9, 1.5e-9, 1.6e-9, 3e-9],
                     [0, 0, 1.55, 1.45, 1.50, 0.0, 0.0])
    if not fired:
        fire = np.interp(time, [0, 0.6e-9, 0.8e-9, 3e-9], [0, 0, 1.55, 1.3])
    nvss = np.where(time < 1.52e-9, 0.01, -0.2)
    return time, gate, fire, nvss


def test_fire_edge_takes_the_top_after_the_kick():
    edge = measure.fire_edge(*fire_waves(), SUPPLY)
    assert edge["v_fh"] == pytest.approx(1.50, abs=0.005)
    assert edge["v_start"] == pytest.approx(0.01)
    assert edge["fall"] == pytest.approx(80e-12, abs=2e-12)
    assert edge["fire"] == pytest.approx(1.5e-9, abs=6e-12)
    assert edge["top"] == pytest.approx(1.5e-9, abs=6e-12)
    # the 100 ps ramp from 1.50 V passes 90 % 10 ps after the top, before NVSS steps
    assert edge["t_90"] == pytest.approx(1.51e-9, abs=1e-12)
    assert edge["nvss_90"] == pytest.approx(0.01)


def test_fire_edge_is_none_without_a_fire():
    assert measure.fire_edge(*fire_waves(fired=False), SUPPLY) is None


def test_fire_edge_fails_on_waves_of_different_length():
    time, gate, fire, nvss = fire_waves()
    with pytest.raises(MeasureError):
        measure.fire_edge(time, gate[:-1], fire, nvss, SUPPLY)


# NETLIST AND SWEEP HELPERS

NETLIST = """* extracted
.subckt write_column A B VDD VSS
X1 nvss fire0a sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X2 nvss VSS sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X4 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_units_on_nvss_counts_only_nvss_plates():
    assert measure.units_on_nvss(NETLIST) == 2


def test_units_on_nvss_follows_the_schematic_hierarchy():
    text = """.subckt unit FIRE NVSS VSS
Xcouple NVSS FIRE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends unit
.subckt generator NVSS VSS
Xunit0 fire0 NVSS VSS unit
Xunit1 fire1
+ NVSS VSS unit
Xballast0 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xother fire0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends generator
.subckt write_column BL VSS
Xgenerator nvss VSS generator
Xspare spare VSS generator
.ends write_column
"""
    assert measure.units_on_nvss(text) == 3
    with pytest.raises(MeasureError):
        measure.units_on_nvss(text.replace("Xgenerator nvss", "Xgenerator elsewhere"))


def test_units_on_nvss_leaves_out_dummies_with_both_plates_on_nvss():
    extracted = """.subckt write_column nvss VSS
X2 nvss VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X6 nvss nvss sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X15 nvss fire1a sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
.ends write_column
"""
    assert measure.units_on_nvss(extracted) == 2


def test_units_on_nvss_fails_without_the_cell_or_units():
    with pytest.raises(MeasureError):
        measure.units_on_nvss(NETLIST.replace("write_column", "other"))
    with pytest.raises(MeasureError):
        measure.units_on_nvss(NETLIST.replace("nvss", "other"))


def test_at_level_interpolates_either_way_and_never_extrapolates():
    assert measure.at_level([0.0, -0.2, -0.4], [0.0, 2.0, 4.0], -0.1) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.at_level([0.0, -0.2, -0.4], [0.0, 2.0, 4.0], -0.5)


# SIMULATOR OUTPUT

def test_read_figures_takes_each_name_once():
    text = "Circuit: x\nlevel_mv = -1.75e+02\nfall_ps = 84\nother = 1\n"
    assert ngspice.read_figures(text, ["level_mv", "fall_ps"]) == {"level_mv": -175.0, "fall_ps": 84.0}


@pytest.mark.parametrize("text", ["fall_ps = 84\n", "level_mv = 1.2.3\nfall_ps = 84\n",
                                  "level_mv = nan\nfall_ps = 84\n",
                                  "level_mv = 1\nlevel_mv = 2\nfall_ps = 84\n"])
def test_read_figures_fails_on_missing_or_garbled_output(text):
    with pytest.raises(SimulationError):
        ngspice.read_figures(text, ["level_mv", "fall_ps"])


def test_check_log_fails_on_a_failed_measure():
    with pytest.raises(SimulationError):
        ngspice.check_log("Error: measure  t_gate  when(WHEN) : out of interval\n", "fire")
    ngspice.check_log("Warning: redefinition of .subckt inv, ignored\n", "fire")


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0 1 2\n 1 3 4\n")
    sweep, columns = ngspice.read_table(path, 2)
    assert list(sweep) == [0.0, 1.0] and columns.tolist() == [[1.0, 2.0], [3.0, 4.0]]


@pytest.mark.parametrize("text", [" 0 1 2\n 1 3\n", " 0 1 2\n 1 x 4\n", " 0 1 2\n"])
def test_read_table_fails_on_garbled_rows(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        ngspice.read_table(path, 2)


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.read_table(tmp_path / "none.txt", 2)


TINY = """tiny divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
.control
op
let out_mv = v(b) * 1000
print out_mv
{extra}
.endc
.end
"""


def test_run_deck_reads_a_real_run(tmp_path):
    ngspice.write_spiceinit(tmp_path)
    output = ngspice.run_deck(tmp_path, "tiny", TINY.format(extra=""))
    assert ngspice.read_figures(output, ["out_mv"])["out_mv"] == pytest.approx(1200.0)


def test_run_deck_fails_on_a_failed_measure(tmp_path):
    ngspice.write_spiceinit(tmp_path)
    with pytest.raises(SimulationError):
        ngspice.run_deck(tmp_path, "tiny", TINY.format(extra="meas op x find v(b) at=1"))


def test_mim_unit_size_of_an_extraction_and_a_schematic():
    extracted = "X2 nvss VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3\nX15 nvss fire sky130_fd_pr__cap_mim_m3_1 l=3 w=3\n"
    assert measure.mim_unit_size(extracted) == (3.0, 3.0)
    schematic = "Xcouple NVSS FIRE sky130_fd_pr__cap_mim_m3_1 w=4.3 l=2\n"
    assert measure.mim_unit_size(schematic) == (4.3, 2.0)


def test_mim_units_of_two_sizes_or_none_fail():
    with pytest.raises(measure.MeasureError, match="2 sizes"):
        measure.mim_unit_size("X1 a b sky130_fd_pr__cap_mim_m3_1 w=3 l=3\nX2 a c sky130_fd_pr__cap_mim_m3_1 w=6 l=3\n")
    with pytest.raises(measure.MeasureError, match="no MIM unit"):
        measure.mim_unit_size("X1 a b c d sky130_fd_pr__nfet_01v8 w=3 l=0.15\n")
    with pytest.raises(measure.MeasureError, match="without its w and l"):
        measure.mim_unit_size("X1 a b sky130_fd_pr__cap_mim_m3_1 w=3\n")


# CLAMP RELEASE

def clamp_gate(falls):
    time = np.arange(0.0, 3.0e-9, 5e-12)
    gate = np.full(time.size, SUPPLY)
    for start, stop in falls:
        gate = np.where((time >= start) & (time < stop), 0.0, gate)
    return time, gate


def test_release_time_is_the_last_fall_before_the_fire():
    time, gate = clamp_gate([(0.5e-9, 0.7e-9), (1.2e-9, 2.5e-9)])
    assert measure.release_time(time, gate, SUPPLY, 1.5e-9) == pytest.approx(1.2e-9, abs=5e-12)
    # the earlier dip when the fire comes before the second fall
    assert measure.release_time(time, gate, SUPPLY, 1.0e-9) == pytest.approx(0.5e-9, abs=5e-12)


def test_release_time_fails_without_a_release_or_on_garbled_input():
    time, gate = clamp_gate([])
    with pytest.raises(MeasureError, match="never lets go"):
        measure.release_time(time, gate, SUPPLY, 2e-9)
    time, gate = clamp_gate([(1.2e-9, 2.5e-9)])
    with pytest.raises(MeasureError, match="never lets go"):
        measure.release_time(time, gate, SUPPLY, 1.0e-9)
    with pytest.raises(MeasureError, match="length"):
        measure.release_time(time, gate[:-1], SUPPLY, 2e-9)
