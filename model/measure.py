import re

import numpy as np


class MeasureError(Exception):
    pass


def flip_point(wordline, node, supply):
    """Wordline voltage at which a DC sweep flips the storage node from high to low,
    interpolated between the two points around the fall through half the supply.

    The flip is the last such fall, after which the node stays low. An earlier fall that
    comes back up is the solver stepping into the other state while the first still
    holds, not a write.
    """
    wordline, node = np.asarray(wordline, float), np.asarray(node, float)
    if wordline.shape != node.shape or wordline.size < 2:
        raise MeasureError("the sweep and the node differ in length, or hold one point")
    if np.any(np.diff(wordline) <= 0):
        raise MeasureError("the wordline sweep does not rise")
    half = supply / 2
    if node[0] <= half:
        raise MeasureError(f"the node starts at {node[0]:.3f} V, not high")
    if node[-1] >= half:
        raise MeasureError(f"the node does not flip up to {wordline[-1]:.3f} V on the wordline")
    k = int(np.nonzero(node >= half)[0][-1]) + 1
    share = (node[k - 1] - half) / (node[k - 1] - node[k])
    return float(wordline[k - 1] + share * (wordline[k] - wordline[k - 1]))


def gate_offsets(shift, currents):
    """Each instance's gate offset against the median instance: the shift of the common
    gate sweep at which the instance draws the current that the median draws at zero.

    SHIFT is the sweep (rising, through zero) and CURRENTS one column per instance. The
    log of the current is interpolated, so the offset holds from weak to strong inversion.
    """
    shift, currents = np.asarray(shift, float), np.abs(np.asarray(currents, float))
    if currents.ndim != 2 or currents.shape[0] != shift.size:
        raise MeasureError("one current column per instance, one row per sweep point")
    if currents.shape[1] < 10:
        raise MeasureError(f"{currents.shape[1]} instances, too few for a sigma")
    if np.any(np.diff(shift) <= 0) or not shift[0] < 0 < shift[-1]:
        raise MeasureError("the gate sweep must rise through zero")
    if np.any(currents <= 0):
        raise MeasureError("an instance draws no current")
    logs = np.log(currents)
    centre = int(np.argmin(np.abs(shift)))
    target = np.median(logs[centre])
    offsets = []
    for column in logs.T:
        steps = np.diff(column)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise MeasureError("an instance's current is not monotonic in its gate")
        if not min(column[0], column[-1]) <= target <= max(column[0], column[-1]):
            raise MeasureError("an instance does not reach the median current within the sweep")
        order = np.argsort(column)
        offsets.append(np.interp(target, column[order], shift[order]))
    return np.array(offsets)


def effective_sigma(offsets):
    offsets = np.asarray(offsets, float)
    if offsets.size < 10:
        raise MeasureError(f"{offsets.size} offsets, too few for a sigma")
    return float(np.std(offsets, ddof=1))


