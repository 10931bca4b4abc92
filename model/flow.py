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

# Runs at or above this supply stop at 3 ns. The others run to 5 ns, so that a fire started
# before WREN falls at 4.5 ns finishes in the run. A fire whose driver switches after WLEN
# falls at 4 ns no longer helps the write, and the write-fail table takes the assist as absent
# there, but the bitline still goes below ground and the level table follows it.
FAST_SUPPLY = 1.4
SLOW_STOP_NS = 5.0
WRITE_END_NS = 4.5
WORDLINE_END_NS = 4.0
FIRE_SETTLED_NS = 0.2
CELL_HELD_NS = 0.3                              # presets released, wordline not yet up
NVSS_SWEEP = tuple(round(-0.6 + 0.1 * k, 2) for k in range(7))   # code 3 at 1.95 V takes NVSS past -0.4 V

COLUMN_STOP_NS = 3.5
LEVEL_SETTLED_NS = 0.5                          # the minimum must lie this far before the end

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


def fire_runs(env, supplies):
    """The fire at each supply (None where it does not come within the write) and the written
    bitline's lowest level in the same run, which is the transistors' level there."""
    stops = [3.0 if supply >= FAST_SUPPLY else SLOW_STOP_NS for supply in supplies]
    run_deck(env.folder, "fire", decks.fire_deck(env.header, env.netlist, supplies, stops))
    runs, bitline = {}, {}
    for index, supply in enumerate(supplies):
        time, waves = read_table(env.folder / f"fire_{index}.txt", 5)
        if time[-1] < stops[index] * 1e-9 * 0.999:
            raise SimulationError(f"fire: the run at {supply:g} V stopped at {time[-1] * 1e9:.3g} ns")
        edge = measure.fire_edge(time, waves[:, 0], waves[:, 1], waves[:, 2], supply)
        if edge is not None:
            edge["flip"] = measure.flip_time(time, waves[:, 4], supply, CELL_HELD_NS * 1e-9)
        runs[supply] = edge if edge is not None and edge["fire"] <= WRITE_END_NS * 1e-9 else None
        lowest = int(np.argmin(waves[:, 3]))
        if runs[supply] is not None and time[lowest] > time[-1] - FIRE_SETTLED_NS * 1e-9:
            raise SimulationError(f"fire: the bitline at {supply:g} V is still falling at the end of the run")
        bitline[supply] = float(waves[lowest, 3])
    return runs, bitline


def in_time(fire):
    return fire is not None and fire["fire"] <= WORDLINE_END_NS * 1e-9


def flipped_before(fire):
    """The written cells have finished flipping by the time the fire node starts to fall."""
    return fire.get("flip") is not None and fire["flip"] <= fire["fire"]


def nbl_parameters(nvss, fire, units_on_nvss, code):
    """The equation's parameters at one supply and code. R and k_div are read from the NVSS
    sweep at the NVSS level that the equation itself gives, found by a few substitutions.

    The NVSS sweep holds the cells in their written state. Where they have not finished
    flipping when the fire falls (low supply, where the long pull-up raises the other node
    slowly), the written side's pull-down is still off and the pass gate meets a node that
    nothing holds, so it follows the bitline and drains almost nothing; the level is then the
    plain divider, with no drain and no division (k_decay = k_div = 1)."""
    c_total, c_unit = nvss["c_total"], nvss["c_unit"]
    c_couple = equations.coupling_units(code) * c_unit
    t_f = equations.ramp_time(fire["fall"])
    flipped = flipped_before(fire)
    if flipped:
        v_nvss = fire["v_start"] - fire["v_fh"] * c_couple / c_total
        for _ in range(4):
            current = measure.at_level(nvss["nvss"], nvss["current"], v_nvss)
            bitline = measure.at_level(nvss["nvss"], nvss["bitline"], v_nvss)
            r_nvss = equations.r_nvss(v_nvss, current)
            k_div = equations.k_div(bitline, v_nvss)
            tau = equations.tau(c_total, r_nvss)
            k_decay = equations.k_decay(tau, t_f)
            level = equations.v_nbl(fire["v_fh"], c_couple, c_total, k_div, k_decay, fire["v_start"])
            v_nvss = level / k_div
        if r_nvss <= 0 or not 0 < k_div <= 1:
            raise measure.MeasureError(f"R = {r_nvss:g} ohm, k_div = {k_div:g}: not a divider")
        r_cells = equations.r_cells(bitline, current)
    else:
        r_nvss = r_cells = tau = float("inf")
        k_div = k_decay = 1.0
        level = equations.v_nbl(fire["v_fh"], c_couple, c_total, k_div, k_decay, fire["v_start"])
    return {"level": level, "c_total": c_total, "c_unit": c_unit,
            "c_fixed": equations.c_fixed(c_total, c_unit, units_on_nvss), "t_f": t_f, "r_nvss": r_nvss,
            "r_cells": r_cells, "k_div": k_div, "tau": tau, "k_decay": k_decay,
            "v_fh": fire["v_fh"], "v_start": fire["v_start"], "cells_flipped": flipped}


def column_levels(env):
    output = run_deck(env.folder, "column", decks.column_deck(env.header, env.netlist, env.vdd, COLUMN_STOP_NS))
    names = [f"column_code{code}_{kind}" for code in equations.CODES for kind in ("mv", "at_ns", "end_ns")]
    figures = read_figures(output, names, "column")
    levels = {}
    for code in equations.CODES:
        end, at = figures[f"column_code{code}_end_ns"], figures[f"column_code{code}_at_ns"]
        if end < COLUMN_STOP_NS - 0.01:
            raise SimulationError(f"column: the write at code {code} stopped at {end:g} ns")
        if at > end - LEVEL_SETTLED_NS:
            raise SimulationError(f"column: the level at code {code} is still falling at {at:g} ns")
        levels[code] = figures[f"column_code{code}_mv"] / 1000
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
    supplies = sorted(set(BLOCK_SUPPLIES) | {round(env.vdd, 3)})

    nvss = nvss_runs(env, supplies, measure.mim_unit_size(netlist))
    fire, bitline = fire_runs(env, supplies)
    if not in_time(fire.get(round(env.vdd, 3))):
        raise SimulationError(f"fire: no fire within the wordline at the corner's own {env.vdd:g} V")
    fired = [supply for supply in supplies if fire[supply] is not None]
    timely = [supply for supply in supplies if in_time(fire[supply])]

    parameters = {(supply, code): nbl_parameters(nvss[supply], fire[supply], units, code)
                  for supply in fired for code in equations.CODES}
    corner = {code: parameters[(round(env.vdd, 3), code)] for code in equations.CODES}
    model_levels = {code: corner[code]["level"] for code in equations.CODES}
    transistor = column_levels(env)
    error, worst_code = equations.worst_error(model_levels, transistor)

    # Over the supply grid the model's default-code level, zero where its block run saw no
    # fire, is held against the written bitline of the same run.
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
