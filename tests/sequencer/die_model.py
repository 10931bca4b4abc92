import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SETTINGS = ("off", "code0", "code1", "code2", "code3")
CODE_SETTINGS = SETTINGS[1:]
WORDS = 32
BITS = 8
ROWS = 16
COLUMNS = 16
DEFAULT_CODE = 1
TARGET_P_FAIL = 1 / 256                  # a cell write at code 0
P_FLOOR = 1e-300                         # a model's Phi underflows to 0 at high supply
DIRECTIONS = ("rise", "fall")            # 0 to 1, 1 to 0


class ModelError(Exception):
    pass


# MACRO GEOMETRY

def cell_of(address, bit):
    return address >> 1, 2 * bit + (address & 1)


def checkerboard_bit(row, column):
    return (row + column) & 1


def pattern_word(address):
    word = 0
    for bit in range(BITS):
        word |= checkerboard_bit(*cell_of(address, bit)) << bit
    return word


def setting_of(nblen, trim):
    return 0 if not nblen else 1 + trim


# MODEL TABLE

def load_table(path):
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the model table ({error})") from error
    if not isinstance(table, dict):
        raise ModelError(f"{path}: the model table is not a JSON object")

    for key in ("corner", "made_by", "supply_v", "p_fail"):
        if key not in table:
            raise ModelError(f"{path}: no {key}")
    supply = table["supply_v"]
    p_fail = table["p_fail"]
    if not isinstance(supply, list) or len(supply) < 2:
        raise ModelError(f"{path}: supply_v needs at least two points")
    if not isinstance(p_fail, dict):
        raise ModelError(f"{path}: p_fail is not an object")
    try:
        supply = np.array(supply, dtype=float)
        probability = np.array([p_fail[name] for name in SETTINGS], dtype=float)
    except KeyError as error:
        raise ModelError(f"{path}: p_fail has no {error.args[0]}") from error
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: p_fail is not numeric ({error})") from error

    if probability.shape != (len(SETTINGS), len(supply)):
        raise ModelError(f"{path}: every p_fail row must have one value a supply point")
    if np.any(np.diff(supply) <= 0):
        raise ModelError(f"{path}: supply_v must rise")
    if not np.all(np.isfinite(probability)) or np.any(probability < 0) or np.any(probability > 1):
        raise ModelError(f"{path}: p_fail must lie in [0, 1]")

    # The weak-cell rule needs failures to form a prefix of the settings.
    if np.any(np.diff(probability, axis=0) > 0):
        raise ModelError(f"{path}: p_fail must not rise from off to code3 at any supply")
    return {"corner": table["corner"], "made_by": table["made_by"],
            "supply_v": supply, "p_fail": probability}


def pick_supply(table, target=TARGET_P_FAIL):
    """Supply at which P_fail at code 0 equals target, with log P interpolated linearly."""
    supply = table["supply_v"]
    log_p = np.log(np.maximum(table["p_fail"][SETTINGS.index("code0")], P_FLOOR))
    if np.any(np.diff(log_p) > 0):
        raise ModelError("p_fail at code0 must not rise with supply")
    log_target = math.log(target)
    if not log_p[-1] <= log_target <= log_p[0]:
        raise ModelError(f"p_fail at code0 never reaches {target:.3g} on the supply grid "
                         f"({supply[0]:g} to {supply[-1]:g} V)")

    # np.interp needs a rising abscissa
    return float(np.interp(log_target, log_p[::-1], supply[::-1]))


def p_fail_at(table, supply_v):
    supply = table["supply_v"]
    if not supply[0] <= supply_v <= supply[-1]:
        raise ModelError(f"{supply_v:g} V is off the supply grid")
    log_p = np.log(np.maximum(table["p_fail"], P_FLOOR))
    return np.exp([np.interp(supply_v, supply, row) for row in log_p])


# DIES

@dataclass
class Die:
    """Weak cells as the number of leading settings at which a write fails, 0 (never) to 5 (always)."""
    name: str
    rise_fails: np.ndarray = field(default_factory=lambda: np.zeros((ROWS, COLUMNS), dtype=int))
    fall_fails: np.ndarray = field(default_factory=lambda: np.zeros((ROWS, COLUMNS), dtype=int))
    power_up: np.ndarray = field(default_factory=lambda: np.zeros((ROWS, COLUMNS), dtype=int))

    def weak_cells(self):
        found = []
        for direction, fails in (("rise", self.rise_fails), ("fall", self.fall_fails)):
            for row, column in zip(*np.nonzero(fails)):
                found.append((int(row), int(column), direction, SETTINGS[fails[row, column] - 1]))
        return found


def checkerboard():
    return np.fromfunction(lambda row, column: (row + column) % 2, (ROWS, COLUMNS), dtype=int)


def power_up_states(kind, rng=None):
    if kind == "pattern":
        return checkerboard()
    if kind == "inverse":
        return 1 - checkerboard()
    if kind == "random":
        if rng is None:
            raise ModelError("random power-up states need a generator")
        return rng.integers(0, 2, (ROWS, COLUMNS))
    raise ModelError(f"unknown power-up kind {kind!r}")


def draw_die(name, p_fail, seed, power_up="random"):
    p_fail = np.asarray(p_fail, dtype=float)
    if p_fail.shape != (len(SETTINGS),) or np.any(np.diff(p_fail) > 0):
        raise ModelError("p_fail needs one value a setting, not rising from off to code3")
    rng = np.random.default_rng(seed)
    draws = rng.random((len(DIRECTIONS), ROWS, COLUMNS))
    fails = (p_fail[None, None, None, :] > draws[..., None]).sum(axis=-1)
    return Die(name, rise_fails=fails[0], fall_fails=fails[1], power_up=power_up_states(power_up, rng))


def constructed_die(name, weak=(), power_up="random", seed=0):
    """weak holds (address, bit, direction, last failing setting) entries."""
    die = Die(name, power_up=power_up_states(power_up, np.random.default_rng(seed)))
    for address, bit, direction, last in weak:
        if direction not in DIRECTIONS:
            raise ModelError(f"unknown direction {direction!r}")
        row, column = cell_of(address, bit)
        fails = die.rise_fails if direction == "rise" else die.fall_fails
        fails[row, column] = SETTINGS.index(last) + 1
    return die


# EXPECTED RESULT

@dataclass(frozen=True)
class Result:
    code: int
    found: bool
    assist_off_pass: bool


def fails_at(die, setting):
    return bool(np.any(die.rise_fails > setting) or np.any(die.fall_fails > setting))


def expected_result(die):
    assist_off_pass = not fails_at(die, SETTINGS.index("off"))
    for code, name in enumerate(CODE_SETTINGS):
        if not fails_at(die, SETTINGS.index(name)):
            return Result(code, True, assist_off_pass)
    return Result(DEFAULT_CODE, False, assist_off_pass)


# CELL STATES

class Macro:
    def __init__(self, die):
        self.die = die
        self.state = die.power_up.copy()
        self.failed_writes = 0

    def write(self, address, data, setting):
        for bit in range(BITS):
            row, column = cell_of(address, bit)
            value = (data >> bit) & 1
            if value == self.state[row, column]:
                continue
            fails = self.die.rise_fails if value else self.die.fall_fails
            if setting < fails[row, column]:
                self.failed_writes += 1
                continue
            self.state[row, column] = value

    def read(self, address):
        return sum(int(self.state[cell_of(address, bit)]) << bit for bit in range(BITS))
