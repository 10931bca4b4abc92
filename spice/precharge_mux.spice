.subckt precharge_mux BL_EVEN BLB_EVEN BL_ODD BLB_ODD DL DLB PCHB DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD VDD VSS

* BITLINE PRECHARGE AND EQUALISER
* A bitline is about 12 fF and a minimum PMOS gives 36 uA at ss (on_current.csv), so it
* restores the line from -0.25 V in under 1 ns, well inside the 5 ns precharge phase.
Xpre_bl_even  BL_EVEN  PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_blb_even BLB_EVEN PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xeq_even      BL_EVEN  PCHB BLB_EVEN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_bl_odd   BL_ODD   PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_blb_odd  BLB_ODD  PCHB VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xeq_odd       BL_ODD   PCHB BLB_ODD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DATA LINE PRECHARGE AND EQUALISER
* The data lines only carry the read mux and the latch (about 10 fF) since the write
* pull-downs moved to the bitlines. They have their own phase, DPCHB, which stays low
* through a write, because the mux is held shut there and the lines do not move.
Xpre_dl  DL  DPCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre_dlb DLB DPCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xeq_dl   DL  DPCHB DLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* READ MUX
* Open on reads only, so a write never swings the data lines. The bitline split reaches
* the latch by charge sharing, so the gates are small against the bitline.
Xmn_bl_even  BL_EVEN  SEL_EVEN  DL  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_bl_even  BL_EVEN  SELB_EVEN DL  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn_blb_even BLB_EVEN SEL_EVEN  DLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_blb_even BLB_EVEN SELB_EVEN DLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn_bl_odd   BL_ODD   SEL_ODD   DL  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_bl_odd   BL_ODD   SELB_ODD  DL  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn_blb_odd  BLB_ODD  SEL_ODD   DLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_blb_odd  BLB_ODD  SELB_ODD  DLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends precharge_mux
