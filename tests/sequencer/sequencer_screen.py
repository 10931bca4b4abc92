import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

import sequencer_cases
from die_model import BITS, DEFAULT_CODE, SETTINGS, WORDS, Macro, expected_result, pattern_word, setting_of

CLOCK_NS = 10
PRESET_SETTING = SETTINGS.index("code3")
STEP_CYCLES = 4 * WORDS                  # write and read the inverse, write and read the pattern
SCREEN_LIMIT = WORDS + len(SETTINGS) * STEP_CYCLES + 16
IDLE_CYCLES = 4
UNKNOWN_WORD = LogicArray("X" * BITS)
OUTPUTS = ("busy", "done", "write", "read", "addr", "din", "nblen", "trim", "code", "found", "assist_off_pass")

CHECKS_FILE = Path(os.environ["SEQUENCER_CHECKS"])
TABLE_FILE = Path(os.environ.get("SEQUENCER_TABLE", sequencer_cases.TABLE))


# CHECK LOG

class CheckLog:
    record = {"table": None, "cases": {}}

    def __init__(self, case):
        self.case = case
        self.entry = {"about": case.about, "scenario": case.scenario, "finished": False,
                      "expected": None, "checks": []}
        self.record["cases"][case.name] = self.entry
        self.save()

    def check(self, name, passed, detail=""):
        self.entry["checks"].append({"name": name, "passed": bool(passed), "detail": detail})
        if not passed:
            cocotb.log.error("%s: %s failed (%s)", self.case.name, name, detail)

    def failures(self):
        return sum(not check["passed"] for check in self.entry["checks"])

    @classmethod
    def save(cls):
        scratch = CHECKS_FILE.with_suffix(".partial")
        scratch.write_text(json.dumps(cls.record, indent=1))
        scratch.replace(CHECKS_FILE)


def load_drawing():
    context = sequencer_cases.drawing(TABLE_FILE)
    table = json.loads(TABLE_FILE.read_text())
    CheckLog.record["table"] = {"file": str(TABLE_FILE), "made_by": table["made_by"], "corner": context.corner,
                                "supply_v": context.supply_v, "p_fail": dict(zip(SETTINGS, context.p_fail))}
    return context


# MACRO MODEL

def sample(dut):
    values = {}
    for name in OUTPUTS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            values[name] = None
        elif isinstance(value, LogicArray):
            values[name] = value.to_unsigned()
        else:
            values[name] = int(value)
    return values


