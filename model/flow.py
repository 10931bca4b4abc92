import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, equations, measure
from .ngspice import SimulationError, read_figures, read_table, run_deck, write_spiceinit

# SUPPLY GRIDS
# Block runs of the generator at these supplies, plus the corner's own. The clamp knee sits
# between 1.24 V (ff) and 1.62 V (ss), so 1.65 V brackets it from above. The 50 mV steps at
# the bottom find the lowest supply at which the column still fires within the write.
BLOCK_SUPPLIES = (1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.35, 1.5, 1.65, 1.8, 1.95)
# The table reaches below the block supplies, with the assist taken as absent there, because at
# sf a cell write starts to fail at about 1/256 near 0.95 V.
TABLE_SUPPLIES = tuple(round(0.9 + 0.05 * k, 2) for k in range(22))
MU_SUPPLIES = (0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 1.95)
MU_LEVELS = tuple(round(-0.45 + 0.05 * k, 2) for k in range(10))
SIGMA_SUPPLY = 1.5
LOW_SUPPLY = 1.0

# Generator runs at or above this supply stop at 3 ns. The others run to 5 ns, so that a fire
# started before WREN falls at 4.5 ns finishes in the run. A fire whose driver switches after
# WLEN falls at 4 ns no longer helps the write, and the write-fail table takes the assist as
# absent there, but the bitline still goes below ground and the level table follows it.
FAST_SUPPLY = 1.4
FAST_STOP_NS = 3.0
SLOW_STOP_NS = 5.0
WRITE_END_NS = 4.5
WORDLINE_END_NS = 4.0
NVSS_SWEEP = tuple(round(-0.6 + 0.1 * k, 2) for k in range(7))   # code 3 at 1.95 V takes NVSS past -0.4 V

# Each column write runs until this long after the generator's fire at its supply, and its
# lowest bitline level must lie at least LEVEL_SETTLED_NS before the end.
COLUMN_AFTER_FIRE_NS = 0.8
LEVEL_SETTLED_NS = 0.3
# The corner's own supply is held by the locked row at the nbl_trim bench's 10 ps step. The
# other grid supplies take 20 ps.
OWN_STEP_PS = 10
GRID_STEP_PS = 20

MARGIN_STEP = 0.005
SENSITIVITY_STEP = 0.002
SENSITIVITY_SHIFT = 0.025
MISMATCH_COUNT = 200
MISMATCH_SWEEP = 0.3
MISMATCH_STEP = 0.01
# A device that carries almost no current at the flip is biased at this drain-source
# voltage instead, so that its current and its log can be read.
MIN_VDS = 0.05


