import math

import gdstk

from devices import box, cut_array, mim, nmos, pmos, snap, tap, via_stack

# DEVICE SIZES
# Width and length in um of one schematic device; the NVSS clamp also gives its fingers.
SIZES = {
    "clamp": (6.0, 0.15, 2),      # Xclamp1 and Xclamp2, each drawn as 2 fingers
    "fire": (3.0, 0.15),          # Xfire_n, one gate
    "charge": (2.5, 0.15),        # Xcharge
    "diode_p": (2.0, 0.15),       # Xclamp_p
    "diode_n": (2.0, 0.15),       # Xclamp_n
}
CLAMP_DEVICES = 2
FIRE_DEVICES = 1
MIM_SIDE = 3.0
BALLAST_UNITS = 2

# MIM ROWS
# The coupling row has one slot per unit plus a dummy at each end, at the slot pitch, so
# each unit's devices sit under its own square. Ballast rows above it are packed at the
# plate gap, with a dummy at each end.
COUPLING_ORDER = ["0a", "2a", "1a", "2b", "0b"]  # symmetric about the centre, so every segment has one centroid
SLOTS = len(COUPLING_ORDER) + 2
MIM_GAP = 1.5           # capm.2b and capm.11 between plates on different nets
VIA2_CLEAR = 0.28       # via2 centre to capm edge; Magic's capm.8 counts the via2 with its met2 enclosure

# UNIT COLUMNS, from the left edge of a slot
CHG_B_X = 0.1
DEVICE_X = 0.45         # fire NMOS, and the charge PMOS above it
FIRE_B_X = 1.3
DIODE_N_X = 2.0
DIODE_P_X = 3.3

# FLOORPLAN
BUS_Y = 0.6             # centre of the lowest control bus
BUS_PITCH = 0.55
BUS_WIDTH = 0.28
DROP_WIDTH = 0.3
RAIL = 0.5              # met1 supply rail height
MARGIN = 0.3
WELL_SPACE = 1.27       # nwell.2a, between the fire-node wells and the VDD well


