import gdstk

from devices import box, cut_array, gate_contact, nmos, pmos, tap, via_stack

# DEVICE SIZES (W, L in um), as in precharge_mux and bit_driver
SIZES = {
    "pre": (0.42, 0.15),        # pre_bl, pre_blb
    "eq": (0.42, 0.15),
    "pre_dl": (0.42, 0.15),     # pre_dl, pre_dlb
    "eq_dl": (0.42, 0.15),
    "mux_p": (1.0, 0.15),
    "mux_n": (1.0, 0.15),
    "pull_down": (3.0, 0.15),
}

# TRACK PLAN
# Every gate here is 0.15 long, which puts the contacts of a gate pair 0.43 apart; the
# track offsets below follow from that.
COLUMN_PITCH = 2.58
WIDTH = 2 * COLUMN_PITCH
CENTRES = {"even": COLUMN_PITCH / 2, "odd": 1.5 * COLUMN_PITCH}
HALF = 0.43                 # BL and BLB tracks from the column centre
DATA = 0.86                 # DL and DLB tracks from the column centre
TRACK = 0.26                # met1 track width
RAIL = 0.36                 # met2 control rail height
ROW_GAP = 0.66              # between device rows with gate pads in the gap
BAR = 0.32                  # gate bar or pad centre from its diffusion
PORT_RUN = 1.1              # below the pull-down pads, to the slice's lower edge


def track(cell, x, y0, y1):
    box(cell, "met1", x - TRACK / 2, y0, x + TRACK / 2, y1)


def strip_contacts(cell, strip):
    """mcons along a source/drain li strip, under a met1 track."""
    x0, y0, x1, y1 = strip
    cut_array(cell, "mcon", x0, y0 + 0.06, x1, y1 - 0.06)
    xc = (x0 + x1) / 2
    box(cell, "met1", xc - TRACK / 2, y0, xc + TRACK / 2, y1)


def bar_via(cell, x, y):
    """mcon and via from a 0.17 li bar up to a met2 rail."""
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via_stack(cell, x, y, "met1", "met2")


def tap_row(cell, kind, top):
    """A tap strip across the slice, tied up to its met2 rail at both columns and between them."""
    bottom = top - 0.41
    strip = tap(cell, kind, 0, bottom, WIDTH, top)
    box(cell, "li", 0, strip[1], WIDTH, strip[3])
    y = (bottom + top) / 2
    for x in (CENTRES["even"], CENTRES["odd"], COLUMN_PITCH):
        via_stack(cell, x, y, "li", "met2")
    return bottom, y, strip


