.include gates.spice

* Row decoder: A[2:1] are predecoded with WLEN, A[4:3] without it, and each row ANDs
* one line of each. The wordline rises on WLEN through six gates, and the replica
* wordline WLR through six gates of the same sizes and loads, so its far end never
* arrives before a real wordline's.
.subckt row_decoder A1 A2 A3 A4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS

* ADDRESS LITERALS
* Each true and complement literal drives two predecoder inputs, about 5 fF.
Xa1_n A1   a1_n VDD VSS inv
Xa1   a1_n a1_t VDD VSS inv
Xa2_n A2   a2_n VDD VSS inv
Xa2   a2_n a2_t VDD VSS inv
Xa3_n A3   a3_n VDD VSS inv
Xa3   a3_n a3_t VDD VSS inv
Xa4_n A4   a4_n VDD VSS inv
Xa4   a4_n a4_t VDD VSS inv

* WLEN BUFFER
* wlen_buf carries five predecoder NAND3 inputs (four rows' and the replica's) of 1.26 um,
* FO2.5 for a size-2 inverter, which a unit inverter drives at FO2 (inverter_delay.csv, ss).
Xwlen_n WLEN   wlen_n   VDD VSS inv
Xwlen   wlen_n wlen_buf VDD VSS inv wn=0.84 wp=1.68

* PREDECODER A[2:1] WITH WLEN
* Each output runs 26 um down the decoder to four minimum row NAND2s (3.4 um and 3 fF of
* wire, about FO4 of a unit inverter, 130 ps at ss in inverter_delay.csv). The NAND3s
* drive one unit inverter each.
Xplo0_b a1_n a2_n wlen_buf plo0_b VDD VSS nand3 wn=0.84 wp=0.42
Xplo1_b a1_t a2_n wlen_buf plo1_b VDD VSS nand3 wn=0.84 wp=0.42
Xplo2_b a1_n a2_t wlen_buf plo2_b VDD VSS nand3 wn=0.84 wp=0.42
Xplo3_b a1_t a2_t wlen_buf plo3_b VDD VSS nand3 wn=0.84 wp=0.42
Xplo0 plo0_b plo0 VDD VSS inv
Xplo1 plo1_b plo1 VDD VSS inv
Xplo2 plo2_b plo2 VDD VSS inv
Xplo3 plo3_b plo3 VDD VSS inv

* PREDECODER A[4:3]
* Static for the cycle; settles while WLEN is low.
Xphi0_b a3_n a4_n phi0_b VDD VSS nand2
Xphi1_b a3_t a4_n phi1_b VDD VSS nand2
Xphi2_b a3_n a4_t phi2_b VDD VSS nand2
Xphi3_b a3_t a4_t phi3_b VDD VSS nand2
Xphi0 phi0_b phi0 VDD VSS inv wn=0.84 wp=1.68
Xphi1 phi1_b phi1 VDD VSS inv wn=0.84 wp=1.68
Xphi2 phi2_b phi2 VDD VSS inv wn=0.84 wp=1.68
Xphi3 phi3_b phi3 VDD VSS inv wn=0.84 wp=1.68

* Predecoded line wires, 26 um of met1 each
Cplo0_wire plo0 VSS 3f
Cplo1_wire plo1 VSS 3f
Cplo2_wire plo2 VSS 3f
Cplo3_wire plo3 VSS 3f
Cphi0_wire phi0 VSS 3f
Cphi1_wire phi1 VSS 3f
Cphi2_wire phi2 VSS 3f
Cphi3_wire phi3 VSS 3f

