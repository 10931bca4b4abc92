import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import __main__ as entry  # noqa: E402
from model import decks, flow  # noqa: E402
from model.decks import DeckError  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402


# STIMULUS FROM THE NBL_TRIM BENCH

def test_window_pwl_shifts_one_cycle():
    points = [(0.0, "0"), (1e-9, "0"), (1.1e-9, "{vdd}"), (3e-9, "{vdd}"), (3.1e-9, "0")]
    window = decks.window_pwl(points, 1e-9, 2.5e-9)
    assert window == [(0.0, "0"), (pytest.approx(0.1e-9), "{vdd}")]


def test_window_pwl_refuses_to_start_inside_an_edge():
    with pytest.raises(DeckError):
        decks.window_pwl([(0.0, "0"), (1e-9, "{vdd}")], 0.5e-9, 2e-9)


def test_trim_bench_sources_and_circuit():
    sources, circuit = decks.split_trim_bench(decks.TRIM_BENCH.read_text())
    names = [name for name, _, _ in sources]
    assert {"Vpchb", "Vwren", "Vtrim0", "Vtrim1", "Vdin0"} <= set(names)
    assert any(line.startswith("Xcolumn ") for line in circuit)
    with pytest.raises(DeckError):
        decks.split_trim_bench("title\nV1 a 0 1\n.end\n")


def test_cycle_sources_put_numbers_for_the_supply():
    sources, _ = decks.split_trim_bench(decks.TRIM_BENCH.read_text())
    cycle = {name: points for name, _, points in decks.cycle_sources(sources, 2, 3.5, 1.5)}
    assert cycle["Vtrim0"][-1][1] == pytest.approx(1.5)       # code 1 sets TRIM0
    assert cycle["Vtrim1"][-1][1] == pytest.approx(0.0)
    assert cycle["Vdin0"][-1][1] == pytest.approx(0.0)        # and writes DIN = 0


def test_trim_cycles_match_the_bench_stimulus():
    sources, _ = decks.split_trim_bench(decks.TRIM_BENCH.read_text())
    for code, (cycle, din) in decks.TRIM_CYCLES.items():
        levels = {name: points[-1][1] for name, _, points in decks.cycle_sources(sources, cycle, 3.5, 1.8)}
        assert (levels["Vtrim0"] > 0.9, levels["Vtrim1"] > 0.9) == (bool(code & 1), bool(code & 2))
        assert (levels["Vdin0"] > 0.9) == bool(din)


COLUMN_RUNS = [(1.8, 0, 2.5, 10), (1.8, 1, 2.5, 10), (1.2, 1, 3.9, 20)]


def test_extracted_bitcell_replaces_the_schematic_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt write_column A B\n.ends\n.subckt bitcell BL BLB WL Q QB VDD VSS\n.ends\n")
    lines = decks.include_lines("/h.spice", str(netlist), ["column_control", "column_load"])
    assert not any(line.strip().lower() == ".include bitcell.spice" for line in lines)
    assert any(line.startswith(".subckt column_load ") for line in lines)
    assert lines[:2] == [".include /h.spice", f".include {netlist}"]
    assert lines[2].endswith("column_control.spice")


def test_schematic_bitcell_stays_without_an_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt write_column A B\n.ends\n")
    lines = decks.include_lines("/h.spice", str(netlist), ["column_load"])
    assert lines[-1].endswith("spice/column_load.spice")
    assert not any(line.startswith(".subckt column_load ") for line in lines)


def test_column_deck_runs_each_write_on_its_written_line():
    deck = decks.column_deck("/h.spice", "/n.spice", COLUMN_RUNS)
    assert deck.count("tran 10p 2.5n") == 2 and deck.count("tran 20p 3.9n") == 1
    assert ".include /h.spice" in deck and ".include /n.spice" in deck
    # code 0 writes DIN = 1 (BLB low), code 1 writes DIN = 0 (BL low)
    assert deck.count("min v(xload.blb14_s3)") == 1 and deck.count("min v(xload.bl14_s3)") == 2
    assert "alter vsupply dc=1.2" in deck and "print level_2_mv" in deck
    assert "Xsense0 " not in deck and "Xcolumn " in deck and "Xload_cell" not in deck


def test_column_deck_needs_a_run():
    with pytest.raises(DeckError):
        decks.column_deck("/h.spice", "/n.spice", [])


