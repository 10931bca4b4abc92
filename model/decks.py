import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
TRIM_BENCH = ROOT / "bench" / "nbl_trim.sp"

CYCLE_NS = 10.0
COLUMNS = 16
FAR_COLUMN = 14                                 # bit 7, A0 = 0
WRITTEN_LINE = {0: "bl", 1: "blb"}              # side pulled low when writing DIN
NVSS = "xcolumn.nvss"
FIRE_NODE = "xcolumn.fire0a"
FIRE_GATE = "fire0_b"
CLAMP_GATE = "clamp_g"

# The nbl_trim bench writes DIN = 1, 0, 1, 0 at codes 0 to 3 in cycles 1 to 4.
TRIM_CYCLES = {0: (1, 1), 1: (2, 0), 2: (3, 1), 3: (4, 0)}    # code: (cycle, DIN)

TIME = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class DeckError(Exception):
    pass


def seconds(text):
    match = TIME.match(text.strip().lower())
    if not match:
        raise DeckError(f"not a time: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def window_pwl(points, start, stop):
    """The part of a PWL (time, value) list from START to STOP, shifted to begin at zero.

    START must fall on a listed point or on a flat stretch, so that no value needs to be
    interpolated between two different levels.
    """
    before = [(time, value) for time, value in points if time <= start]
    if not before:
        raise DeckError("the waveform starts after the window")
    first = before[-1][1]
    after = [(time, value) for time, value in points if time > start]
    if after and after[0][1] != first and before[-1][0] < start:
        raise DeckError(f"the window starts inside an edge at {start:g} s")
    out = [(0.0, first)]
    out += [(time - start, value) for time, value in after if time <= stop]
    return out


def split_trim_bench(text):
    """The nbl_trim bench's sources (name, node, PWL points or a DC value) and its other
    circuit lines, from the INPUTS section down to the control block."""
    lines = text.splitlines()
    try:
        begin = lines.index("* INPUTS")
        end = lines.index(".control")
    except ValueError:
        raise DeckError("the nbl_trim bench has no INPUTS section or no control block")
    sources, circuit = [], []
    for line in lines[begin + 1:end]:
        if line.startswith("V"):
            sources.append(parse_source(line))
        else:
            circuit.append(line)
    if not sources:
        raise DeckError("the nbl_trim bench has no sources")
    return sources, circuit


def parse_source(line):
    match = re.match(r"^(V\w+)\s+(\S+)\s+0\s+(.*)$", line)
    if not match:
        raise DeckError(f"not a source card: {line!r}")
    name, node, rest = match.groups()
    rest = rest.strip()
    if rest.lower().startswith("pwl(") and rest.endswith(")"):
        tokens = rest[4:-1].split()
        if len(tokens) % 2:
            raise DeckError(f"odd PWL in {name}")
        points = [(seconds(tokens[i]), tokens[i + 1]) for i in range(0, len(tokens), 2)]
        return name, node, points
    if len(rest.split()) == 1:
        return name, node, rest
    raise DeckError(f"source {name} is neither PWL nor DC: {rest!r}")


def include_lines(header, netlist, cells):
    """The kit header, signoff's netlist and the project's schematic leaves. A generated array
    file is inlined without its bitcell include when signoff's netlist holds the cell, so that
    the extraction is the only bitcell in the deck."""
    lines = [f".include {header}", f".include {netlist}"]
    given = set()
    if Path(netlist).is_file():
        given = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}
    for cell in cells:
        path = SPICE / (cell + ".spice")
        if "bitcell" in given and cell in ("array", "column_load"):
            lines += [line for line in path.read_text().splitlines()
                      if line.strip().lower() != ".include bitcell.spice"]
        else:
            lines.append(f".include {path}")
    return lines


def level_value(text, supply):
    text = text.strip()
    if text == "{vdd}":
        return supply
    try:
        return float(text)
    except ValueError:
        raise DeckError(f"a source level that is neither a number nor the supply: {text!r}")