* ROW GATES AND WORDLINE DRIVERS
* A wordline is 32 pass gates and the drawn cells' poly with its met2 strap, 0.77 to 0.94 fF
* of wiring a cell, about 45 fF. A 1.26 / 2.52 driver (size 3) takes it up in about 200 ps at
* ss (driver_delay.csv, ss size 4 at 100 fF, scaled), which the read's bitline split at SAE
* can spare. The minimum row NAND2 drives it at FO3 with half a unit's strength.
* Row r = 4 x A[4:3] + A[2:1].
Xrow0_b  plo0 phi0 row0_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow1_b  plo1 phi0 row1_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow2_b  plo2 phi0 row2_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow3_b  plo3 phi0 row3_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow4_b  plo0 phi1 row4_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow5_b  plo1 phi1 row5_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow6_b  plo2 phi1 row6_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow7_b  plo3 phi1 row7_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow8_b  plo0 phi2 row8_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow9_b  plo1 phi2 row9_b  VDD VSS nand2 wn=0.42 wp=0.42
Xrow10_b plo2 phi2 row10_b VDD VSS nand2 wn=0.42 wp=0.42
Xrow11_b plo3 phi2 row11_b VDD VSS nand2 wn=0.42 wp=0.42
Xrow12_b plo0 phi3 row12_b VDD VSS nand2 wn=0.42 wp=0.42
Xrow13_b plo1 phi3 row13_b VDD VSS nand2 wn=0.42 wp=0.42
Xrow14_b plo2 phi3 row14_b VDD VSS nand2 wn=0.42 wp=0.42
Xrow15_b plo3 phi3 row15_b VDD VSS nand2 wn=0.42 wp=0.42
Xwl0  row0_b  WL0  VDD VSS inv wn=1.26 wp=2.52
Xwl1  row1_b  WL1  VDD VSS inv wn=1.26 wp=2.52
Xwl2  row2_b  WL2  VDD VSS inv wn=1.26 wp=2.52
Xwl3  row3_b  WL3  VDD VSS inv wn=1.26 wp=2.52
Xwl4  row4_b  WL4  VDD VSS inv wn=1.26 wp=2.52
Xwl5  row5_b  WL5  VDD VSS inv wn=1.26 wp=2.52
Xwl6  row6_b  WL6  VDD VSS inv wn=1.26 wp=2.52
Xwl7  row7_b  WL7  VDD VSS inv wn=1.26 wp=2.52
Xwl8  row8_b  WL8  VDD VSS inv wn=1.26 wp=2.52
Xwl9  row9_b  WL9  VDD VSS inv wn=1.26 wp=2.52
Xwl10 row10_b WL10 VDD VSS inv wn=1.26 wp=2.52
Xwl11 row11_b WL11 VDD VSS inv wn=1.26 wp=2.52
Xwl12 row12_b WL12 VDD VSS inv wn=1.26 wp=2.52
Xwl13 row13_b WL13 VDD VSS inv wn=1.26 wp=2.52
Xwl14 row14_b WL14 VDD VSS inv wn=1.26 wp=2.52
Xwl15 row15_b WL15 VDD VSS inv wn=1.26 wp=2.52

* REPLICA WORDLINE DRIVER
* The same NAND3, inverter, NAND2 and driver as a row, with WLEN alone on the NAND3
* and three dummy NAND2 inputs on its predecoded line, which then carries the load of
* a real one. The dummies' second inputs sit at VSS, so their outputs stay high.
Xplr_b VDD VDD wlen_buf plr_b VDD VSS nand3 wn=0.84 wp=0.42
Xplr   plr_b plr VDD VSS inv
Cplr_wire plr VSS 3f
Xplr_load1 plr VSS plr_load1 VDD VSS nand2 wn=0.42 wp=0.42
Xplr_load2 plr VSS plr_load2 VDD VSS nand2 wn=0.42 wp=0.42
Xplr_load3 plr VSS plr_load3 VDD VSS nand2 wn=0.42 wp=0.42
Xrowr_b plr VDD rowr_b VDD VSS nand2 wn=0.42 wp=0.42
Xwlr    rowr_b WLR VDD VSS inv wn=1.26 wp=2.52
.ends row_decoder
