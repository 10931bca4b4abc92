.subckt precharge_mux BL_EVEN BLB_EVEN BL_ODD BLB_ODD DL DLB PCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS

* BITLINE PRECHARGE AND EQUALISER
* A bitline is about 10 fF, so 0.84 um restores it from -0.25 V well inside the 5 ns
* precharge phase at ss.
Xpre_bl_even  BL_EVEN  PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpre_blb_even BLB_EVEN PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xeq_even      BL_EVEN  PCHB BLB_EVEN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpre_bl_odd   BL_ODD   PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpre_blb_odd  BLB_ODD  PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xeq_odd       BL_ODD   PCHB BLB_ODD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DATA LINE PRECHARGE AND EQUALISER
* The data lines carry the mux, driver and latch junctions (about 30 fF), hence 1.68 um.
Xpre_dl  DL  PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpre_dlb DLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xeq_dl   DL  PCHB DLB VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* COLUMN MUX
* The NMOS of each gate carries the write current, so it is sized with the driver to a
* ninth of the cell's pass gate plus pull-down. The PMOS only holds the high side.
Xmn_bl_even  BL_EVEN  SEL_EVEN  DL  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_bl_even  BL_EVEN  SELB_EVEN DL  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn_blb_even BLB_EVEN SEL_EVEN  DLB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_blb_even BLB_EVEN SELB_EVEN DLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn_bl_odd   BL_ODD   SEL_ODD   DL  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_bl_odd   BL_ODD   SELB_ODD  DL  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn_blb_odd  BLB_ODD  SEL_ODD   DLB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_blb_odd  BLB_ODD  SELB_ODD  DLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends precharge_mux
