import json
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = {
    "terneg": ["signoff/terneg.limits.toml", "signoff/terneg.toml"],
    "write_column": ["signoff/write_column.limits.toml", "signoff/write_column.toml"],
    "bitcell": ["signoff/bitcell.limits.toml", "signoff/bitcell.toml"],
    "array": ["signoff/array.limits.toml", "signoff/array.toml"],
}
DRAWN_ALONE = tuple(name for name in CONFIGS if name != "terneg")    # each drawn block alone

# What each bench simulates, for the datasheet's netlist column.
SOURCES = {
    "function": "extracted cell and column", "function_low": "extracted cell and column",
    "row_pairs": "extracted cell and column", "nbl": "extracted cell and column",
    "nbl_trim": "extracted cell and column", "nbl_skew": "extracted cell and column",
    "access": "extracted cell and column", "energy": "extracted cell and column",
    "write_margin": "extracted cell and column", "vmin": "extracted cell and column",
    "weak_cell": "extracted cell and column, skewed cell schematic", "read_snm": "extracted cell",
    "leakage": "extracted cell", "model": "model on extracted cell and column", "sequencer": "RTL",
    "sequencer_reset": "RTL", "flow": "routed sequencer",
}

# Rows whose bench prints no figure for a sample that fails in a known way, and the words for it:
# the weak-cell bench prints flip_ns only when the pulse writes the skewed cell.
NO_FIGURE = {"weak_cell_flip": ("flip", "written")}


class TableError(Exception):
    pass


def read_rows(paths):
    rows = []
    for path in paths:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    return rows


def benches_without_corners(paths):
    names = set()
    for path in paths:
        for bench in tomllib.loads(Path(path).read_text()).get("bench", []):
            if "no_corners" in bench:
                names.add(bench["name"])
    return names


def read_signoff_table(path):
    """{about: {column: text}} from a signoff spec/table.md."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for column in ("Row", "Worst", "Where", "Status"):
        if column not in header:
            raise TableError(f"{path}: no {column} column")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: cannot read {line!r}")
        table[cells[0]] = dict(zip(header, cells))
    return table


def read_report_items(path):
    """{row: item} of the spec check in a signoff report.json."""
    try:
        items = json.loads(Path(path).read_text())["checks"]["spec"]["items"]
        return {item["name"]: item for item in items}
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no spec items ({error})") from error


def no_figure(row, item):
    """(figure, status) of a row that ran and gave no figure in some runs, or None for a row that
    did not run (no bench yet, or a run that could not finish), which stays not measured."""
    if item is None:
        raise TableError(f"row {row['name']} has no figure and no item in the report")
    if not isinstance(item.get("text"), str) or item.get("status") not in ("pass", "fail", "error"):
        raise TableError(f"row {row['name']}: cannot read {item!r}")
    if item["status"] != "fail" or "runs gave no value" not in item["text"]:
        return None
    found = re.match(r"(\d+) of (\d+) runs gave no value", item["text"])
    if not found:
        raise TableError(f"row {row['name']}: cannot read {item['text']!r}")
    missing, runs = int(found[1]), int(found[2])
    if not 0 < missing <= runs:
        raise TableError(f"row {row['name']}: {missing} of {runs} runs without a value")
    event, done = NO_FIGURE.get(row["name"], ("value", "measured"))
    if missing == runs:
        return f"no {event} (0 of {runs} {done})", "missed"
    return f"no {event} in {missing} of {runs} runs", "missed"


def margin(row, worst):
    """Distance from the worst figure to the limit, positive when the row holds."""
    if "min" in row and "max" in row:
        return min(worst - row["min"], row["max"] - worst)
    if "min" in row:
        return worst - row["min"]
    if "max" in row:
        return row["max"] - worst
    raise TableError(f"row {row['name']} has no limit")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def status(entry):
    """Signoff's verdict without its netlist note, which this table gives in its own column."""
    return entry["Status"].split(" on the ")[0].split(" (")[0]


def source(config, row):
    if config in DRAWN_ALONE:
        return "extracted"
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"no source known for bench {bench}")
    return SOURCES[bench]


def table_lines(config, rows, signoff_table, cornerless=frozenset(), items=None):
    lines = []
    for row in rows:
        entry = signoff_table.get(row["about"])
        if entry is None:
            raise TableError(f"row {row['name']} is not in the sign-off table")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if entry["Worst"] == "":
            figure, verdict = no_figure(row, (items or {}).get(row["name"])) or ("", status(entry))
            lines.append(f"| {name} | {limit_text(row)} | |{f' {figure} ' if figure else ' '}| | "
                         f"{source(config, row)} | {verdict} |")
            continue
        try:
            worst = float(entry["Worst"])
        except ValueError as error:
            raise TableError(f"row {row['name']}: cannot read {entry['Worst']!r}") from error
        unit = f" {row['unit']}" if row.get("unit") else ""
        where = "no corner" if row["figure"].split(".")[0] in cornerless else entry["Where"]
        lines.append(f"| {name} | {limit_text(row)} | {where} | {worst:.4g}{unit} | "
                     f"{margin(row, worst):.4g}{unit} | {source(config, row)} | {status(entry)} |")
    return lines


def main():
    print("| Row | Limit | Worst corner | Figure | Margin | Netlist | Status |")
    print("|---|---|---|---|---|---|---|")
    for config, paths in CONFIGS.items():
        signoff_table = read_signoff_table(f"build/signoff/{config}/spec/table.md")
        items = read_report_items(f"build/signoff/{config}/report.json")
        for line in table_lines(config, read_rows(paths), signoff_table, benches_without_corners(paths), items):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        sys.exit(f"datasheet_table: {error}")
