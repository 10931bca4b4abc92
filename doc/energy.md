# Write energy

The write energy is the charge drawn from VDD over one write cycle of the energy bench (every
bit of the word flipped, far row, code 1) times the supply, at 1.8 V tt 25 C. The limit is 3 pJ,
and the plan's design target 2.8 pJ (2.82 pJ budgeted line by line).

## On the drawn cell

With the redrawn cell (0.14 um met1 bitlines, 0.53 fF a cell on each bitline), the periphery
sized against its loads (but for the row decoder, below) and two ballast units, the write draws
**3.300 pJ** at tt and 2.710 pJ with NBLEN low (`signoff sim signoff/terneg.toml energy --corner
tt`, started 2026-12-25 06:11 UTC), 0.300 pJ over the 3 pJ limit. write_energy is on the pending list with that figure after
three recorded attempts, each on the extracted cell and column:

| Attempt | Write energy | Run (UTC) |
|---|---|---|
| First drawn cell, 0.26 um met1 bitlines, data-line precharge still on PCHB | 3.535 pJ | 03:52 |
| Data-line precharge on its own phase (DPCHB) | 3.458 pJ | 04:16 |
| Cell redrawn for its bitlines (0.66 to 0.53 fF a cell, attempts in doc/drawn_blocks.md) | 3.333 pJ | 04:13 |
| Periphery sized against the drawn loads, two ballast units, with the redrawn cell | 3.287 pJ | 05:30 |
| The same with the row decoder at its earlier sizes (design failures, "Row decoder cut with its load") | 3.300 pJ | 06:11 |

The attempts ran on separate copies of the netlists, so the second and third rows each start from
the first. What is left is the cell's own bitline load: at 54 fJ a write for each femtofarad on
every bitline (below), the 0.300 pJ is about 5.6 fF a line, or 0.35 fF a cell, against the
0.53 fF that the cell now carries. The paragraphs below are from the first redrawn cell (0.66 fF a
cell) and give the split and the swings on that netlist.

With the drawn bitcell extracted in every macro bench the write draws **3.406 pJ** at tt
(`python3 scripts/energy_split.py --run --sections row_decoder`, whose plain run is
`signoff sim signoff/terneg.toml energy --corner tt`, started 2026-12-25 05:07 UTC), still
0.406 pJ over the 3 pJ limit. Before the periphery was resized against the drawn cell's loads it
drew 3.458 pJ (`python3 scripts/energy_split.py --run`, started 04:01 UTC),
against 2.897 pJ on the old bitline estimate. The cell carries about 0.66 fF of wiring a cell on
each bitline (0.192 fF estimated) and 0.98 fF on the wordline (0.258 fF), so a bitline is now about
20 fF: 10.6 fF of cell wiring, 3.7 fF of track in the write column and the junctions of 16 pass
gates and the slice's devices.

The periphery gives back 52 fJ. The remaining 0.406 pJ is about 7.5 fF on every bitline at
54 fJ/fF (below), as much as the drawn cell added, so write_energy stays missed until the cell's
own bitline capacitance comes down. Most of the periphery's share is set by its loads: the
wordline and its replica, the PCHB rail, the pull-down gates and the generator's fire and clamp
gates.

### Where the bitline charge goes

A copy of the energy deck with the bitline nodes saved (started 04:07 UTC, before the changes
below) gives each line's swing at the start of the precharge. Every column of the word is written
on one side and read on the other, and the other column of its pair is half-selected. The energy
column is the swing on about 20 fF a line at the 1.8 V supply.

| Line (eight of each) | Swing | Energy |
|---|---|---|
| Written bitline (BLB14, down to -152 mV at the NBL pulse) | 1.88 V | 0.54 pJ |
| Unwritten side of the written column (BL14, read down until the cell flips) | 0.52 V | 0.15 pJ |
| Half-selected bitline on the cell's low node (BLB15) | 1.82 V | 0.52 pJ |
| Other side of the half-selected column (BL15) | 0.06 V | 0.02 pJ |
| Total | 4.29 V a column | 1.24 pJ |

