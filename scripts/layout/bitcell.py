import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import box, cut, pin, via_stack
from slice import COLUMN_PITCH, HALF

OUTPUT = "build/layout/bitcell.gds"

# DEVICE SIZES (W, L in um), as in half_cell
PASS = (0.42, 0.15)
DOWN = (0.84, 0.15)
UP = (0.42, 0.5)

# FLOORPLAN
# The cell is symmetric about its centre line except for the cross-coupling. The bitline
# contacts sit on the lower edge, shared with the mirrored row below. The taps and the
# wordline contact sit on the left edge and reach 0.235 um into the left neighbour, which
# keeps that strip free, so every column shares its taps with the next.
WIDTH = COLUMN_PITCH
MIDDLE = WIDTH / 2
PORT_X = (MIDDLE - HALF, MIDDLE + HALF)     # the slice's tracks, met at the array's lower edge

# BITLINES
# Minimum-width met1 a quarter pitch from each edge, so that BL, BLB and the next column's BL
# are evenly spaced. Magic's sidewall model falls off slowly with distance and is larger on
# the thicker metals, so met3 and met4 tracks extracted higher than this.
TRACK = 0.14
BL_X = WIDTH / 4
BLB_X = WIDTH - BL_X
WL_Y = (0.14, 0.29)             # wordline poly, 0.055 above the bitline contact
DOWN_Y = 0.63                   # pull-down gate end cap 0.21 above the wordline
UP_Y = 2.20
HEIGHT = 2.855                  # pull-up gate end caps 0.21 apart across the upper edge
PASS_X = 0.505                  # pass gate diffusion, 0.075 clear of the pull-down end cap
WELL_Y = 1.90
TAP_Y = WL_Y[0] + 0.25 + 0.235     # substrate tap, clear of the wordline contact

# CROSS-COUPLING ON LI
# Q runs low, over the top of the pull-down diffusion, to the right gate's contact; QB runs
# above both gate contacts to the left one. The two gate contacts share one height.
Q_STRAP = (1.37, 1.54)
GATE_CONTACT = (1.71, 1.88)
QB_STRAP = (2.05, 2.22)
LEFT_GATE_X = 1.0
RIGHT_GATE_X = 1.52

# METAL2 RAILS ALONG THE ROW
# The wordline rail is minimum width and lies over its own poly, which shields it from the
# substrate.
RAILS = {"WL": (0.145, 0.285), "VSS": (0.815, 1.075), "VDD": (2.315, 2.635)}
RAIL_LEFT = -0.16


def mirror_x(x0, x1):
    return WIDTH - x1, WIDTH - x0


def wordline(cell, y0=WL_Y[0], y1=WL_Y[1]):
    """Wordline poly across the cell, with its contact on the left edge strapped up to the
    met2 rail. The replica row draws the same shapes."""
    box(cell, "poly", -0.135, y0, WIDTH, y1)
    box(cell, "poly", -0.135, y0, 0.135, y0 + 0.33)
    cut(cell, "licon", 0, y0 + 0.165)
    box(cell, "npc", -0.185, y0 - 0.14, 0.185, y0 + 0.35)
    via_stack(cell, 0, y0 + 0.165, "li", "met2")


def bitline_contact(cell, diff_x, track_x):
    """Shared contact centred on the lower edge: licon in the pass gate drain, mcon and its
    met1 pad under the bitline track."""
    centre = (diff_x[0] + diff_x[1]) / 2
    cut(cell, "licon", centre, 0)
    cut(cell, "mcon", track_x, 0)
    low, high = sorted((centre, track_x))
    box(cell, "li", low - 0.165, -0.085, high + 0.165, 0.085)
    box(cell, "met1", track_x - 0.13, -0.16, track_x + 0.13, 0.16)


