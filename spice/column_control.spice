.include gates.spice

* One I/O bit's write gates: the pull-down of the side to be written low, in the
* selected column only.
.subckt write_gate DIN WSELB_EVEN WSELB_ODD WBL_EVEN WBLB_EVEN WBL_ODD WBLB_ODD VDD VSS
Xdin_n DIN   din_n VDD VSS inv
Xdin_t din_n din_t VDD VSS inv
* Keep the NOR2 pull-up at 0.84 um. At 0.42 um it saved 0.06 pJ here, but the slower
* pull-down gate left the written cells fighting their bitline longer and the array drew
* about 0.07 pJ more.
Xbl_even  din_t WSELB_EVEN WBL_EVEN  VDD VSS nor2 wn=0.42 wp=0.84
Xblb_even din_n WSELB_EVEN WBLB_EVEN VDD VSS nor2 wn=0.42 wp=0.84
Xbl_odd   din_t WSELB_ODD  WBL_ODD   VDD VSS nor2 wn=0.42 wp=0.84
Xblb_odd  din_n WSELB_ODD  WBLB_ODD  VDD VSS nor2 wn=0.42 wp=0.84
.ends write_gate

* Logic of the column periphery, with the wire estimates of every line that it runs
* into the drawn write column.
.subckt column_control PCHB SAE WREN A0 NBLEN TRIM0 TRIM1 WLRF DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ PCHB_BUF DPCHB SEL_EVEN SELB_EVEN SEL_ODD SELB_ODD WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ CLAMP_G FIRE0_B FIRE1_B FIRE2_B CHG0_B CHG1_B CHG2_B VDD VSS

* PHASE BUFFERS
* PCHB_BUF carries 20 um of bitline precharge PMOS gate and its wire (42 fF). A size-2
* driver takes it in about 0.3 ns at ss (driver_delay.csv, ss size 4 at 100 fF, scaled),
* well ahead of the wordline, behind a unit inverter at FO2 (inverter_delay.csv, ss). Keep
* size 2 although the data lines left this rail: at size 1.5 the late-WREN level of
* nbl_skew at sf rose from -120.7 to -119.9 mV, over its limit. The late fall also keeps
* the precharge off until the write pull-downs have let go.
Xpchb_n PCHB    pchb_n   VDD VSS inv
Xpchb   pchb_n  PCHB_BUF VDD VSS inv wn=0.84 wp=1.68
* wren_n drives 5.9 um (wren_buf, wren_write, the hold latch), FO2.3 at ss.
Xwren_n WREN    wren_n   VDD VSS inv wn=0.84 wp=1.68
* The generator's clamp gate and fire NAND3s take 6.2 um, FO2.5: about 90 ps at ss
* (inverter_delay.csv). Keep size 2: a unit inverter saved 12 fJ a write, but it starts the
* charge pulse later when WREN comes late, and the late-WREN level at ff rose by 10 mV.
Xwren   wren_n  wren_buf VDD VSS inv wn=0.84 wp=1.68
* Two 4 um NAND2 inputs, FO3 at ss.
Xwren_w wren_n  wren_write VDD VSS inv wn=0.84 wp=1.68
Xsae_n  SAE     sae_n    VDD VSS inv wn=0.84 wp=1.68
Xa0_n   A0      a0_n     VDD VSS inv wn=0.84 wp=1.68
Xa0     a0_n    a0_buf   VDD VSS inv wn=0.84 wp=1.68

* READ SELECT
* Decoded A0, open from the far end of WLR to SAE in a read only. A write sets the hold
* latch, cleared by the next precharge, so the select lines do not move in a write and the
* mux never opens onto bitlines that a write has left low.
* The latch gates drive one gate each and switch in every write: minimum size.
Xhold      wren_n hold_n hold    VDD VSS nand2 wn=0.42 wp=0.42
Xhold_n    PCHB   hold   hold_n  VDD VSS nand2 wn=0.42 wp=0.42
Xblock     hold_n WLRF   block   VDD VSS nand2
Xread_ok   WREN   block  read_ok VDD VSS nor2
Xselb_even a0_n   sae_n read_ok SELB_EVEN VDD VSS nand3 wn=2 wp=2
Xselb_odd  a0_buf sae_n read_ok SELB_ODD  VDD VSS nand3 wn=2 wp=2
Xsel_even  SELB_EVEN SEL_EVEN VDD VSS inv wn=1 wp=2
Xsel_odd   SELB_ODD  SEL_ODD  VDD VSS inv wn=1 wp=2

