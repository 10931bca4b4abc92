from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import die_model
from die_model import constructed_die, draw_die

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "tests" / "cases" / "model_table_sf.json"

DRAWN_SEEDS = (1001, 1002, 1003, 1004, 1005, 1006, 1007, 1008)
DRAWN_PATTERN_SEEDS = (2001, 2002)


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    make_die: Callable            # takes the drawing context, returns a Die
    scenario: str = "screen"      # screen, reset_mid_screen, start_while_busy, second_screen


@dataclass(frozen=True)
class Drawing:
    corner: str
    supply_v: float
    p_fail: tuple


def drawing(table_path=TABLE):
    table = die_model.load_table(table_path)
    supply = die_model.pick_supply(table)
    return Drawing(table["corner"], supply, tuple(die_model.p_fail_at(table, supply)))


def constructed(name, about, weak=(), power_up="random", seed=0, scenario="screen"):
    return Case(name, about, lambda _: constructed_die(name, weak, power_up, seed), scenario)


def drawn(name, seed, power_up="random"):
    about = f"drawn at the table's corner where code 0 fails about 1/256 a cell, seed {seed}, power-up {power_up}"
    return Case(name, about, lambda context: draw_die(name, context.p_fail, seed, power_up))


# CONSTRUCTED DIES
# The checkerboard bit of word A is A[1] xor A[0]: words 0 and 3 hold 0x00, words 1 and 2 hold 0xFF.
# A 1-to-0 weak cell on a pattern bit of 1 is flipped by the inverse pass, and on a pattern bit of 0
# by the pattern pass; the rise direction is the other way round.

CONSTRUCTED = [
    constructed("every_code_passes", "no weak cell, so the assist off and every code pass"),
    constructed("off_fails_code0_passes", "one cell fails 1 to 0 with the assist off only",
                weak=[(1, 0, "fall", "off")], seed=1),
    constructed("fall_weak_on_pattern_one", "one cell fails 1 to 0 at off and code 0, pattern bit 1",
                weak=[(1, 3, "fall", "code0")], seed=2),
    constructed("fall_weak_on_pattern_zero", "one cell fails 1 to 0 at off and code 0, pattern bit 0",
                weak=[(4, 5, "fall", "code0")], seed=3),
    constructed("rise_weak_on_pattern_zero", "one cell fails 0 to 1 at off and code 0, pattern bit 0",
                weak=[(8, 2, "rise", "code0")], seed=4),
    constructed("rise_weak_on_pattern_one", "one cell fails 0 to 1 at off and code 0, pattern bit 1",
                weak=[(13, 6, "rise", "code0")], seed=5),
    constructed("only_codes_2_and_3_pass", "cells fail 0 to 1 through code 1 and 1 to 0 through code 0",
                weak=[(9, 4, "rise", "code1"), (20, 2, "fall", "code0")], seed=6),
    constructed("only_code_3_passes", "one cell fails 1 to 0 through code 2",
                weak=[(26, 1, "fall", "code2")], seed=7),
    constructed("none_passes", "one cell fails 0 to 1 at every setting",
                weak=[(6, 7, "rise", "code3")], seed=8),
    constructed("none_passes_fall", "one cell fails 1 to 0 at every setting, another through code 1",
                weak=[(17, 1, "fall", "code3"), (2, 2, "rise", "code1")], seed=9),
    constructed("worst_cell_first_word", "word 0 fails through code 2, word 31 with the assist off only",
                weak=[(0, 0, "rise", "code2"), (31, 7, "fall", "off")], seed=10),
    constructed("worst_cell_last_word", "word 0 fails with the assist off only, word 31 through code 2",
                weak=[(0, 0, "rise", "off"), (31, 7, "fall", "code2")], seed=10),
    constructed("last_word_inverse_pass", "word 31 bit 0 fails 0 to 1 through code 0, met on the last inverse read",
                weak=[(31, 0, "rise", "code0")], seed=11),
    constructed("many_weak_cells_code1", "six cells in both directions fail through code 0 or earlier",
                weak=[(3, 0, "rise", "code0"), (3, 1, "fall", "off"), (12, 7, "fall", "code0"),
                      (15, 3, "rise", "off"), (22, 5, "fall", "code0"), (29, 4, "rise", "code0")], seed=12),
    constructed("power_up_pattern_rise_weak", "power-up matches the pattern, a pattern-1 cell fails 0 to 1 through code 1",
                weak=[(2, 4, "rise", "code1")], power_up="pattern"),
    constructed("power_up_pattern_fall_weak", "power-up matches the pattern, a pattern-0 cell fails 1 to 0 through code 0",
                weak=[(7, 3, "fall", "code0")], power_up="pattern"),
    constructed("power_up_pattern_always_fails", "power-up matches the pattern, a pattern-1 cell fails 0 to 1 everywhere",
                weak=[(10, 5, "rise", "code3")], power_up="pattern"),
    constructed("power_up_pattern_clean", "power-up matches the pattern, no weak cell",
                power_up="pattern"),
    constructed("power_up_inverse", "power-up is the inverse pattern, one cell fails 1 to 0 with the assist off",
                weak=[(5, 1, "fall", "off")], power_up="inverse"),
    constructed("reset_mid_screen", "reset asserted during the code 0 step, then a full screen",
                weak=[(9, 4, "rise", "code1"), (20, 2, "fall", "code0")], seed=13, scenario="reset_mid_screen"),
    constructed("start_while_busy", "start pulsed and held while busy must not restart the screen",
                weak=[(14, 6, "fall", "code0")], seed=14, scenario="start_while_busy"),
    constructed("second_screen", "a second screen on the same die clears and repeats the result",
                weak=[(18, 3, "rise", "code0")], seed=15, scenario="second_screen"),
]

DRAWN = ([drawn(f"drawn_{seed}", seed) for seed in DRAWN_SEEDS]
         + [drawn(f"drawn_pattern_{seed}", seed, power_up="pattern") for seed in DRAWN_PATTERN_SEEDS])

CASES = CONSTRUCTED + DRAWN
CASE_NAMES = [case.name for case in CASES]