class MacroModel:
    """Serves the sequencer's cycles from the die's cell states."""

    def __init__(self, dut, die):
        self.dut = dut
        self.macro = Macro(die)
        self.cycles = []

    async def serve(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            cycle = sample(dut)
            self.cycles.append(cycle)

            # Data appears at mid-cycle and stays until mid-next-cycle, so a read sampled
            # one cycle late sees X or another word.
            await FallingEdge(dut.clk)
            known = all(cycle[name] is not None for name in ("write", "read", "addr", "din", "nblen", "trim"))
            if known and cycle["write"]:
                self.macro.write(cycle["addr"], cycle["din"], setting_of(cycle["nblen"], cycle["trim"]))
            if known and cycle["read"] and not cycle["write"]:
                dut.dout.value = self.macro.read(cycle["addr"])
            else:
                dut.dout.value = UNKNOWN_WORD


# SCREEN TRACE

def step_of(cycle):
    if None in cycle.values():
        return ("unknown", None, None)
    setting = setting_of(cycle["nblen"], cycle["trim"])
    if cycle["write"] and not cycle["read"]:
        pattern = pattern_word(cycle["addr"])
        data = {pattern: "pattern", pattern ^ 0xFF: "inverse"}.get(cycle["din"], "other data")
        return ("write", data, setting)
    if cycle["read"] and not cycle["write"]:
        return ("read", None, setting)
    return ("write and read" if cycle["write"] else "no operation", None, setting)


def expected_steps(result):
    visited = [0] + list(range(1, result.code + 2) if result.found else range(1, len(SETTINGS)))
    steps = [("write", "pattern", PRESET_SETTING)]
    for setting in visited:
        steps += [("write", "inverse", setting), ("read", None, setting),
                  ("write", "pattern", setting), ("read", None, setting)]
    return steps


def segments(cycles):
    runs = []
    for cycle in cycles:
        step = step_of(cycle)
        if runs and runs[-1][0] == step:
            runs[-1][1].append(cycle["addr"])
        else:
            runs.append((step, [cycle["addr"]]))
    return runs


def step_name(step):
    kind, data, setting = step
    where = SETTINGS[setting] if setting is not None else "?"
    return f"{kind} {data} at {where}" if data else f"{kind} at {where}"


# CHECKS

def check_result(log, label, cycle, expected):
    for name, want in (("code", expected.code), ("found", int(expected.found)),
                       ("assist_off_pass", int(expected.assist_off_pass))):
        log.check(f"{label}{name}", cycle[name] == want, f"{name} {cycle[name]}, expected {want}")


def check_screen(log, label, busy_cycles, ended, idle, expected):
    steps = expected_steps(expected)
    log.check(f"{label}screen ends", ended, f"busy for {len(busy_cycles)} cycles, limit {SCREEN_LIMIT}")
    log.check(f"{label}screen length", len(busy_cycles) == len(steps) * WORDS,
              f"{len(busy_cycles)} busy cycles, expected {len(steps) * WORDS}")
    unknown = sum(None in cycle.values() for cycle in busy_cycles + idle)
    log.check(f"{label}outputs known", unknown == 0, f"{unknown} cycles with an X or Z output")
    early_done = sum(cycle["done"] != 0 for cycle in busy_cycles)
    log.check(f"{label}done low while busy", early_done == 0, f"done not low in {early_done} busy cycles")

    # Order of steps and words
    runs = segments(busy_cycles)
    observed = [step for step, _ in runs]
    log.check(f"{label}settings in order", observed == steps,
              "observed " + ", ".join(step_name(step) for step in observed))
    for index, (step, addresses) in enumerate(runs):
        log.check(f"{label}step {index} ({step_name(step)}) covers every word",
                  addresses == list(range(WORDS)),
                  f"{len(addresses)} cycles, words {addresses[:3]} to {addresses[-3:]}")

    # Result and the idle cycles after it
    if not idle:
        log.check(f"{label}result", False, "no idle cycle after the screen")
        return
    final = idle[0]
    log.check(f"{label}done", final["done"] == 1, f"done {final['done']} after the screen")
    log.check(f"{label}busy", final["busy"] == 0, f"busy {final['busy']} after the screen")
    check_result(log, label, final, expected)
    changed = sum(cycle != final for cycle in idle[1:])
    log.check(f"{label}idle and stable after the screen", changed == 0 and not final["write"] and not final["read"],
              f"{changed} idle cycles differ from the first, write {final['write']}, read {final['read']}")


# SEQUENCES

async def reset(dut, cycles=2):
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.start.value = 0
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def screen(dut, model, start_at=()):
    """Starts a screen and returns its busy cycles, whether it ended, and the idle cycles after it."""
    dut.start.value = 1
    first = len(model.cycles)
    await FallingEdge(dut.clk)
    dut.start.value = 0

    ended = False
    for _ in range(SCREEN_LIMIT):
        current = len(model.cycles) - 1 - first
        if model.cycles[-1]["busy"] != 1:
            ended = True
            break
        dut.start.value = int(current in start_at)
        await FallingEdge(dut.clk)
    dut.start.value = 0

    busy_cycles = model.cycles[first:-1] if ended else model.cycles[first:]
    for _ in range(IDLE_CYCLES - 1):
        await FallingEdge(dut.clk)
    idle = model.cycles[first + len(busy_cycles):] if ended else []
    return busy_cycles, ended, idle


async def reset_mid_screen(dut, model, log):
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    cycles_to_reset = WORDS + STEP_CYCLES + WORDS + 9           # inside the code 0 step's inverse read
    for _ in range(cycles_to_reset):
        await FallingEdge(dut.clk)
    setting = model.cycles[-1]["nblen"], model.cycles[-1]["trim"]
    log.check("reset: screen in progress", model.cycles[-1]["busy"] == 1 and setting == (1, 0),
              f"busy {model.cycles[-1]['busy']}, nblen and trim {setting} when reset is asserted")

    # Asserted and released away from the clock edges, to show the reset does not wait for one
    await Timer(2, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    held = sample(dut)
    want = {"busy": 0, "done": 0, "write": 0, "read": 0, "code": DEFAULT_CODE, "found": 0, "assist_off_pass": 0}
    wrong = {name: held[name] for name, value in want.items() if held[name] != value}
    log.check("reset: outputs cleared before a clock edge", not wrong, f"not cleared {wrong}")

    count = len(model.cycles)
    for _ in range(3):
        await RisingEdge(dut.clk)
    await Timer(3, unit="ns")
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk)
    during = model.cycles[count:]
    active = sum(cycle["busy"] != 0 or cycle["write"] != 0 or cycle["read"] != 0 or cycle["done"] != 0
                 for cycle in during)
    log.check("reset: idle while held and after release", active == 0 and len(during) >= 5,
              f"{active} of {len(during)} cycles not idle")


# TESTS

def make_test(case):
    async def run(dut):
        log = CheckLog(case)
        context = load_drawing()
        die = case.make_die(context)
        expected = expected_result(die)
        log.entry["expected"] = {"code": expected.code, "found": expected.found,
                                 "assist_off_pass": expected.assist_off_pass}
        log.entry["weak_cells"] = [list(cell) for cell in die.weak_cells()]

        dut.dout.value = UNKNOWN_WORD
        dut.start.value = 0
        dut.rst_n.value = 1
        Clock(dut.clk, CLOCK_NS, unit="ns").start()
        model = MacroModel(dut, die)
        cocotb.start_soon(model.serve())
        await reset(dut)

        if case.scenario == "reset_mid_screen":
            await reset_mid_screen(dut, model, log)
        starts = ()
        if case.scenario == "start_while_busy":
            last = len(expected_steps(expected)) * WORDS - 1
            starts = {0, 1, WORDS, 100, last - 1, last} | set(range(200, 261))

        busy_cycles, ended, idle = await screen(dut, model, starts)
        label = "full screen: " if case.scenario == "reset_mid_screen" else ""
        check_screen(log, label, busy_cycles, ended, idle, expected)
        if ended and idle:
            log.entry["observed"] = {name: idle[0][name] for name in ("code", "found", "assist_off_pass")}

        if case.scenario == "second_screen":
            busy_cycles, ended, idle = await screen(dut, model)
            check_screen(log, "second screen: ", busy_cycles, ended, idle, expected)

        log.entry["failed_writes"] = model.macro.failed_writes
        log.entry["finished"] = True
        CheckLog.save()
        assert log.failures() == 0, f"{log.failures()} failed checks"

    return run


for _case in sequencer_cases.CASES:
    globals()[f"case_{_case.name}"] = cocotb.test(name=_case.name)(make_test(_case))