@dataclass
class Environment:
    corner: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def environment(variables=None):
    variables = os.environ if variables is None else variables
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}; the model runs under signoff")
    try:
        vdd, temp = float(variables["SIGNOFF_VDD"]), float(variables["SIGNOFF_TEMP"])
    except ValueError:
        raise SimulationError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    paths = [Path(variables[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    for path in paths[:2]:
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    if not paths[2].is_dir():
        raise SimulationError(f"{paths[2]}: no such folder")
    return Environment(variables["SIGNOFF_CORNER"], variables["SIGNOFF_PROCESS"], vdd, temp, *paths)


# BLOCK RUNS OF THE WRITE COLUMN

def nvss_runs(env, supplies, unit):
    """C_t and the unit's capacitance, and the NVSS sweep, at each supply; UNIT is the MIM
    square's width and length in um."""
    text = decks.nvss_deck(env.header, env.netlist, supplies, NVSS_SWEEP, unit)
    output = run_deck(env.folder, "nvss", text)
    names = [f"{kind}_{index}" for index in range(len(supplies)) for kind in ("c_total", "c_unit")]
    figures = read_figures(output, names, "nvss")
    runs = {}
    for index, supply in enumerate(supplies):
        level, columns = read_table(env.folder / f"nvss_{index}.txt", 2)
        if not np.allclose(np.sort(level), np.sort(NVSS_SWEEP), atol=1e-6):
            raise SimulationError(f"nvss_{index}.txt: the NVSS sweep is not the one asked for")
        runs[supply] = {"c_total": figures[f"c_total_{index}"], "c_unit": figures[f"c_unit_{index}"],
                        "nvss": level, "current": columns[:, 0], "bitline": columns[:, 1]}
        if runs[supply]["c_total"] <= 0 or runs[supply]["c_unit"] <= 0:
            raise SimulationError(f"nvss: a capacitance that is not positive at {supply:g} V")
    return runs


GENERATOR_CODE = 1


def generator_runs(env, supplies):
    """The fire at each supply from the generator without the cells, None where it does not
    come within the write."""
    stops = [FAST_STOP_NS if supply >= FAST_SUPPLY else SLOW_STOP_NS for supply in supplies]
    run_deck(env.folder, "generator", decks.generator_deck(env.header, env.netlist, supplies, stops, GENERATOR_CODE))
    runs = {}
    for index, (supply, stop) in enumerate(zip(supplies, stops)):
        time, waves = read_table(env.folder / f"generator_{index}.txt", 4)
        if time[-1] < stop * 1e-9 * 0.999:
            raise SimulationError(f"generator: the run at {supply:g} V stopped at {time[-1] * 1e9:.3g} ns")
        edge = measure.fire_edge(time, waves[:, 0], waves[:, 1], waves[:, 2], supply)
        if edge is not None:
            edge["release"] = measure.release_time(time, waves[:, 3], supply, edge["fire"])
        if edge is None and stop < WRITE_END_NS:
            raise SimulationError(f"generator: no fire by the end of the {stop:g} ns run at {supply:g} V")
        runs[supply] = edge if edge is not None and edge["fire"] <= WRITE_END_NS * 1e-9 else None
    return runs


def in_time(fire):
    return fire is not None and fire["fire"] <= WORDLINE_END_NS * 1e-9


def column_plan(supplies, own, fire):
    """The column writes to run: code 1 at every supply and the other codes at the corner's
    own, each until COLUMN_AFTER_FIRE_NS after the generator's fire there. Where the generator
    did not fire within the write, the write runs as long as its generator run did."""
    plan = []
    for supply in supplies:
        if fire[supply] is not None:
            stop = fire[supply]["fire"] * 1e9 + COLUMN_AFTER_FIRE_NS
        else:
            stop = FAST_STOP_NS if supply >= FAST_SUPPLY else SLOW_STOP_NS
        codes = equations.CODES if supply == own else (1,)
        step = OWN_STEP_PS if supply == own else GRID_STEP_PS
        plan += [(supply, code, round(stop, 3), step) for code in codes]
    return plan


def nbl_parameters(nvss, fire, units_on_nvss, code):
    """The equation's parameters at one supply and code. R and k_div are read from the NVSS
    sweep at the NVSS level that the equation itself gives, found by a few substitutions. The
    generator run has no cells, so V_start is the offset on its NVSS at the start of the fall
    drained over the time from the clamp's release."""
    c_total, c_unit = nvss["c_total"], nvss["c_unit"]
    # The fall is taken to start at its 90 % point. Near the clamp knee the fire node droops
    # from the end of the charge pulse, so its top comes before the NVSS clamp lets go, and the
    # release's offset builds up during the droop; the coupling of the first tenth of the fall
    # comes off the reading.
    c_generator = equations.coupling_units(GENERATOR_CODE) * c_unit
    v_alone = equations.nvss_offset(fire["nvss_90"], fire["v_fh"], 1 - measure.FALL_START, c_generator, c_total)
    held = max(0.0, fire["t_90"] - fire["release"])
    c_couple = equations.coupling_units(code) * c_unit
    t_f = equations.ramp_time(fire["fall"])
    v_nvss = v_alone - fire["v_fh"] * c_couple / c_total
    for _ in range(4):
        current = measure.at_level(nvss["nvss"], nvss["current"], v_nvss)
        bitline = measure.at_level(nvss["nvss"], nvss["bitline"], v_nvss)
        r_nvss = equations.r_nvss(v_nvss, current)
        k_div = equations.k_div(bitline, v_nvss)
        tau = equations.tau(c_total, r_nvss)
        k_decay = equations.k_decay(tau, t_f)
        v_start = equations.v_start_drained(v_alone, held, tau)
        level = equations.v_nbl(fire["v_fh"], c_couple, c_total, k_div, k_decay, v_start)
        v_nvss = level / k_div
    if r_nvss <= 0 or not 0 < k_div <= 1:
        raise measure.MeasureError(f"R = {r_nvss:g} ohm, k_div = {k_div:g}: not a divider")
    return {"level": level, "c_total": c_total, "c_unit": c_unit,
            "c_fixed": equations.c_fixed(c_total, c_unit, units_on_nvss), "t_f": t_f, "r_nvss": r_nvss,
            "r_cells": equations.r_cells(bitline, current), "k_div": k_div, "tau": tau, "k_decay": k_decay,
            "v_fh": fire["v_fh"], "v_alone": v_alone, "v_start": v_start,
            "held": held}


def column_levels(env, plan, fire):
    """The written bitline's lowest level at the far-row cell, as nbl_trim measures it, for
    each write of PLAN, keyed by (supply, code)."""
    output = run_deck(env.folder, "column", decks.column_deck(env.header, env.netlist, plan))
    names = [f"level_{index}_{kind}" for index in range(len(plan)) for kind in ("mv", "at_ns", "end_ns")]
    figures = read_figures(output, names, "column")
    levels = {}
    for index, (supply, code, stop, _) in enumerate(plan):
        end, at = figures[f"level_{index}_end_ns"], figures[f"level_{index}_at_ns"]
        if end < stop - 0.01:
            raise SimulationError(f"column: the write at {supply:g} V code {code} stopped at {end:g} ns")
        # With no fire the line only settles towards ground, so its lowest point may be the last.
        if fire[supply] is not None and at > end - LEVEL_SETTLED_NS:
            raise SimulationError(f"column: the level at {supply:g} V code {code} is still falling at {at:g} ns")
        levels[(supply, code)] = figures[f"level_{index}_mv"] / 1000
    return levels


# WRITE MARGIN AND ITS SIGMA

def margin_grid(env):
    points = [(supply, level) for supply in MU_SUPPLIES for level in MU_LEVELS]
    run_deck(env.folder, "margin", decks.margin_deck(env.header, points, [{}], MARGIN_STEP, "margin"))
    mu = np.zeros((len(MU_SUPPLIES), len(MU_LEVELS)))
    for index, (supply, level) in enumerate(points):
        wordline, nodes = read_table(env.folder / f"margin_{index}_0.txt", 2)
        mu[index // len(MU_LEVELS), index % len(MU_LEVELS)] = equations.write_margin(
            supply, measure.flip_point(wordline, nodes[:, 0], supply))
    return mu


def sensitivities(env, points):
    """Margin per volt of each device's threshold, by central differences, at each point;
    and the nominal cell's node voltages just before its flip at the first point."""
    _, knobs = decks.shifted_cell(decks.BITCELL.read_text())
    devices = list(knobs)
    shifts = [{}] + [{device: sign * SENSITIVITY_SHIFT} for device in devices for sign in (1, -1)]
    run_deck(env.folder, "sensitivity", decks.margin_deck(env.header, points, shifts, SENSITIVITY_STEP, "sensitivity"))
    results, flip_nodes = [], None
    for index, (supply, level) in enumerate(points):
        margins = []
        for variant in range(len(shifts)):
            wordline, nodes = read_table(env.folder / f"sensitivity_{index}_{variant}.txt", 2)
            flip = measure.flip_point(wordline, nodes[:, 0], supply)
            margins.append(equations.write_margin(supply, flip))
            if index == 0 and variant == 0:
                before = int(np.searchsorted(wordline, flip)) - 1
                flip_nodes = {"bl": level, "blb": supply, "wl": wordline[before], "q": nodes[before, 0],
                              "qb": nodes[before, 1], "vdd": supply, "vss": 0.0}
        results.append({device: (margins[1 + 2 * k] - margins[2 + 2 * k]) / (2 * SENSITIVITY_SHIFT)
                        for k, device in enumerate(devices)})
    return results, flip_nodes


def device_biases(nodes):
    """One bias per device geometry: the terminal voltages, at the flip, of whichever device
    of that geometry has the most gate drive there. A device that is off at the flip draws
    leakage that its gate barely moves, and it barely moves the margin either."""
    devices = decks.cell_devices(decks.BITCELL.read_text())
    ports = decks.subckt_body(decks.BITCELL.read_text(), "half_cell")[0].split()[2:]
    wiring = {"left": dict(zip(ports, ["bl", "wl", "qb", "q", "vdd", "vss"])),
              "right": dict(zip(ports, ["blb", "wl", "q", "qb", "vdd", "vss"]))}
    groups = []
    for name, drain, gate, source, body, model, parameters in devices:
        candidates = []
        for side in decks.SIDES:
            volts = [nodes[wiring[side][terminal]] for terminal in (drain, gate, source, body)]
            if "nfet" in model:
                drive = volts[1] - min(volts[0], volts[2])
            else:
                drive = max(volts[0], volts[2]) - volts[1]
            candidates.append((drive, volts))
        volts = max(candidates)[1]
        if abs(volts[0] - volts[2]) < MIN_VDS:
            volts[0] = volts[2] + (MIN_VDS if "nfet" in model else -MIN_VDS)
        groups.append((name, model, parameters, *volts))
    return groups


def device_sigmas(env, groups):
    text = decks.mismatch_deck(env.header, groups, MISMATCH_COUNT, MISMATCH_SWEEP, MISMATCH_STEP)
    run_deck(env.folder, "mismatch", text)
    sigmas = {}
    for name, *_ in groups:
        shift, currents = read_table(env.folder / f"mismatch_{name}.txt", MISMATCH_COUNT)
        sigmas[name] = measure.effective_sigma(measure.gate_offsets(shift, currents))
    return sigmas


# THE MODEL AT ONE CORNER

def table_levels(levels_at, fired_supplies, supplies):
    """NBL level at each table supply: linear between block supplies, and 0 below the lowest
    of FIRED_SUPPLIES."""
    lowest = min(fired_supplies)
    block = sorted(fired_supplies)
    out = []
    for supply in supplies:
        if supply < lowest - 1e-9:
            out.append(0.0)
        else:
            out.append(float(np.interp(supply, block, [levels_at[s] for s in block])))
    return out


def run(env):
    write_spiceinit(env.folder)
    netlist = env.netlist.read_text()
    units = measure.units_on_nvss(netlist)
    own = round(env.vdd, 3)
    supplies = sorted(set(BLOCK_SUPPLIES) | {own})

    nvss = nvss_runs(env, supplies, measure.mim_unit_size(netlist))
    fire = generator_runs(env, supplies)
    if not in_time(fire.get(own)):
        raise SimulationError(f"generator: no fire within the wordline at the corner's own {env.vdd:g} V")
    fired = [supply for supply in supplies if fire[supply] is not None]
    timely = [supply for supply in supplies if in_time(fire[supply])]

    parameters = {(supply, code): nbl_parameters(nvss[supply], fire[supply], units, code)
                  for supply in fired for code in equations.CODES}
    corner = {code: parameters[(own, code)] for code in equations.CODES}
    model_levels = {code: corner[code]["level"] for code in equations.CODES}

    # The transistors' levels come from column writes, which the model never reads for its
    # parameters: every code at the corner's own supply, and code 1 over the supply grid,
    # where the model is zero if its generator run saw no fire.
    column = column_levels(env, column_plan(supplies, own, fire), fire)
    transistor = {code: column[(own, code)] for code in equations.CODES}
    error, worst_code = equations.worst_error(model_levels, transistor)
    bitline = {supply: column[(supply, 1)] for supply in supplies}
    grid_model = {supply: parameters[(supply, 1)]["level"] if supply in fired else 0.0 for supply in supplies}
    grid_error, grid_worst = equations.worst_error(grid_model, bitline)

    # The level table follows the bitline wherever the column fires; the write-fail table
    # counts the assist only where the fire comes within the wordline.
    nbl_mv, assist_mv = {}, {}
    for code in equations.CODES:
        at = {supply: parameters[(supply, code)]["level"] for supply in fired}
        nbl_mv[f"code{code}"] = [1000 * level for level in table_levels(at, fired, TABLE_SUPPLIES)]
        assist_mv[f"code{code}"] = [1000 * level for level in table_levels(at, timely, TABLE_SUPPLIES)]
    nbl_mv["off"] = [0.0] * len(TABLE_SUPPLIES)
    assist_mv["off"] = nbl_mv["off"]

    mu_grid = margin_grid(env)
    reference = assist_mv["code1"][TABLE_SUPPLIES.index(SIGMA_SUPPLY)] / 1000
    (sensitive, sensitive_low), flip_nodes = sensitivities(env, [(SIGMA_SUPPLY, reference), (LOW_SUPPLY, 0.0)])
    device_sigma = device_sigmas(env, device_biases(flip_nodes))
    per_device = {device: device_sigma[device.split("_", 1)[1]] for device in sensitive}
    sigma = equations.sigma_margin(sensitive, per_device)
    sigma_low = equations.sigma_margin(sensitive_low, per_device)

    mu_mv, p_fail, log_p = {}, {}, {}
    for setting in ("off", "code0", "code1", "code2", "code3"):
        mu_mv[setting] = [1000 * equations.interpolate_grid(MU_SUPPLIES, MU_LEVELS, mu_grid, supply, level / 1000)
                          for supply, level in zip(TABLE_SUPPLIES, assist_mv[setting])]
        p_fail[setting] = [equations.p_fail(mu / 1000, sigma) for mu in mu_mv[setting]]
        log_p[setting] = [equations.log10_p_fail(mu / 1000, sigma) for mu in mu_mv[setting]]

    return {"units": units, "supplies": supplies, "fired": fired, "timely": timely, "corner": corner,
            "model": model_levels, "grid_model": grid_model, "grid_transistor": bitline,
            "grid_error": grid_error, "grid_worst": grid_worst,
            "transistor": transistor, "error": error, "worst_code": worst_code, "nbl_mv": nbl_mv,
            "assist_mv": assist_mv,
            "mu_mv": mu_mv, "p_fail": p_fail, "log_p": log_p, "sigma": sigma, "sigma_low": sigma_low,
            "sensitive": sensitive, "device_sigma": device_sigma, "fire": fire}
