Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading of
the plan added case M1. The table keeps each failing case, how the plan was changed, and the run or
test that covers it. "Now" names a row or bench that runs in CI today, on the schematic unless it
says otherwise. "Later" names what is not built yet, and each of those items is on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Write at ss or sf, 1.5 V, 0 C, code 1. The eight written cells drain a small NVSS through
       about 500 ohm, so the level decays before the cells flip and misses -120 mV.
     - Ballast MIM on NVSS for a decay time of about 0.5 ns, driver and mux at most a ninth of the
       cell path, fire fall time at most 50 ps. With the bit drivers on the bitlines the measured
       fixed capacitance on NVSS is about 0.33 pF on the extracted column (c_fixed_ff), and six
       3 um ballast units bring C_t to about 0.55 pF (c_total_ff at tt).
     - Now: nbl_level_slow at ss and sf on the extracted write column; the nbl bench prints the
       level 1 ns after the fire (level_1ns_mv) and C_t (c_total_ff).
   * - R2
     - high
     - Same write with the MIM at its low corner (sf): small units lose the level.
     - Ballast and coupling are one 3 um MIM unit, so the ratio follows the MIM corner; with
       fewer than about six ballast units the MIM's high corner lifts fs past -250 mV (D7).
     - Now: nbl_level_slow at sf and nbl_level_fast at fs, with cap low and high.
   * - R3
     - high
     - The trim step at tt is too small if the fixed capacitance on NVSS is larger than budgeted.
     - Units sized against the measured total. The nbl bench's NVSS step against the fire swing
       gave about 1.3 pF with the first generator; the generator now has five 3 um coupling units
       and six 3 um ballast units (spice/write_driver.spice), sized against c_fixed_ff.
     - Now: nbl_step_min and nbl_step_max at tt, the column_nbl_step rows on the drawn column,
       the planted fault on the trim segments, and c_fixed_ff from the nbl bench at every corner.
   * - R4
     - high
     - A fire timed from WREN lands within 0.1 ns of the far wordline, before or after the flips.
     - Fire timed from the far end of the replica wordline WLR.
     - Now: the nbl bench prints the fire time minus the far-wordline time (fire_minus_wl_ps) at
       every corner. weak_cell_flip holds the time from the fire to the flip of a skewed far cell
       over 30 mismatch samples at sf 1.2 V; the pulse writes none of them, so the row is unmet
       and on the pending list (design failures, "Weak cell: not written by the NBL pulse").
   * - R5
     - high
     - Write margin at sf with a pass-gate threshold sigma of about 55 mV: a pull-up as strong as
       the pass gate leaves the mean near 245 mV.
     - Pull-up weakened by length (0.42/0.5), pass gate kept at minimum width.
     - Now: write_margin at ss and sf, 30 samples; read_snm_half_selected at ff and fs, 30 samples.
   * - R6
     - high
     - Sequencer on a die with one weak cell: one pattern at every step tests each cell once.
     - Precondition at code 3, then inverse and checkerboard at every setting.
     - Now: sequencer_bench, whose cocotb cases include a weak cell in each write direction on
       each pattern bit and weak cells whose power-up state already matches the pattern. The
       planted logic fault (tests/faults/sequencer_inverse_unchecked.patch, the inverse pass's
       read-back left unchecked) is caught by sequencer_bench.
   * - R7
     - medium
     - A die that passes with the assist off gets no code.
     - Assist-off pass is a flag and the steps go on.
     - Now: sequencer_bench cases for a die that passes with the assist off and for dies that
       fail at every code.
   * - R8
     - medium
     - Rows that differ only in A4 held the same data, so an A4 fault read back clean.
     - Checkerboard inverted in rows 7 and 8, written and read in both polarities.
     - Now: function_typical at tt and function at every corner; the pattern has its own pytest
       (rows 0 and 8, 7 and 15 hold opposite words); the planted decoder fault (A4's complement on
       the A3 predecoder input) is caught by function_typical.
   * - R9
     - medium
     - The latch fought the bitlines during a read, and the data lines had no precharge.
     - Column select is decoded A0 and not SAE; the data lines have their own precharge and
       equaliser; SAE falls before PCHB.
     - Now: function and access_time.
   * - R10
     - medium
     - Code 3 at 1.95 V on a slow die reaches about -350 mV and overstresses the pass gate.
     - Clamp knee on the fire node, which is charged by a pulse and held by a weak keeper, so the
       knee sets the high level (C2, C3).
     - Now: fire_high_slow at ss and fire_high_fast at ff and fs. The crossing runs
       (doc/crossings.md) give code 3 at ss 1.95 V 0 C at -346 mV; the datasheet gives every
       code's level and pass-gate voltage at 1.95 V.
   * - R11
     - medium
     - CI run time over budget.
     - Column bench for margin, vmin and trim; the function cycle was timed at ss first; faults on
       short rows.
     - Now: the CPU time of each bench is in doc/benches.md, and CI's log gives the whole run.
   * - R12
     - low
     - Leakage on the load-cell array reads about 2.8 times low.
     - array_full.spice with 256 real cells.
     - Now: array_leakage at ff (stretch).
   * - R13
     - low
     - Energy per write budget left out the half-selected bitlines and the precharge buffer.
     - Budget of 2.5 pJ, itemised.
     - Now: write_energy at tt: 3.300 pJ on the drawn cell and extracted column, unmet after three
       recorded attempts and on the pending list (doc/energy.md, "On the drawn cell"); on the
       bitline estimate it was 2.944 pJ with the resized generator (D1).
       The breakdown is beside the budget in doc/energy.md.
   * - M1
     - high
     - The model is only the NBL equation. Asked for a write-fail probability at tt, 1.6 V,
       code 0, it has no defined answer, and the only model row compares NBL level, so a missing
       probability would pass.
     - The probability is defined from write-margin statistics (doc/model.md): the mean against
       supply and NBL level from nominal sweeps at each corner, and sigma from a short mismatch run
       at that corner. The extra runs are budgeted in doc/benches.md.
     - Now: the model bench prints P_fail at 1.5 V for assist off and codes 0 to 3 at every
       corner, and writes its table against supply (doc/model.md).