def draw(cell, labels=True):
    w_pass, l_pass = PASS
    w_down, l_down = DOWN
    w_up, l_up = UP
    down_top = DOWN_Y + w_down
    up_top = UP_Y + w_up

    # N DIFFUSION
    # The pull-downs share VSS in the middle; each pass gate drops from its pull-down's drain
    # to the bitline contact on the lower edge.
    source = (MIDDLE - 0.14, MIDDLE + 0.14)
    left_gate = (source[0] - l_down, source[0])
    right_gate = (source[1], source[1] + l_down)
    down_x = (PASS_X, WIDTH - PASS_X)
    pass_left = (PASS_X, PASS_X + w_pass)
    pass_right = mirror_x(*pass_left)
    box(cell, "diff", down_x[0], DOWN_Y, down_x[1], down_top)
    for x0, x1 in (pass_left, pass_right):
        box(cell, "diff", x0, -WL_Y[0], x1, DOWN_Y)
    box(cell, "nsdm", down_x[0] - 0.125, -WL_Y[0] - 0.125, down_x[1] + 0.125, down_top + 0.125)

    # P DIFFUSION
    up_source = source
    up_left = (up_source[0] - l_up, up_source[0])
    up_right = (up_source[1], up_source[1] + l_up)
    up_x = (up_left[0] - 0.265, up_right[1] + 0.265)
    box(cell, "diff", up_x[0], UP_Y, up_x[1], up_top)
    box(cell, "psdm", up_x[0] - 0.125, UP_Y - 0.125, up_x[1] + 0.125, HEIGHT)

    # TAPS ON THE LEFT EDGE
    box(cell, "tap", -0.235, TAP_Y, 0.235, down_top)
    box(cell, "psdm", -0.36, TAP_Y - 0.125, 0.36, down_top + 0.125)
    for y in (0.835, 1.175):
        cut(cell, "licon", 0, y)
    box(cell, "li", -0.085, 0.67, 0.085, 1.34)
    tap_y = (UP_Y + up_top) / 2
    box(cell, "tap", -0.115, UP_Y, 0.115, up_top)
    box(cell, "nsdm", -0.24, UP_Y - 0.125, 0.24, HEIGHT)
    cut(cell, "licon", 0, tap_y)
    box(cell, "li", -0.085, tap_y - 0.165, 0.085, tap_y + 0.165)
    box(cell, "nwell", -0.295, WELL_Y, WIDTH, HEIGHT)

    # GATES
    # Each inverter's gate runs up from its pull-down to its pull-up and widens to 0.5 um
    # under the p diffusion.
    wordline(cell)
    for gate, up_gate in ((left_gate, up_left), (right_gate, up_right)):
        box(cell, "poly", gate[0], DOWN_Y - 0.13, gate[1], UP_Y - 0.13)
        box(cell, "poly", up_gate[0], UP_Y - 0.13, up_gate[1], up_top + 0.13)
    contact_y = sum(GATE_CONTACT) / 2
    for x in (LEFT_GATE_X, RIGHT_GATE_X):
        box(cell, "poly", x - 0.135, GATE_CONTACT[0] - 0.08, x + 0.135, UP_Y - 0.13)
        cut(cell, "licon", x, contact_y)
    box(cell, "npc", LEFT_GATE_X - 0.185, GATE_CONTACT[0] - 0.1, RIGHT_GATE_X + 0.185, GATE_CONTACT[1] + 0.1)

    # BITLINE CONTACTS
    bitline_contact(cell, pass_left, BL_X)
    bitline_contact(cell, pass_right, BLB_X)

    # VSS AND VDD CONTACTS
    for y in (DOWN_Y + 0.145, DOWN_Y + 0.485):
        cut(cell, "licon", MIDDLE, y)
    box(cell, "li", MIDDLE - 0.165, DOWN_Y + 0.06, MIDDLE + 0.165, DOWN_Y + 0.57)
    vdd_y = up_top - 0.145
    cut(cell, "licon", MIDDLE, vdd_y)
    cut(cell, "mcon", MIDDLE, vdd_y)
    box(cell, "li", MIDDLE - 0.165, vdd_y - 0.085, MIDDLE + 0.165, vdd_y + 0.085)
    box(cell, "met1", MIDDLE - 0.13, vdd_y - 0.16, MIDDLE + 0.13, vdd_y + 0.16)
    cut(cell, "via", MIDDLE, vdd_y)
    vss_y = sum(RAILS["VSS"]) / 2
    for x in (0, MIDDLE):
        via_stack(cell, x, vss_y, "li", "met2")

    # The well tap's mcon sits at the tap centre and its via at the rail's height, since the
    # pull-up source sets the VDD rail.
    cut(cell, "mcon", 0, tap_y)
    box(cell, "met1", -0.13, tap_y - 0.145, 0.13, vdd_y + 0.16)
    cut(cell, "via", 0, vdd_y)

    # STORAGE NODES
    # Drain contacts: Q on the left pull-down next to its gate, QB at the right end of its
    # diffusion so that its li column clears the right gate contact.
    drain_ys = (DOWN_Y + 0.145, DOWN_Y + 0.485)
    q_down_x = left_gate[0] - 0.14
    qb_down_x = down_x[1] - 0.125
    q_up_x = up_left[0] - 0.14
    qb_up_x = up_right[1] + 0.14
    for y in drain_ys:
        cut(cell, "licon", q_down_x, y)
        cut(cell, "licon", qb_down_x, y)
    cut(cell, "licon", q_up_x, tap_y)
    cut(cell, "licon", qb_up_x, tap_y)

    box(cell, "li", q_down_x - 0.085, DOWN_Y - 0.02, q_down_x + 0.085, Q_STRAP[1])
    box(cell, "li", q_up_x - 0.085, Q_STRAP[0], q_up_x + 0.085, tap_y + 0.165)
    q_strap = (q_up_x - 0.085, Q_STRAP[0], RIGHT_GATE_X + 0.085, Q_STRAP[1])
    box(cell, "li", *q_strap)
    box(cell, "li", RIGHT_GATE_X - 0.085, Q_STRAP[1], RIGHT_GATE_X + 0.085, GATE_CONTACT[1])
    box(cell, "li", RIGHT_GATE_X - 0.165, GATE_CONTACT[0], RIGHT_GATE_X + 0.165, GATE_CONTACT[1])

    box(cell, "li", qb_down_x - 0.085, DOWN_Y - 0.02, qb_up_x + 0.085, tap_y + 0.165)
    qb_strap = (LEFT_GATE_X - 0.085, QB_STRAP[0], qb_up_x + 0.085, QB_STRAP[1])
    box(cell, "li", *qb_strap)
    box(cell, "li", LEFT_GATE_X - 0.085, GATE_CONTACT[0], LEFT_GATE_X + 0.085, QB_STRAP[0])
    box(cell, "li", LEFT_GATE_X - 0.165, GATE_CONTACT[0], LEFT_GATE_X + 0.165, GATE_CONTACT[1])

    # BITLINE TRACKS AND RAILS
    # The array draws the cell without labels, so that its nets take the array's names.
    shapes = [("met1", net, (x - TRACK / 2, 0, x + TRACK / 2, HEIGHT))
              for net, x in (("BL", BL_X), ("BLB", BLB_X))]
    shapes += [("met2", net, (RAIL_LEFT, y0, WIDTH, y1)) for net, (y0, y1) in RAILS.items()]
    for layer, net, shape in shapes:
        if labels:
            pin(cell, layer, net, *shape)
        else:
            box(cell, layer, *shape)
    if labels:
        pin(cell, "li", "Q", *q_strap)
        pin(cell, "li", "QB", *qb_strap)
    return cell


def bitcell(output=OUTPUT):
    library = gdstk.Library("bitcell", unit=1e-6, precision=1e-9)
    cell = library.new_cell("bitcell")
    draw(cell)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    return cell


if __name__ == "__main__":
    bitcell(*sys.argv[1:2])
