import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from datasheet_plots import DataError, read_bench_lines

SIGMAS = 6.0
SAMPLES = 30
CODES = (1, 3)
FIRE_SPARE_NS = 1.0
NEEDED = re.compile(r"^(weak_)?needed_(\d+)_mv = (\S+)$")


# WRITE_LEVEL SAMPLES

def read_needed(sample_dirs):
    """{supply in V: array of the cell's needed level in mV, one a sample}, and the same for the
    weak cell, from the run.log of each sample folder."""
    cell, weak = {}, {}
    for folder in sample_dirs:
        log = Path(folder) / "run.log"
        if not log.exists():
            raise DataError(f"{folder}: no run.log")
        seen = {}
        for line in log.read_text().splitlines():
            match = NEEDED.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(3))
            except ValueError as error:
                raise DataError(f"{log}: cannot read {line!r}") from error
            seen[(bool(match.group(1)), int(match.group(2)) / 1000)] = value
        if not seen:
            raise DataError(f"{log}: no needed level")
        for (is_weak, supply), value in seen.items():
            (weak if is_weak else cell).setdefault(supply, []).append(value)
    count = len(sample_dirs)
    for table in (cell, weak):
        for supply, values in table.items():
            if len(values) != count:
                raise DataError(f"{len(values)} of {count} samples have a level at {supply:g} V")
    if not cell:
        raise DataError("no sample folder given")
    return ({s: np.array(v) for s, v in sorted(cell.items())},
            {s: np.array(v) for s, v in sorted(weak.items())})


def statistics(needed, samples=SAMPLES, sigmas=SIGMAS):
    """Supplies, mean, sigma and mean minus `sigmas` sigma of the needed level, in mV."""
    supplies = np.array(sorted(needed))
    values = [needed[s] for s in supplies]
    if any(len(v) != samples for v in values):
        raise DataError(f"expected {samples} samples at every supply")
    mean = np.array([v.mean() for v in values])
    sigma = np.array([v.std(ddof=1) for v in values])
    return supplies, mean, sigma, mean - sigmas * sigma


# NBL LEVELS

def read_nbl_levels(logs):
    """Supplies, {code: level in mV} and {code: whether the fire lands inside the write}, from
    nbl_low_band logs, sorted by supply. A fire less than FIRE_SPARE_NS before WREN falls leaves
    the window with no level in it, so its level is not kept (NaN)."""
    rows = []
    for log in logs:
        for label, figures in read_bench_lines(log, "nbl_low_band").items():
            match = re.search(r"vdd=([0-9.]+)", label)
            if not match:
                raise DataError(f"run {label!r} names no supply")
            names = [f"{kind}_code{code}_{unit}" for code in CODES
                     for kind, unit in (("level", "mv"), ("fire_to_release", "ns"))]
            missing = [name for name in names if name not in figures]
            if missing:
                raise DataError(f"run {label!r} has no {', '.join(missing)}")
            fires = [figures[f"fire_to_release_code{code}_ns"] >= FIRE_SPARE_NS for code in CODES]
            levels = [figures[f"level_code{code}_mv"] if fired else np.nan
                      for code, fired in zip(CODES, fires)]
            rows.append((float(match.group(1)), levels, fires))
    if len({supply for supply, _, _ in rows}) != len(rows):
        raise DataError("two runs at one supply")
    if not rows:
        raise DataError("no nbl_low_band run")
    rows.sort(key=lambda row: row[0])
    supplies = np.array([supply for supply, _, _ in rows])
    levels = {code: np.array([row[1][k] for row in rows]) for k, code in enumerate(CODES)}
    fires = {code: np.array([row[2][k] for row in rows]) for k, code in enumerate(CODES)}
    return supplies, levels, fires


def fire_range(supplies, fires):
    """The lowest supply of the run of firing supplies that ends at the highest one, and the
    highest supply below it at which the fire misses the write (None if it never misses)."""
    if not fires[-1]:
        raise DataError(f"the fire misses the write at the highest supply, {supplies[-1]:g} V")
    low = len(fires) - 1
    while low > 0 and fires[low - 1]:
        low -= 1
    return supplies[low], (supplies[low - 1] if low > 0 else None)


# CROSSINGS

def vmin(supplies, needed, level):
    """Lowest supply from which every higher one writes (needed above level), by linear
    interpolation between the grid points around the highest failing one."""
    order = np.argsort(supplies)
    supplies, margin = np.asarray(supplies, float)[order], (np.asarray(needed) - np.asarray(level))[order]
    if margin[-1] <= 0:
        raise DataError(f"no write at the highest supply, {supplies[-1]:g} V")
    failing = np.nonzero(margin <= 0)[0]
    if not len(failing):
        raise DataError(f"writes down to the lowest supply, {supplies[0]:g} V: no crossing")
    low = failing[-1]
    fraction = -margin[low] / (margin[low + 1] - margin[low])
    return supplies[low] + fraction * (supplies[low + 1] - supplies[low])


