* One I/O bit's write pull-downs, one per column side, straight onto the bitlines so
* that a write never swings the data lines. Only the side that is written low is on; the
* other side floats at its precharge level.
.subckt bit_driver BL_EVEN BLB_EVEN BL_ODD BLB_ODD WBL_EVEN WBLB_EVEN WBL_ODD WBLB_ODD NVSS VSS
* 3 um is about a seventh of the written cell's pass gate plus pull-down at ss, so
* about 0.85 of the NVSS level reaches the bitline.
Xpd_bl_even  BL_EVEN  WBL_EVEN  NVSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpd_blb_even BLB_EVEN WBLB_EVEN NVSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpd_bl_odd   BL_ODD   WBL_ODD   NVSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpd_blb_odd  BLB_ODD  WBLB_ODD  NVSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bit_driver

* One coupling unit: a MIM square with its own fire driver, charge device, keeper and
* coupling-reduction clamp, so that every code step is the same slice repeated.
.subckt nbl_unit FIRE FIRE_B CHG_B NVSS VDD VSS

* FIRE DRIVER
* One 3 um finger takes the 20 fF unit and its junctions down in under 50 ps at ss, so the
* cells cannot drain NVSS during the edge (ron 1130 ohm um at ss, on_current.csv).
Xfire_n FIRE FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CHARGE AND KEEP
* The charge device is on only for the pulse that WREN starts; at 3 um its time constant
* on the node is about 50 ps at ss (ron 5590 ohm um, on_current.csv). The keeper is long
* and narrow, under a tenth of the clamp current at fs (2.5 against 30 uA at 1.7 V), so the
* clamp sets the high level. Its gate is most of the load on FIRE_B, so it is no longer
* than that ratio needs.
Xcharge FIRE CHG_B  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkeep   FIRE FIRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COUPLING CAPACITOR, NVSS ON THE TOP PLATE
Xcouple NVSS FIRE sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* COUPLING-REDUCTION CLAMP
* A diode PMOS in its own well over a diode NMOS, so neither sees body effect. The knee is
* Vtn + |Vtp| (on_current.csv): 1.62 V at ss 0 C, 1.37 V at fs and 1.24 V at ff, so the clamp
* pulls the fire node down at 1.95 V and barely conducts at 1.5 V. It also draws current
* for the whole pulse at tt, so it is only as wide as fs needs.
Xclamp_p FIRE   clamp1 clamp1 FIRE sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_n clamp1 clamp1 VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nbl_unit

* The NBL generator: the NVSS clamp, five coupling units in three trim segments, and the
* ballast. FIRE0A, the fire node of the first unit, is brought out for the benches.
.subckt nbl_generator NVSS FIRE0A CLAMP_G FIRE0_B FIRE1_B FIRE2_B CHG0_B CHG1_B CHG2_B VDD VSS

* NVSS CLAMP
* Carries the charge of the eight written bitlines, about 0.2 pC, before it opens. Keep
* 12 um: at 8 um NVSS was still 34 mV above ground at fs when the fire came.
Xclamp1 NVSS CLAMP_G VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xclamp2 NVSS CLAMP_G VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* COUPLING UNITS
* Code 0 fires two units, TRIM0 adds one and TRIM1 two. A disabled unit's bottom plate
* is held at VSS by its driver, so NVSS sees the same total for every code.
Xunit0a FIRE0A  FIRE0_B CHG0_B NVSS VDD VSS nbl_unit
Xunit0b fire0b  FIRE0_B CHG0_B NVSS VDD VSS nbl_unit
Xunit1a fire1a  FIRE1_B CHG1_B NVSS VDD VSS nbl_unit
Xunit2a fire2a  FIRE2_B CHG2_B NVSS VDD VSS nbl_unit
Xunit2b fire2b  FIRE2_B CHG2_B NVSS VDD VSS nbl_unit

* BALLAST
* Same unit as the coupling capacitors, so the coupling ratio tracks the MIM corner.
* The written bitlines, pull-down junctions and NVSS rail come to about 0.3 pF, and six
* units bring C_t to about 0.5 pF, for a step of about 60 mV at tt. With fewer units the
* MIM's high corner lifts the ratio and fs passes -250 mV.
Xballast0 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xballast1 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xballast2 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xballast3 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xballast4 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xballast5 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends nbl_generator
