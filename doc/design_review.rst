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
       cell path, fire fall time at most 50 ps. The measured fixed capacitance on NVSS is about
       0.8 pF, so two ballast units are enough.
     - Now: nbl_level_slow at ss and sf; the nbl bench prints the level 1 ns after the fire
       (level_1ns_mv). Later: the same row on the extracted write column.
   * - R2
     - high
     - Same write with the MIM at its low corner (sf): small units lose the level.
     - Ballast and coupling are one 4.3 um MIM unit, so the ratio follows the MIM corner.
     - Now: nbl_level_slow at sf and nbl_level_fast at fs, with cap low and high.
   * - R3
     - high
     - The trim step at tt is too small if the fixed capacitance on NVSS is larger than budgeted.
     - Units sized against the measured total. The nbl bench's NVSS step against the fire swing
       gave about 1.3 pF with eight ballast units, hence the cut to two.
     - Now: nbl_step_min and nbl_step_max at tt, and the planted fault on the trim segments.
       Later: a bench that prints C_fixed by itself.
   * - R4
     - high
     - A fire timed from WREN lands within 0.1 ns of the far wordline, before or after the flips.
     - Fire timed from the far end of the replica wordline WLR.
     - Now: the nbl bench prints the fire time minus the far-wordline time (fire_minus_wl_ps) at
       every corner. Later: a weakened cell written in transient at sf.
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
     - Later: cocotb cases in the sequencer bench (sequencer not built).
   * - R7
     - medium
     - A die that passes with the assist off gets no code.
     - Assist-off pass is a flag and the steps go on.
     - Later: cocotb cases (sequencer not built).
   * - R8
     - medium
     - Rows that differ only in A4 held the same data, so an A4 fault read back clean.
     - Checkerboard inverted in rows 7 and 8, written and read in both polarities.
     - Now: function_typical at tt and function at every corner; the pattern has its own pytest
       (rows 0 and 8, 7 and 15 hold opposite words). Later: a planted decoder fault.
   * - R9
     - medium
     - The latch fought the bitlines during a read, and the data lines had no precharge.
     - Column select is decoded A0 and not SAE; the data lines have their own precharge and
       equaliser; SAE falls before PCHB.
     - Now: function and access_time.
   * - R10
     - medium
     - Code 3 at 1.95 V on a slow die reaches about -350 mV and overstresses the pass gate.
     - Clamp knee on the fire node. The first cut has the clamp, but its fire PMOS holds the fire
       node within 70 mV of VDD at every corner (fire_high_mv), so the knee does not act yet.
     - Later: crossing runs of code 3 at ss 1.95 V 0 C and at fs, and a knee that meets 1.65 V at
       ss 0 C. Listed as open.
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
     - Now: write_energy at tt, which is missed (4.64 pJ) and listed with its breakdown.
   * - M1
     - high
     - The model is only the NBL equation. Asked for a write-fail probability at tt, 1.6 V,
       code 0, it has no defined answer, and the only model row compares NBL level, so a missing
       probability would pass.
     - The probability is defined from write-margin statistics (doc/model.md): the mean against
       supply and NBL level from nominal sweeps at each corner, and sigma from a short mismatch run
       at that corner. The extra runs are budgeted in doc/benches.md.
     - Later: the model and its bench (not built, listed).

Findings from simulation
------------------------

- The kit's ``sf`` model section gives a fast NMOS and a slow PMOS, and ``fs`` the reverse (the
  device tables in scripts/tables show it in pu_over_pg). The corners are named by section, so the
  weak-pass-gate, strong-pull-up pairing is run only at 1.95 V 70 C (fs). The same pairing at
  1.5 V 0 C is a crossing that the write margin and NBL benches must visit outside CI. Listed.
- The NVSS clamp opens on the replica wordline while the data-line charge dumped at WREN is still
  draining. In the macro the decoder's six gates leave enough time, but a two-gate wordline path
  lost the whole level (doc/failures.md). The margin between the two edges is not yet a row.
