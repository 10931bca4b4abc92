import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import box, cut_array, label, pin, via_stack
from generator import nbl_generator
from slice import WIDTH, draw_slice

OUTPUT = "build/layout/write_column.gds"
SLICES = 8
LEFT_END = -2.4             # rails start here, left of the first slice
STRAP_X = -1.0              # met1 strap joining the two PCHB rails
GAP = 2.0                   # last slice to the first supply strap
STRAP_PITCH = 2.0           # supply straps between the slices and the generator
STRAP_WIDTH = 1.0
PORT_LENGTH = 0.4


def strap_via(cell, x, y0, y1, lower, upper):
    """Cut array joining two layers over a 1 um wide strap crossing."""
    cut_kind = {"met1": "via", "met2": "via2"}[lower]
    if upper == "met3" and lower == "met1":
        strap_via(cell, x, y0, y1, "met1", "met2")
        strap_via(cell, x, y0, y1, "met2", "met3")
        return
    half = STRAP_WIDTH / 2
    for layer in (lower, upper):
        box(cell, layer, x - half, y0, x + half, y1)
    cut_array(cell, cut_kind, x - half + 0.1, y0 + 0.1, x + half - 0.1, y1 - 0.1)


def write_column():
    library = gdstk.Library("write_column", unit=1e-6, precision=1e-9)
    slice_cell, rails, ports, height = draw_slice()
    generator, entries = nbl_generator()
    library.add(slice_cell, generator)
    top = library.new_cell("write_column")

    # SLICES
    for index in range(SLICES):
        top.add(gdstk.Reference(slice_cell, (index * WIDTH, 0)))
    row_end = SLICES * WIDTH

    # GENERATOR
    # Placed so that its NVSS entry lines up with the strap over the bit pull-downs.
    nvss_layer, nvss_entry = entries["NVSS"]
    strap_middle = sum(rails["NVSS"]) / 2
    generator_x = row_end + GAP + 3 * STRAP_PITCH
    generator_y = round(strap_middle - (nvss_entry[1] + nvss_entry[3]) / 2, 3)
    top.add(gdstk.Reference(generator, (generator_x, generator_y)))

    def placed(net):
        layer, (x0, y0, x1, y1) = entries[net]
        return layer, (x0 + generator_x, y0 + generator_y, x1 + generator_x, y1 + generator_y)

    # CONTROL AND SUPPLY RAILS
    for net, (y0, y1) in rails.items():
        if net != "NVSS":
            box(top, "met2", LEFT_END, y0, row_end, y1)
    nvss_bottom, nvss_top = rails["NVSS"]
    box(top, "met2", 0, nvss_bottom, row_end, nvss_top)
    for net in ("PCHB_A", "PCHB_B"):
        via_stack(top, STRAP_X, sum(rails[net]) / 2, "met1", "met2")
    box(top, "met1", STRAP_X - 0.13, sum(rails["PCHB_B"]) / 2, STRAP_X + 0.13, sum(rails["PCHB_A"]) / 2)
    for net in ("PCHB_A", "SEL_EVEN", "SELB_EVEN", "SEL_ODD", "SELB_ODD", "VDD", "VSS"):
        y0, y1 = rails[net]
        pin(top, "met2", net.replace("_A", ""), LEFT_END, y0, LEFT_END + 0.6, y1)

    # GENERATOR SUPPLIES AND NVSS
    # Each net drops on its own met3 strap in the gap: the slice rail (met2) comes in from
    # the left, the generator's entry goes out from its left edge. NVSS is nearest the
    # generator, so that its met3 entry crosses no other strap.
    for step, net in enumerate(("VDD", "VSS", "NVSS")):
        x = row_end + GAP + step * STRAP_PITCH
        y0, y1 = rails[net]
        if net == "NVSS":
            y0, y1 = strap_middle - 1.0, strap_middle + 1.0
        layer, (gx0, gy0, gx1, gy1) = placed(net)
        box(top, "met2", row_end - 0.1, y0, x, y1)
        strap_via(top, x, y0, y1, "met2", "met3")
        box(top, layer, x, gy0, gx0 + 0.5, gy1)
        if layer != "met3":
            strap_via(top, x, gy0, gy1, layer, "met3")
        half = STRAP_WIDTH / 2
        box(top, "met3", x - half, min(y0, gy0), x + half, max(y1, gy1))
    label(top, "met2", "nvss", row_end - 0.5, strap_middle)

    # GENERATOR INPUTS AND PROBE
    for net in ("CLAMP_G", "FIRE0_B", "FIRE1_B", "FIRE2_B", "CHG0_B", "CHG1_B", "CHG2_B"):
        layer, shape = placed(net)
        pin(top, layer, net, *shape)
    layer, (x0, y0, x1, y1) = placed("FIRE0A")
    label(top, layer, "fire0a", (x0 + x1) / 2, (y0 + y1) / 2)

    # SLICE PORTS
    for index in range(SLICES):
        even, odd = 2 * index, 2 * index + 1
        names = {
            "BL_even": f"BL{even}", "BLB_even": f"BLB{even}", "BL_odd": f"BL{odd}", "BLB_odd": f"BLB{odd}",
            "DL": f"DL{index}", "DLB": f"DLB{index}",
            "WBL_even": f"WBL{even}", "WBLB_even": f"WBLB{even}", "WBL_odd": f"WBL{odd}", "WBLB_odd": f"WBLB{odd}",
        }
        for net, (x, y) in ports.items():
            x += index * WIDTH
            y_end = y - PORT_LENGTH if y > 0 else y + PORT_LENGTH
            pin(top, "met1", names[net], x - 0.13, y, x + 0.13, y_end)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    return top


if __name__ == "__main__":
    write_column()
