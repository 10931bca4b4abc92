.include precharge_mux.spice
.include write_driver.spice

* The drawn part of the column periphery. Its gates come from column_control, which
* holds the logic and the control wire estimates, so this block carries no estimated
* wire loads. NVSS and FIRE0A are probed by the benches.
.subckt write_column BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7
+ WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD CLAMP_G FIRE0_B FIRE1_B FIRE2_B CHG0_B CHG1_B CHG2_B VDD VSS

* I/O SLICES
Xslice0 BL0 BLB0 BL1 BLB1 DL0 DLB0 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux
Xslice1 BL2 BLB2 BL3 BLB3 DL1 DLB1 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux
Xslice2 BL4 BLB4 BL5 BLB5 DL2 DLB2 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux
Xslice3 BL6 BLB6 BL7 BLB7 DL3 DLB3 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux
Xslice4 BL8 BLB8 BL9 BLB9 DL4 DLB4 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux
Xslice5 BL10 BLB10 BL11 BLB11 DL5 DLB5 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux
Xslice6 BL12 BLB12 BL13 BLB13 DL6 DLB6 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux
Xslice7 BL14 BLB14 BL15 BLB15 DL7 DLB7 PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS precharge_mux

* BIT DRIVERS
Xbit0 BL0 BLB0 BL1 BLB1 WBL0 WBLB0 WBL1 WBLB1 nvss VSS bit_driver
Xbit1 BL2 BLB2 BL3 BLB3 WBL2 WBLB2 WBL3 WBLB3 nvss VSS bit_driver
Xbit2 BL4 BLB4 BL5 BLB5 WBL4 WBLB4 WBL5 WBLB5 nvss VSS bit_driver
Xbit3 BL6 BLB6 BL7 BLB7 WBL6 WBLB6 WBL7 WBLB7 nvss VSS bit_driver
Xbit4 BL8 BLB8 BL9 BLB9 WBL8 WBLB8 WBL9 WBLB9 nvss VSS bit_driver
Xbit5 BL10 BLB10 BL11 BLB11 WBL10 WBLB10 WBL11 WBLB11 nvss VSS bit_driver
Xbit6 BL12 BLB12 BL13 BLB13 WBL12 WBLB12 WBL13 WBLB13 nvss VSS bit_driver
Xbit7 BL14 BLB14 BL15 BLB15 WBL14 WBLB14 WBL15 WBLB15 nvss VSS bit_driver

* NBL GENERATOR
Xgenerator nvss fire0a CLAMP_G FIRE0_B FIRE1_B FIRE2_B CHG0_B CHG1_B CHG2_B VDD VSS nbl_generator
.ends write_column