def nbl_unit(cell, x, slot, y, pmos_y, vss_y):
    """Devices of one coupling unit in the slot whose left edge is x; NMOS diffusions start
    at y and the charge PMOS at pmos_y."""
    fire_w, fire_l = SIZES["fire"]
    charge_w, charge_l = SIZES["charge"]
    diode_n_w, diode_n_l = SIZES["diode_n"]
    diode_p_w, diode_p_l = SIZES["diode_p"]

    # FIRE PULL-DOWN
    fire = nmos(cell, x + DEVICE_X, y, fire_w, fire_l, gates=FIRE_DEVICES, tie="top")
    for region in fire["sd"][0::2]:
        box(cell, "li", region[0], vss_y, region[2], region[3])

    # CLAMP, DIODE NMOS
    diode_n = nmos(cell, x + DIODE_N_X, y, diode_n_w, diode_n_l, pads=["top"])
    clamp1, vss = diode_n["sd"]
    box(cell, "nsdm", fire["diff"][2], y - 0.125, diode_n["diff"][0], y + min(fire_w, diode_n_w) + 0.125)
    diode_gate = diode_n["pad"][0]
    box(cell, "li", vss[0], vss_y, vss[2], vss[3])
    box(cell, "li", clamp1[0], clamp1[1], clamp1[2], diode_gate[3])

    # CLAMP, DIODE PMOS IN A WELL OF ITS OWN ON FIRE
    well_x = x + DIODE_P_X
    diode_p = pmos(cell, well_x, y, diode_p_w, diode_p_l, pads=["bottom"])
    diode_clamp1, diode_fire = diode_p["sd"]
    pad = diode_p["pad"][0]
    box(cell, "li", diode_clamp1[0], pad[1], diode_clamp1[2], max(diode_clamp1[3], diode_gate[3]))
    box(cell, "li", pad[0], pad[1], diode_clamp1[2], pad[3])
    box(cell, "li", clamp1[0], diode_gate[1], diode_clamp1[2], diode_gate[3])
    well_tap = max(diode_gate[3], y + diode_p_w) + 0.3
    length = diode_p["diff"][2] - diode_p["diff"][0]
    tap(cell, "n", well_x, well_tap, well_x + length, well_tap + 0.41)
    box(cell, "li", diode_fire[0], diode_fire[1], diode_fire[2], well_tap + 0.29)
    box(cell, "nwell", well_x - 0.18, y - 0.18, well_x + length + 0.18, well_tap + 0.59)

    # CHARGE
    charge = pmos(cell, x + DEVICE_X, pmos_y, charge_w, charge_l, pads=["bottom"], implant=False)
    supply_top = pmos_y + charge_w + 0.6
    source = charge["sd"][0]
    box(cell, "li", source[0], source[1], source[2], supply_top)
    charge_drain = charge["sd"][1]

    # FIRE NODE ON MET1
    spine = snap(x + slot / 2)
    fire_drain = fire["sd"][1]
    low = y + min(fire_w, diode_p_w) / 2
    high = pmos_y + charge_w / 2
    for region in (fire_drain, diode_fire):
        via_stack(cell, (region[0] + region[2]) / 2, low, "li", "met1")
    via_stack(cell, (charge_drain[0] + charge_drain[2]) / 2, high, "li", "met1")
    box(cell, "met1", fire_drain[0] - 0.045, low - 0.13, diode_fire[2] + 0.045, low + 0.13)
    box(cell, "met1", charge_drain[0] - 0.045, high - 0.13, spine + 0.13, high + 0.13)
    box(cell, "met1", spine - 0.13, low - 0.13, spine + 0.13, high + 0.13)

    # GATE LINES ON MET2
    tie = fire["pad"][0]
    tie_y = (tie[1] + tie[3]) / 2
    fire_b = x + FIRE_B_X
    chg_b = x + CHG_B_X
    charge_gate = charge["gate"][0]
    pad_y = pmos_y - 0.32

    via_stack(cell, fire_b, tie_y, "li", "met2", vertical=False)
    via_stack(cell, charge_gate, pad_y, "li", "met2", vertical=False)
    box(cell, "li", tie[2], tie[1], fire_b + 0.165, tie[3])
    box(cell, "met2", chg_b - DROP_WIDTH / 2, pad_y - 0.15, charge_gate + 0.16, pad_y + 0.15)
    return {"FIRE_B": (fire_b, tie_y), "CHG_B": (chg_b, pad_y), "spine": spine}


def nvss_clamp(cell, x, y, vss_y):
    """Both NVSS clamp devices as one row of fingers; returns the gate bar's li and the drains."""
    width, length, fingers = SIZES["clamp"]
    device = nmos(cell, x, y, width / fingers, length, gates=CLAMP_DEVICES * fingers, tie="top")
    for region in device["sd"][0::2]:
        box(cell, "li", region[0], vss_y, region[2], region[3])
    return device["pad"][0], device["sd"][1::2]


