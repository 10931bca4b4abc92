import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import box, cut_array, label, pin
from generator import nbl_generator
from slice import WIDTH, draw_slice

OUTPUT = "build/layout/write_column.gds"
SLICES = 8
LEFT_END = -2.4             # rails start here, left of the first slice
VSS_STRAP = -2.05           # met3 supply straps from the generator up to the slice rails
VDD_STRAP = -1.25
STRAP_WIDTH = 0.5
PORT_LENGTH = 0.4


def cut_stack(cell, x0, y0, x1, y1, lower, upper):
    """Cut arrays joining every level from lower to upper over one box."""
    levels = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": "via", "met2": "via2", "met3": "via3"}
    for layer in levels[levels.index(lower):levels.index(upper) + 1]:
        box(cell, layer, x0, y0, x1, y1)
    for layer in levels[levels.index(lower):levels.index(upper)]:
        cut_array(cell, cuts[layer], x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def write_column(output=OUTPUT):
    library = gdstk.Library("write_column", unit=1e-6, precision=1e-9)
    slice_cell, rails, ports, height = draw_slice()
    row_end = SLICES * WIDTH
    generator, entries, generator_height = nbl_generator(row_end, VSS_STRAP - STRAP_WIDTH / 2 - 0.1)
    library.add(slice_cell, generator)
    top = library.new_cell("write_column")

    # SLICES, WITH THE GENERATOR UNDER THEM
    for index in range(SLICES):
        top.add(gdstk.Reference(slice_cell, (index * WIDTH, 0)))
    generator_y = -generator_height
    top.add(gdstk.Reference(generator, (0, generator_y)))

    def placed(net):
        layer, (x0, y0, x1, y1) = entries[net]
        return layer, (x0, y0 + generator_y, x1, y1 + generator_y)

    # CONTROL AND SUPPLY RAILS
    for net, (y0, y1) in rails.items():
        if net != "NVSS":
            box(top, "met2", LEFT_END, y0, row_end, y1)
    nvss_bottom, nvss_top = rails["NVSS"]
    box(top, "met2", 0, nvss_bottom, row_end, nvss_top)
    for net in ("PCHB", "DPCHB", "SEL_EVEN", "SELB_EVEN", "SEL_ODD", "SELB_ODD", "VDD", "VSS"):
        y0, y1 = rails[net]
        pin(top, "met2", net, LEFT_END, y0, LEFT_END + 0.6, y1)

    # GENERATOR SUPPLIES
    half = STRAP_WIDTH / 2
    vss_rails = [y + generator_y for y in entries["VSS"]]
    vdd_rail = entries["VDD"] + generator_y
    for x, rail_ys, slice_net in ((VSS_STRAP, vss_rails, "VSS"), (VDD_STRAP, [vdd_rail], "VDD")):
        slice_y = sum(rails[slice_net]) / 2
        box(top, "met3", x - half, min(rail_ys) - 0.25, x + half, slice_y + 0.2)
        for y in rail_ys:
            cut_stack(top, x - half, y - 0.25, x + half, y + 0.25, "met1", "met3")
        cut_stack(top, x - half, rails[slice_net][0], x + half, rails[slice_net][1], "met2", "met3")

    # NVSS
    # The clamp drains rise on met2 straight into the rail over the bit pull-downs; the
    # MIM top plate comes up on met4 and lands on that rail well above the last capm.
    x0, x1 = entries["NVSS_DRAIN"]
    box(top, "met2", x0, -0.1, x1, nvss_bottom + 0.5)
    for x0, x1, y in entries["NVSS_PLATES"]:
        box(top, "met4", x0, y + generator_y, x1, nvss_top - 0.2)
        cut_stack(top, x0, nvss_bottom + 0.5, x1, nvss_top - 0.2, "met2", "met4")
    label(top, "met2", "nvss", row_end - 0.5, (nvss_bottom + nvss_top) / 2)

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

    os.makedirs(os.path.dirname(output), exist_ok=True)
    library.write_gds(output)
    return top


if __name__ == "__main__":
    write_column(*sys.argv[1:2])
