.include gates.spice

* One I/O bit's read path: a latch on the data lines, fired by SAE once the column mux
* has let go of the bitlines, and an SR latch that holds DOUT until the next SAE.
.subckt sense_amp DL DLB SAE DOUT VDD VSS

* SAE BUFFER
* The foot and the two set/reset NAND2s, about 8 fF.
Xsae_n SAE   sae_n   VDD VSS inv wn=0.84 wp=1.68
Xsae   sae_n sae_buf VDD VSS inv wn=1.68 wp=3.36

* LATCH
* L = 0.3 doubles the input pair's gate area against minimum length, which cuts its
* threshold mismatch by about 1.4, for an offset well under the 120 mV bitline split.
* The PMOS pair sits on VDD: with both data lines precharged high it is off until the
* latch starts to resolve.
Xln_dl  DL  DLB foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.3 pd=4.58 ps=2.3
Xln_dlb DLB DL  foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.3 pd=4.58 ps=2.3
Xlp_dl  DL  DLB VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlp_dlb DLB DL  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Foot: SAE to DOUT is about 0.5 ns at ss in the access bench, against 1 ns in the budget.
Xfoot foot sae_buf VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58

* OUTPUT LATCH
* The line detectors' NMOS is twice their PMOS in width, about five times in current, so they
* switch only once a line has
* fallen well below VDD / 2, not on the common-mode dip as the latch starts.
Xdl_n  DL  dl_n  VDD VSS inv wn=0.84 wp=0.42
Xdlb_n DLB dlb_n VDD VSS inv wn=0.84 wp=0.42
Xset_b   sae_buf dlb_n set_b   VDD VSS nand2 wn=0.84 wp=0.84
Xreset_b sae_buf dl_n  reset_b VDD VSS nand2 wn=0.84 wp=0.84
Xq   set_b   q_b q   VDD VSS nand2 wn=0.84 wp=0.84
Xq_b reset_b q   q_b VDD VSS nand2 wn=0.84 wp=0.84
* Output driver: the 20 fF output load at about FO4.
Xout q_b DOUT VDD VSS inv wn=1.68 wp=3.36
.ends sense_amp
