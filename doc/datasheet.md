# Terneg datasheet

Terneg is a 32-word by 8-bit single-port 6T SRAM macro for SKY130 (sky130A, 1.8 V devices). It
writes and reads from 1.5 to 1.95 V and from 0 to 70 C, for a sensor buffer on a battery rail that
droops. A reduced-coupling negative-bitline (RCS-NBL) write assist takes the written bitline below
ground during a write, and a two-bit trim sets its depth. A test-mode sequencer finds the lowest
trim code at which every cell of a die writes both ways.

Every figure below names its source: the extracted cell and write column with the other blocks on
their schematics (as the macro's benches simulate it), a schematic alone, the Python model, the
RTL, or the routed sequencer. Figures from runs made before the cell was drawn say so.

## Block diagram

```
             A[4:1] WLEN
                 |
           +-------------+  WL[15:0]  +----------------+  BL/BLB[15:0]  +----------------------+  DL/DLB[7:0]  +-----------+
           | row_decoder |----------->| array 16 x 16  |--------------->| write_column (drawn) |-------------->| sense_amp |--> DOUT[7:0]
           |  + WLR      |--- WLR --->|  + replica row |--- WLRF --+    |  precharge, read mux,|               |  x 8      |
           +-------------+            +----------------+           |    |  pull-downs, NBL gen.|               +-----------+
                                                                   |    +----------------------+                     ^
                                                                   |               ^ gates, selects                  SAE
                                                                   |    +----------------------+
                                                                   +--->| column_control       |<-- PCHB SAE WREN A0 NBLEN TRIM[1:0] DIN[7:0]
                                                                        +----------------------+
```

The array has 16 rows and 16 columns. Bit i of a word sits in column 2i + A0 of row A[4:1]. A
write pulls one bitline of the selected column onto the shared NVSS rail through its own
pull-down. Once both the far end of the replica wordline and a write replica have arrived, the
NVSS clamp opens and the fire nodes of the enabled coupling units fall, which takes NVSS and the written bitlines below ground
through cap_mim_m3_1 units. A diode clamp on each fire node limits its swing at high supply, so
the level grows less than the supply does.

## Pins

| Pin | Direction | Function |
|---|---|---|
| A[4:0] | in | word address; A0 selects the column of each bit, A[4:1] the row |
| DIN[7:0] | in | write data |
| DOUT[7:0] | out | read data, held by an output latch until the next SAE |
| WLEN | in | wordline enable |
| PCHB | in | precharge off while high |
| SAE | in | sense enable, reads only |
| WREN | in | write enable, writes only |
| NBLEN | in | write assist on while high |
| TRIM[1:0] | in | assist code 0 to 3; code 1 is the default |
| VDD, VSS | supply | 1.5 to 1.95 V on the 10 ns table; 1.05 to 1.5 V on the low band's tables |

The macro has no input registers. Address, data, NBLEN and TRIM must be held for the whole cycle,
and the four phase inputs come from the tester's phase generator. Each phase input is buffered
inside the block that uses it.

## Cycle

From 1.5 to 1.95 V one cycle is 10 ns. The phase table is the same at every corner and was set at
ss. Times are from the cycle's start, and every edge takes 0.1 ns.

| Phase | Read | Write |
|---|---|---|
| PCHB high (precharge off) | 0 to 5 ns | 0 to 5 ns |
| WLEN | 0.3 to 2.5 ns | 0.3 to 4.0 ns |
| SAE | 2.5 to 4.5 ns | low |
| WREN | low | 0.3 to 4.5 ns |

The benches drive the phase inputs through 200 ohm and the address and data through 500 ohm, and
load each DOUT with 20 fF. SAE falls before PCHB, so the data lines are restored by their own
precharge, and the wordline falls before the write drivers release.

The data-line precharge has its own phase, DPCHB, made inside the column control. It is on
through the precharge and the whole of a write, in which the read mux stays shut, and in a read it
turns off at the far end of the replica wordline, ahead of the read select, and on again when PCHB
falls. A write therefore does not switch it.

### Write enable against WLEN

WREN may rise from 0.3 ns before WLEN (with PCHB) to 0.5 ns after it. The NVSS clamp, the end of
the charge pulse and the fire wait for both the far end of the replica wordline and a write
replica, a small bitline pulled down by one bit's own write gates, so a late WREN delays the fire
instead of racing it. The nbl_skew column bench writes once at each end of the window, and its
rows hold the level at both ends to the limits of nbl_level_slow and nbl_level_fast and the clamp
at least 50 ps after the late write's bitline (results table below). The late write is the weaker
one: the selected cells are read for a moment before the write starts, so they flip later and
drain more of the pulse, and at sf, 0 C, its level has 16.8 mV to spare (skew_late_level_slow),
and less when hot, where the skew rows do not run. WREN must not rise before PCHB, because the
write pull-downs would then fight the precharge.

### Low-voltage band

Below 1.5 V the gates are two to three times slower, so the macro runs on longer tables down to
1.05 V. WLEN keeps its 0.3 ns start, the write wordline is long enough for the fire to land inside
it, and SAE comes late enough for the read select, which opens four gates after the replica
wordline's far end, to open before it.

| Supply | Cycle | PCHB high | WLEN, read | WLEN, write | SAE | WREN |
|---|---|---|---|---|---|---|
| 1.5 to 1.95 V | 10 ns | 0 to 5 ns | 0.3 to 2.5 ns | 0.3 to 4.0 ns | 2.5 to 4.5 ns | 0.3 to 4.5 ns |
| 1.3 to 1.5 V | 15 ns | 0 to 7.5 ns | 0.3 to 4.5 ns | 0.3 to 6.0 ns | 4.5 to 7.0 ns | 0.3 to 6.5 ns |
| 1.05 to 1.3 V | 25 ns | 0 to 12.5 ns | 0.3 to 8.0 ns | 0.3 to 10.0 ns | 8.0 to 11.5 ns | 0.3 to 11.0 ns |

The 25 ns table is held by the row function_low_band: the whole macro writes and reads the
checkerboard and its inverse with 0 bit errors at ss and sf, 1.05 V (results table). The 15 ns
table at its lowest supply is run by `make low-band`: 0 bit errors at ss and sf, 1.3 V (extracted
cell and write column, 2026-12-25 from 09:07 to 09:11 UTC, the two corners side by side). 1.05 V lies below the assisted
write Vmin of a 6 sigma cell at code 1 (1.063 V, below), so the band reaches that Vmin. The
stretched 10 ns table was the first try and failed at ss 1.1 V, because SAE closed the read
select before it had opened (design failures).

## Electrical characteristics

Every row of the limits, from the full sign-off run of commit 4410eb3 (`.ci/run` on a fresh clone
with an empty HOME, 2026-12-25, from 09:14 UTC). The table is typed out by
scripts/datasheet_table.py from that run's spec/table.md and report.json files. "Extracted cell and column" means
the extracted cell and write column with the row decoder, column control and sense amplifiers on
their schematics; "extracted" rows are the write column, the bitcell or the array alone. Mismatch
rows give mean minus 3 sigma (plus, for a maximum) over 30 fixed-seed samples, and the margin is
the distance from the worst figure to the limit. The logic rows run at no corner, and the flow
times its own slow and fast corners. write_energy and weak_cell_flip are unmet and on the pending
list.

| Row | Limit | Worst corner | Figure | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 0 | tt | 0 | 0 | extracted cell and column | met |
| function | at most 0 | tt | 0 | 0 | extracted cell and column | met |
| nbl_level_slow | at most -120 mV | sf | -135.2 mV | 15.25 mV | extracted cell and column | met |
| nbl_level_fast | at least -250 mV | fs | -205.3 mV | 44.67 mV | extracted cell and column | met |
| nbl_step_min | at least 40 mV | tt | 54.19 mV | 14.19 mV | extracted cell and column | met |
| nbl_step_max | at most 80 mV | tt | 61.09 mV | 18.91 mV | extracted cell and column | met |
| write_margin | at least 150 mV | sf, 3sigma of 30 samples | 481.1 mV | 331.1 mV | extracted cell and column | met |
| read_snm_half_selected | at least 80 mV | fs, 3sigma of 30 samples | 244.7 mV | 164.7 mV | extracted cell | met |
| access_time | at most 6 ns | ss temp=0 | 3.028 ns | 2.972 ns | extracted cell and column | met |
| write_energy | at most 3 pJ | tt | 3.3 pJ | -0.2995 pJ | extracted cell and column | missed |
| model_nbl_agreement | at most 25 mV | fs | 12.37 mV | 12.63 mV | model on extracted cell and column | met |
| sequencer_bench | at most 0 | no corner | 0 | 0 | RTL | met |
| sequencer_reset | at most 0 | no corner | 0 | 0 | RTL | met |
| flow_route | at most 0 | no corner | 0 | 0 | routed sequencer | met |
| flow_derate | at least 5 % | no corner | 5 % | 0 % | routed sequencer | met |
| flow_setup_slow | at least 0 ns | no corner | 0.2629 ns | 0.2629 ns | routed sequencer | met |
| flow_hold_slow | at least 0 ns | no corner | 0.903 ns | 0.903 ns | routed sequencer | met |
| flow_setup_fast | at least 0 ns | no corner | 2.682 ns | 2.682 ns | routed sequencer | met |
| flow_hold_fast | at least 0 ns | no corner | 0.2482 ns | 0.2482 ns | routed sequencer | met |
| write_vmin (stretch) | at most 1.35 V | ss | 1.031 V | 0.3188 V | extracted cell and column | met |
| array_leakage (stretch) | at most 300 nA | ff | 8.643 nA | 291.4 nA | extracted cell | met |
| function_low_band | at most 0 | ss vdd=1.05 | 0 | 0 | extracted cell and column | met |
| weak_cell_flip | at most 0.5 ns | | no flip (0 of 30 written) | | extracted cell and column, skewed cell schematic | missed |
| weak_cell_needs_assist | at least 0.75 | sf vdd=1.2, mean of 30 samples | 1 | 0.25 | extracted cell and column, skewed cell schematic | met |
| fire_high_slow | at least 1450 mV | ss | 1522 mV | 72.5 mV | extracted cell and column | met |
| fire_high_fast | at most 1700 mV | fs | 1588 mV | 112.2 mV | extracted cell and column | met |
| clamp_after_bitline | at least 50 ps | ff | 209.8 ps | 159.8 ps | extracted cell and column | met |
| row_pairs | at most 0 | tt | 0 | 0 | extracted cell and column | met |
| skew_late_level_slow | at most -120 mV | sf | -136.8 mV | 16.81 mV | extracted cell and column | met |
| skew_late_level_fast | at least -250 mV | fs | -118.7 mV | 131.3 mV | extracted cell and column | met |
| skew_early_level_slow | at most -120 mV | sf | -136.4 mV | 16.43 mV | extracted cell and column | met |
| skew_early_level_fast | at least -250 mV | fs | -213.1 mV | 36.91 mV | extracted cell and column | met |
| skew_late_clamp_after_bitline | at least 50 ps | ff | 116.2 ps | 66.21 ps | extracted cell and column | met |
| model_nbl_agreement_supply | at most 25 mV | tt | 13.56 mV | 11.44 mV | model on extracted cell and column | met |
| column_nbl_level_slow | at most -120 mV | sf | -137.3 mV | 17.32 mV | extracted | met |
| column_nbl_level_fast | at least -250 mV | fs | -208.3 mV | 41.74 mV | extracted | met |
| column_nbl_step_min | at least 40 mV | tt | 54.61 mV | 14.61 mV | extracted | met |
| column_nbl_step_max | at most 80 mV | tt | 61.75 mV | 18.25 mV | extracted | met |
| cell_read_snm_half_selected | at least 80 mV | fs, 3sigma of 30 samples | 244.7 mV | 164.7 mV | extracted | met |
| array_leakage_drawn (stretch) | at most 300 nA | ff | 8.623 nA | 291.4 nA | extracted | met |
| array_leakage_drawn_bound | at most 300 nA | ff | 8.623 nA | 291.4 nA | extracted | met |

The write energy is 3.300 pJ at 1.8 V tt on the extracted cell and column, over its 3 pJ limit,
and 2.710 pJ of it is the write without the assist (energy bench, 2026-12-25 06:11 UTC). The
drawn cell carries 0.53 fF a cell on each bitline against the 0.192 fF that the budget assumed
(doc/energy.md). The access time is from the clock to the slowest DOUT at 50 %, at ss 1.5 V at 0
and 70 C. weak_cell_flip is unmet and pending (Write Vmin at 6 sigma, below).

## Write assist

The assist fires two coupling units at code 0 and one more unit for each code step, each a 3 um
MIM square. NVSS also carries two ballast units of the same square, so the total capacitance on
NVSS (about 0.5 pF at sf) sets the step, and both follow the MIM corner together.

The NBL level on the written bitline of the far-row cell at tt, from the column bench (nbl_trim,
extracted cell and write column) at each supply, run by `make datasheet` (scripts/run_datasheet.sh)
on 2026-12-25 from 08:33 UTC, with the drawn cell and two ballast units:

| VDD | Code 0 | Code 1 | Code 2 | Code 3 | Steps |
|---|---|---|---|---|---|
| 1.2 V | -81.6 mV | -118.8 mV | -160.9 mV | -197.6 mV | 36.7 to 42.2 mV |
| 1.35 V | -91.8 mV | -134.2 mV | -182.3 mV | -224.3 mV | 42.0 to 48.1 mV |
| 1.5 V | -102.5 mV | -150.2 mV | -202.5 mV | -248.8 mV | 46.3 to 52.3 mV |
| 1.65 V | -112.2 mV | -163.5 mV | -220.3 mV | -271.3 mV | 51.0 to 56.8 mV |
| 1.8 V | -120.8 mV | -176.6 mV | -237.7 mV | -291.9 mV | 54.2 to 61.1 mV |
| 1.95 V | -130.2 mV | -189.0 mV | -255.0 mV | -310.9 mV | 55.9 to 66.0 mV |

The step limits (40 to 80 mV) apply at 1.8 V tt. The step follows the fire swing, so it is about
49 mV at 1.5 V and 39 mV at 1.2 V.

Every code's level and the pass gate's gate-to-source voltage (VDD minus the level) at 1.95 V,
from the column bench (nbl_trim, extracted cell and write column, one nominal sample). The tt row
is from the datasheet runs (08:36 UTC), the ff and fs rows from `signoff sim signoff/terneg.toml
nbl_trim --corner ff,fs --samples 0 --at vdd=1.95` (2026-12-25 08:52 UTC), and the two crossings
from the crossing runs of doc/crossings.md.

| Corner | Temp | Code 0 | Code 1 | Code 2 | Code 3 | Pass gate, codes 0 to 3 |
|---|---|---|---|---|---|---|
| tt | 25 C | -130.2 mV | -189.0 mV | -255.0 mV | -310.9 mV | 2.080, 2.139, 2.205, 2.261 V |
| ff | 70 C | -117.0 mV | -168.8 mV | -226.4 mV | -275.6 mV | 2.067, 2.119, 2.176, 2.226 V |
| fs | 70 C | -141.6 mV | -205.2 mV | -276.1 mV | -338.3 mV | 2.092, 2.155, 2.226, 2.288 V |
| ss, MIM high (crossing ss_high_cold) | 0 C | -145.2 mV | -211.1 mV | -284.0 mV | -346.4 mV | 2.095, 2.161, 2.234, 2.296 V |
| ff, MIM high (crossing ff_mim_high) | 70 C | -140.6 mV | -204.0 mV | -272.8 mV | -335.6 mV | 2.091, 2.154, 2.223, 2.286 V |

Code 1 keeps the pass gate within 2.2 V everywhere (2.161 V at most, on a slow die at 0 C). Codes 2
and 3 reach 2.18 to 2.30 V at 1.95 V (design review, case C4). They are meant for dies that fail
code 1 at the low end of the supply, and a system that runs such a die at 1.95 V must take that
stress into account.

## What the assist costs and buys

At sf, 1.5 V, 0 C, the write corner, the nominal cell's wordline-sweep write margin is 655.0 mV
with the assist at code 1 (NBL -135.7 mV) and 500.2 mV with NBLEN held low, so the assist buys
155 mV of margin there (write_margin bench and its assist-off copy, one nominal sample, extracted
cell and write column, `make datasheet`, 2026-12-25 08:42 to 08:44 UTC). It costs 0.59 pJ a write
at 1.8 V tt: the energy bench draws 3.300 pJ for a write with the assist and 2.710 pJ for the same
write with NBLEN low (extracted cell and write column, `signoff sim signoff/terneg.toml energy
--corner tt`, 2026-12-25 06:11 UTC). A die that passes the screen with the assist off
(assist_off_pass) can therefore be run with NBLEN low and save about a sixth of the write energy.

By the model (below), a write at 1.5 V at sf fails about once in 1e19 cells with the assist off
and once in 1e32.5 at code 1, so in the 1.5 to 1.95 V range no cell within the kit's mismatch
statistics needs the assist. It is meant for the rail's droop below 1.5 V, where the low band's
tables keep the fire inside the wordline (Cycle, above), and its gain there is given next.

## Write Vmin at 6 sigma

We measure the assist's gain as the reference paper does in its Section 3 (Fig. 4). The bitline
level that writes a cell is found by a DC sweep of the written bitline of the extracted cell alone,
with the wordline and the other bitline at VDD, for 30 fixed-seed mismatch samples at sf (0 C) from
0.6 to 1.5 V in 25 mV steps (a DC sweep sees the extraction's devices, not its capacitance). The
6 sigma level is the samples' mean minus 6 times their sigma, extrapolated from those two figures.
Write Vmin without the assist is where that level crosses 0 V, and with the assist where it
crosses the NBL level of the code, taken from the column bench with the extracted cell and write
column and a low-band phase table (25 ns cycle, wordline to 14 ns) at 0.9 to 1.5 V. Crossings are
interpolated linearly between grid points. Where a code still writes at the lowest supply at which
its fire lands inside the write, and the fire misses at the next supply down, its Vmin lies
between the two and is set by the fire timing, not by the level; the figure given is the upper
supply, so the gain is a lower bound.

| Setting | Write Vmin at 6 sigma, sf | Gain |
|---|---|---|
| Assist off | 1.249 V | |
| Code 1 | 1.063 V | 186 mV |
| Code 3 | 0.90 to 0.95 V, set by the fire timing | at least 299 mV |

The paper reports 295 mV. The figures come from the runs of `make assist-gain` on 2026-12-25
(write_level with 30 samples from 08:35 to 08:41 UTC, then nbl_low_band at 0.9 to 1.5 V, two runs
at a time, to 08:52 UTC; build/assist_gain/runs.txt), and the curves are in
doc/write_level_supply.png. At 0.95 V code 3 takes the written bitline to -165.3 mV and the 6 sigma
cell needs -156 mV; at 0.9 V the fire comes 9.3 ns after the far wordline and after WREN has
fallen, so there is no level. The skewed cell of the weak-cell bench sits 6.2 sigma below the
cell's mean at 1.2 V in the same run. On the schematic cell, before the cell was drawn and the
ballast cut to two units, the same runs gave 1.264 V with the assist off, 1.084 V at code 1 and
0.987 V at code 3 (00:09 to 00:24 UTC).

These figures hold for a pulse that the cells see as a DC level, and in transient they do not
yet. At sf 1.2 V a far cell skewed to 6.1 sigma (6.2 on the drawn cell; its DC needed level
-40 mV) fails with NBLEN low,
as it should, but the pulse writes none of its 30 samples, at code 1 or at code 3 (weak-cell
bench, extracted write column). The cause is the other bitline of the written column: a write
pulls one side down and leaves the other floating at its precharge, and a cell that has not
flipped reads that side down through its own low node, to about 0.1 V in the 1 ns before the
fire, so its high-going node has nothing to rise to. The DC sweep holds that bitline at VDD.
Two smaller effects add to it: the unflipped cell drains NVSS through its pass gate, so the level
at the cell is -78.6 mV at code 1 and -149.3 mV at code 3, and after the pulse NVSS floats up to
about +40 mV. A cross-coupled pair of minimum PMOS on each bitline pair, tried on the schematic
write column, keeps the high side up, and the pulse then writes 26 of the 30 samples, 0.16 to
1.21 ns after the fire, while 29 of 30 still fail with NBLEN low. It adds 35 fJ to a write, which
the 3 pJ limit does not leave room for beside the write replica, so the weak-cell row
weak_cell_flip stands on the pending list with these three attempts (design failures, "Weak cell:
not written by the NBL pulse"). On the drawn cell the pair writes the nominal skewed cell only
0.617 ns after the fire, over the row's 0.5 ns, and adds 38.5 fJ to a write. Until the hold is in, the assisted figures above are the DC
gain, and a cell that needs the assist in the low band is written only if it flips while its
other bitline is still high.

The weak-cell bench writes with its own low-band table at 1.2 V: a 9 ns cycle, WLEN from 0.3 to
5 ns, WREN to 5.5 ns and the precharge off to 6.5 ns. Over its 30 samples at sf (extracted cell
and write column, skewed cell on its schematic, `signoff sim signoff/terneg.toml weak_cell
--corner sf --at vdd=1.2`, 2026-12-25 from 08:55 UTC) the assisted write's events fall as
follows, in ns from the cycle's start:

| Event | Time |
|---|---|
| Far wordline up (half VDD) | 1.37 to 1.68 |
| Fire | 2.90 to 3.39 |
| Far wordline down | 6.05 to 6.38 (2.79 to 3.37 after the fire) |
| Written bitline back to 90 % of VDD | 8.27 to 8.56 |

The level at the skewed cell is -124.9 to -159.6 mV (code 3). No sample flips, so there is no
flip time. All 30 keep their 1 when written with NBLEN low.

## Trim procedure

The screen runs at 1.5 V on the tester, with the sequencer of rtl/trim_sequencer.sv driving the
macro through the cycle interface, one macro cycle a clock. It first writes the checkerboard at
code 3. Then at each setting, assist off and codes 0 to 3 in turn, it writes the inverse of the
checkerboard to all 32 words and reads it back, then writes the checkerboard and reads it back, so
every cell flips both ways at that setting. The first code that passes ends the screen. An
assist-off pass only sets a flag. A die that fails every code keeps the default code 1 and is
reported with found low. The result must be stored by the system (for example in its own
non-volatile memory) and applied on TRIM at every power-up.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | in | 1 | tester clock, one macro cycle a clock; asynchronous reset, active low |
| start | in | 1 | begins a screen; ignored while busy |
| addr, din | out | 5, 8 | macro address and write data |
| write, read | out | 1 | the cycle's operation, from which the tester's phase generator makes the phases |
| nblen, trim | out | 1, 2 | setting under test; between screens, the result (or code 1) |
| dout | in | 8 | macro read data, sampled at the end of a read cycle |
| busy, done | out | 1 | screen in progress; result valid |
| code, found | out | 2, 1 | lowest passing code, and whether any code passed |
| assist_off_pass | out | 1 | the die also passed with the assist off |

A screen takes 32 cycles for the preset and 128 cycles for each setting, 288 cycles for a die that
passes at code 0 and 672 for one that fails every code. The sequencer's outputs are decoded from
its registers and settle up to about 3.9 ns after the clock at the slow corner (routed flow), so the tester
must retime them into its phase generator. The flow gives them a 2 ns output budget and dout a
6 ns input budget from the clock.

In the full sign-off run of commit 47a7e55 (`.ci/run` on a fresh clone, 2026-12-24), the cocotb
testbench (tests/sequencer, 32 cases with 895 checks against the model's expected result) found no
failed check, and the Icarus reset test found no unknown output after reset. Ten of the cases are
dies drawn from the model's table at sf at 0.933 V, where a cell write fails at about 1/256. The
flow (OpenROAD-flow-scripts, sky130hd, slow corner ss 100 C 1.60 V, fast corner ff -40 C 1.95 V,
10 ns clock, 5 % derate on both edges) placed and routed the sequencer in 1653 um2 of cells at 55 %
utilization with no routing violation:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 0.263 ns | 0.903 ns |
| fast | 2.682 ns | 0.248 ns |

The slow corner's setup path runs from dout, budgeted at 6 ns after the clock, through the compare
into the result registers.

## Write-fail probability

The model takes the write margin of the written cell as normal, with its mean from nominal DC
wordline sweeps of the bitcell against supply and bitline level, and its sigma from each device's
threshold sensitivity and measured mismatch (doc/model.md). The NBL level against supply comes from
block runs of the extracted write column.

The model's write-fail probability a cell at 1.5 V, as log10, from the model bench of the full
sign-off run named under Electrical characteristics (extracted write column):

| Corner | Assist off | Code 0 | Code 1 | Code 2 | Code 3 | Margin sigma |
|---|---|---|---|---|---|---|
| tt | -31.0 | -42.5 | -48.6 | -55.3 | -62.7 | 54.8 mV |
| ss | -23.2 | -34.2 | -40.1 | -46.7 | -54.3 | 56.8 mV |
| ff | -37.6 | -49.0 | -54.4 | -60.3 | -67.0 | 54.7 mV |
| sf | -19.1 | -27.4 | -31.7 | -36.5 | -41.7 | 55.2 mV |
| fs | -40.6 | -53.5 | -60.5 | -68.3 | -76.8 | 58.4 mV |

At sf, the write corner, a cell write fails at about 1/256 near 0.92 V, where on the 10 ns table every setting is alike
because the fire comes too late. The probability against supply is in doc/write_fail_probability.png.

The cell has a large write margin even with the assist off, so by the model a write at 1.5 V
practically never fails. The screen and the codes are there for cells that defects make weaker
than the kit's mismatch statistics, which the model does not cover. On the 10 ns
table the fire comes in time from 1.1 V at tt, 1.2 V at ss, 1.0 V at ff, 1.15 V at sf and 1.1 V at
fs (the model's fire runs in the same sign-off run); below 1.5 V the macro is meant to run on the
low band's tables, which keep the fire inside the wordline down to 1.05 V.

## Layout

The write column is drawn and extracted: eight 5.16 um I/O slices side by side, and under them the
NBL generator with its eleven 3 um MIM squares over its devices, in two rows: the coupling row
(five units, the trim segments interleaved, a dummy at each end), each unit's fire NMOS, charge
PMOS and diode clamp under its own square, and the ballast row (two units and two dummies). The
generator and its MIM lie within the slices' 41.28 um; supply straps and the rail pins take 2.4 um
left of the first slice, so the cell is 43.86 by 27.72 um, 1215.6 um2 (write_column.area_um2 of its
sign-off run; 5760 um2 with the earlier 100 um MIM row). It is clean in Magic's and the kit's
KLayout DRC and matches its schematic in netgen.

The 6T cell is drawn under logic rules at half the slice pitch, 2.58 by 2.855 um (7.37 um2 at its
pitch), rows mirrored so that two rows share each bitline contact. BL and BLB are 0.14 um met1
tracks, and WL, VSS and VDD run along the row on met2. Q and QB are labelled ports, which the read
SNM bench forces in turn. The array tiles it 16 by 16 with a replica row above row 15, and both
are clean in Magic's and the kit's KLayout DRC and match their schematics in netgen
(signoff/bitcell.toml, signoff/array.toml). A cell inside the array extracts 0.53 fF on each
bitline and 0.94 fF on an inner row's wordline. The macro's benches simulate the extracted cell
and write column, with the row decoder, column control and sense amplifiers on their schematics.

![Write column layout](write_column_layout.png)

![Bitcell layout](bitcell_layout.png)

![Array corner with the replica row](array_corner_layout.png)

## Plots

The plots are written by scripts/datasheet_plots.py from the runs of `make datasheet` on
2026-12-25 between 08:33 and 08:48 UTC (build/datasheet), on the drawn cell with two ballast units,
the data-line phase and the write replica, and doc/write_level_supply.png by scripts/assist_gain.py
from the runs of `make assist-gain` (08:35 to 08:52 UTC); the layout pictures are by
scripts/layout/plot_layout.py. Every macro bench behind them has the extracted cell and write
column, with the other blocks on their schematics.

- doc/nbl_level_supply.png: NBL level against supply at tt for codes 0 to 3, from the column
  bench (points) and from the model (lines). The model fires from 1.05 V at tt. Its fire
  parameters come from a run of the generator alone, and it is held to column writes that it does
  not read (model_nbl_agreement_supply, doc/model.md). The 33 mV that the earlier model missed by
  at 1.2 V came from the cell presets of its own fire run and is gone.
- doc/write_fail_probability.png: the model's write-fail probability a cell against supply, for
  assist off and codes 0 to 3, at sf and ss. The grey line is 1/256.
- doc/write_waveform_ss.png: a write at code 1 at ss, 1.5 V, 0 C (the nbl_trim deck's code-1
  cycle). The far cell flips before the fire (Q through half the supply at 21.22 ns, the fire at
  22.11 ns), and the NBL pulse takes the written bitline to -166.5 mV. After the wordline has
  closed, the bitline dips once more to about -55 mV as the write pull-down turns off, before the
  precharge restores it.
- doc/write_level_supply.png: the bitline level that writes the cell at sf (mean and mean minus
  6 sigma of 30 samples, extracted cell) against the NBL level of codes 1 and 3 (column bench,
  low-band table), with the three Vmin figures; code 3's is marked at 0.95 V, where its fire
  timing ends (Write Vmin at 6 sigma).
- doc/write_column_layout.png: the drawn write column; doc/bitcell_layout.png and
  doc/array_corner_layout.png: the drawn cell and a corner of the array with its replica row.

![NBL level against supply](nbl_level_supply.png)

![Write-fail probability](write_fail_probability.png)

![Write at ss](write_waveform_ss.png)

![Write Vmin at 6 sigma](write_level_supply.png)