* DATA LINE PHASE
* DPCHB holds the data-line precharge off from the far end of WLR in a read until PCHB
* falls. Its gate is set by block, a gate ahead of read_ok, and drives the rail itself, so
* that DPCHB is up before the select NAND3s open the mux. A write has set the hold latch
* before WLRF, so block stays high and the data lines stay precharged through the write.
* The rail carries 24 data-line PMOS of 0.42 um, its wire and the drawn rail, about 37 fF.
* One 1.68 um PMOS takes it up in about 0.25 ns at ss (driver_delay.csv, ss size 4 at
* 100 fF, scaled), against 0.4 ns from block to SELB. Only the rise is timed: the fall
* follows PCHB into the precharge phase.
* With WREN 0.5 ns late, WLRF beats the hold latch at ff and block falls in the write, so
* DPCHB rises and stays up until PCHB falls (nbl_skew at ff). It is up ahead of the select's
* own glitch, so the precharge never pulls the written bitline up through the mux.
Xdpchb   dl_hold block   DPCHB   VDD VSS nand2 wn=0.42 wp=1.68
* The reset side drives one gate: minimum size.
Xdl_hold PCHB    DPCHB   dl_hold VDD VSS nand2 wn=0.42 wp=0.42

* WRITE SELECT
* WREN has its own buffer here, off the generator's load, so that the written bitlines
* are low before the far wordline rises. Each line drives sixteen NOR2 inputs and 80 um
* of wire, about 40 fF. Keep the 3 um NMOS: at 1.5 / 1 the buffers and gates saved
* 0.035 pJ, but the later pull-downs left the written cells fighting their bitlines longer
* and the write column drew about as much more. The PMOS only end the write, after the
* wordline has fallen, and 1 um takes the line up in about 0.2 ns at ss (ron 5590 ohm um,
* on_current.csv), well before the precharge. At 2 um the write drew 32 fJ more.
Xwselb_even wren_write a0_n   wselb_even VDD VSS nand2 wn=3 wp=1
Xwselb_odd  wren_write a0_buf wselb_odd  VDD VSS nand2 wn=3 wp=1

* WRITE GATES
Xgate0 DIN0 wselb_even wselb_odd WBL0 WBLB0 WBL1 WBLB1 VDD VSS write_gate
Xgate1 DIN1 wselb_even wselb_odd WBL2 WBLB2 WBL3 WBLB3 VDD VSS write_gate
Xgate2 DIN2 wselb_even wselb_odd WBL4 WBLB4 WBL5 WBLB5 VDD VSS write_gate
Xgate3 DIN3 wselb_even wselb_odd WBL6 WBLB6 WBL7 WBLB7 VDD VSS write_gate
Xgate4 DIN4 wselb_even wselb_odd WBL8 WBLB8 WBL9 WBLB9 VDD VSS write_gate
Xgate5 DIN5 wselb_even wselb_odd WBL10 WBLB10 WBL11 WBLB11 VDD VSS write_gate
Xgate6 DIN6 wselb_even wselb_odd WBL12 WBLB12 WBL13 WBLB13 VDD VSS write_gate
Xgate7 DIN7 wselb_even wselb_odd WBL14 WBLB14 WBL15 WBLB15 VDD VSS write_gate

