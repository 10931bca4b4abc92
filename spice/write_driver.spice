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

* One coupling unit: a MIM square with its own fire driver, charge device and
* coupling-reduction clamp, so that every code step is the same slice repeated.
.subckt nbl_unit FIRE FIRE_B CHG_B NVSS VDD VSS

* FIRE DRIVER
* One 3 um finger takes the 20 fF unit and its junctions down in under 50 ps at ss, so the
* cells cannot drain NVSS during the edge (ron 1130 ohm um at ss, on_current.csv).
Xfire_n FIRE FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CHARGE
* On only for the pulse from two gates after FIRE_B falls to six gates after the far end
* of WLR, or four after the write replica if that comes later: about 0.5 ns at ss 1.5 V 0 C, where a 1.5 um device, in saturation for most of
* the swing, left the extracted node at 1.39 V. At 2.5 um it carries about 170 uA into the
* 32 fF node at ss and then settles with about 70 ps (ron 5590 ohm um, on_current.csv).
* No keeper: the node floats only from the end of the pulse to the fire, four gates, and
* the off fire NMOS leaks far under a millivolt of it in that time. A 0.42/2.5 keeper was
* most of the load on FIRE_B.
Xcharge FIRE CHG_B  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* COUPLING CAPACITOR, NVSS ON THE TOP PLATE
Xcouple NVSS FIRE sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* COUPLING-REDUCTION CLAMP
* A diode PMOS in its own well over a diode NMOS, so neither sees body effect. The knee is
* Vtn + |Vtp| (on_current.csv): 1.62 V at ss 0 C, 1.37 V at fs and 1.24 V at ff, so the clamp
* pulls the fire node down at 1.95 V and barely conducts at 1.5 V. It also draws current
* from the charge device for the rest of the pulse once the node is up. At 1.5 um it saved
* that current but the higher node took as much charge again, and fs rose from 1.58 to
* 1.63 V against 1.70 V, so it stays at 2 um for the pass gate's sake at code 3.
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
* The drawn cell's bitlines bring the fixed part of C_t to about 0.38 pF at sf, and two
* units hold C_t near 0.5 pF. With six units the level at sf was -118 mV, and four gave
* -126 mV. Two give -133 mV at sf and stay well clear of -250 mV at fs.
Xballast0 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xballast1 NVSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends nbl_generator