def test_presets_never_pull_a_node_below_ground():
    lines = decks.preset_alters(1)
    assert "alter @ipreset_q14[pwl] = [ 0 0.001 5e-11 0.001 1e-10 0 ]" in lines
    assert "alter @ipreset_qb14[pwl] = [ 0 0 5e-11 0 1e-10 0 ]" in lines
    # half-selected cells hold 0, so their QB is pushed
    assert "alter @ipreset_qb15[pwl] = [ 0 0.001 5e-11 0.001 1e-10 0 ]" in lines
    assert not any("-0.001" in line for line in lines + decks.preset_alters(0))


def test_generator_deck_has_no_cells():
    deck = decks.generator_deck("/h.spice", "/n.spice", [1.5, 1.0], [3.0, 5.0])
    assert ".subckt column_wires " in deck and "bitcell" not in deck and "Ipreset" not in deck
    xload = [line for line in deck.splitlines() if line.startswith("Xload ")]
    assert len(xload) == 1 and xload[0].endswith(" column_wires")
    assert "Xcontrol " in deck and "Xdecoder " in deck and "Xsense0 " not in deck
    # the column load's wires and the other rows' pass gates stay
    assert "Rbl14_3 " in deck and "Xload_s3_c14_l " in deck
    assert deck.count("wrdata generator_") == 2 and "v(clamp_g)" in deck


def test_generator_deck_fails_on_a_load_without_cells_or_a_bench_without_one():
    with pytest.raises(DeckError, match="no cells"):
        decks.without_cells(".subckt column_load BL VSS\nR1 BL VSS 1\n.ends column_load\n")
    with pytest.raises(DeckError, match="no subcircuit"):
        decks.without_cells("* empty\n")
    bench = decks.TRIM_BENCH.read_text()
    no_load = "\n".join(line for line in bench.splitlines() if not line.startswith("Xload "))
    with pytest.raises(DeckError, match="column_load"):
        decks.generator_deck("/h.spice", "/n.spice", [1.5], [3.0], trim_text=no_load)


def test_shifted_cell_weakens_each_device_type_its_own_way():
    lines, knobs = decks.shifted_cell(decks.BITCELL.read_text())
    assert set(knobs) == {f"{side}_{name}" for side in ("left", "right") for name in ("pass", "down", "up")}
    assert knobs["left_pass"] == ("xleft.vshift_pass", -1.0)
    assert knobs["right_up"] == ("xright.vshift_up", 1.0)
    assert ".ends bitcell_shifted" in lines


# FLOW

def test_environment_fails_outside_signoff(tmp_path):
    with pytest.raises(SimulationError):
        flow.environment({"SIGNOFF_CORNER": "tt"})
    variables = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                 "SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                 "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(SimulationError):
        flow.environment(variables)


def test_table_levels_drop_to_zero_below_the_lowest_fire():
    levels = flow.table_levels({1.25: -0.12, 1.5: -0.16}, [1.25, 1.5], [1.0, 1.25, 1.375, 1.5])
    assert levels == pytest.approx([0.0, -0.12, -0.14, -0.16])


NODES = {"bl": -0.15, "blb": 1.5, "wl": 0.7, "q": 0.8, "qb": 0.01, "vdd": 1.5, "vss": 0.0}


def test_a_fire_after_the_wordline_is_late():
    assert flow.in_time({"fire": 3.9e-9})
    assert not flow.in_time({"fire": 4.2e-9})
    assert not flow.in_time(None)


def test_block_grid_reaches_below_the_lowest_fire_seen_at_tt():
    # the column fired at 1.2 V at tt while the model's lowest block run was 1.25 V
    assert min(flow.BLOCK_SUPPLIES) < 1.2 < max(flow.BLOCK_SUPPLIES)
    steps = np.diff([s for s in flow.BLOCK_SUPPLIES if s <= 1.25])
    assert np.all(steps <= 0.05 + 1e-9)


def test_device_biases_take_the_side_with_more_drive():
    groups = {name: volts for name, _, _, *volts in flow.device_biases(NODES)}
    assert groups["pass"] == pytest.approx([-0.15, 0.7, 0.8, 0.0])     # left: source at BL
    assert groups["down"] == pytest.approx([0.05, 0.8, 0.0, 0.0])      # right: gate at Q, V_DS floored
    swapped = dict(NODES, q=0.01, qb=0.8, bl=1.5, blb=-0.15)
    groups = {name: volts for name, _, _, *volts in flow.device_biases(swapped)}
    assert groups["pass"] == pytest.approx([-0.15, 0.7, 0.8, 0.0])     # now the right one
    assert groups["down"] == pytest.approx([0.05, 0.8, 0.0, 0.0])


