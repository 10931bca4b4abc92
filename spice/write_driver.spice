.include gates.spice

* One I/O bit. The side that is written low is pulled onto NVSS; the other side is held
* at VDD through the mux PMOS, so the half-driven data line cannot droop.
.subckt bit_driver DL DLB DIN WREN NVSS VDD VSS
Xdin_n DIN  din_n VDD VSS inv
Xdin_t din_n din_t VDD VSS inv

Xone_b  WREN din_t one_b  VDD VSS nand2
Xzero_b WREN din_n zero_b VDD VSS nand2
Xone    one_b  one  VDD VSS inv wn=1 wp=2
Xzero   zero_b zero VDD VSS inv wn=1 wp=2

* PULL-DOWNS ONTO NVSS
* 8 um with the 4 um mux NMOS is about a ninth of the written cell's pass gate plus
* pull-down at ss, so at least 0.9 of the NVSS level reaches the bitline.
Xpd_dlb DLB one  NVSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
Xpd_dl  DL  zero NVSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* HIGH-SIDE HOLD
Xpu_dl  DL  one_b  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpu_dlb DLB zero_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bit_driver

* One coupling unit: a MIM square, its own fire driver and its own coupling-reduction
* clamp, so that every code step is the same slice repeated.
.subckt nbl_unit FIRE_B NVSS VDD VSS
* Fire driver
* The NMOS takes the 40 fF unit down in under 50 ps at ss, so the cells cannot drain
* NVSS during the edge. The PMOS is small because the fire node has until the far
* wordline arrives to rise, and a weak pull-up lets the clamp set the high level.
Xfire_n fire FIRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.87 ps=13.7
Xfire_p fire FIRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Coupling capacitor, NVSS on the top plate
Xcouple NVSS fire sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* Coupling-reduction clamp
* Diode NMOS over a diode PMOS in its own well: the knee is Vtn + |Vtp|, which falls
* from ss to ff, so the fire swing is cut most where the supply is highest.
Xclamp_n fire  fire clamp VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_p VSS   VSS  clamp clamp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nbl_unit

.subckt write_driver DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 WREN NBLEN TRIM0 TRIM1 WLRF VDD VSS

* BIT DRIVERS
Xbit0 DL0 DLB0 DIN0 WREN nvss VDD VSS bit_driver
Xbit1 DL1 DLB1 DIN1 WREN nvss VDD VSS bit_driver
Xbit2 DL2 DLB2 DIN2 WREN nvss VDD VSS bit_driver
Xbit3 DL3 DLB3 DIN3 WREN nvss VDD VSS bit_driver
Xbit4 DL4 DLB4 DIN4 WREN nvss VDD VSS bit_driver
Xbit5 DL5 DLB5 DIN5 WREN nvss VDD VSS bit_driver
Xbit6 DL6 DLB6 DIN6 WREN nvss VDD VSS bit_driver
Xbit7 DL7 DLB7 DIN7 WREN nvss VDD VSS bit_driver

* ASSIST CONFIGURATION
* Static for the cycle, so it is decoded here and kept out of the fire path.
Xcfg1_b NBLEN TRIM0 cfg1_b VDD VSS nand2
Xcfg1   cfg1_b cfg1 VDD VSS inv
Xcfg2_b NBLEN TRIM1 cfg2_b VDD VSS nand2
Xcfg2   cfg2_b cfg2 VDD VSS inv

* REPLICA WORDLINE DELAY
* Two gates after the far end of WLR, so that the data-line charge that the drivers dump
* into NVSS at WREN has drained through the clamp before the clamp opens.
Xwlr_d1 WLRF   wlr_d1 VDD VSS inv
Xwlr_d  wlr_d1 wlr_d  VDD VSS inv wn=0.84 wp=1.68

* NVSS CLAMP
* Opens one gate after the delayed replica edge, two gates before the fire node falls.
* It carries the write current of all eight bits before the fire.
Xclamp_g WREN NBLEN wlr_d clamp_g VDD VSS nand3 wn=3 wp=2
Xclamp nvss clamp_g VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33 ps=44

* FIRE TIMING
* The fire node must be up before the far wordline arrives, so WREN reaches it in two
* gates from the column control's buffer.
Xwlr_b wlr_d wlr_b VDD VSS inv wn=0.84 wp=1.68
Xfire0_b WREN NBLEN wlr_b fire0_b VDD VSS nand3 wn=3 wp=2
Xfire1_b WREN cfg1  wlr_b fire1_b VDD VSS nand3 wn=3 wp=2
Xfire2_b WREN cfg2  wlr_b fire2_b VDD VSS nand3 wn=3 wp=2

* COUPLING UNITS
* Code 0 fires two units, TRIM0 adds one and TRIM1 two. A disabled unit's bottom plate
* is held at VSS by its driver, so NVSS sees the same total for every code.
Xunit0a fire0_b nvss VDD VSS nbl_unit
Xunit0b fire0_b nvss VDD VSS nbl_unit
Xunit1a fire1_b nvss VDD VSS nbl_unit
Xunit2a fire2_b nvss VDD VSS nbl_unit
Xunit2b fire2_b nvss VDD VSS nbl_unit

* BALLAST
* Same unit as the coupling capacitors, so the coupling ratio tracks the MIM corner.
* The data lines, bitlines and driver junctions on NVSS already come to about 0.8 pF
* (the NVSS step over the fire swing in the nbl bench), so two units bring C_t to about
* 1.1 pF and the decay time into the written cells to about 0.5 ns.
Xballast0 nvss VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
Xballast1 nvss VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* NVSS rail wire estimate, 40 um of met3 across the eight slices
Cnvss_wire nvss VSS 8f
.ends write_driver
