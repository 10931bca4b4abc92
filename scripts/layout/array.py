import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bitcell
from bitcell import HEIGHT, RAILS, WIDTH, wordline
from devices import box, cut, label, pin

OUTPUT = "build/layout/array_full.gds"
ROWS = 16
COLUMNS = 16

# REPLICA CELL
# Pass gates at the cell's x positions on their own diffusion, 0.27 clear of the far row's
# bitline contacts, with the wordline poly and contact of a real row. The WLR strap is wider
# than a real row's and has a VSS rail 0.26 away on each side, which stands in for the
# neighbouring row's wordline that an inner row couples to, so WLR never extracts lighter.
REPLICA_WL = (0.695, 0.845)
REPLICA_DIFF = (0.41, 1.13)
REPLICA_RAILS = {"WLR": (0.73, 0.99), "VSS": (1.25, 1.51)}
REPLICA_SHIELD = (0.21, 0.47)   # the lower VSS rail
REPLICA_HEIGHT = 1.6

# SUPPLY STRAPS AND PORTS AT THE LEFT EDGE (met1 straps, met2 rail ends)
VSS_STRAP = (-0.75, -0.45)
VDD_STRAP = (-1.35, -1.05)
PORT_LEFT = -1.75
PORT_LENGTH = 0.3
BOTTOM = -0.3


def replica_cell(library):
    cell = library.new_cell("replica_cell")
    wordline(cell, *REPLICA_WL)
    y0, y1 = REPLICA_DIFF
    bottom_y, top_y = y0 + 0.145, y1 - 0.145
    for x0 in (bitcell.PASS_X, WIDTH - bitcell.PASS_X - bitcell.PASS[0]):
        x1 = x0 + bitcell.PASS[0]
        xc = (x0 + x1) / 2
        box(cell, "diff", x0, y0, x1, y1)
        cut(cell, "licon", xc, bottom_y)
        cut(cell, "licon", xc, top_y)
        box(cell, "li", xc - 0.085, bottom_y - 0.165, xc + 0.085, top_y + 0.165)
        cut(cell, "mcon", xc, top_y)
        vss_y = sum(REPLICA_RAILS["VSS"]) / 2
        box(cell, "met1", xc - 0.13, top_y - 0.145, xc + 0.13, vss_y + 0.16)
        cut(cell, "via", xc, vss_y)
    box(cell, "nsdm", bitcell.PASS_X - 0.125, 0, WIDTH - bitcell.PASS_X + 0.125, y1 + 0.125)
    for y0, y1 in (*REPLICA_RAILS.values(), REPLICA_SHIELD):
        box(cell, "met2", bitcell.RAIL_LEFT, y0, WIDTH, y1)
    return cell


def rail_y(row, rail):
    """Rail of a row in array coordinates; odd rows are mirrored."""
    y0, y1 = rail
    if row % 2:
        return (row + 1) * HEIGHT - y1, (row + 1) * HEIGHT - y0
    return row * HEIGHT + y0, row * HEIGHT + y1


def place_rows(top, cell, rows, columns):
    """Rows of the cell from the lower edge up, every odd row mirrored onto its neighbour."""
    for row in range(rows):
        mirrored = row % 2 == 1
        y = (row + 1) * HEIGHT if mirrored else row * HEIGHT
        for column in range(columns):
            top.add(gdstk.Reference(cell, (column * WIDTH, y), x_reflection=mirrored))


def array_full(output=OUTPUT):
    library = gdstk.Library("array_full", unit=1e-6, precision=1e-9)
    cell = bitcell.draw(library.new_cell("bitcell"), labels=False)
    replica = replica_cell(library)
    top = library.new_cell("array_full")

    # CELLS, ROW 0 AT THE BOTTOM
    place_rows(top, cell, ROWS, COLUMNS)
    replica_y = ROWS * HEIGHT
    for column in range(COLUMNS):
        top.add(gdstk.Reference(replica, (column * WIDTH, replica_y)))
    top_y = replica_y + REPLICA_HEIGHT
    right = COLUMNS * WIDTH

    # SUPPLY STRAPS
    for x0, x1 in (VSS_STRAP, VDD_STRAP):
        box(top, "met1", x0, BOTTOM, x1, top_y)
    pin(top, "met1", "VSS", VSS_STRAP[0], BOTTOM, VSS_STRAP[1], BOTTOM + PORT_LENGTH)
    pin(top, "met1", "VDD", VDD_STRAP[0], BOTTOM, VDD_STRAP[1], BOTTOM + PORT_LENGTH)

    # RAIL ENDS
    vss_x = sum(VSS_STRAP) / 2
    vdd_x = sum(VDD_STRAP) / 2
    for row in range(ROWS):
        y0, y1 = rail_y(row, RAILS["VSS"])
        box(top, "met2", vss_x - 0.2, y0, bitcell.RAIL_LEFT, y1)
        cut(top, "via", vss_x, (y0 + y1) / 2)
        y0, y1 = rail_y(row, RAILS["VDD"])
        box(top, "met2", vdd_x - 0.2, y0, bitcell.RAIL_LEFT, y1)
        cut(top, "via", vdd_x, (y0 + y1) / 2)
        y0, y1 = rail_y(row, RAILS["WL"])
        box(top, "met2", PORT_LEFT, y0, bitcell.RAIL_LEFT, y1)
        pin(top, "met2", f"WL{row}", PORT_LEFT, y0, PORT_LEFT + PORT_LENGTH, y1)
    for rail in (REPLICA_RAILS["VSS"], REPLICA_SHIELD):
        y0, y1 = (replica_y + y for y in rail)
        box(top, "met2", vss_x - 0.2, y0, bitcell.RAIL_LEFT, y1)
        cut(top, "via", vss_x, (y0 + y1) / 2)
    y0, y1 = (replica_y + y for y in REPLICA_RAILS["WLR"])
    box(top, "met2", PORT_LEFT, y0, bitcell.RAIL_LEFT, y1)
    pin(top, "met2", "WLR", PORT_LEFT, y0, PORT_LEFT + PORT_LENGTH, y1)

    # The far end of WLR carries text only, so that it names the macro's return wire without
    # becoming a second port.
    label(top, "met2", "WLR", right - 0.2, (y0 + y1) / 2)

    # BITLINE PORTS ON THE LOWER EDGE
    # Row 0's contact pads jog on met1 from the cell's tracks to the slice's.
    for column in range(COLUMNS):
        x = column * WIDTH
        for net, track_x, port_x in zip((f"BL{column}", f"BLB{column}"),
                                        (bitcell.BL_X, bitcell.BLB_X), bitcell.PORT_X):
            low, high = sorted((track_x, port_x))
            box(top, "met1", x + low - 0.13, -0.16, x + high + 0.13, 0.16)
            pin(top, "met1", net, x + port_x - 0.13, -0.16, x + port_x + 0.13, 0.16)

    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    return top


def tile(rows, columns, output):
    """A small tile of bare cells with the row mirror, for DRC while drawing."""
    library = gdstk.Library("tile", unit=1e-6, precision=1e-9)
    cell = bitcell.draw(library.new_cell("bitcell"), labels=False)
    top = library.new_cell("tile")
    place_rows(top, cell, rows, columns)
    library.write_gds(output)


if __name__ == "__main__":
    array_full(*sys.argv[1:2])
