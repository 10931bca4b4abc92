import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "sequencer"))
import die_model  # noqa: E402
from die_model import Macro, ModelError, Result, constructed_die, expected_result  # noqa: E402

MODEL_TABLE = Path(__file__).resolve().parent / "cases" / "model_table_sf.json"


def write_table(path, supply, p_fail, **extra):
    table = {"corner": "sf", "made_by": "test", "supply_v": supply, "p_fail": p_fail,
             "nbl_mv": {}, "mu_mv": {}, "sigma_mv": 0.0}
    table.update(extra)
    path.write_text(json.dumps(table))
    return path


def decade_table(path):
    # Every setting falls a decade each 0.1 V, code 0 from 1e-2 at 1.0 V.
    supply = [1.0, 1.1, 1.2]
    start = {"off": 2e-2, "code0": 1e-2, "code1": 5e-3, "code2": 1e-3, "code3": 1e-4}
    return write_table(path, supply, {name: [value * 10 ** -step for step in range(3)]
                                      for name, value in start.items()})


# GEOMETRY

def test_checkerboard_words():
    assert [die_model.pattern_word(address) for address in range(6)] == [0x00, 0xFF, 0xFF, 0x00, 0x00, 0xFF]
    assert die_model.pattern_word(31) == 0x00


def test_bit_placement():
    assert die_model.cell_of(5, 3) == (2, 7)
    assert die_model.cell_of(30, 0) == (15, 0)


def test_pins_to_setting():
    assert die_model.setting_of(0, 3) == 0
    assert die_model.setting_of(1, 0) == 1
    assert die_model.setting_of(1, 3) == 4


# EXPECTED RESULT

def test_clean_die_passes_everywhere():
    assert expected_result(constructed_die("clean")) == Result(0, True, True)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_cell_failing_off_and_code0(direction):
    die = constructed_die("one", [(9, 2, direction, "code0")])
    assert expected_result(die) == Result(1, True, False)


def test_cell_failing_off_only():
    assert expected_result(constructed_die("off", [(0, 0, "fall", "off")])) == Result(0, True, False)


def test_no_code_keeps_the_default():
    assert expected_result(constructed_die("none", [(4, 4, "rise", "code3")])) == Result(1, False, False)


def test_worst_cell_decides_in_both_orders():
    first = constructed_die("first", [(0, 0, "rise", "code2"), (31, 7, "fall", "off")])
    second = constructed_die("second", [(0, 0, "rise", "off"), (31, 7, "fall", "code2")])
    third = constructed_die("third", [(0, 0, "fall", "code1"), (31, 7, "rise", "code0")])
    assert expected_result(first) == Result(3, True, False)
    assert expected_result(second) == Result(3, True, False)
    assert expected_result(third) == Result(2, True, False)


def test_unknown_direction_is_refused():
    with pytest.raises(ModelError):
        constructed_die("bad", [(0, 0, "up", "off")])


# CELL STATES

def test_failed_write_keeps_the_cell():
    die = constructed_die("weak", [(1, 0, "fall", "code0")], power_up="pattern")
    macro = Macro(die)
    assert macro.read(1) == 0xFF
    macro.write(1, 0x00, die_model.setting_of(1, 0))
    assert macro.read(1) == 0x01
    macro.write(1, 0x00, die_model.setting_of(1, 1))
    assert macro.read(1) == 0x00
    assert macro.failed_writes == 1


def test_write_of_the_held_value_never_fails():
    die = constructed_die("weak", [(2, 5, "rise", "code3")], power_up="pattern")
    macro = Macro(die)
    macro.write(2, 0xFF, 0)
    assert macro.read(2) == 0xFF
    assert macro.failed_writes == 0


def test_rise_weakness_does_not_block_a_fall():
    die = constructed_die("weak", [(1, 6, "rise", "code3")], power_up="pattern")
    macro = Macro(die)
    macro.write(1, 0x00, 0)
    assert macro.read(1) == 0x00
    macro.write(1, 0xFF, 4)
    assert macro.read(1) == 0xBF


# DRAWN DIES

def test_draw_is_a_prefix_of_the_settings():
    die = die_model.draw_die("d", [0.5, 0.4, 0.3, 0.2, 0.1], seed=7)
    rng = np.random.default_rng(7)
    draws = rng.random((2, 16, 16))
    thresholds = np.array([0.5, 0.4, 0.3, 0.2, 0.1])
    assert np.array_equal(die.rise_fails, (draws[0][..., None] < thresholds).sum(axis=-1))
    assert np.array_equal(die.fall_fails, (draws[1][..., None] < thresholds).sum(axis=-1))


