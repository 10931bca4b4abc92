# Drawn cell and array

We draw the 6T cell and the 16 x 16 array next, with the same kind of short gdstk script as
the write column, and set the NBL level and the write energy again on their extractions.

## Bitcell

- Devices exactly as in the cell netlist: pass gates 0.42 / 0.15, pull-downs 0.84 / 0.15,
  pull-ups 0.42 / 0.5, all under logic rules (no SRAM rule exceptions).
- Width 2.58 um, half the I/O slice, so each column meets its slice without a jog. BL and BLB
  run vertically on met1 at the column centre minus and plus 0.43 um, 0.26 um wide, where the
  slice's tracks leave its upper edge.
- The cell is mirrored about its horizontal edges, so that two rows share each bitline contact and
  the supply contacts. Columns are not mirrored, because the slice has BL left of BLB in both of
  its columns. Wells and taps run as continuous strips along the row.
- The wordline is poly through both pass gates, strapped on met2 so that the far end of a row is
  not a poly line. VDD and VSS run along the row as well.
- Cross-coupling on li1 under the bitlines. Q and QB are labelled on li1 and are ports of the cell
  (order BL BLB WL Q QB VDD VSS), so that the read SNM bench can reach them on a flat extraction.
- signoff/bitcell.toml (kind analog) lists the cell with its layout and includes the locked
  bitcell limits. Its read SNM bench forces Q and reads QB, then forces QB and reads Q, in one
  ngspice run, so both curves come from one mismatch draw. The source on the forced node sits
  behind a resistor that is switched between 1 ohm and 1 teraohm with alter between the sweeps.

## Array

- The script places 16 x 16 cells and a replica row above row 15 (the far end from the slices),
  matching array_full: 256 real cells and two pass gates a column on WLR with drain and source on
  VSS. The replica row is a cell of its own with only the pass gates, so its wordline load is a
  real row's.
- array_full drops the wire estimates (the extraction carries them) and keeps one WLR port.
- signoff/array.toml (kind analog) lists array_full with that layout, includes the locked array
  limits and runs the leakage bench on the extraction (a stretch row; DRC and LVS gate).

## The macro on the extracted cell

- terneg.toml gives the bitcell its layout key, so every real cell in the macro's benches is the
  extraction. array, array_full and column_load drop the capacitance estimate of every segment
  where a real cell sits, and keep it for the load cells. Line resistance stays estimated, since
  the extraction is capacitance only.
- Benches read the stored data on the cells' Q and QB ports (nets q_rR_cC in the generated
  netlists).
- The read SNM row of terneg moves to the forcing bench.

## Margins

- Ballast count four or five units, to put nbl_level_slow near -145 mV at sf and nbl_level_fast
  at -225 mV or shallower at fs on the extracted cell and column.
- The data-line precharge gets its own phase, DPCHB, which leaves the data lines precharged for
  a whole write and releases them in a read only. The write column's second precharge rail,
  today strapped to PCHB, becomes that port.
