# Write energy

The write energy is the charge drawn from VDD over one write cycle of the energy bench (every
bit of the word flipped, far row, code 1) times the supply, at 1.8 V tt 25 C. The limit is 3 pJ,
and the plan's design target 2.8 pJ (2.82 pJ budgeted line by line).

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