The half-selected line is empty 0.38 ns after the far wordline crosses half the supply (BLB15
at 10 % of VDD at 11.13 ns against the wordline at 10.75 ns), so a shorter write wordline saves
nothing at tt. The written line reaches half the supply 30 ps before the far wordline does, and the
cell then flips in about 200 ps (QB down at 10.85 ns, Q up at 10.95 ns), which is the unwritten
side's 0.52 V. A faster pull-down gate shortens that fight, but the wider NOR2 costs more than it
saves (attempts below).

### Split by block

`python3 scripts/energy_split.py --run --sections row_decoder`, on the drawn cell and the
extracted write column. The first column is before the periphery changes (started 04:13 UTC),
the second is the final netlist (started 05:07 UTC). The write column holds the slices' bitline
restore (about 1.24 pJ, above) and the NBL generator.

The replica wordline draws more than the real one (0.197 against 0.165 pJ with the predecoder),
because its pass-gate loads have both ends on VSS and take their full gate charge, while the real
pass gates sit on high bitlines. That load belongs to the array netlist and is left as it is.

| Group | Before (pJ) | Final (pJ) |
|---|---|---|
| Row decoder, WLEN buffer | 0.046 | 0.038 |
| Row decoder, predecoder A[2:1] | 0.043 | 0.043 |
| Row decoder, row gates and wordline drivers | 0.130 | 0.122 |
| Row decoder, replica wordline driver | 0.206 | 0.197 |
| Array | 0.095 | 0.104 |
| Phase buffers | 0.282 | 0.273 |
| Read select | 0.022 | 0.022 |
| Write select | 0.112 | 0.108 |
| Write gates | 0.350 | 0.349 |
| Write replica | 0.030 | 0.030 |
| Replica wordline delay | 0.098 | 0.096 |
| NVSS clamp gate | 0.085 | 0.081 |
| Fire timing | 0.185 | 0.185 |
| Charge pulse | 0.097 | 0.097 |
| Write column (slices and generator) | 1.676 | 1.662 |
| Total | **3.458** | **3.406** |

### Attempts

Each is the energy bench at tt (`signoff sim`, one corner), on the drawn cell and the extracted
write column, with the others kept as they stood at the time. The reference for the first three
is 3.458 pJ.

| Change | Write energy | Run (UTC) | Kept |
|---|---|---|---|
| Write-select NAND2 PMOS 2 to 1 um (deselect edge only) | 3.426 pJ | 04:31 | yes |
| Wordline and replica wordline drivers size 3 to 2 (0.84 / 1.68) | 3.440 pJ | 04:31 | yes, later undone |
| WLEN buffer size 2 to unit | 3.437 pJ | 04:31 | yes, later undone |
| The three together | 3.412 pJ | 04:35 (split) | yes |
| Clamp-gate NAND3 PMOS 1 to 0.42 um, on the three | 3.407 pJ | 04:35 | yes |
| Wordline drivers at unit size, on the four | 3.425 pJ | 04:39 | no |
| Two more inverters ahead of the WLEN buffer, on the four | 3.429 pJ | 04:39 | no |
| Write-gate NOR2 PMOS 0.84 to 1.26 um, on the four | 3.469 pJ | 04:39 | no |
| Write-gate NOR2 PMOS 0.84 to 0.42 um, on the four | 3.413 pJ | 04:43 | no |
| wren_buf size 2 to unit, on the four | 3.395 pJ | 04:43 | no (late-WREN level at ff) |
| wren_write size 2 to unit, on the four | 3.404 pJ | 04:43 | no (3 fJ, for a later write select) |
| Two ballast units in place of six, with wren_buf at unit | 3.395 pJ | 04:53 | ballast kept |
| The four kept changes and two ballast units | 3.406 pJ | 05:07 (split) | |

The two decoder changes were undone after the full sign-off run, because the slower replica
wordline put the model's fire at 1.05 V after the end of WREN (design failures, "Row decoder cut
with its load"). The split below is from before that.