def centre(strip):
    return (strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2


def draw_slice():
    cell = gdstk.Cell("io_slice")
    for _, length in SIZES.values():
        assert abs(length - 0.15) < 1e-9, "the track plan assumes 0.15 um gates"
    rails = {}
    tracks = {}     # net -> [y extents]
    middle = COLUMN_PITCH

    def reach(net, *ys):
        tracks.setdefault(net, []).extend(ys)

    # N-TAP ROW
    top = 0.0
    tap_bottom, tap_y, tap_li = tap_row(cell, "n", top)
    rails["VDD"] = (tap_y - 0.2, tap_y + 0.2)
    p_top = tap_bottom - 0.4

    # BITLINE PRECHARGE AND EQUALISER
    w, l = SIZES["pre"]
    pre_bottom = p_top - w
    eq_w, _ = SIZES["eq"]
    eq_top = pre_bottom - ROW_GAP
    eq_bottom = eq_top - eq_w
    rails["PCHB"] = (pre_bottom - BAR - RAIL / 2, pre_bottom - BAR + RAIL / 2)
    for side, cx in CENTRES.items():
        pre = pmos(cell, cx - 0.58, pre_bottom, w, l, gates=2, tie="bottom", implant=False)
        bl, vdd, blb = pre["sd"]
        box(cell, "li", cx - 0.085, vdd[3] - 0.1, cx + 0.085, tap_li[1] + 0.05)
        for net, strip in ((f"BL_{side}", bl), (f"BLB_{side}", blb)):
            strip_contacts(cell, strip)
            reach(net, top, strip[1])
        bar_via(cell, cx, pre_bottom - BAR)

        eq = pmos(cell, cx - 0.58, eq_bottom, eq_w, l, sd=[0.505, 0.505], outer=True, implant=False)
        box(cell, "poly", cx - l / 2, eq_top, cx + l / 2, pre_bottom - BAR)
        for strip in eq["sd"]:
            strip_contacts(cell, strip)

    # READ MUX, PMOS
    # Even column pads above the row and odd column pads below, so that each column's
    # select rail is its own.
    w, l = SIZES["mux_p"]
    mux_p_top = eq_bottom - ROW_GAP
    mux_p_bottom = mux_p_top - w
    rails["SELB_EVEN"] = (mux_p_top + BAR - RAIL / 2, mux_p_top + BAR + RAIL / 2)
    rails["SELB_ODD"] = (mux_p_bottom - BAR - RAIL / 2, mux_p_bottom - BAR + RAIL / 2)
    for side, cx in CENTRES.items():
        mux_row(cell, pmos, side, cx, mux_p_bottom, w, l, reach)

    # DATA LINE PRECHARGE AND EQUALISER
    # Between the columns, on the inner data tracks (DLB of the even column, DL of the
    # odd one). VDD comes down on met1 from the tap row.
    w, l = SIZES["pre_dl"]
    dl_top = mux_p_bottom - ROW_GAP
    dl_bottom = dl_top - w
    pre_dl = pmos(cell, middle - 0.58, dl_bottom, w, l, gates=2, tie="bottom", implant=False)
    dlb_strip, vdd_strip, dl_strip = pre_dl["sd"]
    x, y = centre(vdd_strip)
    via_stack(cell, x, y, "li", "met1")
    track(cell, x, y, tap_y)
    strip_contacts(cell, dlb_strip)
    strip_contacts(cell, dl_strip)
    rails["DPCHB"] = (dl_bottom - BAR - RAIL / 2, dl_bottom - BAR + RAIL / 2)
    bar_via(cell, middle, dl_bottom - BAR)

    w_eq, _ = SIZES["eq_dl"]
    eq_dl_top = dl_bottom - ROW_GAP
    eq_dl_bottom = eq_dl_top - w_eq
    eq_dl = pmos(cell, middle - 0.58, eq_dl_bottom, w_eq, l, sd=[0.505, 0.505], outer=True, implant=False)
    box(cell, "poly", middle - l / 2, eq_dl_top, middle + l / 2, dl_bottom - BAR)
    for strip in eq_dl["sd"]:
        strip_contacts(cell, strip)

    # Data line jumpers join the two columns' DL and DLB tracks on met2, in the bands of
    # the two data line rows, where no rail runs.
    dl_x = (CENTRES["even"] - DATA, CENTRES["odd"] - DATA)
    dlb_x = (CENTRES["even"] + DATA, CENTRES["odd"] + DATA)
    for xs, y in ((dl_x, (dl_bottom + dl_top) / 2), (dlb_x, (eq_dl_bottom + eq_dl_top) / 2)):
        for x in xs:
            via_stack(cell, x, y, "met1", "met2")
        box(cell, "met2", xs[0] - 0.13, y - 0.16, xs[1] + 0.13, y + 0.16)

    # WELL AND P IMPLANT
    well_bottom = eq_dl_bottom - 0.18
    box(cell, "nwell", -0.18, well_bottom, WIDTH + 0.18, top + 0.18)
    box(cell, "psdm", -0.125, eq_dl_bottom - 0.125, WIDTH + 0.125, p_top + 0.125)

    # READ MUX, NMOS
    w, l = SIZES["mux_n"]
    mux_n_top = eq_dl_bottom - 0.7
    mux_n_bottom = mux_n_top - w
    rails["SEL_EVEN"] = (mux_n_top + BAR - RAIL / 2, mux_n_top + BAR + RAIL / 2)
    rails["SEL_ODD"] = (mux_n_bottom - BAR - RAIL / 2, mux_n_bottom - BAR + RAIL / 2)
    for side, cx in CENTRES.items():
        mux_row(cell, nmos, side, cx, mux_n_bottom, w, l, reach)
    box(cell, "nsdm", -0.125, mux_n_bottom - 0.125, WIDTH + 0.125, mux_n_top + 0.125)

    # P-TAP ROW
    ptap_top = mux_n_bottom - 0.75
    ptap_bottom, ptap_y, _ = tap_row(cell, "p", ptap_top)
    rails["VSS"] = (ptap_y - 0.2, ptap_y + 0.2)

    # BIT PULL-DOWNS
    # Each gate turns outward under the diffusion to a pad below its own bitline track, so
    # the BL and BLB sides are mirror images.
    w, l = SIZES["pull_down"]
    pull_top = ptap_bottom - 0.4
    pull_bottom = pull_top - w
    bottom = pull_bottom - BAR - PORT_RUN
    rails["NVSS"] = (pull_bottom, pull_top)
    inputs = {}
    for side, cx in CENTRES.items():
        pull = nmos(cell, cx - 0.58, pull_bottom, w, l, gates=2, implant=False)
        bl, nvss, blb = pull["sd"]
        for net, strip in ((f"BL_{side}", bl), (f"BLB_{side}", blb)):
            strip_contacts(cell, strip)
            reach(net, strip[1])
        strip_contacts(cell, nvss)
        cut_array(cell, "via", cx - 0.13, nvss[1] + 0.085, cx + 0.13, nvss[3] - 0.085)
        box(cell, "met2", cx - 0.13, nvss[1], cx + 0.13, nvss[3])
        for net, gate, x in zip((f"WBL_{side}", f"WBLB_{side}"), pull["gate"], (cx - HALF, cx + HALF)):
            pad = gate_contact(cell, x, pull_bottom, w, "bottom")
            y = centre(pad)[1]
            box(cell, "poly", gate - l / 2, y, gate + l / 2, pull_bottom)
            box(cell, "poly", min(x - 0.135, gate - l / 2), y - 0.165, max(x + 0.135, gate + l / 2), y + 0.165)
            via_stack(cell, x, y, "li", "met1", vertical=False)
            track(cell, x, bottom, y)
            inputs[net] = x
    box(cell, "nsdm", -0.125, pull_bottom - 0.125, WIDTH + 0.125, pull_top + 0.125)

    # DATA LINES LEAVE AT THE BOTTOM
    reach("DL_even", bottom)
    reach("DLB_odd", bottom)

    # TRACKS
    positions = {}
    for side, cx in CENTRES.items():
        positions[f"BL_{side}"] = cx - HALF
        positions[f"BLB_{side}"] = cx + HALF
        positions[f"DL_{side}"] = cx - DATA
        positions[f"DLB_{side}"] = cx + DATA
    for net, ys in tracks.items():
        track(cell, positions[net], min(ys), max(ys))

    # Shift so the slice sits on y = 0.
    shift = -bottom
    for polygon in cell.polygons:
        polygon.translate(0, shift)
    rails = {net: (y0 + shift, y1 + shift) for net, (y0, y1) in rails.items()}
    ports = {net: (x, top + shift) for net, x in positions.items() if net.startswith("BL")}
    ports["DL"] = (positions["DL_even"], 0.0)
    ports["DLB"] = (positions["DLB_odd"], 0.0)
    ports.update({net: (x, 0.0) for net, x in inputs.items()})
    return cell, rails, ports, top + shift


def mux_row(cell, device, side, cx, bottom, w, l, reach):
    """One column's pair of mux devices, DL|BL and BLB|DLB, gates joined on li."""
    pad_side = "top" if side == "even" else "bottom"
    left = device(cell, cx - 1.01, bottom, w, l, pads=[pad_side], implant=False)
    right = device(cell, cx + 0.28, bottom, w, l, pads=[pad_side], implant=False)
    dl, bl = left["sd"]
    blb, dlb = right["sd"]
    for net, strip in ((f"DL_{side}", dl), (f"BL_{side}", bl), (f"BLB_{side}", blb), (f"DLB_{side}", dlb)):
        strip_contacts(cell, strip)
        reach(net, strip[1], strip[3])
    pad = left["pad"][0]
    box(cell, "li", pad[0], pad[1], right["pad"][0][2], pad[3])
    bar_via(cell, cx, (pad[1] + pad[3]) / 2)
