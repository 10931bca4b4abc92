* Static CMOS gates for the periphery. Junctions are a single finger with a 0.29 um
* diffusion at each end; series stacks share their inner diffusion.

.subckt inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends inv

.subckt nand2 A B Y VDD VSS wn=0.84 wp=0.84
Xna Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
Xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
Xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nand2

.subckt nor2 A B Y VDD VSS wn=0.42 wp=1.68
Xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp+0.3} ps={2*wp+0.58}
Xpb Y B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp+0.3}
.ends nor2

.subckt nand3 A B C Y VDD VSS wn=1.26 wp=0.84
Xna Y A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3}
Xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn+0.3} ps={wn+0.3}
Xnc mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58}
Xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends nand3