The write select's PMOS only raise WSELB after the wordline has fallen, and the clamp gate's PMOS
only close the clamp again, so neither edge is timed. A wordline driver of size 2 still takes the
wordline up in about 275 ps at ss, and the access time at ss moved from 3.027 to 3.035 ns
(`access` at ss, 04:47 UTC). A slower wordline did not help: at unit size, or with the WLEN path
two gates longer, the cells read their bitlines down for as long and the write drew more. The
unit wren_buf saved 12 fJ, but with WREN 0.5 ns late it starts the charge pulse later, and the
late-WREN level at ff was -45.3 mV against -55.2 mV with size 2 (nbl_skew at ff, 04:56 and 05:04
UTC). The write-select change moves the same level by less (-52.6 mV with the 2 um PMOS, 05:04 UTC)
and saves three times as much, so it stays.

### Per femtofarad of bitline

Copies of the energy and nbl decks under build/ with 1 fF more from every one of the 32 bitlines
to ground, once before the periphery changes with six ballast units (started 04:21 UTC) and once on
the final netlist with two (05:20 UTC):

| Figure | Bench | Netlist | As drawn | With 1 fF a bitline | Per fF |
|---|---|---|---|---|---|
| write_pj | energy, tt | before | 3.458 pJ | 3.513 pJ | +54 fJ |
| write_pj | energy, tt | final | 3.406 pJ | 3.460 pJ | +54 fJ |
| level_mv | nbl, sf | before | -118.1 mV | -116.9 mV | +1.15 mV |
| level_mv | nbl, sf | final | -132.6 mV | -131.1 mV | +1.49 mV |

Only the eight written lines sit on NVSS, so the level moves little for what the energy costs.
With less ballast each fF is a larger share of C_t and moves the level more.

### What would reach the limit

These are estimates from the figures above and the extractions, not runs. The 0.300 pJ over the
limit is about 5.6 fF on every bitline at 54 fJ/fF. A bitline is about 20 fF: 8.5 fF of cell
wiring (16 cells of 0.53 fF), about 3.8 fF of track and coupling in the write column, and the
junctions and overlaps of the 16 pass gates and the slice's devices. In the write column's
extraction BL14 couples 1.20 fF to DL7, 0.77 fF to NVSS, 0.49 fF to BLB14, 0.31 fF to VDD, 0.22 fF
to VSS and 0.50 fF to the four select lines; nothing else is over 0.15 fF.

| Change | Estimated saving | Basis |
|---|---|---|
| Data line moved off the bitline track in the slice, NVSS off its side | 55 to 80 fJ | 1 to 1.5 fF a line of the couplings above |
| Cell 0.2 um shorter (one VSS contact in the pull-down source, the Q strap lowered) | about 30 fJ | 0.04 fF a cell at 0.186 fF/um |
| Replica row's pass gates with one side on VDD, as in a real row | about 25 fJ | half the channel charge of 32 gates |
| Thin cell (devices along the wordline, well in the middle), slices re-pitched | about 0.14 pJ net | 0.2 fF a cell saves 0.29 pJ; the wordline, its replica and the 80 um phase and select lines grow with the width (3.1 to 3.8 um a cell), about 0.15 pJ |

None of these alone closes the 0.300 pJ. The first three together give about 0.11 to 0.14 pJ,
and with the thin cell in place of the shorter one about 0.22 to 0.25 pJ, which still leaves 0.05
to 0.08 pJ over the limit, about the error of the estimates. The thin cell also needs the write
column redrawn at the new pitch. So under logic
rules, with this organisation of 16 columns behind a 2:1 mux and every half-selected line
discharged in a write, write_energy stays on the pending list until the specification's other
blocks are built, and the bitline's capacitance a cell is the figure to hold any new cell to.

### NBL level and ballast

The extra bitline capacitance on NVSS took the level at sf to -118.1 mV with six ballast units
(nbl at sf and fs, 04:21 UTC). The ballast was cut in the schematic, in the generator's layout and
in the bench's unit count (nbl bench, C_fixed). Each pair of units moves the level at sf by about
7 mV.

| Ballast units | Level at sf | Level at fs | Run (UTC) |
|---|---|---|---|
| 6 | -118.1 mV | -173.1 mV | 04:21, before the periphery changes |
| 4 | -125.7 mV | -190.4 mV | 04:47 (sf), 04:50 (fs), with a unit wren_buf |
| 2 | -132.6 mV | -204.2 mV | 04:50 (sf), 04:53 (fs), with a unit wren_buf |
| 2, final netlist | -132.6 mV | -205.2 mV | 05:10 |