def crossing(time, values, level, rising, start=0):
    """First time from index START that the waveform crosses LEVEL in the given direction,
    interpolated, with the index of the point after it; None if it never does."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    before, after = values[start:-1], values[start + 1:]
    hits = (before < level) & (after >= level) if rising else (before >= level) & (after < level)
    found = np.nonzero(hits)[0]
    if found.size == 0:
        return None
    k = start + int(found[0])
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + share * (time[k + 1] - time[k])), k + 1


FALL_START = 0.9                                # share of the top at which the fall counts as begun


def fire_edge(time, gate, fire, nvss, supply):
    """The fire: its driver's gate rising through half the supply after the charge pulse,
    the fire node's top at the start of its fall and its time, NVSS at that top and at the
    fall's 90 % point, and the 90 % to 10 % fall time. None if the fire does not come, or does not finish falling, in the run.

    The top is the last local maximum before the fall. The clamp pulls the node down after
    the charge pulse and the driver's gate kicks it up again just before the fall, so
    neither the highest point of the run nor the value at the gate's crossing is the top.
    """
    time, gate, fire, nvss = (np.asarray(array, float) for array in (time, gate, fire, nvss))
    if not time.size == gate.size == fire.size == nvss.size or time.size < 3:
        raise MeasureError("the fire waveforms differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time does not rise")
    half = supply / 2
    low = np.nonzero(gate < half)[0]
    if low.size == 0:
        raise MeasureError("the fire driver's gate never falls, so no charge pulse started")
    rise = crossing(time, gate, half, rising=True, start=int(low[0]))
    if rise is None:
        return None
    t_gate, k = rise
    middle = crossing(time, fire, 0.5 * fire[k], rising=False, start=k)
    if middle is None:
        return None
    top = middle[1] - 1
    while top > 0 and fire[top - 1] >= fire[top]:
        top -= 1
    v_top = fire[top]
    t_90 = crossing(time, fire, FALL_START * v_top, rising=False, start=top)
    t_10 = crossing(time, fire, 0.1 * v_top, rising=False, start=top)
    if t_90 is None or t_10 is None:
        return None
    k = t_90[1]
    share = (t_90[0] - time[k - 1]) / (time[k] - time[k - 1])
    nvss_90 = nvss[k - 1] + share * (nvss[k] - nvss[k - 1])
    return {"v_fh": float(v_top), "v_start": float(nvss[top]), "fall": t_10[0] - t_90[0], "fire": t_gate,
            "top": float(time[top]), "t_90": t_90[0], "nvss_90": float(nvss_90)}


def release_time(time, clamp, supply, before):
    """When the NVSS clamp lets go: its gate's last fall through half the supply before
    BEFORE, the fire driver's switching."""
    time, clamp = np.asarray(time, float), np.asarray(clamp, float)
    if time.size != clamp.size or time.size < 3:
        raise MeasureError("the clamp gate differs in length from its time or is too short")
    half = supply / 2
    hits = np.nonzero((clamp[:-1] >= half) & (clamp[1:] < half) & (time[1:] <= before))[0]
    if hits.size == 0:
        raise MeasureError(f"the NVSS clamp never lets go before the fire at {before * 1e9:.3g} ns")
    k = int(hits[-1])
    share = (half - clamp[k]) / (clamp[k + 1] - clamp[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def at_level(sweep, values, level):
    """VALUES at LEVEL of a sweep that may run either way, interpolated, never extrapolated."""
    sweep, values = np.asarray(sweep, float), np.asarray(values, float)
    order = np.argsort(sweep)
    sweep, values = sweep[order], values[order]
    if not sweep[0] - 1e-12 <= level <= sweep[-1] + 1e-12:
        raise MeasureError(f"{level:g} V is outside the sweep from {sweep[0]:g} to {sweep[-1]:g} V")
    return float(np.interp(level, sweep, values))


MIM_ON_NVSS = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b", re.IGNORECASE)


def subcircuits(netlist_text):
    """Each subcircuit's ports and body lines, continuation lines joined."""
    lines, found, name = [], {}, None
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


MIM_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(u?)\b", re.IGNORECASE)


def mim_unit_size(netlist_text):
    """Width and length in um of the MIM units in the netlist that is simulated; they must all
    be one size, since the model takes C_unit from one of them."""
    sizes = set()
    for line in netlist_text.splitlines():
        if re.search(r"\bsky130_fd_pr__cap_mim_m3_1\b", line, re.IGNORECASE) and line[:1].lower() == "x":
            found = {key.lower(): float(value) for key, value, _ in MIM_SIZE.findall(line)}
            if set(found) != {"w", "l"}:
                raise MeasureError(f"a MIM unit without its w and l: {line.strip()}")
            sizes.add((round(found["w"], 3), round(found["l"], 3)))
    if not sizes:
        raise MeasureError("the netlist has no MIM unit")
    if len(sizes) > 1:
        raise MeasureError(f"MIM units of {len(sizes)} sizes: {sorted(sizes)}")
    return sizes.pop()


def units_on_nvss(netlist_text, cell="write_column", node="nvss"):
    """MIM units of CELL with one plate on NVSS, counted in the netlist that is simulated: a flat
    extraction, or the schematic's hierarchy followed down through each instance's ports. A
    dummy with both plates on NVSS is not counted."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise MeasureError(f"the netlist has no subcircuit {cell}")

    def count(name, net, depth):
        if depth > 20:
            raise MeasureError(f"{name}: the hierarchy is too deep")
        total = 0
        for line in cells[name][1]:
            match = MIM_ON_NVSS.match(line)
            if match:
                # A dummy square with both plates on NVSS adds nothing to C_t.
                plates = (match.group(1).lower(), match.group(2).lower())
                total += plates.count(net) == 1
                continue
            words = [word.lower() for word in line.split() if "=" not in word]
            if len(words) > 2 and words[0].startswith("x") and words[-1] in cells:
                ports = cells[words[-1]][0]
                for inner, outer in zip(ports, words[1:-1]):
                    if outer == net:
                        total += count(words[-1], inner, depth + 1)
        return total

    units = count(cell, node, 0)
    if units == 0:
        raise MeasureError(f"{cell} has no MIM unit on {node}")
    return units
