import gdstk

from devices import box, cut_array, mim, nmos, pmos, tap, via_stack

# DEVICE SIZES
# Width and length in um of one schematic device; the NVSS clamp also gives its fingers.
SIZES = {
    "clamp": (6.0, 0.15, 2),      # Xclamp1 and Xclamp2, each drawn as 2 fingers
    "fire": (3.0, 0.15),          # Xfire_n1, Xfire_n2
    "charge": (6.0, 0.15),
    "keep": (0.42, 4.0),          # above the charge PMOS; up to l = 4.6 fits the unit pitch
    "diode_p": (5.0, 0.15),       # Xclamp_p
    "diode_n": (5.0, 0.15),       # Xclamp_n
}
CLAMP_DEVICES = 2
FIRE_DEVICES = 2

# MIM ROW
MIM_SIDE = 4.3
MIM_PITCH = 6.0  # bottom plates of different nets need 1.2 um, capm needs 1.34 um to foreign met3
BALLAST_UNITS = 12
COUPLING_ORDER = ["0a", "2a", "1a", "2b", "0b"]  # symmetric about the centre, so every segment has one centroid
RAIL_GAP = 1.6
RAIL_WIDTH = 1.0
TAB_WIDTH = 2.0

# FLOORPLAN
MIM_X = 3.0
DEVICE_Y = 8.5          # bottom of the NMOS diffusions
BUS_Y = 1.0             # centre of the lowest control bus
BUS_PITCH = 0.9
BUS_WIDTH = 0.4
BUSES = ["FIRE0_B", "FIRE1_B", "FIRE2_B", "CHG0_B", "CHG1_B", "CHG2_B"]
STUB_WIDTH = 0.3
RAIL = 0.5              # met1 supply rail height

def mim_order():
    left = BALLAST_UNITS // 2
    return ["dummy"] + ["ballast"] * left + COUPLING_ORDER + ["ballast"] * (BALLAST_UNITS - left) + ["dummy"]


def mim_row(cell, x0, y0):
    order = mim_order()
    top = y0 + MIM_SIDE
    rail_bottom = top + RAIL_GAP
    for index, kind in enumerate(order):
        x = x0 + index * MIM_PITCH
        mim(cell, x, y0, MIM_SIDE)
        middle = x + MIM_SIDE / 2
        if kind in ("ballast", "dummy"):
            box(cell, "met3", middle - TAB_WIDTH / 2, top, middle + TAB_WIDTH / 2, rail_bottom)

        # The dummy's top plate goes to VSS through its own met4 and a via3 onto its tab.
        if kind == "dummy":
            box(cell, "met4", x, y0, x + MIM_SIDE, rail_bottom + RAIL_WIDTH)
            cut_array(cell, "via3", middle - TAB_WIDTH / 2 + 0.1, top + 0.5,
                      middle + TAB_WIDTH / 2 - 0.1, rail_bottom + RAIL_WIDTH - 0.1)

    # VSS RAIL AND NVSS PLATE
    right = x0 + (len(order) - 1) * MIM_PITCH + MIM_SIDE
    box(cell, "met3", x0 - 0.14, rail_bottom, right + 0.14, rail_bottom + RAIL_WIDTH)
    box(cell, "met4", x0 + MIM_PITCH, y0, right - MIM_PITCH, top)