Five and three units were not simulated, since the level follows the count in steps of about
3.7 mV at sf. Two units is the lowest count tried and the closest to the -145 mV design target at
sf, while fs stays well shallower than -225 mV. The trim steps at tt are 51.4 to 60.4 mV (nbl_trim
at tt, 05:13 UTC), inside 40 to 80 mV.

The rows that follow the level, on the final netlist:

| Row | Bench and corner | Figure | Limit | Run (UTC) |
|---|---|---|---|---|
| nbl_level_slow | nbl, sf | -132.6 mV | at most -120 mV | 05:10 |
| nbl_level_fast | nbl, fs | -205.2 mV | at least -250 mV | 05:10 |
| nbl_level_slow, fire_high_slow | nbl, ss | -163.8 and 1527.5 mV | at most -120, at least 1450 mV | 05:15 |
| fire_high_slow, fire_high_fast | nbl, sf and fs | 1505.9 and 1596.5 mV | at least 1450, at most 1700 mV | 05:10 |
| nbl_step_min, nbl_step_max | nbl_trim, tt | 51.4 and 60.4 mV | 40 to 80 mV | 05:13 |
| skew_late_level_slow | nbl_skew, sf | -129.6 mV | at most -120 mV | 05:13 |
| skew_early_level_slow | nbl_skew, sf | -133.6 mV | at most -120 mV | 05:13 |
| skew_late_level_fast, skew_early_level_fast | nbl_skew, ff | -55.2 and -170.7 mV | at least -250 mV | 05:13 |
| skew_late_clamp_after_bitline | nbl_skew, sf and ff | 333 and 109 ps | at least 50 ps | 05:13 |
| access_time | access, ss at 0 and 70 C | 3.035 and 3.020 ns | at most 6 ns | 04:47 |
| write_margin (nominal sample only, `--samples 0`) | write_margin, sf | 654.5 mV | at least 150 mV at 3 sigma | 05:15 |
| function | function, tt | 0 bit errors | 0 bit errors | 05:15 |

The write column's own configuration (`signoff run signoff/write_column.toml`, started 05:18 UTC
on the final netlist) ends in SIGNOFF PASS with LVS matched, and its column bench gives -134.7 mV
at sf and -207.5 mV at fs at code 1, with steps of 52.6 to 60.4 mV at tt.

## Data-line precharge phase, on the bitline estimate

With the data-line precharge on its own phase the write energy is **2.897 pJ** at tt on the
extracted write column (energy bench, `signoff sim signoff/terneg.toml energy --corner tt`,
started 2026-12-25 03:26 UTC), 0.103 pJ inside the 3 pJ limit and 0.097 pJ above the design
target. The data-line precharge and equaliser of the eight slices (24 PMOS of 0.42 um) now hang
on DPCHB, which the column control raises only at the far end of WLR in a read, so their gates
and the drawn rail that carries them no longer switch in a write. That saves 81 fJ against the
2.978 pJ with the write replica, and as much with the assist off (write_off_pj 2.302 against
2.384 pJ, same run). The PCHB buffer keeps its size-2 driver on the lighter load. At size 1.5 the
write drew 8 fJ less (2.889 pJ with an earlier form of the latch, 03:17 UTC), but the late-WREN level at sf was lost (design
failures, "PCHB buffer cut with its load"). The energy split on the extracted column
(`python3 scripts/energy_split.py --run`, started 2026-12-25 03:49 UTC) gives 0.282 pJ for the
phase buffers, against about 0.37 pJ before, and nothing for the new data_line_phase group of the
column control, since it stays still in a write. The write column draws 1.218 pJ (1.213 pJ
before), and the groups add up to the plain bench's 2.897 pJ.

