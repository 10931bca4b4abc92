#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 0.005

SECTION = re.compile(r"^\*\s+([A-Z][A-Z0-9 \[\]:/,()_-]*)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
DROPPED_TABLES = ("bench", "spec", "fault", "goal", "rebuilt")


class SplitError(Exception):
    pass


# NETLIST READING

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def find_subckt(lines, name):
    """Index range of a subcircuit's body and its port list."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = index
            ports = [word for word in words[2:] if "=" not in word]
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index, ports
    raise SplitError(f"no subcircuit {name}")


def supply_index(ports, supply):
    for index, port in enumerate(ports):
        if port.lower() == supply.lower():
            return index
    raise SplitError(f"no {supply} port in {' '.join(ports)}")


def group_name(title):
    return re.sub(r"[^a-z0-9]+", "_", title.lower()).strip("_")


def nodes_and_model(words):
    """An instance line's nodes and the subcircuit it calls."""
    positional = [word for word in words[1:] if "=" not in word]
    return positional[:-1], positional[-1]


def replace_nodes(line, old, new):
    words = line.split()
    return " ".join([words[0]] + [new if word.lower() == old.lower() else word for word in words[1:]])


# COLUMN CONTROL GROUPS

def split_sections(text, name="column_control", new_name="column_control_split", supply="VDD"):
    """The subcircuit again under a new name, each section on its own supply port.

    Returns the new subcircuit's text, its ports and the group names in port order.
    """
    lines = logical_lines(text)
    start, end, ports = find_subckt(lines, name)
    position = supply_index(ports, supply)

    groups = []
    body = []
    for line in lines[start + 1:end]:
        match = SECTION.match(line.strip())
        if match:
            group = group_name(match.group(1))
            if group in groups:
                raise SplitError(f"section {match.group(1)} appears twice in {name}")
            groups.append(group)
            body.append(line)
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if not groups:
            raise SplitError(f"{name}: {words[0]} comes before any section comment")
        body.append(replace_nodes(line, supply, f"{supply}_{groups[-1]}".upper()))
    if not groups:
        raise SplitError(f"{name} has no section comments")

    group_ports = [f"{supply}_{group}".upper() for group in groups]
    new_ports = ports[:position] + group_ports + ports[position + 1:]
    header = f".subckt {new_name} " + " ".join(new_ports)
    return "\n".join([header] + body + [f".ends {new_name}"]) + "\n", new_ports, groups


# TOP LEVEL

def split_top(text, splits, name="terneg", new_name="terneg_split", supply="VDD"):
    """The top level again, with one supply per block and per group of each split cell.

    splits maps a cell to its ports and groups. Instances of one other subcircuit share
    a supply. Returns the text, the added ports and the group names in that order;
    anything else on the supply stays on the supply port.
    """
    lines = logical_lines(text)
    start, end, ports = find_subckt(lines, name)
    supply_index(ports, supply)
    split_groups = [group for _, cell_groups in splits.values() for group in cell_groups]
    if len(set(split_groups)) < len(split_groups):
        raise SplitError("two split cells share a group name")

    groups = []
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            body.append(line)
            continue
        nodes, model = nodes_and_model(words)
        if model.lower() in splits:
            cell_ports, cell_groups = splits[model.lower()]
            position = supply_index(cell_ports, supply)
            if nodes[position].lower() != supply.lower():
                raise SplitError(f"{words[0]} is not fed from {supply}")
            groups += [group for group in cell_groups if group not in groups]
            nodes = nodes[:position] + [f"{supply}_{group}".upper() for group in cell_groups] + nodes[position + 1:]
            params = [word for word in words[1:] if "=" in word]
            body.append(" ".join([words[0]] + nodes + [f"{model}_split"] + params))
        elif any(node.lower() == supply.lower() for node in nodes):
            if model.lower() in split_groups:
                raise SplitError(f"block {model} has the name of a group")
            if model.lower() not in groups:
                groups.append(model.lower())
            body.append(replace_nodes(line, supply, f"{supply}_{model}".upper()))
        else:
            body.append(line)
    missing = [cell for cell, (_, cell_groups) in splits.items() if cell_groups[0] not in groups]
    if missing:
        raise SplitError(f"{name} has no instance of {', '.join(missing)}")

    added = [f"{supply}_{group}".upper() for group in groups]
    header = f".subckt {new_name} " + " ".join(ports + added)
    return "\n".join([header] + body + [f".ends {new_name}"]) + "\n", added, groups


# ENERGY DECK

def split_deck(bench, cells, top_text, include_dir, top="terneg"):
    """The energy bench with the split top level in place of the macro and a figure per group.

    cells maps each cell to split by its sections to the text of its netlist.
    """
    copies, splits = [], {}
    for cell, text in cells.items():
        copy, _, cell_groups = split_sections(text, cell, f"{cell}_split")
        copies.append(copy.rstrip())
        splits[cell] = (find_subckt(logical_lines(text), cell)[2], cell_groups)
    top_split, _, groups = split_top(top_text, splits, top, f"{top}_split")

    lines = bench.splitlines()
    total = re.search(r"^let write_pj\s*=\s*-(\w+) \* supply \* 1e12\s*$", bench, re.M)
    if not total:
        raise SplitError("the energy bench computes no write_pj from a charge")
    charge = total.group(1)

    # Other figures of the bench's own supply would only see what is left on it.
    dropped = set(re.findall(r"^meas tran (\w+) integ i\(vsupply\)", bench, re.M)) - {charge}
    for name, expression in re.findall(r"^let (\w+)\s*=(.*)$", bench, re.M):
        if name != "write_pj" and dropped & set(re.findall(r"\w+", expression)):
            dropped.add(name)

    out = [lines[0] + ", one supply per block and column control group",
           "* Generated by scripts/energy_split.py from bench/energy.sp; do not edit."]
    window = None
    dut = False
    for line in lines[1:]:
        words = line.split()
        if line.startswith("* Generated by") or line.strip() == ".end":
            continue
        if words[:1] == [".include"]:
            out.append(f".include {include_dir}/{words[1].split('/')[-1]}")
        elif words and words[0].lower() == "xdut":
            if words[-1].lower() != top:
                raise SplitError(f"the bench's Xdut calls {words[-1]}, not {top}")
            out.append(" ".join(words[:-1] + [f"vdd_{group}" for group in groups] + [f"{top}_split"]))
            out.extend(f"Vsplit_{group} vdd_{group} 0 {{vdd}}" for group in groups)
            dut = True
        elif words[:1] == ["save"]:
            out.append(line + "".join(f" i(vsplit_{group})" for group in groups))
        elif words[:3] == ["meas", "tran", charge]:
            window = " ".join(words[-2:])
            out.append(f"meas tran q_rest integ i(vsupply) {window}")
            out.extend(f"meas tran q_{group} integ i(vsplit_{group}) {window}" for group in groups)
        elif len(words) > 2 and words[0] in ("meas", "let") and (words[1] in dropped or words[2] in dropped):
            continue
        elif words[:2] == ["let", "write_pj"]:
            out.extend(f"let {group}_pj = -q_{group} * supply * 1e12" for group in groups + ["rest"])
            out.append("let sum_pj = " + " + ".join(f"{group}_pj" for group in groups + ["rest"]))
        elif words[:1] == ["print"] and "write_pj" in words:
            kept = [word for word in words[1:] if word not in dropped and word != "write_pj"]
            figures_printed = [f"{group}_pj" for group in groups + ["rest"]] + ["sum_pj"] + kept
            out.append(line[:len(line) - len(line.lstrip())] + "print " + " ".join(figures_printed))
        else:
            out.append(line)
    if not (dut and window):
        raise SplitError("the energy bench has no Xdut or no charge measure")

    out += ["", "* SPLIT COPIES"] + [line for copy in copies for line in (copy, "")] + [top_split.rstrip(), ".end"]
    return "\n".join(out) + "\n", groups


# CONFIGURATION

def split_config(config_text, config_path, deck_path):
    """The base configuration's library, cells and options, with the split deck as its one bench."""
    out = [f"# Generated by scripts/energy_split.py from {config_path}; do not edit."]
    keep = True
    tables = 0
    for line in config_text.splitlines():
        header = re.match(r"^\s*\[\[?\s*([A-Za-z_.]+)\s*\]\]?", line)
        if header:
            tables += 1
            keep = header.group(1) not in DROPPED_TABLES
        elif tables == 0 and re.match(r"^\s*name\s*=", line):
            continue
        if keep and not line.lstrip().startswith("#"):
            out.append(line)
    out += ["", "[[bench]]", 'name = "energy_split"', f'deck = "{deck_path}"']
    return re.sub(r"\n{3,}", "\n\n", "\n".join(out)) + "\n"


# RESULTS

def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def check(split_text, plain_text, groups):
    """Group figures of a split run against the plain bench; raises if they part."""
    split = figures(split_text)
    plain = figures(plain_text)
    missing = [f"{group}_pj" for group in groups + ["rest", "sum"] if f"{group}_pj" not in split]
    if missing:
        raise SplitError("split run printed no " + ", ".join(missing))
    if "write_pj" not in plain:
        raise SplitError("plain run printed no write_pj")
    total = sum(split[f"{group}_pj"] for group in groups + ["rest"])
    if abs(total - split["sum_pj"]) > 1e-6:
        raise SplitError(f"groups add up to {total:.4f} pJ, the deck printed {split['sum_pj']:.4f}")
    error = abs(split["sum_pj"] - plain["write_pj"]) / plain["write_pj"]
    if error > TOLERANCE:
        raise SplitError(f"split {split['sum_pj']:.4f} pJ against {plain['write_pj']:.4f} pJ ({error:.2%})")
    return {group: split[f"{group}_pj"] for group in groups + ["rest"]}, split["sum_pj"], plain["write_pj"], error


def run_log(folder, bench, corner):
    return folder / "spec" / bench / corner / "run.log"


def netlist_of(folder, bench, corner):
    cells = (folder / "spec" / bench / corner / "cells.spice").read_text()
    return "extracted write column" if re.search(r"^\* write_column, extracted", cells, re.M) else "schematic"


def run_failed(returncode, output):
    """A run failed unless it ended cleanly or only missed a row (write_energy while it is over its limit)."""
    if returncode == 0:
        return False
    if re.search(r"SIGNOFF ERROR|Traceback", output):
        return True
    return not re.search(r"^row \S+, missed\b", output, re.M)


def simulate(config, bench, corner, folder, schematic=False):
    started = datetime.datetime.now(datetime.timezone.utc)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    return started, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def check_run_text(deck, library, split_cells, library_cells, top, log):
    """The run's deck kept the renamed copies, every library cell that the split top calls
    came from signoff (so a drawn cell is its extraction), and the log shows no error."""
    for name in [f"{cell}_split" for cell in split_cells] + [f"{top}_split"]:
        if not re.search(rf"^\.subckt {name} ", deck, re.M | re.I):
            raise SplitError(f"signoff dropped {name} from the run's deck")
    lines = logical_lines(deck)
    start, end, _ = find_subckt(lines, f"{top}_split")
    called = set()
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][:1].lower() == "x":
            called.add(nodes_and_model(words)[1].lower())
    wanted = {cell.lower() for cell in library_cells} - {f"{cell}_split".lower() for cell in split_cells}
    for cell in sorted(called & wanted):
        if not re.search(rf"^\.subckt {cell} ", library, re.M | re.I):
            raise SplitError(f"signoff did not supply {cell}")
    if not called & wanted:
        raise SplitError(f"{top}_split calls no library cell")
    if re.search(r"^Error|unknown subckt|could not find", log, re.M | re.I):
        raise SplitError("the split run's log reports an error")


