# Terneg

Terneg is a 32-word by 8-bit single-port 6T SRAM macro for SKY130 (sky130A, 1.8 V devices) with a
reduced-coupling negative-bitline (RCS-NBL) write assist. It writes and reads at every corner from
1.5 to 1.95 V and from 0 to 70 C, for a wearable monitor whose battery rail droops. Every block is
an ngspice subcircuit under spice/, written by hand but for the array netlists and the benches,
which short scripts under scripts/ type out. The write column (precharge, 2:1 read mux, write
pull-downs and the NBL generator), the 6T cell and the 16 x 16 array are drawn by short gdstk
scripts (scripts/layout/), and the macro's benches simulate the extracted cell and write column.
The cell is 2.58 by 2.855 um, 7.37 um2 at its pitch.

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

A write pulls one bitline of the selected column onto the shared NVSS rail through its own
pull-down, so the data lines stay at their precharge. Once both the far end of the replica
wordline and a write replica (a small bitline pulled down by one bit's own write gates) have
arrived, the NVSS clamp opens and the fire nodes of the enabled coupling units fall, taking NVSS
and the written bitlines below ground through cap_mim_m3_1 units. Each fire node is charged by a
short pulse that ends four gates before the fire, and a diode clamp (Vtn + |Vtp|) limits its
swing at high supply. TRIM[1:0] sets code 0 to 3 (default 1) and NBLEN = 0 turns the assist off.
From 1.5 to 1.95 V the macro runs on a 10 ns phase table, and below 1.5 V, where the rail droops
and the assist is needed, on longer tables down to 1.05 V (doc/datasheet.md, "Cycle").

## Results

The figures come from the full sign-off run of commit 4410eb3, made by `.ci/run` on a fresh clone
with an empty HOME on 2026-12-25 (from 09:14 UTC), which runs `signoff run` on signoff/array.toml,
signoff/bitcell.toml, signoff/terneg.toml and signoff/write_column.toml. It ended with SIGNOFF
PASS for the array, the bitcell and the write column, and SIGNOFF OPEN for terneg, whose two
failing rows, write_energy and weak_cell_flip, are on the pending list. It caught all five planted
faults, passed 276 tests and took 29.7 minutes on 8 cores, about 30 % longer than the 22.9 minutes
of the same netlists on commit 6ba0728, with the Python tests as much slower as the simulations
(doc/benches.md). The commits after it change only documents and the script that types out the
table below, with its tests; the full run of 77ba2cc types out the same table (doc/benches.md).

In the rows marked "extracted cell and column" every real cell of the macro and the write column
are their Magic extractions (capacitance only), and the row decoder, column control and sense
amplifiers are schematics. The load cells of the generated array carry the drawn cell's extracted
capacitance as an estimate. The weak-cell bench's skewed far cell is a schematic, since its sizes
are the skew. "Extracted" rows are the write column, the bitcell or the array alone. The sense
amplifier is drawn in a later step (signoff/pending). Mismatch rows give mean minus 3 sigma (or
plus, for a maximum) over 30 fixed-seed samples. The margin is the distance from the worst figure
to the limit. The table is typed out by scripts/datasheet_table.py from the run's spec/table.md
and report.json files.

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

With the drawn cell the write energy is 3.300 pJ at tt, over the 3 pJ limit. The cell (2.58 by
2.855 um) carries 0.53 fF of wiring a cell on each bitline, where the budget assumed 0.192 fF, and
each femtofarad on every bitline costs 54 fJ a write. The data-line precharge on its own phase,
the cell's redraw for its bitlines and the periphery's sizing against the drawn loads took it from
3.535 pJ, and write_energy stands on the pending list with that figure after three recorded
attempts (doc/energy.md). Two ballast units centre the level at -135.2 mV at sf and -205.3 mV at
fs, against the design targets of -145 and -225 mV.

The NVSS clamp and the fire wait for a write replica as well as for the replica wordline, so
WREN may rise from 0.3 ns before WLEN to 0.5 ns after it (the skew rows, on the column bench).
The late write at sf, 0 C, holds its level with 16.8 mV to spare, and with less when hot. Below 1.5 V
the macro runs on the low band's tables down to 1.05 V (function_low_band at ss and sf), which lies below the write
Vmin of a 6 sigma cell at code 1 on the drawn cell (1.063 V, against 1.249 V without the assist;
at code 3 the cell writes down to 0.95 V, where the band's fire timing ends, a gain of at least
299 mV; from `make assist-gain`, datasheet, "Write Vmin at 6 sigma"). In transient the pulse does not write a far cell skewed to 6.1 sigma at sf 1.2 V,
because the unwritten bitline floats during the write and the unflipped cell reads it down before
the fire, so weak_cell_flip is unmet after three recorded attempts and stands on the pending list
with its best figure (datasheet, "Write Vmin at 6 sigma"; design failures).

doc/energy.md gives the split and the attempts. The write column, with the NBL generator and its
eleven 3 um MIM squares under the slices, is 43.86 by 27.72 um, 1215.6 um2, and the array with
its replica row 2047.4 um2 (the area_um2 figures of their sign-off runs, bounding boxes). The cell
is 7.37 um2 at its pitch (its bounding box, with the taps and contacts that reach into its
neighbours, is 9.17 um2). All three are DRC-clean in Magic and in the kit's KLayout deck and match
their schematics in netgen. The planted faults are a trim-segment slip
(caught by nbl_step_min and by the model's supply-grid row), a decoder input slip (row_pairs, a
short readback of rows 0 and 8, 7 and 15), a mux gate bar cut short in the layout (LVS) and the
sequencer's inverse pass left unchecked (sequencer_bench). The datasheet is doc/datasheet.md, the
model doc/model.md, the crossing runs doc/crossings.md and the design review doc/design_review.rst.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
applies.

## Running

The main job writes and reads the pattern with the whole macro at the typical corner:

    make function

The layouts of the write column, the bitcell and the array, written to build/layout/ (never
committed), and their pictures in doc/ (with KLayout's Python module, `$PYTHON_EXE`):

    make layout
    $PYTHON_EXE scripts/layout/plot_layout.py
    $PYTHON_EXE scripts/layout/plot_layout.py build/layout/bitcell.gds doc/bitcell_layout.png \
        --window -0.45 -0.35 2.7 2.95 --size 480 440
    $PYTHON_EXE scripts/layout/plot_layout.py build/layout/array_full.gds doc/array_corner_layout.png \
        --window -2.0 40.8 8.0 47.8 --size 640 448

The write energy split of doc/energy.md, one supply per block and column control group (about
5 minutes; scripts/energy_split.py, with --schematic and --sections write_column for the slices
and the generator on the schematic):

    make energy-split

The crossing runs of doc/crossings.md, outside CI (about 25 minutes on 8 cores):

    make crossings

The runs behind the datasheet's plots, outside CI (about 15 minutes), which write
doc/nbl_level_supply.png, doc/write_fail_probability.png and doc/write_waveform_ss.png:

    make datasheet

The write Vmin at 6 sigma with and without the assist, outside CI (about 15 minutes, two runs at
a time), which writes doc/write_level_supply.png and build/assist_gain/figures.json:

    make assist-gain

The whole macro on the low band's 15 ns table at its lowest supply, 1.3 V, at ss and sf, outside CI
(about 5 minutes; CI holds the 25 ns table at 1.05 V):

    make low-band

The model, the sequencer's testbenches and its flow are command benches of the sign-off
configuration, and each can be run alone, for example:

    signoff sim signoff/terneg.toml model --corner sf --samples 0
    signoff sim signoff/terneg.toml sequencer
    signoff sim signoff/terneg.toml flow

The tests of the project's own scripts, among them a run of the top netlist with the kit's binned
model library:

    make test

`signoff` is a required tool: `make signoff` runs `signoff run` on each configuration in signoff/,
and `.ci/run` builds everything from source (tables, netlists, benches and the layout), runs the
sign-off and then the tests. Magic, netgen and KLayout are needed for the drawn blocks. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints. ngspice, the sky130A PDK under $PDK_ROOT, Python 3 with numpy,
scipy, gdstk, cocotb and pytest, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME, GNU make and patch are needed as well, and matplotlib for the datasheet's plots.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | bitcell, row_decoder, column_control, write_column (with precharge_mux and write_driver), sense_amp, terneg; array, array_full and column_load are generated by scripts/gen_array.py |
| bench/ | one ngspice deck per figure, generated by scripts/gen_benches.py from the phase table in scripts/cycles.py |
| scripts/ | device sweeps (sweep_devices.py, tables in scripts/tables), netlist and bench generators, the SNM measurement, the crossing runs, the datasheet's runs, plots and table, the write Vmin at 6 sigma (assist_gain.py) |
| scripts/layout/ | the gdstk drawings: primitives, the write column (I/O slice, NBL generator and MIM row, top cell), the bitcell, the array with its replica row, and the pictures |
| signoff/ | the sign-off configurations (terneg, write_column, bitcell, array), the locked limits, the pending list, and the crossing corners under signoff/crossings |
| model/ | the NBL and write-fail model, a command bench that simulates its own block runs |
| rtl/ | the test-mode trim sequencer (SystemVerilog) |
| flow/ | the OpenROAD flow script, configuration and constraints for the sequencer |
| tests/ | pytest cases, the sequencer's cocotb testbench and reset test under tests/sequencer, test inputs under tests/cases, and planted faults under tests/faults |
| doc/ | datasheet, design review, design failures, write energy, crossing runs, bench run times, the model, the plots |