Review of the first cut
-----------------------

The first cut was read as a netlist with its sign-off run, and the revised plan was read once more
against it. Each case below was checked against those files, and the plan and the design were
changed as the fix says.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The kit's sf section is fast NMOS with slow PMOS, so write_margin and nbl_level_slow at
       "sf" ran the easiest write and the slow-NMOS, fast-PMOS write at 1.5 V 0 C ran nowhere.
     - Corners named NMOS first; sf takes the kit's fs section and fs the kit's sf section. The
       device tables were swept again with the same naming.
     - Now: write_margin and nbl_level_slow at sf, read_snm_half_selected and nbl_level_fast at fs.
   * - C2
     - high
     - A 4 um fire PMOS held the fire node within 70 mV of VDD, so the coupling-reduction clamp
       never acted.
     - Fire node charged by a pulse and held by a 0.42/4 keeper (0.04 of the clamp current at
       fs); the clamp is a diode PMOS over a diode NMOS, knee Vtn + abs(Vtp).
     - Now: fire_high_slow (at least 1450 mV at ss) and fire_high_fast (at most 1700 mV at ff and
       fs), both on the nbl bench at the fire instant. The resized generator has no keeper: the
       node floats only for the four gates between the charge pulse and the fire (D1).
   * - C3
     - high
     - A static weak pull-up cannot both hold 1.70 V at fs and reach VDD - 50 mV at ss in time,
       and it burns about 0.65 pJ a write.
     - Charge pulse ended from the replica wordline, keeper at most a tenth of the clamp current,
       the clamp's charge counted in the energy split.
     - Now: the same fire_high rows; write_energy at tt with the generator's line in
       doc/energy.md.
   * - C4
     - high
     - Code 3 at 1.95 V 0 C on a slow die puts about 2.3 V across the pass gate.
     - Code 1 held within 2.2 V everywhere; codes 2 and 3 measured at the crossings and given in
       the datasheet; a supply-aware code limit is later work.
     - Now: the nbl_trim bench prints each code's pass-gate voltage; the crossing at ss 1.95 V 0 C
       (doc/crossings.md) gives 2.16 V at code 1, 2.23 V at code 2 and 2.30 V at code 3.
   * - C5
     - high
     - Write energy 4.64 pJ against 3 pJ, with the driver and mux already at the k_div floor.
     - Route (b): write pull-downs on the bitlines, gated by the column select, and the read mux
       open on reads only, so the data lines do not swing in a write.
     - Now: write_energy at tt: 3.300 pJ on the drawn cell and extracted column, unmet after three
       recorded attempts and on the pending list (doc/energy.md, "On the drawn cell"); on the
       bitline estimate it was 2.944 pJ after the generator was resized (D1).
   * - C6
     - medium
     - The NVSS clamp could open while the written lines still dump charge into NVSS.
     - Clamp and fire six gates after WLRF; the margin is printed and held.
     - Now: clamp_after_bitline (at least 50 ps at every corner), from the written bitline at
       10 % of VDD to the clamp gate at half supply. The line is the bitline, since the data
       lines no longer take part in a write.
   * - C7
     - medium
     - The kit's binned library stops at once on an 8 um two-finger driver NMOS.
     - Every device is a single finger (nf=1); wide devices are repeated instances.
     - Now: tests/test_binned_library.py runs the top netlist with the binned library.
   * - C8
     - high
     - The margin row applies the peak NBL level, but the level decays within 1 ns of the fire.
     - A transient write of a far cell by the generator's own pulse over mismatch at sf.
     - Now: weak_cell_flip, mean plus 3 sigma of the time from the fire to the flip of a far cell
       skewed to about 6 sigma, 30 samples at sf 1.2 V, at most 0.5 ns (the pulse's width); unmet
       and on the pending list, since the pulse writes none of the samples (E2).
   * - C9
     - high
     - The model's write-fail probability took its parameters from a recorded target, had a
       sigma about 1.7 times too small and no answer away from the corner's supply.
     - The model's bench runs its own block simulations at the corner over a supply grid.
     - Now: model_nbl_agreement at every corner; the model's pytest cases; the sequencer's
       cocotb cases, drawn where P is about 1/256 a cell at sf. The planted trim fault
       (tests/faults/trim_segments_swapped.patch) moves the model's figure too: its second fault
       entry fails model_nbl_agreement at every corner (nbl_error_mv from 45.6 mV at sf to
       65.0 mV at fs, 57.1 mV at tt, in the fault's run within the full sign-off of commit
       47a7e55), because the model keeps the designed units while the column fires the swapped
       ones.
   * - C10
     - low
     - CI time with the extracted column and the new benches.
     - Column benches stay on the column; every fault runs one short row.
     - Now: the CPU time of each bench is in doc/benches.md, and CI's log gives the whole run.

Review of the release candidate
-------------------------------

The release candidate (every row met but write_energy) was read as netlists, waveforms and its
sign-off run, and the revised plan was given to one reviewer. The cases and their fixes are the
plan's; the last column names the row or run that covers each in this design. Figures are from
the full sign-off run of commit 47a7e55 (`.ci/run` on a fresh clone, 2026-12-24, from 18:18
UTC, extracted write column) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - write_energy at tt with the extracted column was 3.85 pJ against 3 pJ; the generator, its
       drivers and charge pulse were sized for a C_t near 1 pF, and the buses along a 100 um MIM
       row added about 0.48 pJ of wiring.
     - Five 3 um coupling units and six 3 um ballast units (C_t about 0.56 pF at tt), each unit's
       devices scaled with it and its keeper removed, column logic and decoder sized by fanout,
       generator and MIM drawn under the slices.
     - Now: write_energy at tt: 3.300 pJ on the drawn cell and extracted column, unmet after three
       recorded attempts and on the pending list (doc/energy.md, "On the drawn cell"); on the
       bitline estimate it was 2.944 pJ; the split is beside its
       budget in doc/energy.md.
   * - D2
     - high
     - The write column was 5760 um2, several times the array it serves.
     - Generator and MIM within the slices' width, MIM over the devices; goal 1800 um2.
     - Now: the write column's DRC and LVS in signoff/write_column.toml, whose run prints
       write_column.area_um2 (1215.6 um2, 43.86 x 27.7 um: the generator and its MIM lie within
       the slices' 41.28 um, and the supply and PCHB straps take 2.4 um left of the first
       slice).
   * - D3
     - medium
     - The assist arrives after a healthy cell has flipped, write Vmin is the same with NBLEN
       low, and nothing tells a user what the assist costs a write.
     - Assist-off write energy printed by the energy bench; the assist's margin gain at sf and
       its energy cost in the datasheet.
     - Now: the energy bench prints write_off_pj (a second write with NBLEN low); the datasheet's
       "What the assist costs and buys" from its write_margin runs at sf 1.5 V with the NBL off
       and on.
   * - D4
     - medium
     - The model reported no assist below its lowest firing block run while the column fires at
       1.2 V.
     - Block runs down to the column's lowest firing supply; agreement held over the grid at tt.
     - Now: model_nbl_agreement_supply (at most 25 mV, unlocked project row in
       signoff/terneg.toml); the model's block supplies start at 1.0 V.
   * - D5
     - low
     - R1 and R3 said two ballast units.
     - Brought in line with the netlist.
     - Now: R1, R2 and R3 above (reading).
   * - D6
     - low
     - The plan described the bit drivers on the data lines and a C_fixed with eight data lines.
     - Plan revised.
     - Now: c_fixed_ff from the nbl bench at every corner (about 330 to 350 fF on the extracted
       column, one nbl run at each corner on 2026-12-24 from 16:26 UTC).
   * - D7
     - high
     - The reviewer's equation put one or two ballast units at the right ratio; trial runs gave
       -270.6 mV at fs with one.
     - 3 um units with six ballast units, devices scaled with the unit.
     - Now: nbl_level_slow at ss and sf (worst -129.7 mV at sf, at most -120), nbl_level_fast at
       ff and fs (worst -189.2 mV at fs, at least -250), the steps at tt (51.2 to 56.0 mV) and
       both column_nbl rows of write_column, the crossing at ff_mim_high (-188.2 mV,
       doc/crossings.md), and weak_cell_flip at sf (0.192 ns).
   * - D8
     - high
     - The read SNM bench builds its butterfly from half_cell instances, which Magic's flat
       extraction of a drawn cell will not have.
     - Q and QB as ports of the cell, forced and read in one run.
     - Now: the cell is drawn with Q and QB as labelled ports, and both read SNM rows (terneg
       and signoff/bitcell.toml) run the forcing bench on its extraction.
   * - D9
     - medium
     - The 2.5 pJ budget sat below loads that other rows fix; a realistic total was 2.81 pJ.
     - Budget rewritten from those floors (2.82 pJ design target against 3 pJ); the decoder and
       the replica chain named as the next places to look.
     - Now: write_energy and the split in doc/energy.md, each line beside its budget. The
       2.8 pJ design target is missed by 0.14 pJ; the lines over budget are named there.
   * - D10
     - medium
     - CI time near 30 minutes on 8 cores.
     - Time steps and the project's own rows revisited first; locked rows stay in CI.
     - Now: the CI log and doc/benches.md: the full run of commit 47a7e55 took 27.7 minutes on
       8 cores (29.7 minutes for the run before it); every locked row stays in CI.
   * - D11
     - low
     - Thirteen 3 um units cannot share one row inside the array's width, and met3 buses must
       keep 1.34 um from every capm.
     - Two rows of MIM, gate buses and fire risers on met2.
     - Now: DRC of the write column in Magic and the kit's KLayout deck (signoff/write_column.toml).

Review of the resized generator
-------------------------------

The resized generator was read as netlists, waveforms and its sign-off run, and one reviewer made
its own runs on copies of the sign-off decks. The cases and their fixes are the plan's; the last
column names the row or run that covers each in this design. Figures of rows are in the README's
results table, from the full sign-off run named there.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The NVSS clamp opened on the replica wordline alone: with WREN 0.3 ns after WLEN the level
       was -102.1 mV at ss 1.5 V, and at ff NVSS was still +669 mV at the fire.
     - A write replica (four 0.42 um pull-downs on bit 7's write-gate lines into a small
       precharged line, and a detector) joins the delayed WLR edge at the third gate of the
       replica-wordline delay, so the clamp, the end of the charge pulse and the fire follow the
       later of the two. The datasheet states the window: WREN from 0.3 ns before to 0.5 ns after
       WLEN.
     - Now: skew_late_level_slow, skew_late_level_fast, skew_early_level_slow,
       skew_early_level_fast and skew_late_clamp_after_bitline on the nbl_skew column bench
       (extracted write column). The late level at sf 0 C has 16.8 mV to spare.
   * - E2
     - high
     - No cell in the 1.5 to 1.95 V range needs the assist, and below about 1.25 V the 10 ns table
       closes the wordline before the fire; the weak-cell row was met by cells that flip before
       the fire.
     - A low-voltage band with its own phase tables (15 ns from 1.3 V, 25 ns from 1.05 V); the
       write Vmin at 6 sigma with and without the assist by the reference paper's method; the
       weak-cell bench at sf 1.2 V with a far cell skewed to 6.1 sigma that fails with NBLEN low.
     - Now: function_low_band at ss and sf, 1.05 V (CI); function at 1.3 V on the 15 ns table
       (``make low-band``); the 6 sigma Vmin figures and plot (``make assist-gain``, datasheet);
       weak_cell_needs_assist (met). weak_cell_flip is unmet and pending: the unwritten bitline
       floats during the write and the unflipped cell reads it down before the fire, so the
       pulse cannot write it. A bitline hold pair writes 26 of 30 samples on the schematic but
       costs 35 fJ a write (design failures, "Weak cell: not written by the NBL pulse").
   * - E3
     - high
     - Write energy and nbl_level_slow have no room for the array's extraction (about 55 fJ and
       2.7 mV a femtofarad of bitline).
     - Margins restored on the extracted cell and column together.
     - Now: write_energy and nbl_level_slow on the extracted cell and column. The drawn cell
       carries 0.53 fF a cell on each bitline, so write_energy is 3.300 pJ and stands on the
       pending list after three recorded attempts; the level at sf is -135.5 mV with two ballast
       units (review of the drawn cell and array, F6 and F7).
   * - E4
     - medium
     - The model's supply-grid row compared the model with the bitline of its own fire run.
     - Fire parameters from a generator-only run; the truth is a column write at each grid supply,
       which the model does not read. The 33 mV at 1.2 V tt came from the fire run's cell presets,
       which turned the written cell's pass gate on and left the bitline below ground at the
       wordline's rise (doc/model.md).
     - Now: model_nbl_agreement_supply at tt and model_nbl_agreement at every corner, both against
       column writes; the other corners' grid figures are in doc/model.md.
   * - E5
     - high
     - The read SNM bench needs half_cell, which a flat extraction of the drawn cell does not have.
     - Q and QB as labelled ports of the cell; force Q and read QB, then the reverse, in one run.
     - Now: cell_read_snm_half_selected in signoff/bitcell.toml and read_snm_half_selected in
       terneg, both on the extracted cell with the forcing bench (F12 below).
   * - E6
     - low
     - The read assist's static gain on this cell is about 5 %.
     - The LP-DNR mode is planned for read Vmin at low supply, with its energy beside its gain.
     - Later: the read assist and the drawn sense amplifier (signoff/pending: sense_amp).