With the write replica the write energy was **2.978 pJ** at tt on the extracted write column
(energy bench, `signoff sim signoff/terneg.toml energy --corner tt`, started 2026-12-25 00:35 UTC),
22 fJ inside the 3 pJ limit. The replica adds 34 fJ to the resized generator's 2.944 pJ below,
and it costs as much with the assist off (write_off_pj 2.384 against 2.345 pJ, same run), because
the copy of the bitline and its detector switch in every write. In a write with WREN and WLEN
together the clamp and the fire still follow the far end of WLR, within 16 ps at every corner
(nbl_skew with its nodes probed), so the charge pulse lasts about as long as before. The energy
split on the extracted column (`python3 scripts/energy_split.py --run`, started 2026-12-25 00:52
UTC) puts 30 fJ in the column control's new group, write_replica. The row decoder, phase buffers,
write gates and replica-wordline delay draw 2 to 3 fJ more each, the write column 3 fJ less
(1.213 against 1.216 pJ), and the groups add up to the plain bench's 2.978 pJ. The line-by-line
table below is still the resized generator's.

A cross-coupled pair of minimum PMOS on each bitline pair, which would let the pulse write a weak
cell at low supply (design failures, "Weak cell: not written by the NBL pulse"), adds about 1 fF
to every bitline and 35 fJ to a write (energy bench on the schematic, 2.528 against 2.563 pJ,
2026-12-25 00:19 UTC), more than the 22 fJ left under the limit.

| Step | Write energy | Run (UTC) |
|---|---|---|
| Resized generator | 2.944 pJ | 2026-12-24 16:26 |
| Replica from half a write gate on each select line, quarter bitline | 3.006 pJ, over the limit | 2026-12-24 23:29 |
| Replica pulled down by bit 7's write gates, 0.5 fF wire estimate | 2.975 pJ | 2026-12-24 23:33 |
| The same with a 2 fF wire estimate, so that the copy trails the bitline at ff and fs | 2.984 pJ | 2026-12-24 23:40 |
| Replica joined at the third gate of the delay, faster detector, first inverter's NMOS doubled | 2.978 pJ | 2026-12-25 00:35 |
| Data-line precharge on DPCHB, PCHB buffer kept at size 2 | 2.897 pJ | 2026-12-25 03:26 |

The resized generator met the limit: **2.944 pJ** at tt with the extracted write column
(energy bench, 2026-12-24 16:26 UTC, `python3 scripts/energy_split.py --run`, whose plain run is
`signoff sim signoff/terneg.toml energy --corner tt`), and the full sign-off run gives the same
figure (commit 47a7e55). The design target is missed by 0.14 pJ (0.12 pJ over the 2.82 pJ budget); the lines over
their budget are the extracted wiring and the column logic (below).

## Resized generator, line by line

The generator now has five 3 um coupling units and six 3 um ballast units (C_t 513 to 609 fF
over the corners, c_total_ff of the nbl bench), each unit with one 3 um fire NMOS, a 2.5 um
charge PMOS and the 2 um diode clamp, and no keeper. It is drawn under the slices
(doc/write_column_layout.png, 1215.6 um2).

Two split runs give the lines. The extracted one (write column extracted, the rest schematic)
gives every block and column-control group but cannot split the flat extraction of the write
column; the schematic one (`--schematic --sections write_column`) splits the write column into
its slices and the generator. The extracted wiring is the difference between the two totals.

| Line | Groups | Budget | Schematic | Extracted column |
|---|---|---|---|---|
| Bitline restore | i_o_slices | 0.70 | 0.700 | in the write column |
| Generator, fire drivers, charge pulse | nbl_generator, fire_timing, charge_pulse | 0.55 | 0.509 (0.276 + 0.158 + 0.075) | 0.281 of drivers and pulse; generator in the write column |
| Column logic | phase_buffers, read_select, write_select, write_gates, nvss_clamp_gate, replica_wordline_delay | 0.85 | 0.902 (0.261 + 0.022 + 0.112 + 0.332 + 0.079 + 0.096) | 1.031 (0.367 + 0.022 + 0.112 + 0.348 + 0.086 + 0.096) |
| Row decoder | row_decoder | 0.40 | 0.347 | 0.347 |
| Array and sense amplifiers | array, sense_amp | 0.07 | 0.070 | 0.069 |
| Write column, slices and generator | write_column | | 0.976 | 1.216 |
| Extracted wiring | extracted total less schematic total | 0.25 | | 0.416 |
| Total | | 2.82 | 2.528 | **2.944** |

