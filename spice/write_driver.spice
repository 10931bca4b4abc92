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
* Two 3 um fingers take the 40 fF unit down in under 50 ps at ss, so the cells cannot
* drain NVSS during the edge.
Xfire_n1 FIRE FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xfire_n2 FIRE FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CHARGE AND KEEP
* The charge device is on only for the pulse that WREN starts. The keeper is long and
* narrow, under a tenth of the clamp current at fs, so the clamp sets the high level.
Xcharge FIRE CHG_B  VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xkeep   FIRE FIRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* COUPLING CAPACITOR, NVSS ON THE TOP PLATE
Xcouple NVSS FIRE sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* COUPLING-REDUCTION CLAMP
* A diode PMOS in its own well over a diode NMOS, so neither sees body effect. The knee is
* Vtn + |Vtp| (on_current.csv): 1.62 V at ss 0 C, 1.37 V at fs and 1.24 V at ff, so the clamp
* pulls the fire node down at 1.95 V and barely conducts at 1.5 V.
Xclamp_p FIRE   clamp1 clamp1 FIRE sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xclamp_n clamp1 clamp1 VSS    VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends nbl_unit

* The NBL generator: the NVSS clamp, five coupling units in three trim segments, and the
* ballast. FIRE0A, the fire node of the first unit, is brought out for the benches.
.subckt nbl_generator NVSS FIRE0A CLAMP_G FIRE0_B FIRE1_B FIRE2_B CHG0_B CHG1_B CHG2_B VDD VSS

* NVSS CLAMP
* Carries the charge of the eight written bitlines, about 0.2 pC, before it opens.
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
* The written bitlines, pull-down junctions and NVSS rail come to about 0.3 pF, so twelve
* units bring C_t to about 1 pF, for a step of about 60 mV at tt.
Xballast0  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast1  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast2  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast3  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast4  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast5  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast6  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast7  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast8  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast9  NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast10 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast11 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends nbl_generator