Review of the drawn cell and array
----------------------------------

The plan of the drawn cell and array (doc/drawn_blocks.md, before drawing) was given to one reviewer
with only the specification, the architecture plan and the netlists. The cases below are that
reviewer's; the fixes and the last column are this design's. Row figures are in the README's
results table, from the full sign-off run named there.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - A thin cell needs about 3.4 um, and a tall cell at 2.58 um comes to about 2.7 to 3 um
       high, against the 1.6 um that the bitline estimates assumed.
     - A tall cell, 2.58 by 2.855 um, drawn under logic rules. Its extraction carries 0.65 fF on
       each bitline a cell, where 0.192 fF was estimated.
     - Now: DRC and LVS in signoff/bitcell.toml; the cell's capacitances in doc/drawn_blocks.md;
       the load cells of the generated array now carry the extracted figure.
   * - F2
     - high
     - The ends of the array and the replica row's abutment were not defined, and a replica that
       shared row 15's bitline contacts would tie every bitline to VSS.
     - The replica row is a cell of its own, its diffusion 0.27 um clear of row 15's bitline
       contacts, and the array sits at least 0.66 um above the slices.
     - Now: DRC and LVS of the drawn array in signoff/array.toml (no bitline on VSS).
   * - F3
     - high
     - The port order could differ between the schematic and Magic's extraction, and netgen
       matches pins by name.
     - The cell's ports are BL BLB WL Q QB VDD VSS in the schematic and in every generated
       instance; signoff writes the extraction with the schematic's port order.
     - Now: LVS of the bitcell; the extracted subcircuit line in every run's netlists.
   * - F4
     - high
     - Dropping the estimate of every segment that holds a real cell would drop the load rows'
       wire as well.
     - Each bitline and wordline piece carries an estimate only for its load cells, at the
       extracted cell's 0.66 fF a bitline and 0.98 fF a wordline; real cells carry their
       extraction. Resistance stays estimated on every piece.
     - Now: tests of the array generator; the macro's rows on the extracted cell.
   * - F5
     - high
     - A replica row of bare pass gates with the old estimate would be lighter than a real row
       and WLRF could lead the far wordline.
     - In the macro's array the replica row carries the inner rows' 0.98 fF a cell, more than
       the far row's own 0.87 fF. The drawn replica row extracts at 13.2 fF, between an edge row
       (12.9 fF) and an inner row (15.7 fF).
     - Now: clamp_after_bitline and the fire timing of the nbl rows on the extracted cell.
   * - F6
     - high
     - Four or five ballast units would not reach -145 mV at sf once the drawn bitline adds to
       C_fixed.
     - Two units, from a sweep of six, four and two on the extracted cell and column: -135.5 mV
       at sf and -209.0 mV at fs. Even none would leave sf near -140 mV, short of the -145 mV
       target.
     - Now: nbl_level_slow, nbl_level_fast, the step rows and LVS of the write column.
   * - F7
     - high
     - The energy budget does not close: the data-line precharge saves about 0.08 pJ, and each
       femtofarad that the drawn cell adds to a bitline costs about 0.053 pJ.
     - The data-line precharge saved 81 fJ. The drawn cell added 0.56 pJ, and the cell and the
       periphery were then cut to 3.300 pJ in three recorded attempts (doc/energy.md).
     - Now: write_energy on the extracted cell and column, unmet and on the pending list.
   * - F8
     - high
     - A data-line phase derived from PCHB and WREN would pulse in every write, and one gated by
       WLRF would race a late WREN.
     - DPCHB is a latch set one gate ahead of the read select's enable and cleared by PCHB, so it
       stays low in a write. With WREN 0.5 ns late it latches high at ff for the rest of that
       write, which keeps the precharge off the written bitline through the open mux.
     - Now: the energy split (no charge in the data-line group in a write); nbl_skew rows.
   * - F9
     - medium
     - DPCHB must release before the mux opens and return only after SAE has fallen.
     - It rises 140 ps before SELB falls at ss and returns 1.2 ns after SAE falls.
     - Now: access_time at ss, function and function_low_band.
   * - F10
     - high
     - A row could simulate the schematic cell while reported as extracted.
     - signoff drops the decks' own copies of the cell; the model inlines the generated column
       load without its bitcell include when signoff supplies the cell. The skewed cell of the
       weak-cell bench and the model's device-shift sweeps stay schematic by design and say so.
     - Now: each run's netlists folder; tests of the model's includes; the README's netlist
       column.
   * - F11
     - medium
     - CI has no time budget for the extracted cell and two more configurations.
     - Each bench's CPU time is recorded and the run time is given.
     - Now: the CI log's time (README, doc/benches.md).
   * - F12
     - low
     - The forcing SNM bench needs a known answer.
     - On the schematic it gives 306.0 mV at fs 1.95 V without mismatch (the half-cell bench:
       305.9 mV) and 211.1 mV for mean minus 3 sigma of 30 samples (210.9 mV), with the two
       lobes in swapped order.
     - Now: read_snm_half_selected in terneg and cell_read_snm_half_selected in the bitcell
       configuration, both on the extracted cell; the SNM measurement's tests.