def test_main_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert entry.main([]) == 1
    assert "model:" in capsys.readouterr().err


def test_table_has_the_shape_the_die_model_reads():
    supplies = len(flow.TABLE_SUPPLIES)
    settings = ("off", "code0", "code1", "code2", "code3")
    result = {"p_fail": {key: [1e-3] * supplies for key in settings},
              "nbl_mv": {key: [-100.0] * supplies for key in settings},
              "assist_mv": {key: [-90.0] * supplies for key in settings},
              "mu_mv": {key: [300.0] * supplies for key in settings}, "sigma": 0.06}
    table = json.loads(json.dumps(entry.table(result, "sf", "python3 -m model")))
    assert set(table) == {"corner", "made_by", "supply_v", "p_fail", "nbl_mv", "assist_mv", "mu_mv", "sigma_mv"}
    assert set(table["p_fail"]) == set(settings) and set(table["mu_mv"]) == set(settings)
    assert set(table["nbl_mv"]) == set(settings[1:]) and set(table["assist_mv"]) == set(settings[1:])
    assert table["supply_v"][0] == 0.9 and table["supply_v"][-1] == 1.95
    assert table["sigma_mv"] == pytest.approx(60.0)
    assert np.all(np.diff(table["supply_v"]) > 0)


def test_recorded_sf_table_agrees_with_its_own_mu_and_sigma():
    from scipy.stats import norm
    table = json.loads((Path(__file__).resolve().parent / "cases" / "model_table_sf.json").read_text())
    assert table["corner"] == "sf"
    assert len(table["supply_v"]) == len(flow.TABLE_SUPPLIES)
    for setting, probabilities in table["p_fail"].items():
        expected = norm.cdf(-np.array(table["mu_mv"][setting]) / table["sigma_mv"])
        assert np.allclose(probabilities, expected, rtol=1e-6, atol=0)
    # more assist, more margin, at every supply where the fire comes
    for lower, higher in (("code0", "code1"), ("code1", "code2"), ("code2", "code3")):
        assert all(a <= b for a, b in zip(table["mu_mv"][lower], table["mu_mv"][higher]))


NVSS_RUN = {"c_total": 500e-15, "c_unit": 20e-15, "nvss": np.array([-0.4, -0.2, 0.0]),
            "current": np.array([-80e-6, -40e-6, 0.0]), "bitline": np.array([-0.36, -0.18, 0.0])}


# The generator's three units of 20 fF on 500 fF take NVSS down by 0.1 x 1.2 V x 0.12 = 14.4 mV
# in the first tenth of the fall, so -24.4 mV at the 90 % point is an offset of -10 mV.
FIRE = {"v_fh": 1.2, "v_start": -0.012, "nvss_90": -0.0244, "fall": 0.1e-9, "fire": 2.7e-9,
        "top": 2.65e-9, "t_90": 2.66e-9, "release": 2.16e-9}


def test_cells_drain_and_divide():
    level = flow.nbl_parameters(NVSS_RUN, FIRE, 11, 1)
    assert level["k_div"] == pytest.approx(0.9)
    # tau = 500 fF x 5 kohm = 2.5 ns against a 125 ps ramp: about 2.5 % lost to the drain
    assert level["k_decay"] == pytest.approx(0.975, abs=0.002)
    # and 0.5 ns from the release to the fall drains exp(-0.2) of the offset
    assert level["v_alone"] == pytest.approx(-0.01)
    assert level["held"] == pytest.approx(0.5e-9)
    assert level["v_start"] == pytest.approx(-0.01 * 0.818731, rel=1e-4)
    assert level["level"] == pytest.approx(0.9 * (level["v_start"] - 1.2 * 60 / 500 * level["k_decay"]), rel=1e-6)


def test_the_offset_is_drained_from_the_release_only():
    # near the knee the top comes before the release, and only the time after it counts
    knee = flow.nbl_parameters(NVSS_RUN, dict(FIRE, top=2.0e-9, t_90=2.31e-9), 11, 1)
    assert knee["held"] == pytest.approx(0.15e-9)
    assert knee["v_start"] == pytest.approx(-0.01 * 0.941765, rel=1e-4)
    early = flow.nbl_parameters(NVSS_RUN, dict(FIRE, top=2.0e-9, t_90=2.1e-9), 11, 1)
    assert early["held"] == 0.0 and early["v_start"] == pytest.approx(-0.01)