Runs: schematic, `python3 scripts/energy_split.py --run --schematic --sections write_column`,
started 2026-12-24 16:39 UTC; extracted column, `python3 scripts/energy_split.py --run`, started
2026-12-24 16:26 UTC. In each, the groups add up to the plain bench's figure within 0.00 %.

Where the extracted wiring goes, from the same two runs: 0.240 pJ in the write column itself
(bitline tracks of about 3.8 fF a line, the fire nodes with their clamp wells, about 5.4 fF
each), 0.106 pJ on the phase buffers (the two PCHB rails and their gate bars, 29 fF extracted,
10.5 fF of it to VDD), 0.048 pJ on the fire and charge lines and
0.016 pJ on the write gates.

The assist costs 0.60 pJ a write: the bench's second write, with NBLEN low, draws 2.345 pJ
against 2.944 pJ with the assist (write_off_pj and write_pj, extracted write column, energy bench
at tt, 2026-12-24 16:54 UTC).

What was changed, in order, each on the extracted column at tt:

| Step | Write energy | Run (2026-12-24, UTC) |
|---|---|---|
| Release candidate (4.3 um units, twelve ballast units, 100 um MIM row) | 3.848 pJ | 03:38 |
| 3 um units with six ballast units, devices scaled, column logic and decoder sized by fanout, generator drawn under the slices | 3.041 pJ | 15:57 |
| Keeper removed, charge PMOS 3 to 1.5 um | 2.892 pJ (fire node 1414 mV at ss, under 1450) | 16:20 |
| Charge PMOS 2.5 um | 2.944 pJ | 16:26 |
| Diode clamp 2 to 1.5 um, write select NAND2 3 / 2 to 1.5 / 1 | 2.932 pJ, reverted (below) | 16:30 |
| Write select halved alone, clamp at 2 um | 2.938 pJ, reverted | 16:35 |

The keeper was most of the load on each fire driver (1.05 um2 of gate against 0.45 um2 for the
3 um fire NMOS) and held nothing that needs holding: the fire node floats only for the four gates
between the end of the charge pulse and the fire. The narrower clamp saved its crowbar current
with the charge device, but the higher fire node took as much charge again, and fs rose from 1.58
to 1.63 V against 1.70 V. The smaller write select saved 0.035 pJ in its buffers and gates, but
the later pull-downs left the written cells fighting their bitlines longer and the write column
drew about as much more, the same trade as the NOR2 pull-up in doc/failures.md.

What would reach 2.8 pJ: the wiring line is 0.17 pJ over its budget and is the place to look.
The data-line precharge now has its own read-only phase, which saved 81 fJ. The coupling of the bitline precharge rail to VDD (7.7 fF extracted) is the other part
to look at. The bitline tracks
and fire nodes are set by the slice height and the clamp's well. The row decoder (0.347 pJ) and
the replica chain (0.096 pJ) are already under their shares.

## History: the release candidate's split

The split comes from a copy of the energy deck in which every block, and every group of the
column control, has its own supply source. Decoder, array and sense amplifiers are split by
instance in terneg. The write column is split into its slices (precharge and mux) and the NBL
generator, and the column control by the groups under its section comments. The bit drivers
draw nothing from VDD. The groups add up to the bench's own figure, and for the untuned netlist
both gave 3.733 pJ.

Every figure in the table is from the schematic.

### Breakdown

| Group | First cut | Route (b), untuned | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| Bitline and data-line restore (slice precharge) | 1.49 | 0.904 | 0.824 | 0.715 | 0.706 |
| NBL generator (fire-node charge, clamps, keepers) | 0.51 | 0.299 | 0.602 | 0.533 | 0.591 |
| Fire drivers (FIRE_B) | | 0.335 | 0.301 | 0.353 | 0.354 |
| Charge pulse (CHG_B) | | 0.123 | 0.162 | 0.236 | 0.127 |
| NVSS clamp gate | | 0.057 | 0.100 | 0.100 | 0.095 |
| Replica wordline delay | | 0.041 | 0.088 | 0.088 | 0.137 |
| Write gates (DIN buffers, NOR2s) | | 0.406 | 0.332 | 0.331 | 0.332 |
| Write select (WREN buffer, NAND2s) | | 0.144 | 0.164 | 0.164 | 0.164 |
| Bit drivers and generator control, first cut | 1.33 | | | | |
| Read select | | 0.185 | 0.186 | 0.287 | 0.036 |
| Phase buffers (PCHB, WREN, SAE, A0) | 0.64 | 0.508 | 0.338 | 0.309 | 0.304 |
| Row decoder | 0.45 | 0.449 | 0.448 | 0.448 | 0.455 |
| Sense amplifiers | 0.17 | 0.176 | 0.277 | 0.000 | 0.000 |
| Array | 0.07 | 0.107 | 0.074 | 0.067 | 0.067 |
| Assist configuration | | 0.000 | 0.000 | 0.000 | 0.000 |
| Total (pJ) | 4.64 | 3.733 | 3.896 | 3.630 | 3.368 |