def ballast_rows(pitch, span):
    """Ballast units per row above the coupling row, as few rows as fit the span."""
    fit = int((span + MIM_GAP) / pitch + 1e-6) - 2
    rows = max(1, math.ceil(BALLAST_UNITS / fit))
    return [BALLAST_UNITS // rows + (1 if index < BALLAST_UNITS % rows else 0) for index in range(rows)]


def nbl_generator(span, left):
    """The generator under the slices, span wide, with its supply rails reaching left to x = left."""
    slot = span / SLOTS
    cell = gdstk.Cell("nbl_generator")
    ports = {}
    fire_w = SIZES["fire"][0]
    charge_w = SIZES["charge"][0]
    diode_n_w = SIZES["diode_n"][0]
    diode_p_w = SIZES["diode_p"][0]
    clamp_w, _, clamp_fingers = SIZES["clamp"]

    # ROWS, BOTTOM TO TOP
    segments = [name[0] for name in COUPLING_ORDER]
    buses = [net % segment for segment in sorted(set(segments)) if segments.count(segment) > 1
             for net in ("FIRE%s_B", "CHG%s_B")]
    bus_top = BUS_Y + (len(buses) - 1) * BUS_PITCH + BUS_WIDTH / 2
    vss_y = bus_top + 0.2 + RAIL / 2
    device_y = vss_y + 0.205 + 0.79
    diode_pad_top = device_y + diode_n_w + 0.405
    fire_well_top = max(diode_pad_top, device_y + diode_p_w) + 0.3 + 0.59
    pmos_y = fire_well_top + WELL_SPACE + 0.18 + 0.05
    ntap_y = pmos_y + charge_w + 0.4
    vdd_y = ntap_y + 0.205
    vdd_well_top = ntap_y + 0.41 + 0.18

    # MIM ROW PLAN
    pitch = MIM_SIDE + MIM_GAP
    rows = ballast_rows(pitch, span)
    low = device_y + min(fire_w, diode_p_w) / 2
    riser_y = low + 0.28
    coupling_y = riser_y + VIA2_CLEAR
    mim_top = coupling_y + (len(rows) + 1) * MIM_SIDE + len(rows) * MIM_GAP
    top_vss_y = max(vdd_well_top + 0.3 + 0.205, mim_top + VIA2_CLEAR)
    height = top_vss_y + RAIL / 2 + MARGIN

    # COUPLING UNITS AND THEIR DROPS
    drops = {}
    for index, name in enumerate(COUPLING_ORDER):
        x = (index + 1) * slot
        unit = nbl_unit(cell, x, slot, device_y, pmos_y, vss_y)
        drops.setdefault("FIRE%s_B" % name[0], []).append(unit["FIRE_B"])
        drops.setdefault("CHG%s_B" % name[0], []).append(unit["CHG_B"])
        spine = unit["spine"]
        via_stack(cell, spine, riser_y, "met1", "met3")
        if name == "0a":
            ports["FIRE0A"] = ("met1", (spine - 0.13, low, spine + 0.13, riser_y))

    # NVSS CLAMP IN THE LEFT END SLOT, UNDER THE NVSS STRAP
    gates = CLAMP_DEVICES * clamp_fingers
    clamp_length = 2 * 0.29 + (gates - 1) * 0.28 + gates * 0.15
    x = (slot - clamp_length) / 2
    gate, drains = nvss_clamp(cell, x, device_y, vss_y)
    gate_x = x - 0.3
    gate_y = (gate[1] + gate[3]) / 2
    box(cell, "li", gate_x - 0.165, gate[1], gate[2], gate[3])
    via_stack(cell, gate_x, gate_y, "li", "met2", vertical=False)
    drops["CLAMP_G"] = [(gate_x, gate_y)]
    middle = device_y + clamp_w / clamp_fingers / 2
    centres = [(drain[0] + drain[2]) / 2 for drain in drains]
    for xc in centres:
        via_stack(cell, xc, middle, "li", "met2")
    strap = (centres[0] - 0.14, centres[-1] + 0.14)
    box(cell, "met2", strap[0], middle - 0.185, strap[1], height)
    ports["NVSS_DRAIN"] = strap

    # SUBSTRATE TAPS AND VSS RAILS
    for y in (vss_y, top_vss_y):
        tap(cell, "p", 0.3, y - 0.205, span - 0.3, y + 0.205)
        box(cell, "li", 0.3, y - 0.085, span - 0.3, y + 0.085)
        cut_array(cell, "mcon", 0.4, y - 0.085, span - 0.4, y + 0.085)
        box(cell, "met1", left, y - RAIL / 2, span, y + RAIL / 2)
    ports["VSS"] = [vss_y, top_vss_y]

    # VDD WELL AND RAIL
    well_left = slot + DEVICE_X - 0.18
    well_right = (SLOTS - 2) * slot + DEVICE_X + 2 * 0.29 + SIZES["charge"][1] + 0.18
    box(cell, "nwell", well_left, pmos_y - 0.18, well_right, vdd_well_top)
    box(cell, "psdm", well_left + 0.055, pmos_y - 0.125, well_right - 0.055, pmos_y + charge_w + 0.125)
    tap(cell, "n", well_left + 0.18, ntap_y, well_right - 0.18, ntap_y + 0.41)
    box(cell, "li", well_left + 0.18, ntap_y + 0.12, well_right - 0.18, ntap_y + 0.29)
    cut_array(cell, "mcon", well_left + 0.28, ntap_y + 0.12, well_right - 0.28, ntap_y + 0.29)
    box(cell, "met1", left, vdd_y - RAIL / 2, span, vdd_y + RAIL / 2)
    ports["VDD"] = vdd_y

    # MIM ROWS
    capms = []  # (x, y, kind)
    for index in range(SLOTS):
        kind = "dummy" if index in (0, SLOTS - 1) else "coupling"
        capms.append(((index + 0.5) * slot - MIM_SIDE / 2, coupling_y, kind))
    runs = []
    for row, count in enumerate(rows, start=1):
        y = coupling_y + row * (MIM_SIDE + MIM_GAP)
        total = count + 2
        x0 = (span - total * pitch + MIM_GAP) / 2
        for index in range(total):
            kind = "dummy" if index in (0, total - 1) else "ballast"
            capms.append((x0 + index * pitch, y, kind))
        runs.append((x0 + pitch - 0.14, y - 0.14, x0 + count * pitch + MIM_SIDE + 0.14, y + MIM_SIDE + 0.14))

    # A dummy has both plates on NVSS, tied by a via3 past its outer edge.
    for x, y, kind in capms:
        mim(cell, x, y, MIM_SIDE)
        if kind == "dummy":
            edge = x - 0.3 if x < span / 2 else x + MIM_SIDE + 0.3
            via_stack(cell, edge, y + MIM_SIDE / 2, "met3", "met4")

    # Ballast plates share one met3 sheet on VSS, tied down at the top rail.
    for run in runs:
        box(cell, "met3", *run)
    for lower, upper in zip(runs, runs[1:]):
        box(cell, "met3", max(lower[0], upper[0]), lower[3], min(lower[2], upper[2]), upper[1])
    top_row_y = coupling_y + len(rows) * (MIM_SIDE + MIM_GAP)
    for x, y, kind in capms:
        if kind == "ballast" and y == top_row_y:
            middle = x + MIM_SIDE / 2
            box(cell, "met3", middle - 0.5, y + MIM_SIDE, middle + 0.5, top_vss_y + 0.245)
            via_stack(cell, middle, top_vss_y, "met1", "met3", vertical=False)

    # NVSS TOP PLATE
    sheet_left = min(x for x, _, _ in capms) - 0.6
    sheet_right = max(x for x, _, _ in capms) + MIM_SIDE + 0.6
    box(cell, "met4", sheet_left, coupling_y, sheet_right, mim_top)
    ports["NVSS_PLATES"] = [(sheet_left, sheet_left + 1.0, mim_top), (sheet_right - 1.0, sheet_right, mim_top)]

    # CONTROL BUSES AND DROPS
    for index, net in enumerate(buses):
        yc = BUS_Y + index * BUS_PITCH
        xs = [x for x, _ in drops[net]]
        box(cell, "met1", min(xs) - 0.16, yc - BUS_WIDTH / 2, max(xs) + 0.16, yc + BUS_WIDTH / 2)
        for x in xs:
            via_stack(cell, x, yc, "met1", "met2", vertical=False)
    for net, points in drops.items():
        start = BUS_Y + buses.index(net) * BUS_PITCH if net in buses else 0
        for number, (x, top) in enumerate(points):
            bottom = 0 if number == 0 else start
            box(cell, "met2", x - DROP_WIDTH / 2, bottom, x + DROP_WIDTH / 2, top)
        x = points[0][0]
        ports[net] = ("met2", (x - DROP_WIDTH / 2, 0, x + DROP_WIDTH / 2, 0.5))
    return cell, ports, height