def nbl_unit(cell, x, y):
    """Devices of one coupling unit, below the capm whose left edge is x; NMOS diffusions start at y."""
    fire_w, fire_l = SIZES["fire"]
    charge_w, charge_l = SIZES["charge"]
    keep_w, keep_l = SIZES["keep"]
    diode_n_w, diode_n_l = SIZES["diode_n"]
    diode_p_w, diode_p_l = SIZES["diode_p"]
    tap_top = y - 0.79

    # FIRE PULL-DOWN
    fire = nmos(cell, x + 0.4, y, fire_w, fire_l, gates=FIRE_DEVICES, tie="top")
    for region in fire["sd"][0::2]:
        box(cell, "li", region[0], tap_top - 0.2, region[2], region[3])

    # CLAMP, DIODE NMOS
    diode_n = nmos(cell, x + 2.6, y, diode_n_w, diode_n_l, pads=["top"])
    clamp1, vss = diode_n["sd"]
    diode_gate = diode_n["pad"][0]
    box(cell, "li", vss[0], tap_top - 0.2, vss[2], vss[3])
    box(cell, "li", clamp1[0], clamp1[1], clamp1[2], diode_gate[3])

    # CLAMP, DIODE PMOS IN A WELL OF ITS OWN ON FIRE
    well_x = x + 4.4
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
    well_top = box(cell, "nwell", well_x - 0.18, y - 0.18, well_x + length + 0.18, well_tap + 0.59)[3]

    # CHARGE, WITH THE KEEPER ABOVE IT
    pmos_y = well_top + 1.37 + 0.5
    keep_y = pmos_y + charge_w + 1.0
    charge = pmos(cell, x + 0.4, pmos_y, charge_w, charge_l, pads=["bottom"])
    keep = pmos(cell, x + 0.4, keep_y, keep_w, keep_l, pads=["bottom"])
    ntap_y = keep_y + keep_w + 0.4
    box(cell, "li", charge["sd"][0][0], charge["sd"][0][1], charge["sd"][0][2], ntap_y + 0.2)

    # FIRE NODE ON MET1
    spine = x + 1.98
    fire_drain = fire["sd"][1]
    charge_drain = charge["sd"][1]
    keep_drain = keep["sd"][1]
    low = y + min(fire_w, diode_p_w) / 2
    high = pmos_y + charge_w / 2
    top = keep_y + keep_w / 2
    for region in (fire_drain, diode_fire):
        via_stack(cell, (region[0] + region[2]) / 2, low, "li", "met1")
    via_stack(cell, (charge_drain[0] + charge_drain[2]) / 2, high, "li", "met1")
    via_stack(cell, (keep_drain[0] + keep_drain[2]) / 2, top, "li", "met1", vertical=False)
    box(cell, "met1", fire_drain[0] - 0.045, low - 0.13, diode_fire[2] + 0.045, low + 0.13)
    rise = (keep_drain[0] + keep_drain[2]) / 2
    box(cell, "met1", charge_drain[0] - 0.045, high - 0.16, max(spine, rise) + 0.13, high + 0.16)
    box(cell, "met1", rise - 0.13, high - 0.13, rise + 0.13, top + 0.13)
    box(cell, "met1", spine - 0.13, low - 0.13, spine + 0.13, high + 0.13)
    via_stack(cell, spine, high, "met1", "met3")

    # GATE DROPS ON MET2
    tie = fire["pad"][0]
    fire_b = x + 1.1
    riser = x + 2.9
    chg_b = x + 0.15
    gate_y = pmos_y - 0.32
    keep_gate_y = keep_y - 0.32
    jog_y = pmos_y - 1.1
    keep_gate = keep["gate"][0]
    charge_gate = charge["gate"][0]
    via_stack(cell, fire_b, (tie[1] + tie[3]) / 2, "li", "met2", vertical=False)
    via_stack(cell, keep_gate, keep_gate_y, "li", "met2", vertical=False)
    via_stack(cell, charge_gate, gate_y, "li", "met2", vertical=False)
    box(cell, "met2", fire_b - 0.15, tie[1], fire_b + 0.15, jog_y + 0.15)
    box(cell, "met2", fire_b - 0.15, jog_y - 0.15, riser + 0.15, jog_y + 0.15)
    box(cell, "met2", riser - 0.15, jog_y - 0.15, riser + 0.15, keep_gate_y + 0.15)
    box(cell, "met2", min(riser, keep_gate) - 0.15, keep_gate_y - 0.15, max(riser, keep_gate) + 0.15,
        keep_gate_y + 0.15)
    box(cell, "met2", chg_b - 0.15, gate_y - 0.15, charge_gate + 0.14, gate_y + 0.15)
    return {"fire_b": (fire_b, tie[3]), "chg_b": (chg_b, gate_y + 0.15), "fire": (spine, high),
            "pmos_y": pmos_y, "ntap_y": ntap_y, "right": max(keep["diff"][2], riser + 0.2)}


def nvss_clamp(cell, x, y):
    width, length, fingers = SIZES["clamp"]
    gates = CLAMP_DEVICES * fingers
    device = nmos(cell, x, y, width / fingers, length, gates=gates, tie="top")
    for region in device["sd"][0::2]:
        box(cell, "li", region[0], y - 0.99, region[2], region[3])
    return device["pad"][0], device["sd"][1::2]