Runs, all with one supply per group except the first cut:

| Column | Run |
|---|---|
| First cut | figures of doc/failures.md, "Energy per write over its limit" |
| Route (b), untuned | schematic, energy bench at tt, 2026-12-24 02:23 UTC (the plain bench gave 3.733 pJ at 02:08 UTC) |
| Attempt 1 | schematic, energy bench at tt, 2026-12-24 02:32 UTC |
| Attempt 2 | schematic, energy bench at tt, 2026-12-24 02:47 UTC |
| Attempt 3 | schematic, energy bench at tt, 2026-12-24 03:08 UTC |

### Attempts

1. Timing and restore. The write select got its own WREN buffer and NOR2 gates of half the
   PMOS width, the nine precharge and equaliser PMOS of a slice went from 0.84 to 0.42 um, which
   halves the PCHB load, and the PCHB buffer was halved with it. The NBL level came up at the
   same time, so the generator now charged its fire nodes fully, and a crowbar between the
   charge device and the fire NMOS showed up: 3.896 pJ.
2. Crowbar and data lines. Each charge gate now waits for its own FIRE_B, and the read mux is
   held closed through a write and the following precharge, so the data lines and the sense
   amplifiers no longer move in a write. The fifteen-gate pulse chain cost about 0.1 pJ:
   3.630 pJ.
3. Pulse from the replica. The charge pulse now ends five gates after the far end of WLR, so
   the pulse chain is gone, and the read mux opens only at the far end of WLR in a read, so the
   select lines do not toggle in a write: 3.368 pJ.

The plain energy bench on the final netlist gives 3.368 pJ (schematic, energy bench at tt,
2026-12-24 03:15 UTC), so the limit is still missed by about 0.37 pJ after three attempts. What is left is mostly fixed
by the cycle rather than by the column's sizes:

- Restore (0.71 pJ) is the eight written bitlines brought back from the NBL level, the eight
  unwritten ones of the selected column, which droop to about 1.15 V before the cell flips, and
  the eight half-selected bitlines discharged by their cells for the whole 3.7 ns wordline.
- The generator (0.59 pJ) is mostly the three fire nodes of code 1 (about 60 fF each with the
  driver and clamp junctions) charged to VDD, since the clamp only removes charge once it is
  there.
- The fire drivers (0.35 pJ) switch 6 um of fire NMOS gate per unit twice a write.

A smaller MIM unit with fewer ballast units keeps the coupling ratio and cuts the generator and
its drivers roughly in proportion (about 0.15 pJ for a 3.6 um square), and a shorter write
wordline would cut the half-selected restore. Neither fits in the remaining budget of attempts.

### Extracted write column

With the drawn write column extracted (capacitance only) and the rest of the macro on the
schematic, the same bench gives 3.848 pJ at tt (extracted write column, energy bench at tt,
2026-12-24 03:38 UTC, `signoff sim signoff/terneg.toml energy --corner tt`), about 0.48 pJ above the
schematic. Magic extracts 393 fF of wiring on the column. The lines that switch in a write are the
PCHB rails (29 fF), the fire and charge gate buses that run along the 100 um MIM row (13, 8, 9 and
6 fF on the enabled segments' lines), the fire nodes with the n-wells of their clamp PMOS (about
20 fF each), and the bitline tracks of the slices. A shorter MIM row, with the units in two rows
under the devices, would cut the bus lengths, but it was not tried.