Findings from simulation
------------------------

- The kit's ``sf`` model section gives a fast NMOS and a slow PMOS, and ``fs`` the reverse. The
  corners are now named NMOS first (C1), and the slow-NMOS, fast-PMOS pairing at 1.5 V 70 C is a
  crossing run.
- The NVSS clamp opens on the replica wordline while the data-line charge dumped at WREN is still
  draining. In the macro the decoder's six gates leave enough time, but a two-gate wordline path
  lost the whole level (doc/failures.md). The margin between the two edges is now the
  clamp_after_bitline row (C6).
- The NVSS clamp and the fire also opened on the replica wordline alone, so with WREN late they
  opened onto bitlines that the write had not emptied (the plan's design review, "Review of the
  resized generator", E1). The third gate of the replica-wordline delay is now a NAND2 of the
  delayed WLR edge and a write replica, a small bitline pulled down by bit 7's own write gates,
  so the clamp, the end of the charge pulse and the fire follow the later of the two. The
  nbl_skew rows hold the level at both ends of the window (WREN from 0.3 ns before to 0.5 ns
  after WLEN) and the clamp at least 160 ps after the late write's bitline. With WREN and WLEN
  together the WLR edge is still the later one, within 16 ps at every corner (nbl_skew with its
  nodes probed, extracted write column, 2026-12-25 from 00:33 UTC). The replica joins at the
  third gate because at the first it delayed the fire at 1.05 V past the end of the model's
  column run (design failures, "Model supply grid: replica at the first gate").
- With WREN 0.5 ns late the selected cells are read for about 0.2 ns before the write starts. At
  ff the far cell pulls its other bitline down to about 80 mV in that time, so the flip takes
  about 0.6 ns longer (nbl_skew at ff with its nodes saved, 2026-12-24 23:22 UTC). The fire,
  five gates after the replica's detector, then meets cells that are still flipping, and the
  late level is -102 mV at ff against -165 mV for the early write, and -120.5 mV at sf, only
  0.5 mV inside skew_late_level_slow (nbl_skew, 2026-12-25 from 00:33 UTC). The read select also
  starts to open at WLRF in that write, before WREN has set the hold latch, and the data lines
  of the selected column droop by up to 0.5 V until the next precharge. No row judges the droop.
- In the continuous models that sign-off loads, the mismatch of nfet_01v8 and pfet_01v8 is a
  threshold shift alone, scaled by geometry factors for the NMOS. The model's one-device runs give
  an effective sigma of about 61 mV at the pass gate (0.42/0.15), 26.5 mV at the pull-down and
  13 mV at the pull-up, so the pass gate sits near the 55 mV of the first plan, not the 23 mV that
  C9 expected. The model's margin sigma (57 mV at 1.5 V) is within 13 % of the write_margin row's
  30-sample sigma (51 to 52 mV at ss and sf).
- The write-fail probability is far below the plan's estimate: at 1.5 V, 2e-18 a cell at sf with
  the assist off and 2e-31 at code 1. A cell write reaches about 1/256 only near 0.93 V at sf,
  where, with the fixed phase table, the fire comes after the wordline has closed (it is in time
  from about 1.25 V at every corner but ff). The sequencer's drawn dies therefore pass or fail at
  every setting alike, and its constructed dies exercise the codes.