def library_cells(config_text):
    cells = tomllib.loads(config_text).get("library", {}).get("cells")
    if not cells:
        raise SplitError("the configuration names no library cells")
    return cells


def verify_run(folder, corner, split_cells, cells, top):
    run = folder / "spec" / "energy_split" / corner
    check_run_text((run / "run.sp").read_text(), (run / "cells.spice").read_text(), split_cells, cells, top,
                   run_log(folder, "energy_split", corner).read_text())


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Split the write energy by block and column control group, on a copy of the energy bench.")
    parser.add_argument("--config", default="signoff/terneg.toml")
    parser.add_argument("--out", default="build/energy_split")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sections", nargs="*", default=[], metavar="CELL",
                        help="more cells to split by their section comments, e.g. row_decoder")
    parser.add_argument("--run", action="store_true", help="run the split and the plain bench and compare")
    parser.add_argument("--schematic", action="store_true", help="simulate every cell's schematic, drawn ones too")
    parser.add_argument("--check", nargs=2, metavar=("SPLIT_LOG", "PLAIN_LOG"), help="compare two recorded runs")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    deck_path = out / "energy_split.sp"
    include_dir = Path("../" * len(Path(args.out).parts)) / "spice"
    cells = {cell: (ROOT / f"spice/{cell}.spice").read_text() for cell in ["column_control"] + args.sections}
    deck, groups = split_deck((ROOT / "bench/energy.sp").read_text(), cells,
                              (ROOT / "spice/terneg.spice").read_text(), include_dir.as_posix())
    deck_path.write_text(deck)
    config_path = out / "split.toml"
    config_path.write_text(split_config((ROOT / args.config).read_text(), args.config,
                                        f"{args.out}/energy_split.sp"))
    print(f"wrote {config_path.relative_to(ROOT)} and {deck_path.relative_to(ROOT)}")

    if args.check:
        texts = [Path(name).read_text() for name in args.check]
        report(*check(texts[0], texts[1], groups))
        return 0
    if not args.run:
        return 0

    split_folder, plain_folder = out / f"run_split_{args.corner}", out / f"run_plain_{args.corner}"
    started, split_job = simulate(config_path.relative_to(ROOT), "energy_split", args.corner, split_folder,
                                  args.schematic)
    _, plain_job = simulate(args.config, "energy", args.corner, plain_folder, args.schematic)
    for job, name in ((split_job, "split"), (plain_job, "plain")):
        output = job.communicate()[0]
        if run_failed(job.returncode, output):
            sys.stdout.write(output)
            raise SplitError(f"the {name} run failed")
    verify_run(split_folder, args.corner, ["column_control"] + args.sections,
               library_cells((ROOT / args.config).read_text()), "terneg")
    result = check(run_log(split_folder, "energy_split", args.corner).read_text(),
                   run_log(plain_folder, "energy", args.corner).read_text(), groups)
    print(f"{netlist_of(split_folder, 'energy_split', args.corner)}, energy bench at {args.corner}, "
          f"{args.config}, started {started:%Y-%m-%d %H:%M} UTC")
    report(*result)
    return 0


def report(values, total, plain, error):
    print("| Group | pJ |")
    print("|---|---|")
    for group, value in values.items():
        print(f"| {group} | {value:.3f} |".replace("-0.000", "0.000"))
    print(f"| sum | {total:.3f} |")
    print(f"plain bench {plain:.3f} pJ, difference {error:.2%}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SplitError as error:
        sys.exit(f"energy_split: {error}")
