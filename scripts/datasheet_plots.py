import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

OUT = Path("build/datasheet")
DOC = Path("doc")
CODES = (0, 1, 2, 3)
SETTINGS = ("off", "code0", "code1", "code2", "code3")

# Nodes of the far cell written at code 1 in the nbl_trim deck (20 to 30 ns).
WAVEFORM_NODES = {
    "far wordline": "xload.wl15_s3",
    "fire node": "xcolumn.fire0a",
    "NVSS": "xcolumn.nvss",
    "written bitline": "xload.bl14_s3",
    "cell Q": "xload.q_r15_c14",
    "cell QB": "xload.qb_r15_c14",
}
WAVEFORM_WINDOW_NS = (20.0, 25.5)
LEVEL_SUPPLIES = (1.2, 1.35, 1.5, 1.65, 1.8, 1.95)


class DataError(Exception):
    pass


# SIGNOFF LOGS

def read_bench_lines(path, bench):
    """{label: {figure: value}} from the 'BENCH LABEL: name=value, ...' lines of a signoff sim log."""
    pattern = re.compile(rf"^{bench} (.+?): (.+)$")
    runs = {}
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        figures = {}
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise DataError(f"{path}: cannot read {item!r}") from error
        runs[match.group(1)] = figures
    if not runs:
        raise DataError(f"{path}: no {bench} results")
    return runs


def levels_against_supply(runs):
    supplies, levels = [], {code: [] for code in CODES}
    for label, figures in runs.items():
        match = re.search(r"vdd=([0-9.]+)", label)
        if not match:
            raise DataError(f"run {label!r} names no supply")
        supplies.append(float(match.group(1)))
        for code in CODES:
            name = f"level_code{code}_mv"
            if name not in figures:
                raise DataError(f"run {label!r} has no {name}")
            levels[code].append(figures[name])
    missing = sorted(set(LEVEL_SUPPLIES) - set(supplies))
    if missing:
        raise DataError(f"no nbl_trim levels at {missing} V")
    order = np.argsort(supplies)
    return np.array(supplies)[order], {code: np.array(values)[order] for code, values in levels.items()}


def read_table(path):
    table = json.loads(Path(path).read_text())
    for key in ("corner", "supply_v", "p_fail", "nbl_mv"):
        if key not in table:
            raise DataError(f"{path}: no {key}")
    return table


# WAVEFORM RUN
# The ss run's own deck is run again with the nodes of the plot written out.

def waveform_run(deck_dir, out_dir):
    deck_dir, out_dir = Path(deck_dir), Path(out_dir)
    if not (deck_dir / "run.sp").exists():
        raise DataError(f"{deck_dir} holds no run.sp: run signoff sim nbl_trim at ss first")
    out_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck_dir / "cells.spice", out_dir / "cells.spice")
    vectors = " ".join(f"v({node})" for node in WAVEFORM_NODES.values())
    lines = []
    for line in (deck_dir / "run.sp").read_text().splitlines():
        if line.startswith("tran "):
            lines.append(f"save {vectors}")
            lines.append(line)
            lines.append(f"wrdata waveform.txt {vectors}")
        else:
            lines.append(line)
    (out_dir / "run.sp").write_text("\n".join(lines) + "\n")
    (out_dir / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out_dir, capture_output=True, text=True)
    (out_dir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (out_dir / "waveform.txt").exists():
        raise DataError(f"the waveform run failed, see {out_dir / 'run.log'}")


def read_waveform(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(WAVEFORM_NODES):
        raise DataError(f"{path}: expected {2 * len(WAVEFORM_NODES)} columns")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(WAVEFORM_NODES)}


# PLOTS

def plot_levels(transistor_log, model_table, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    supplies, levels = levels_against_supply(read_bench_lines(transistor_log, "nbl_trim"))
    table = read_table(model_table)
    figure, axes = plt.subplots(figsize=(6, 4))
    for code in CODES:
        line, = axes.plot(supplies, levels[code], "o", label=f"code {code}, transistors")
        axes.plot(table["supply_v"], table["nbl_mv"][f"code{code}"], "-", color=line.get_color(),
                  label=f"code {code}, model")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("NBL level (mV)")
    axes.set_title(f"NBL level at {table['corner']}, extracted cell and write column")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image, dpi=110)


def plot_fail_probability(tables, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    styles = ("-", "--", ":")
    for style, path in zip(styles, tables):
        table = read_table(path)
        for number, setting in enumerate(SETTINGS):
            probability = np.maximum(np.array(table["p_fail"][setting], dtype=float), 1e-30)
            axes.semilogy(table["supply_v"], probability, style, color=f"C{number}",
                          label=f"{setting}, {table['corner']}")
    axes.axhline(1 / 256, color="grey", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("write-fail probability a cell")
    axes.set_title("Write-fail probability (model)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image, dpi=110)


def plot_waveform(path, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, traces = read_waveform(path)
    window = (time >= WAVEFORM_WINDOW_NS[0] * 1e-9) & (time <= WAVEFORM_WINDOW_NS[1] * 1e-9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name in ("far wordline", "fire node", "cell Q", "cell QB"):
        upper.plot(time[window] * 1e9, traces[name][window], label=name)
    for name in ("NVSS", "written bitline"):
        lower.plot(time[window] * 1e9, traces[name][window] * 1e3, label=name)
    upper.set_ylabel("V")
    upper.set_title("Write at code 1, ss 1.5 V 0 C, extracted cell and write column")
    lower.set_ylabel("mV")
    lower.set_ylim(-250, 250)
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=110)


def main(argv):
    step = argv[1] if len(argv) > 1 else "plots"
    if step == "waveform-run":
        waveform_run("build/signoff/terneg.sim.nbl_trim/spec/nbl_trim/ss", OUT / "waveform")
        return
    if step != "plots":
        sys.exit(f"unknown step {step!r}")
    plot_levels(OUT / "nbl_trim_tt.log", OUT / "model_tt.json", DOC / "nbl_level_supply.png")
    plot_fail_probability([OUT / "model_sf.json", OUT / "model_ss.json"], DOC / "write_fail_probability.png")
    plot_waveform(OUT / "waveform" / "waveform.txt", DOC / "write_waveform_ss.png")


if __name__ == "__main__":
    main(sys.argv)
