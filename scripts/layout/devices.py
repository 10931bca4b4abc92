import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# CUT SIZE AND SPACING
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}

# STACK ORDER, CUT BETWEEN EACH PAIR
STACK = ["li", "met1", "met2", "met3", "met4"]
STACK_CUT = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# Landing pad of one cut, as (narrow, long) sides. The long side takes the rule's
# one-direction enclosure; met3 and met4 pads are grown to their minimum area.
PAD = {
    ("li", "mcon"): (0.17, 0.33),
    ("met1", "mcon"): (0.26, 0.32),
    ("met1", "via"): (0.26, 0.32),
    ("met2", "via"): (0.26, 0.32),
    ("met2", "via2"): (0.28, 0.37),
    ("met3", "via2"): (0.49, 0.49),
    ("met3", "via3"): (0.49, 0.49),
    ("met4", "via3"): (0.49, 0.49),
}

# FRONT-END RULES
SD_END = 0.29       # outer source/drain length
SD_MID = 0.28       # shared source/drain between two gates
CUT_TO_GATE = 0.055
POLY_END = 0.13
GATE_CUT_GAP = 0.235  # poly licon to p diffusion, also used on n
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    number, _ = LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_PURPOSE))


def pin(cell, layer, net, x0, y0, x1, y1):
    """Port shape: drawing, pin purpose and a label at the centre."""
    box(cell, layer, x0, y0, x1, y1)
    number, _ = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN_PURPOSE))
    label(cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


def cut_array(cell, kind, x0, y0, x1, y1):
    """As many cuts as fit in the box, centred. Returns their count."""
    size, space = CUTS[kind]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, kind, x, y, x + size, y + size)
    return columns * rows