def test_column_plan_runs_every_code_at_the_own_supply_only():
    fire = {1.0: None, 1.2: {"fire": 2.669e-9}, 1.8: {"fire": 1.256e-9}}
    plan = flow.column_plan([1.0, 1.2, 1.8], 1.8, fire)
    assert plan[0] == (1.0, 1, flow.SLOW_STOP_NS, flow.GRID_STEP_PS)
    assert plan[1] == (1.2, 1, pytest.approx(3.469), flow.GRID_STEP_PS)
    assert [run[1] for run in plan[2:]] == [0, 1, 2, 3]
    assert all(run[0] == 1.8 and run[2] == pytest.approx(2.056) and run[3] == flow.OWN_STEP_PS for run in plan[2:])


def column_output(levels):
    return "".join(f"level_{index}_mv = {mv}\nlevel_{index}_at_ns = {at}\nlevel_{index}_end_ns = {end}\n"
                   for index, (mv, at, end) in enumerate(levels))


def test_column_levels_are_keyed_by_supply_and_code(monkeypatch, tmp_path):
    env = flow.Environment("tt", "tt", 1.8, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    plan = [(1.0, 1, 5.0, 20), (1.8, 1, 2.5, 10)]
    fire = {1.0: None, 1.8: {"fire": 1.3e-9}}
    # with no fire the lowest point may be the last; with a fire it must have settled
    monkeypatch.setattr(flow, "run_deck", lambda *args: column_output([(-7.0, 5.0, 5.0), (-165.5, 1.4, 2.5)]))
    assert flow.column_levels(env, plan, fire) == {(1.0, 1): pytest.approx(-0.007), (1.8, 1): pytest.approx(-0.1655)}
    monkeypatch.setattr(flow, "run_deck", lambda *args: column_output([(-7.0, 5.0, 5.0), (-165.5, 2.3, 2.5)]))
    with pytest.raises(SimulationError, match="still falling"):
        flow.column_levels(env, plan, fire)
    monkeypatch.setattr(flow, "run_deck", lambda *args: column_output([(-7.0, 5.0, 5.0), (-165.5, 1.4, 2.0)]))
    with pytest.raises(SimulationError, match="stopped"):
        flow.column_levels(env, plan, fire)
    monkeypatch.setattr(flow, "run_deck", lambda *args: column_output([(-7.0, 5.0, 5.0)]))
    with pytest.raises(SimulationError, match="no figure"):
        flow.column_levels(env, plan, fire)


def generator_file(path, fire_at, stop):
    time = np.arange(0.0, stop + 1e-12, 10e-12)
    gate = np.where((time > 0.5e-9) & (time < fire_at), 0.0, 1.5)
    fire = np.interp(time, [0, 0.6e-9, 0.8e-9, fire_at - 0.05e-9, fire_at, fire_at + 0.1e-9, 10e-9],
                     [0, 0, 1.55, 1.45, 1.50, 0.0, 0.0])
    nvss = np.where(time < fire_at + 0.02e-9, -0.01, -0.2)
    clamp = np.where(time < fire_at - 0.4e-9, 1.5, 0.0)
    np.savetxt(path, np.column_stack([time, gate, fire, nvss, clamp]))


def test_generator_runs_read_the_fire_and_the_release(monkeypatch, tmp_path):
    env = flow.Environment("tt", "tt", 1.5, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    monkeypatch.setattr(flow, "run_deck", lambda *args: "")
    generator_file(tmp_path / "generator_0.txt", 4.7e-9, 5.0e-9)
    generator_file(tmp_path / "generator_1.txt", 1.5e-9, 3.0e-9)
    runs = flow.generator_runs(env, [1.0, 1.5])
    assert runs[1.0] is None                     # after WREN falls
    assert runs[1.5]["fire"] == pytest.approx(1.5e-9, abs=11e-12)
    assert runs[1.5]["release"] == pytest.approx(1.1e-9, abs=11e-12)
    assert runs[1.5]["v_start"] == pytest.approx(-0.01) and runs[1.5]["nvss_90"] == pytest.approx(-0.01)


def test_generator_runs_fail_on_a_short_run_without_a_fire(monkeypatch, tmp_path):
    env = flow.Environment("tt", "tt", 1.5, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    monkeypatch.setattr(flow, "run_deck", lambda *args: "")
    generator_file(tmp_path / "generator_0.txt", 3.5e-9, 3.0e-9)
    with pytest.raises(SimulationError, match="no fire"):
        flow.generator_runs(env, [1.5])
    generator_file(tmp_path / "generator_0.txt", 1.5e-9, 2.0e-9)
    with pytest.raises(SimulationError, match="stopped"):
        flow.generator_runs(env, [1.5])
