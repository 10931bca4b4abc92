.include gates.spice
.include precharge_mux.spice
.include write_driver.spice

.subckt write_column BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 PCHB SAE WREN A0 NBLEN TRIM0 TRIM1 WLRF VDD VSS
* PHASE BUFFERS
* PCHB drives 80 um of precharge PMOS gate across the eight slices (about 110 fF).
Xpchb_n PCHB    pchb_n   VDD VSS inv wn=1 wp=2
Xpchb   pchb_n  pchb_buf VDD VSS inv wn=4 wp=8
Xwren_n WREN    wren_n   VDD VSS inv wn=0.84 wp=1.68
Xwren   wren_n  wren_buf VDD VSS inv wn=3 wp=6
Xsae_n  SAE     sae_n    VDD VSS inv wn=1 wp=2
Xa0_n   A0      a0_n     VDD VSS inv wn=0.84 wp=1.68
Xa0     a0_n    a0_buf   VDD VSS inv wn=0.84 wp=1.68

* COLUMN SELECT
* Select = decoded A0 and not SAE. SAE reaches the mux in three gates so that the bitlines
* leave the latch as it starts to resolve. The select lines carry 64 um of NMOS gate.
Xselb_even a0_n   sae_n selb_even VDD VSS nand2 wn=2 wp=2
Xselb_odd  a0_buf sae_n selb_odd  VDD VSS nand2 wn=2 wp=2
Xsel_even  selb_even sel_even VDD VSS inv wn=3 wp=6
Xsel_odd   selb_odd  sel_odd  VDD VSS inv wn=3 wp=6

* Control wire estimates, 40 um of met1 each across the slices
Cpchb_wire  pchb_buf  VSS 4f
Cwren_wire  wren_buf  VSS 4f
Csel_even_w sel_even  VSS 4f
Csel_odd_w  sel_odd   VSS 4f
Cselb_even_w selb_even VSS 4f
Cselb_odd_w  selb_odd  VSS 4f

* I/O SLICES
Xslice0 BL0 BLB0 BL1 BLB1 DL0 DLB0 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux
Xslice1 BL2 BLB2 BL3 BLB3 DL1 DLB1 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux
Xslice2 BL4 BLB4 BL5 BLB5 DL2 DLB2 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux
Xslice3 BL6 BLB6 BL7 BLB7 DL3 DLB3 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux
Xslice4 BL8 BLB8 BL9 BLB9 DL4 DLB4 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux
Xslice5 BL10 BLB10 BL11 BLB11 DL5 DLB5 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux
Xslice6 BL12 BLB12 BL13 BLB13 DL6 DLB6 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux
Xslice7 BL14 BLB14 BL15 BLB15 DL7 DLB7 pchb_buf sel_even selb_even sel_odd selb_odd VDD VSS precharge_mux

* Data line wire estimates, 10 um of met2 within a slice
Cdl0_wire DL0 VSS 1.5f
Cdlb0_wire DLB0 VSS 1.5f
Cdl1_wire DL1 VSS 1.5f
Cdlb1_wire DLB1 VSS 1.5f
Cdl2_wire DL2 VSS 1.5f
Cdlb2_wire DLB2 VSS 1.5f
Cdl3_wire DL3 VSS 1.5f
Cdlb3_wire DLB3 VSS 1.5f
Cdl4_wire DL4 VSS 1.5f
Cdlb4_wire DLB4 VSS 1.5f
Cdl5_wire DL5 VSS 1.5f
Cdlb5_wire DLB5 VSS 1.5f
Cdl6_wire DL6 VSS 1.5f
Cdlb6_wire DLB6 VSS 1.5f
Cdl7_wire DL7 VSS 1.5f
Cdlb7_wire DLB7 VSS 1.5f

* WRITE DRIVER AND NBL GENERATOR
Xdriver DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 wren_buf NBLEN TRIM0 TRIM1 WLRF VDD VSS write_driver
.ends write_column
