* One side of the cell: the inverter that drives a storage node, and the pass gate from
* that node to its bitline. Two of them cross-coupled make the cell.
.subckt half_cell BL WL IN OUT VDD VSS

* Pass gate
* Minimum width. A wider pass gate would write more easily but drain NVSS faster
* during the assist, so the write margin comes from the pull-up instead.
Xpass BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.088 pd=0.71 ps=0.84

* Pull-down
* Twice the pass gate: the current ratio is 1.97 to 2.43 over corners in the cell ratio table.
Xdown OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.122 pd=1.26 ps=1.13

* Pull-up
* L = 0.5 keeps the pull-up at 0.20 of the pass gate's current in the worst corner of the
* cell ratio table (fs), against 0.66 at minimum length.
Xup OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.088 as=0.061 pd=0.84 ps=0.71
.ends half_cell

* Q and QB are ports, so that the read SNM bench can force either node on a flat
* extraction. Storage diffusions are shared by the three devices on a node, and the
* bitline contact by the mirrored neighbour.
.subckt bitcell BL BLB WL Q QB VDD VSS
Xleft  BL  WL QB Q  VDD VSS half_cell
Xright BLB WL Q  QB VDD VSS half_cell
.ends bitcell