def nbl_generator():
    cell = gdstk.Cell("nbl_generator")
    ports = {}
    order = mim_order()
    row_right = MIM_X + (len(order) - 1) * MIM_PITCH + MIM_SIDE
    right = row_right + 3.0
    tap_y = DEVICE_Y - 0.79

    # COUPLING UNITS
    drops = {}
    units = {}
    for index, name in enumerate(order):
        if name in COUPLING_ORDER:
            units[name] = nbl_unit(cell, MIM_X + index * MIM_PITCH, DEVICE_Y)
    first = min(unit["fire"][0] for unit in units.values()) - 1.98
    well_right = max(unit["right"] for unit in units.values()) + 0.3
    pmos_y = units["0a"]["pmos_y"]
    ntap_y = units["0a"]["ntap_y"]
    mim_y = ntap_y + 2.5
    mim_row(cell, MIM_X, mim_y)
    for name, unit in units.items():
        fire_x, fire_y = unit["fire"]
        box(cell, "met3", fire_x - 0.5, fire_y - 0.245, fire_x + 0.5, mim_y)
        if name == "0a":
            ports["FIRE0A"] = ("met3", (fire_x - 0.5, fire_y, fire_x + 0.5, fire_y + 1.0))
        drops.setdefault("FIRE%s_B" % name[0], []).append(unit["fire_b"])
        drops.setdefault("CHG%s_B" % name[0], []).append(unit["chg_b"])

    # SUBSTRATE TAP AND VSS RAIL
    tap(cell, "p", 0.5, tap_y - 0.41, right - 0.5, tap_y)
    box(cell, "li", 0.5, tap_y - 0.29, right - 0.5, tap_y - 0.12)
    cut_array(cell, "mcon", 0.6, tap_y - 0.29, right - 0.6, tap_y - 0.12)
    vss = box(cell, "met1", 0, tap_y - 0.205 - RAIL / 2, right, tap_y - 0.205 + RAIL / 2)
    ports["VSS"] = ("met1", (0, vss[1], 1.0, vss[3]))

    # Join the VSS rail above the MIM row to the substrate rail past the row's right end.
    link = row_right + 1.9
    rail_top = mim_y + MIM_SIDE + RAIL_GAP + RAIL_WIDTH
    box(cell, "met3", row_right, rail_top - RAIL_WIDTH, link + 0.5, rail_top)
    box(cell, "met3", link - 0.5, vss[1], link + 0.5, rail_top)
    box(cell, "met2", link - 0.5, vss[1], link + 0.5, vss[3])
    cut_array(cell, "via", link - 0.4, vss[1] + 0.06, link + 0.4, vss[3] - 0.06)
    cut_array(cell, "via2", link - 0.4, vss[1] + 0.06, link + 0.4, vss[3] - 0.06)

    # VDD WELL AND RAIL
    box(cell, "nwell", first + 0.1, pmos_y - 0.5, well_right, ntap_y + 0.6)
    tap(cell, "n", first + 0.3, ntap_y, well_right - 0.2, ntap_y + 0.41)
    box(cell, "li", first + 0.3, ntap_y + 0.12, well_right - 0.2, ntap_y + 0.29)
    cut_array(cell, "mcon", first + 0.4, ntap_y + 0.12, well_right - 0.3, ntap_y + 0.29)
    vdd = box(cell, "met1", 0, ntap_y + 0.205 - RAIL / 2, well_right, ntap_y + 0.205 + RAIL / 2)
    ports["VDD"] = ("met1", (0, vdd[1], 1.0, vdd[3]))

    # CONTROL BUSES AND STUBS
    for index, net in enumerate(BUSES):
        yc = BUS_Y + index * BUS_PITCH
        stub = first - 1.5 - index * 0.8
        points = drops[net]
        box(cell, "met3", stub - 0.25, yc - BUS_WIDTH / 2, max(x for x, _ in points) + 0.25, yc + BUS_WIDTH / 2)
        via_stack(cell, stub, yc, "met2", "met3")
        box(cell, "met2", stub - STUB_WIDTH / 2, 0, stub + STUB_WIDTH / 2, yc)
        ports[net] = ("met2", (stub - STUB_WIDTH / 2, 0, stub + STUB_WIDTH / 2, 0.5))
        for x, top in points:
            via_stack(cell, x, yc, "met2", "met3")
            box(cell, "met2", x - STUB_WIDTH / 2, yc, x + STUB_WIDTH / 2, top)

    # NVSS CLAMP
    clamp_x = MIM_X + MIM_PITCH + 1.0
    gate, drains = nvss_clamp(cell, clamp_x, DEVICE_Y)
    gate_x = clamp_x - 0.6
    box(cell, "li", gate_x - 0.165, gate[1], gate[2], gate[3])
    via_stack(cell, gate_x, (gate[1] + gate[3]) / 2, "li", "met2")
    box(cell, "met2", gate_x - STUB_WIDTH / 2, 0, gate_x + STUB_WIDTH / 2, (gate[1] + gate[3]) / 2)
    ports["CLAMP_G"] = ("met2", (gate_x - STUB_WIDTH / 2, 0, gate_x + STUB_WIDTH / 2, 0.5))

    # NVSS: clamp drains, entry bar on met3 and the met4 plate
    nvss_y = DEVICE_Y + SIZES["clamp"][0] / SIZES["clamp"][2] / 2
    for drain in drains:
        via_stack(cell, (drain[0] + drain[2]) / 2, nvss_y, "li", "met3")
    bar_right = (drains[-1][0] + drains[-1][2]) / 2 + 0.5
    box(cell, "met3", 0, nvss_y - 1.0, bar_right, nvss_y + 1.0)
    ports["NVSS"] = ("met3", (0, nvss_y - 1.0, 1.0, nvss_y + 1.0))
    plate_left = MIM_X + MIM_PITCH
    box(cell, "met4", plate_left, nvss_y - 1.0, bar_right, mim_y + 1.0)
    cut_array(cell, "via3", plate_left + 0.1, nvss_y - 0.9, bar_right - 0.1, nvss_y + 0.9)
    return cell, ports