def figures(cell, levels):
    """Write Vmin at 6 sigma with the assist off and at each code, and the gains. Where a code
    still writes at the lowest supply at which its fire lands inside the write, and the fire
    misses at the next supply down, the code's Vmin is set by the fire timing: it lies between
    those two supplies, and the figure given is the upper one (vmin_codeN_fire_floor_v is the
    lower), so its gain is a lower bound."""
    supplies, mean, sigma, hard = statistics(cell)
    level_supplies, by_code, fires = levels
    result = {"vmin_off_v": vmin(supplies, hard, np.zeros_like(hard))}
    for code in CODES:
        lowest, floor = fire_range(level_supplies, fires[code])
        inside = (supplies >= lowest - 1e-9) & (supplies <= level_supplies[-1] + 1e-9)
        if not inside.any():
            raise DataError(f"no sample supply between {lowest:g} and {level_supplies[-1]:g} V")
        firing = level_supplies >= lowest - 1e-9
        level = np.interp(supplies[inside], level_supplies[firing], by_code[code][firing])
        margin = hard[inside] - level
        key = f"vmin_code{code}_v"
        if (margin <= 0).any() or floor is None:
            result[key] = vmin(supplies[inside], hard[inside], level)
        else:
            # Without the fire the cell must fail at the floor, or the fire does not set Vmin.
            if np.interp(floor, supplies, hard) > 0:
                raise DataError(f"code {code}: the cell writes without the assist at {floor:g} V, "
                                "below the supplies at which the fire lands")
            result[key] = supplies[inside][0]
            result[f"vmin_code{code}_fire_floor_v"] = floor
        result[f"gain_code{code}_mv"] = (result["vmin_off_v"] - result[key]) * 1000
    return result


def skew(cell, weak, supply):
    """The weak cell's mean needed level at one supply, in sigmas of the cell's samples below
    their mean; both come from the same seeds."""
    supplies, mean, sigma, _ = statistics(cell)
    index = int(np.argmin(abs(supplies - supply)))
    if abs(supplies[index] - supply) > 1e-6 or supply not in weak:
        raise DataError(f"no needed level at {supply:g} V")
    return (mean[index] - weak[supply].mean()) / sigma[index]


# PLOT

def plot(cell, levels, result, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    supplies, mean, sigma, hard = statistics(cell)
    level_supplies, by_code, fires = levels
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(supplies, mean, "--", color="C0", label="needed level, mean of 30 samples")
    axes.plot(supplies, hard, "-", color="C0", label="needed level, mean - 6 sigma")
    for number, code in enumerate(CODES):
        fired = fires[code]
        axes.plot(level_supplies[fired], by_code[code][fired], "o-", color=f"C{number + 1}",
                  label=f"NBL level, code {code}")
    missed = ~np.logical_or.reduce([fires[code] for code in CODES])
    if missed.any():
        axes.plot(level_supplies[missed], np.zeros(missed.sum()), "o", color="grey", fillstyle="none",
                  label="fire after the write, no level")
    axes.axhline(0, color="grey", linewidth=0.8)
    marks = [("off", f"{result['vmin_off_v']:.3f} V", result["vmin_off_v"], 0.0)]
    for code in CODES:
        supply = result[f"vmin_code{code}_v"]
        floor = result.get(f"vmin_code{code}_fire_floor_v")
        text = f"{supply:.3f} V" if floor is None else f"{floor:.2f} to {supply:.2f} V (fire timing)"
        marks.append((f"code {code}", text, supply, np.interp(supply, supplies, hard)))
    for name, text, supply, level in marks:
        axes.plot([supply], [level], "kx")
        axes.annotate(f"{name}: {text}", (supply, level), textcoords="offset points", xytext=(5, -12),
                      fontsize=7)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("bitline level (mV)")
    axes.set_title("Write Vmin at 6 sigma, sf 0 C: extracted cell and column")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Vmin at 6 sigma with and without the assist.")
    parser.add_argument("--samples", required=True, help="the write_level run's folder of sample folders")
    parser.add_argument("--levels", nargs="+", required=True, help="nbl_low_band logs")
    parser.add_argument("--weak-supply", type=float, help="supply at which to state the weak cell's skew")
    parser.add_argument("--image", default="doc/write_level_supply.png")
    args = parser.parse_args(argv)
    folders = sorted(Path(args.samples).glob("*_sample_*"))
    try:
        cell, weak = read_needed(folders)
        levels = read_nbl_levels(args.levels)
        result = figures(cell, levels)
        if args.weak_supply is not None:
            result["weak_skew_sigma"] = skew(cell, weak, args.weak_supply)
        plot(cell, levels, result, args.image)
    except DataError as error:
        sys.exit(f"assist_gain: {error}")
    print(json.dumps({name: round(float(value), 4) for name, value in result.items()}, indent=1))


if __name__ == "__main__":
    main()