* WRITE REPLICA
* A small copy of a written bitline, pulled down by bit 7's own write gates. The clamp and
* the fire wait for it as well as for the far end of WLR, so a late WREN can no longer open
* the clamp onto bitlines that the write has not emptied. NVSS stays inside the drawn column,
* so the copy pulls to VSS and misses the NVSS rise that holds up the real bitline near the
* end. The clamp therefore opens five gates after the detector, not one.
* 0.42 um gives 114 uA at ss (on_current.csv) into about 6 fF with the 2 fF wire estimate,
* 19 uA/fF against 58 uA/fF for 3 um on a 14 fF bitline. The real far end also waits for
* its wire, the written cell and NVSS, and the copy crosses half the supply 20 to 82 ps after
* it over the five corners (nbl_skew). Each pair of devices shares its drain.
Xrep_down0 rep_bl WBL14  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
Xrep_down1 rep_bl WBLB14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
Xrep_down2 rep_bl WBL15  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
Xrep_down3 rep_bl WBLB15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
Xrep_pre   rep_bl PCHB_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Trips just under half the supply (0.84 um NMOS against 1.26 um PMOS, 1.7 to 1 at tt and 2.1
* to 1 at ss in on_current.csv). A 0.42 um PMOS put the trip lower but rose 0.33 ns late at
* 1.05 V tt, where the model's grid needs the fire as early as it was without the replica.
Xrep_sense rep_bl rep_done VDD VSS inv wn=0.84 wp=1.26

* ASSIST CONFIGURATION
* Static for the cycle, so it is decoded here and kept out of the fire path.
Xcfg1_b NBLEN TRIM0 cfg1_b VDD VSS nand2
Xcfg1   cfg1_b cfg1 VDD VSS inv
Xcfg2_b NBLEN TRIM1 cfg2_b VDD VSS nand2
Xcfg2   cfg2_b cfg2 VDD VSS inv

* REPLICA WORDLINE DELAY
* Six gates after the far end of WLR (about 50 ps a gate at ss and 20 ps at ff in
* inverter_delay.csv) and four after the write replica's detector, whichever is later, so
* that the written bitlines have dumped their charge through the NVSS clamp before it opens.
* A 0.84 um NMOS trips earlier on the slow rise of WLRF and wins back the third gate's
* delay at 1.05 V tt, so the fire comes at 4.28 ns there as before.
Xwlr_d1 WLRF   wlr_d1 VDD VSS inv wn=0.84 wp=0.84
Xwlr_d2 wlr_d1 wlr_d2 VDD VSS inv
* The replica joins at the third gate, a NAND2 with the WLR edge on the input next to the
* output. Joined at the first gate it made the fire 0.36 ns later at 1.05 V tt, where the
* write is slowest against WLR.
Xwlr_d3 wlr_d2 rep_done wlr_d3 VDD VSS nand2 wn=0.84 wp=0.42
Xwlr_d4 wlr_d3 wlr_d4 VDD VSS inv
Xwlr_d5 wlr_d4 wlr_d5 VDD VSS inv
Xwlr_d  wlr_d5 wlr_d  VDD VSS inv
Xchg_end wlr_d4 chg_end VDD VSS inv

* NVSS CLAMP GATE
* Opens one gate after the delayed replica edge, three gates before the fire. It carries
* 12 um of clamp gate (about 22 fF), and only its fall is timed, so the PMOS that close the
* clamp again after the wordline are minimum size.
Xclamp_g wren_buf NBLEN wlr_d CLAMP_G VDD VSS nand3 wn=2 wp=0.42

* FIRE TIMING
Xwlr_b wlr_d wlr_b VDD VSS inv
* Each NAND3 drives one unit inverter. The last inverter drives the fire NMOS gates of
* two units and their bus, about 20 fF.
Xfire0_s wren_buf NBLEN wlr_b fire0_s VDD VSS nand3 wn=0.84 wp=0.42
Xfire1_s wren_buf cfg1  wlr_b fire1_s VDD VSS nand3 wn=0.84 wp=0.42
Xfire2_s wren_buf cfg2  wlr_b fire2_s VDD VSS nand3 wn=0.84 wp=0.42
Xfire0_t fire0_s fire0_t VDD VSS inv
Xfire1_t fire1_s fire1_t VDD VSS inv
Xfire2_t fire2_s fire2_t VDD VSS inv
Xfire0_b fire0_t FIRE0_B VDD VSS inv wn=0.84 wp=2
Xfire1_b fire1_t FIRE1_B VDD VSS inv wn=0.42 wp=1
Xfire2_b fire2_t FIRE2_B VDD VSS inv wn=0.84 wp=2

