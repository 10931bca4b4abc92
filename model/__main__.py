import argparse
import json
import shlex
import sys
from datetime import datetime, timezone
from pathlib import Path

from . import flow
from .decks import DeckError
from .measure import MeasureError
from .ngspice import CPU_SECONDS, SimulationError

TABLE_NAME = "p_fail_table.json"
REPORT_SUPPLY = 1.5


def figures(result):
    corner = result["corner"]
    code1 = corner[1]
    out = {"nbl_error_mv": 1000 * result["error"], "nbl_error_code": result["worst_code"]}
    for code in sorted(result["model"]):
        out[f"nbl_code{code}_mv"] = 1000 * result["model"][code]
    for code in sorted(result["transistor"]):
        out[f"column_code{code}_mv"] = 1000 * result["transistor"][code]
    out.update({
        "v_fh_mv": 1000 * code1["v_fh"],
        "nvss_start_mv": 1000 * code1["v_start"],
        "nvss_alone_mv": 1000 * code1["v_alone"],
        "release_to_fall_ps": 1e12 * code1["held"],
        "c_total_ff": 1e15 * code1["c_total"],
        "c_fixed_ff": 1e15 * code1["c_fixed"],
        "c_unit_ff": 1e15 * code1["c_unit"],
        "r_cells_ohm": code1["r_cells"],
        "r_nvss_ohm": code1["r_nvss"],
        "k_div": code1["k_div"],
        "t_f_ps": 1e12 * code1["t_f"],
        "tau_ps": 1e12 * code1["tau"],
        "k_decay": code1["k_decay"],
        "units_on_nvss": result["units"],
        "fire_lowest_v": min(result["fired"]),
        "fire_lowest_in_time_v": min(result["timely"]),
        "nbl_error_grid_mv": 1000 * result["grid_error"],
        "nbl_error_grid_v": result["grid_worst"],
        "sigma_mv": 1000 * result["sigma"],
        "sigma_low_mv": 1000 * result["sigma_low"],
        "sigma_vt_pass_mv": 1000 * result["device_sigma"]["pass"],
        "sigma_vt_down_mv": 1000 * result["device_sigma"]["down"],
        "sigma_vt_up_mv": 1000 * result["device_sigma"]["up"],
        "margin_per_vt_pass": result["sensitive"]["left_pass"],
        "margin_per_vt_up": result["sensitive"]["left_up"],
    })
    index = flow.TABLE_SUPPLIES.index(REPORT_SUPPLY)
    for setting in ("off", "code0", "code1", "code2", "code3"):
        out[f"mu_1v5_{setting}_mv"] = result["mu_mv"][setting][index]
        out[f"p_fail_log10_1v5_{setting}"] = result["log_p"][setting][index]
    return out


def table(result, corner, made_by):
    settings = ("off", "code0", "code1", "code2", "code3")
    return {
        "corner": corner,
        "made_by": made_by,
        "supply_v": list(flow.TABLE_SUPPLIES),
        "p_fail": {key: result["p_fail"][key] for key in settings},
        "nbl_mv": {key: result["nbl_mv"][key] for key in settings[1:]},
        "assist_mv": {key: result["assist_mv"][key] for key in settings[1:]},
        "mu_mv": {key: result["mu_mv"][key] for key in settings},
        "sigma_mv": 1000 * result["sigma"],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--table", type=Path, help="also write the write-fail table here")
    options = parser.parse_args(argv)

    try:
        env = flow.environment()
        result = flow.run(env)
    except (SimulationError, MeasureError, DeckError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    grid = "".join(f"{supply:g} {1000 * result['grid_model'][supply]:.2f} {1000 * level:.2f}\n"
                   for supply, level in sorted(result["grid_transistor"].items()))
    (env.folder / "grid.txt").write_text("supply_v model_mv transistor_mv\n" + grid)
    record = "".join(f"{name} {seconds:.1f}\n" for name, seconds in CPU_SECONDS.items())
    (env.folder / "cpu_seconds.txt").write_text(record + f"total {sum(CPU_SECONDS.values()):.1f}\n")

    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = " ".join(["python3 -m model"] + [shlex.quote(word) for word in argv])
    made_by = (f"{command} under signoff at corner {env.corner} (kit section {env.process}, {env.vdd:g} V, "
               f"{env.temp:g} C), {stamp}")
    text = json.dumps(table(result, env.corner, made_by), indent=1) + "\n"
    (env.folder / TABLE_NAME).write_text(text)
    if options.table:
        options.table.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