def cycle_sources(sources, cycle, stop_ns, supply):
    """Each source of the nbl_trim bench over one cycle, with numbers for the supply."""
    start = cycle * CYCLE_NS * 1e-9
    stop = start + stop_ns * 1e-9
    out = []
    for name, node, shape in sources:
        points = [(0.0, shape)] if isinstance(shape, str) else window_pwl(shape, start, stop)
        out.append((name, node, [(time, level_value(value, supply)) for time, value in points]))
    return out


def pwl_vector(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def source_cards(sources):
    return [f"{name} {node} 0 pwl({pwl_vector(points)})" for name, node, points in sources]


def source_alters(sources):
    return [f"alter @{name.lower()}[pwl] = [ {pwl_vector(points)} ]" for name, _, points in sources]


# A preset pushes PRESET_A into the high storage node of each far-row cell until PRESET_S
# and lets go long before the wordline rises. It leaves the latch a single operating point,
# and unlike a nodeset it can be altered between runs of one deck. Never pull the low node
# instead: below ground it turns its pass gate on and drags the bitline pair down at the
# operating point, and the precharge ends 0.1 ns into the run, before it has restored them.
PRESET_A = 1e-3
PRESET_S = 50e-12


def preset_points(push):
    current = PRESET_A if push else 0.0
    return [(0.0, current), (PRESET_S, current), (2 * PRESET_S, 0.0)]


def preset_cards():
    cards = []
    for column in range(COLUMNS):
        cards.append(f"Ipreset_q{column} 0 xload.q_r15_c{column} pwl(0 0)")
        cards.append(f"Ipreset_qb{column} 0 xload.qb_r15_c{column} pwl(0 0)")
    return cards


def preset_alters(held):
    """Selected far-row cells hold HELD before the write, the half-selected ones hold 0."""
    lines = []
    for column in range(COLUMNS):
        value = held if column % 2 == 0 else 0
        lines.append(f"alter @ipreset_q{column}[pwl] = [ {pwl_vector(preset_points(value == 1))} ]")
        lines.append(f"alter @ipreset_qb{column}[pwl] = [ {pwl_vector(preset_points(value == 0))} ]")
    return lines


def cell_nodesets(supply):
    """Selected far-row cells in the state that DIN = 0 writes."""
    settings = []
    for column in range(0, COLUMNS, 2):
        settings.append(f"v(xload.q_r15_c{column})=0 v(xload.qb_r15_c{column})={supply:.6g}")
    return ".nodeset " + " ".join(settings)


def trim_circuit(trim_text, sense_amps=True):
    sources, circuit = split_trim_bench(trim_text if trim_text is not None else TRIM_BENCH.read_text())
    if not sense_amps:
        circuit = [line for line in circuit if not re.match(r"^(Xsense|Cdout)\d", line)]
    return sources, circuit


def column_deck(header, netlist, runs, trim_text=None):
    """The nbl_trim bench's column without its sense amplifiers, one write for each of RUNS,
    a list of (supply, code, stop in ns, step in ps). Each write is that code's cycle of the
    bench, begun from the operating point with the cells preset to the data of the cycle
    before. The sense amplifiers only load the data lines, which a write never opens onto."""
    if not runs:
        raise DeckError("no column runs")
    sources, circuit = trim_circuit(trim_text, sense_amps=False)
    supply, code, stop, _ = runs[0]
    deck = ["Terneg model: column writes, the transistors' NBL level"]
    deck += include_lines(header, netlist, ["row_decoder", "column_control", "column_load"])
    deck += [f"Vsupply vdd 0 {supply:.6g}", "", "* INPUTS"]
    deck += source_cards(cycle_sources(sources, TRIM_CYCLES[code][0], stop, supply))
    deck += circuit + ["* CELL PRESETS"] + preset_cards() + ["", ".control"]
    lines = sorted({f"xload.{side}{FAR_COLUMN}_s3" for side in WRITTEN_LINE.values()})
    deck.append("save " + " ".join(f"v({line})" for line in lines))
    for index, (supply, code, stop, step) in enumerate(runs):
        cycle, din = TRIM_CYCLES[code]
        line = f"xload.{WRITTEN_LINE[din]}{FAR_COLUMN}_s3"
        deck.append(f"alter vsupply dc={supply:.6g}")
        deck += source_alters(cycle_sources(sources, cycle, stop, supply))
        deck += preset_alters(1 - din)
        deck += [f"tran {step:g}p {stop:.6g}n",
                 f"meas tran level min v({line}) from=0 to={stop:.6g}n",
                 f"meas tran t_level min_at v({line}) from=0 to={stop:.6g}n",
                 f"let level_{index}_mv = level * 1000",
                 f"let level_{index}_at_ns = t_level * 1e9",
                 f"let level_{index}_end_ns = time[length(time) - 1] * 1e9",
                 f"print level_{index}_mv level_{index}_at_ns level_{index}_end_ns"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def without_cells(load_text, name="column_wires"):
    """The column load as subcircuit NAME without the far row's cells: the bitline and
    wordline wires, the other rows' pass gates and the replica row stay."""
    body = subckt_body(load_text, "column_load")
    ports = body[0].split()[2:]
    kept = [line for line in body[1:-1] if not (line[:1].upper() == "X" and line.split()[-1] == "bitcell")]
    if len(kept) == len(body) - 2:
        raise DeckError("the column load has no cells to take out")
    return [f".subckt {name} " + " ".join(ports)] + kept + [f".ends {name}"]


def generator_deck(header, netlist, supplies, stop_ns, code=1, trim_text=None, load_text=None):
    """The NBL generator as the nbl_trim bench drives it, without the array's cells: the
    decoder, the column control and the write column, with the column load's wires, the
    other rows' pass gates and the replica row on the bitlines. One write at CODE at each
    supply, for the fire node's level and fall, NVSS at the fire and the clamp's release."""
    sources, circuit = trim_circuit(trim_text, sense_amps=False)
    loads = [line for line in circuit if line.startswith("Xload ")]
    if len(loads) != 1 or loads[0].split()[-1] != "column_load":
        raise DeckError("the nbl_trim bench has no single column_load instance")
    circuit = [line.rsplit(" ", 1)[0] + " column_wires" if line.startswith("Xload ") else line
               for line in circuit]
    load_text = load_text if load_text is not None else (SPICE / "column_load.spice").read_text()
    cycle, _ = TRIM_CYCLES[code]
    deck = [f"Terneg model: NBL generator without the cells, code {code}"]
    deck += include_lines(header, netlist, ["row_decoder", "column_control"])
    deck += without_cells(load_text)
    deck += [f"Vsupply vdd 0 {supplies[0]:.6g}", "", "* INPUTS"]
    deck += source_cards(cycle_sources(sources, cycle, stop_ns[0], supplies[0]))
    waves = f"v({FIRE_GATE}) v({FIRE_NODE}) v({NVSS}) v({CLAMP_GATE})"
    deck += circuit + ["", ".control", f"save {waves}"]
    for index, (supply, stop) in enumerate(zip(supplies, stop_ns)):
        deck.append(f"alter vsupply dc={supply:.6g}")
        deck += source_alters(cycle_sources(sources, cycle, stop, supply))
        deck += [f"tran 20p {stop:g}n", f"wrdata generator_{index}.txt {waves}"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def column_ports(bitlines="bl{c} blb{c}", datalines="dl{k} dlb{k}", gates="wbl{c} wblb{c}"):
    bits = " ".join(bitlines.format(c=c) for c in range(COLUMNS))
    data = " ".join(datalines.format(k=k) for k in range(COLUMNS // 2))
    write = " ".join(gates.format(c=c) for c in range(COLUMNS))
    return bits, data, write


def nvss_deck(header, netlist, supplies, nvss_levels, unit):
    """The write column held in the written state after the fire, with NVSS driven from a
    source: AC for its capacitance, a DC sweep for the cells' current and the divider.

    DIN = 0 and A0 = 0, so the BL side of the even columns is written low. The fire drivers
    are on, so every coupling unit's bottom plate is at VSS as after the fire.
    """
    bits, data, _ = column_ports()
    write = " ".join(f"{'write' if column % 2 == 0 else 'idle'} idle" for column in range(COLUMNS))
    line = f"xload.bl{FAR_COLUMN}_s3"
    deck = ["Terneg model: NVSS capacitance, cell current and divider"]
    deck += include_lines(header, netlist, ["column_load"])
    deck += [f"Vsupply vdd 0 {supplies[0]:.6g}", "Vpchb pchb vdd 0", "Vselb selb vdd 0", "Vsel sel 0 0",
             "Vclamp clamp_g 0 0", "Vfire fire_b vdd 0", "Vcharge chg_b vdd 0", "Vwrite write vdd 0",
             "Vidle idle 0 0", "Vwl wl vdd 0", "Vwlr wlr 0 0",
             f"Xload {bits} wl wlr wlrf vdd 0 column_load",
             f"Xcolumn {bits} {data} {write} pchb pchb sel selb sel selb clamp_g fire_b fire_b fire_b "
             "chg_b chg_b chg_b vdd 0 write_column",
             f"Vnvss {NVSS} 0 dc 0 ac 1",
             "* One MIM unit alone, for the unit's capacitance at this corner",
             "Vunit unit 0 dc 0 ac 1",
             f"Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w={unit[0]:g} l={unit[1]:g}",
             cell_nodesets(supplies[0]), "",
             ".control"]
    low, high = min(nvss_levels), max(nvss_levels)
    step = (high - low) / (len(nvss_levels) - 1)
    for index, supply in enumerate(supplies):
        deck += [f"alter vsupply dc={supply:.4f}",
                 "ac lin 1 10meg 10meg",
                 f"let c_total_{index} = imag(-i(vnvss)) / (2 * pi * 1e7)",
                 f"let c_unit_{index} = imag(-i(vunit)) / (2 * pi * 1e7)",
                 f"print c_total_{index} c_unit_{index}",
                 f"dc vnvss {high:.4f} {low:.4f} {-step:.4f}",
                 f"wrdata nvss_{index}.txt -i(vnvss) v({line})"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


# BITCELL ALONE

BITCELL = SPICE / "bitcell.spice"
SIDES = ("left", "right")


def subckt_body(text, name):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            lines.append(line)
            continue
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return lines
    raise DeckError(f"no subcircuit {name}")


def cell_devices(text):
    """The half cell's devices as (name, drain, gate, source, body, model, parameters)."""
    devices = []
    for line in subckt_body(text, "half_cell")[1:-1]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if len(words) < 6 or "sky130_fd_pr__" not in words[5]:
            raise DeckError(f"not a device line of the half cell: {line!r}")
        devices.append((words[0][1:].lower(), *words[1:6], " ".join(words[6:])))
    if not devices:
        raise DeckError("the half cell has no devices")
    return devices


def shifted_cell(text):
    """The bitcell with a 0 V source in series with every gate, so that each device's
    threshold can be moved on its own by altering its source. Returns the subcircuit lines
    and, for each device, its shift source inside a cell instance and the source's sign for
    a weaker device (an NMOS gate goes down, a PMOS gate goes up)."""
    devices = cell_devices(text)
    ports = subckt_body(text, "half_cell")[0].split()[2:]
    lines = [".subckt half_cell_shifted " + " ".join(ports)]
    for name, drain, gate, source, body, model, parameters in devices:
        lines.append(f"Vshift_{name} gate_{name} {gate} 0")
        lines.append(f"X{name} {drain} gate_{name} {source} {body} {model} {parameters}")
    lines.append(".ends half_cell_shifted")

    top = subckt_body(text, "bitcell")
    halves = [line.split() for line in top[1:-1] if line.strip().upper().startswith("X")]
    if len(halves) != 2 or any(words[-1] != "half_cell" for words in halves):
        raise DeckError("the bitcell is not two half cells")
    lines.append(".subckt bitcell_shifted " + " ".join(top[0].split()[2:]))
    knobs = {}
    for side, words in zip(SIDES, halves):
        lines.append(" ".join(words[:-1]) + " half_cell_shifted")
        for name, _, _, _, _, model, _ in devices:
            knobs[f"{side}_{name}"] = (f"{words[0].lower()}.vshift_{name}", -1.0 if "nfet" in model else 1.0)
    lines.append(".ends bitcell_shifted")
    return lines, knobs


def margin_deck(header, points, shifts, step, prefix, overdrive=0.5, start=-0.4):
    """DC wordline sweeps of one bitcell alone, as the write_margin bench sweeps its margin
    cell: BL held at the level, BLB at the supply, the cell starting with Q high.

    POINTS is a list of (supply, bitline level) and SHIFTS a list of {device: volts} (an
    empty dict for the nominal cell), each swept at every point. The wordline runs past the
    supply by OVERDRIVE, so that a cell that does not write at the supply still gives a
    negative margin. It starts below ground at START: with the bitline far below ground at
    a low supply, a fast hot pass gate writes the cell at a grounded wordline, and the margin
    is then above the supply. One cell a deck, because a flip in one cell of a shared matrix can
    knock the others over.
    """
    shifted, knobs = shifted_cell(BITCELL.read_text())
    deck = ["Terneg model: write margin sweeps of the bitcell alone", f".include {header}"] + shifted
    deck += ["Vsupply vdd 0 1.8", "Vbl bl_source 0 0", "Vblb blb_source 0 1.8", "Vwl wl_source 0 0",
             "Rbl bl_source bl 100", "Rblb blb_source blb 100", "Rwl wl_source wl 100",
             "Xcell bl blb wl q qb vdd 0 bitcell_shifted",
             ".nodeset v(q)=2 v(qb)=0", "", ".control"]
    for index, (supply, level) in enumerate(points):
        deck += [f"alter vsupply dc={supply:.6g}", f"alter vblb dc={supply:.6g}", f"alter vbl dc={level:.6g}"]
        for variant, shift in enumerate(shifts):
            unknown = set(shift) - set(knobs)
            if unknown:
                raise DeckError(f"no device {sorted(unknown)} in the bitcell")
            for device, (source, sign) in knobs.items():
                deck.append(f"alter v.xcell.{source} dc={sign * shift.get(device, 0.0):.6g}")
            deck += [f"dc vwl {start:.6g} {supply + overdrive:.6g} {step:.6g}",
                     f"wrdata {prefix}_{index}_{variant}.txt v(q) v(qb)"]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def mismatch_deck(header, groups, count, sweep, step):
    """COUNT instances of each device of GROUPS at its own bias, every instance its own
    mismatch draw, with one common source in series with every gate swept over SWEEP.

    GROUPS is a list of (name, model, parameters, drain, gate, source, body volts). The
    header holds the kit's mismatch off; it is switched on here, after the header, and the
    draws follow the header's fixed seed.
    """
    deck = ["Terneg model: threshold mismatch of the cell's devices", f".include {header}",
            ".param MC_MM_SWITCH=1", "Vshift shift 0 0"]
    for name, model, parameters, drain, gate, source, body in groups:
        deck += [f"Vd_{name} d_{name} 0 {drain:.6g}", f"Vg_{name} g_{name} shift {gate:.6g}",
                 f"Vs_{name} s_{name} 0 {source:.6g}", f"Vb_{name} b_{name} 0 {body:.6g}"]
        for index in range(count):
            deck += [f"Vm_{name}_{index} d_{name} d_{name}_{index} 0",
                     f"X{name}_{index} d_{name}_{index} g_{name} s_{name} b_{name} {model} {parameters}"]
    deck += ["", ".control", f"dc vshift {-sweep:.6g} {sweep:.6g} {step:.6g}"]
    for name, *_ in groups:
        currents = " ".join(f"i(vm_{name}_{index})" for index in range(count))
        deck.append(f"wrdata mismatch_{name}.txt {currents}")
    deck += [".endc", ".end", ""]
    return "\n".join(deck)