* CHARGE PULSE
* Each charge device turns on two gates after its fire NMOS has turned off, to avoid a
* crowbar through the two, and off six gates after the far end of WLR or four after the
* write replica's detector, whichever is later, so a late WREN no longer shortens the pulse.
* The fire follows four gates later, and in that time the clamp pulls the node down towards
* its knee.
Xfire0_n FIRE0_B fire0_n VDD VSS inv
Xfire1_n FIRE1_B fire1_n VDD VSS inv
Xfire2_n FIRE2_B fire2_n VDD VSS inv
Xchg0_b fire0_n chg_end CHG0_B VDD VSS nand2
Xchg1_b fire1_n chg_end CHG1_B VDD VSS nand2
Xchg2_b fire2_n chg_end CHG2_B VDD VSS nand2

* WIRE ESTIMATES
* Phase and select lines run 80 um of met2 across the slices, the write gates 20 um
* each down to their slice, and the generator's gates 15 um to the generator.
Cpchb_wire     PCHB_BUF  VSS 8f
Cdpchb_wire    DPCHB     VSS 8f
Csel_even_w    SEL_EVEN  VSS 8f
Cselb_even_w   SELB_EVEN VSS 8f
Csel_odd_w     SEL_ODD   VSS 8f
Cselb_odd_w    SELB_ODD  VSS 8f
Cwselb_even_w  wselb_even VSS 8f
Cwselb_odd_w   wselb_odd  VSS 8f
Crep_bl_wire   rep_bl     VSS 2f
Cwbl0_wire  WBL0  VSS 2f
Cwblb0_wire WBLB0 VSS 2f
Cwbl1_wire  WBL1  VSS 2f
Cwblb1_wire WBLB1 VSS 2f
Cwbl2_wire  WBL2  VSS 2f
Cwblb2_wire WBLB2 VSS 2f
Cwbl3_wire  WBL3  VSS 2f
Cwblb3_wire WBLB3 VSS 2f
Cwbl4_wire  WBL4  VSS 2f
Cwblb4_wire WBLB4 VSS 2f
Cwbl5_wire  WBL5  VSS 2f
Cwblb5_wire WBLB5 VSS 2f
Cwbl6_wire  WBL6  VSS 2f
Cwblb6_wire WBLB6 VSS 2f
Cwbl7_wire  WBL7  VSS 2f
Cwblb7_wire WBLB7 VSS 2f
Cwbl8_wire  WBL8  VSS 2f
Cwblb8_wire WBLB8 VSS 2f
Cwbl9_wire  WBL9  VSS 2f
Cwblb9_wire WBLB9 VSS 2f
Cwbl10_wire  WBL10  VSS 2f
Cwblb10_wire WBLB10 VSS 2f
Cwbl11_wire  WBL11  VSS 2f
Cwblb11_wire WBLB11 VSS 2f
Cwbl12_wire  WBL12  VSS 2f
Cwblb12_wire WBLB12 VSS 2f
Cwbl13_wire  WBL13  VSS 2f
Cwblb13_wire WBLB13 VSS 2f
Cwbl14_wire  WBL14  VSS 2f
Cwblb14_wire WBLB14 VSS 2f
Cwbl15_wire  WBL15  VSS 2f
Cwblb15_wire WBLB15 VSS 2f
Cclamp_g_wire CLAMP_G VSS 1.5f
Cfire0_b_wire FIRE0_B VSS 1.5f
Cfire1_b_wire FIRE1_B VSS 1.5f
Cfire2_b_wire FIRE2_B VSS 1.5f
Cchg0_b_wire CHG0_B VSS 1.5f
Cchg1_b_wire CHG1_B VSS 1.5f
Cchg2_b_wire CHG2_B VSS 1.5f
.ends column_control