def cut(cell, kind, x, y):
    """One cut of its minimum size centred on (x, y)."""
    half = CUTS[kind][0] / 2
    return box(cell, kind, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, bottom, top, vertical=True):
    """One cut per level from layer bottom up to layer top, centred on (x, y).

    Pads are long in y when vertical, else in x."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        kind = STACK_CUT[lower]
        cut(cell, kind, x, y)
        for layer in (lower, upper):
            narrow, long = PAD[(layer, kind)]
            if not vertical:
                narrow, long = long, narrow
            box(cell, layer, x - narrow / 2, y - long / 2, x + narrow / 2, y + long / 2)


def licon_column(cell, xc, y0, y1, margin=0.04):
    """Licons in a column across y0..y1 with li over them; returns the li box."""
    size, space = CUTS["licon"]
    pitch = size + space
    count = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    bottom = snap((y0 + y1 - (count - 1) * pitch - size) / 2)
    for index in range(count):
        y = bottom + index * pitch
        box(cell, "licon", xc - size / 2, y, xc + size / 2, y + size)
    top = bottom + (count - 1) * pitch + size
    return box(cell, "li", xc - size / 2, bottom - 0.08, xc + size / 2, top + 0.08)


def licon_row(cell, yc, x0, x1, margin=0.04):
    """Licons in a row across x0..x1 with li over them; returns the li box."""
    size, space = CUTS["licon"]
    pitch = size + space
    count = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (count - 1) * pitch - size) / 2)
    for index in range(count):
        x = left + index * pitch
        box(cell, "licon", x, yc - size / 2, x + size, yc + size / 2)
    right = left + (count - 1) * pitch + size
    return box(cell, "li", left - 0.08, yc - size / 2, right + 0.08, yc + size / 2)


# TRANSISTORS

def mos(cell, kind, x, y, w, l, gates=1, sd=None, pads=None, tie=None, implant=True, well=False,
        outer=False):
    """A row of gates on one diffusion, poly vertical, lower left corner of the
    diffusion at (x, y). Each gate is one nf=1 device of width w and length l.

    sd gives the length of each source/drain region left to right (default: ends
    SD_END, shared SD_MID). The end contacts sit next to the gate, or at the outer
    ends when outer is set. pads gives 'top', 'bottom' or None for each gate's own
    contact; tie='top' or 'bottom' joins every gate on a poly bar with one licon a gate.
    Returns a dict of points: 'sd' li boxes left to right, 'gate' x centres,
    'pad' li boxes of the gate contacts (one a gate, or the bar's), 'diff'."""
    if sd is None:
        sd = [SD_END] + [SD_MID] * (gates - 1) + [SD_END]
    length = sum(sd) + gates * l
    diff = box(cell, "diff", x, y, x + length, y + w)
    result = {"diff": diff, "sd": [], "gate": [], "pad": []}

    # SOURCE AND DRAIN CONTACTS
    left = x
    for index, region in enumerate(sd):
        if index == 0:
            xc = left + (0.065 + 0.085 if outer else region - CUT_TO_GATE - 0.085)
        elif index == len(sd) - 1:
            xc = left + (region - 0.065 - 0.085 if outer else CUT_TO_GATE + 0.085)
        else:
            xc = left + region / 2
        result["sd"].append(licon_column(cell, xc, y, y + w))
        left += region
        if index < gates:
            result["gate"].append(snap(left + l / 2))
            left += l

    # GATES
    top_end = y + w + POLY_END
    bottom_end = y - POLY_END
    pad_high = GATE_CUT_GAP + 0.17 + 0.08
    for index, xc in enumerate(result["gate"]):
        side = tie or (pads[index] if pads else None)
        y0, y1 = bottom_end, top_end
        if side == "top":
            y1 = y + w + pad_high
        elif side == "bottom":
            y0 = y - pad_high
        box(cell, "poly", xc - l / 2, y0, xc + l / 2, y1)
        if side and not tie:
            result["pad"].append(gate_contact(cell, xc, y, w, side))
    if tie:
        first, last = result["gate"][0], result["gate"][-1]
        if tie == "top":
            yc = y + w + GATE_CUT_GAP + 0.085
        else:
            yc = y - GATE_CUT_GAP - 0.085
        box(cell, "poly", first - 0.135, yc - 0.165, last + 0.135, yc + 0.165)
        for xc in result["gate"]:
            box(cell, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        box(cell, "npc", first - 0.185, yc - 0.185, last + 0.185, yc + 0.185)
        result["pad"].append(box(cell, "li", first - 0.165, yc - 0.085, last + 0.165, yc + 0.085))

    # IMPLANT AND WELL
    if implant:
        layer = "nsdm" if kind == "n" else "psdm"
        e = IMPLANT_ENCLOSURE
        box(cell, layer, diff[0] - e, diff[1] - e, diff[2] + e, diff[3] + e)
    if well:
        well_box(cell, *diff)
    return result


def gate_contact(cell, xc, y, w, side):
    """Poly pad with one licon above or below a gate; returns its li box."""
    if side == "top":
        yc = y + w + GATE_CUT_GAP + 0.085
    else:
        yc = y - GATE_CUT_GAP - 0.085
    box(cell, "poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
    box(cell, "licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    box(cell, "npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    return box(cell, "li", xc - 0.165, yc - 0.085, xc + 0.165, yc + 0.085)


def nmos(cell, x, y, w, l, **options):
    return mos(cell, "n", x, y, w, l, **options)


def pmos(cell, x, y, w, l, **options):
    return mos(cell, "p", x, y, w, l, **options)


def well_box(cell, x0, y0, x1, y1):
    """N-well 0.18 around a box, grown to the 0.84 minimum width."""
    e = NWELL_ENCLOSURE
    grow_x = max(e, (0.84 - (x1 - x0)) / 2)
    grow_y = max(e, (0.84 - (y1 - y0)) / 2)
    return box(cell, "nwell", x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


# TAPS

def tap(cell, kind, x0, y0, x1, y1, well=False):
    """Substrate tap ('p', to VSS) or well tap ('n'), a strip with licons and li along
    its long side. Returns the li box."""
    box(cell, "tap", x0, y0, x1, y1)
    e = IMPLANT_ENCLOSURE
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - e, y0 - e, x1 + e, y1 + e)
    if well:
        well_box(cell, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        return licon_row(cell, (y0 + y1) / 2, x0, x1, margin=0.12)
    return licon_column(cell, (x0 + x1) / 2, y0, y1, margin=0.12)


# MIM CAPACITOR

def mim(cell, x, y, size=4.3):
    """cap_mim_m3_1 of size x size with its lower left capm corner at (x, y): met3
    bottom plate, capm, via3 array and a met4 top plate. Returns the met3 and met4 boxes."""
    plate = box(cell, "met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    box(cell, "capm", x, y, x + size, y + size)
    cut_array(cell, "via3", x + 0.14, y + 0.14, x + size - 0.14, y + size - 0.14)
    top = box(cell, "met4", x + 0.075, y + 0.075, x + size - 0.075, y + size - 0.075)
    return plate, top