def test_draw_rate_follows_p_fail():
    die = die_model.draw_die("d", [0.25, 0.125, 0.0, 0.0, 0.0], seed=3)
    weak = np.concatenate([die.rise_fails.ravel(), die.fall_fails.ravel()])
    assert 100 <= np.count_nonzero(weak >= 1) <= 156          # 128 expected of 512
    assert 44 <= np.count_nonzero(weak >= 2) <= 84            # 64 expected
    assert np.count_nonzero(weak >= 3) == 0


def test_draw_repeats_with_its_seed():
    one = die_model.draw_die("a", [0.1] * 5, seed=11)
    two = die_model.draw_die("b", [0.1] * 5, seed=11)
    other = die_model.draw_die("c", [0.1] * 5, seed=12)
    assert np.array_equal(one.rise_fails, two.rise_fails) and np.array_equal(one.power_up, two.power_up)
    assert not np.array_equal(one.rise_fails, other.rise_fails)


def test_draw_refuses_rising_p_fail():
    with pytest.raises(ModelError):
        die_model.draw_die("d", [0.1, 0.2, 0.0, 0.0, 0.0], seed=1)


# MODEL TABLE AND SUPPLY

def test_supply_pick_known_answer(tmp_path):
    table = die_model.load_table(decade_table(tmp_path / "t.json"))
    supply = die_model.pick_supply(table)
    assert supply == pytest.approx(1.0 + 0.1 * (math.log10(256) - 2), abs=1e-9)
    assert die_model.pick_supply(table, 1 / 128) == pytest.approx(1.0 + 0.1 * (math.log10(128) - 2), abs=1e-9)


def test_p_fail_between_grid_points(tmp_path):
    table = die_model.load_table(decade_table(tmp_path / "t.json"))
    p_fail = die_model.p_fail_at(table, 1.05)
    expected = np.array([2e-2, 1e-2, 5e-3, 1e-3, 1e-4]) * 10 ** -0.5
    assert p_fail == pytest.approx(expected, rel=1e-9)


def test_target_off_the_grid_fails(tmp_path):
    path = write_table(tmp_path / "t.json", [1.0, 1.1], {name: [1e-3, 1e-4] for name in die_model.SETTINGS})
    with pytest.raises(ModelError, match="never reaches"):
        die_model.pick_supply(die_model.load_table(path))


def test_underflowed_p_fail_is_accepted(tmp_path):
    path = write_table(tmp_path / "t.json", [1.0, 1.1, 1.2],
                       {name: [1e-2, 1e-3, 0.0] for name in die_model.SETTINGS})
    table = die_model.load_table(path)
    assert die_model.pick_supply(table) == pytest.approx(1.0 + 0.1 * (math.log10(256) - 2), abs=1e-9)
    assert die_model.p_fail_at(table, 1.2)[0] < 1e-299


def test_model_table_gives_one_weak_write_a_die():
    table = die_model.load_table(MODEL_TABLE)
    supply = die_model.pick_supply(table)
    assert table["supply_v"][0] <= supply <= table["supply_v"][-1]
    assert die_model.p_fail_at(table, supply)[1] == pytest.approx(1 / 256, rel=1e-6)


@pytest.mark.parametrize("change", [
    {"p_fail": {"off": [1e-2, 1e-3], "code0": [1e-2, 1e-3]}},
    {"p_fail": {name: [1e-2, "high"] for name in die_model.SETTINGS}},
    {"p_fail": {name: [1e-2] for name in die_model.SETTINGS}},
    {"p_fail": {"off": [1e-3, 1e-4], "code0": [1e-2, 1e-3], "code1": [1e-3, 1e-4],
                "code2": [1e-4, 1e-5], "code3": [1e-5, 1e-6]}},
    {"p_fail": {name: [1e-2, -1e-3] for name in die_model.SETTINGS}},
    {"p_fail": {name: [1e-2, 1.5] for name in die_model.SETTINGS}},
    {"supply_v": [1.1, 1.0]},
])
def test_bad_table_fails(tmp_path, change):
    table = {"supply_v": [1.0, 1.1], "p_fail": {name: [1e-2, 1e-3] for name in die_model.SETTINGS}}
    table.update(change)
    path = write_table(tmp_path / "t.json", table["supply_v"], table["p_fail"])
    with pytest.raises(ModelError):
        die_model.load_table(path)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ModelError):
        die_model.load_table(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "sf", "supply_v": [1.0,')
    with pytest.raises(ModelError):
        die_model.load_table(garbled)
    no_p_fail = tmp_path / "short.json"
    no_p_fail.write_text(json.dumps({"corner": "sf", "made_by": "test", "supply_v": [1.0, 1.1]}))
    with pytest.raises(ModelError):
        die_model.load_table(no_p_fail)
