# Drawn cell and array

We draw the 6T cell and the 16 x 16 array next, with the same kind of short gdstk script as
the write column, and set the NBL level and the write energy again on their extractions.

## Bitcell

- Devices exactly as in the cell netlist: pass gates 0.42 / 0.15, pull-downs 0.84 / 0.15,
  pull-ups 0.42 / 0.5, all under logic rules (no SRAM rule exceptions).
- Width 2.58 um, half the I/O slice. BL and BLB run vertically on 0.14 um met1, a quarter pitch
  from each cell edge, and jog at the array's lower edge to the slice's tracks at the column
  centre minus and plus 0.43 um.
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

## As drawn

The cell is 2.58 um wide and 2.855 um tall (7.37 um2 at its pitch). Two rules set the height: the
0.5 um pull-up gates' end caps must be 0.21 um apart across the upper edge, and the two gate
contacts need one li level of their own between the Q strap (over the top of the pull-down
diffusion) and the QB strap (over the bottom of the pull-up diffusion). The substrate tap, the well
tap and the wordline contact sit on the cell's left edge and reach 0.235 um into the left
neighbour, which keeps that strip free, so each column shares them with the next. The rails run
on met2: WL, VSS and VDD, with vias at the left edge and, for VSS and VDD, at the shared sources in
the middle of the cell.

BL and BLB are 0.14 um met1 tracks at x = 0.645 and 1.935 um, so BL, BLB and the next column's BL
are 1.29 um apart. The WL strap is 0.14 um met2 over the wordline poly (y = 0.145 to 0.285 um), so
the poly shields it from the substrate. Its resistance across 16 cells is about 37 ohm, the figure
that the array netlists already assumed.

| Net | Lone cell (fF) | A cell in the array (fF) | Schematic estimate (fF) |
|---|---|---|---|
| BL | 0.56 | 0.53 | 0.192 |
| BLB | 0.53 | 0.53 (0.49 in column 15) | 0.192 |
| WL | 0.81 | 0.77 (row 0) to 0.94 (inner rows) | 0.258 |
| Q | 0.88 | 0.90 to 0.92 | |
| QB | 0.87 | 0.93 to 0.94 | |

Each figure sums every coupling capacitor on the net in Magic's extraction (the lone cell from
`signoff extract`, the array from the array sign-off run). A lone cell holds both halves of the
shared bitline contact, so its pass gate drains extract with 0.118 um2 of diffusion where the
schematic gives 0.061. Most of what is left on the bitlines is the cell height (2.855 um against
the 1.6 um that the estimate assumed). Inner wordlines carry more than row 0 and row 15 because
their met2 straps face the neighbouring row's strap 0.29 um away across the shared bitline
contacts.

We tried the following on the lone cell before settling on the drawing above.

| Bitlines | WL strap (met2) | BL (fF) | BLB (fF) | WL (fF) |
|---|---|---|---|---|
| 0.26 um met1 at 0.86 and 1.72 um (first drawing) | 0.26 um, y 0.175 to 0.435 | 0.69 | 0.69 | 0.87 |
| 0.3 um met3 at 0.86 and 1.72 um | 0.14 um, y 0.28 to 0.42 | 0.74 | 0.73 | 0.88 |
| 0.3 um met3 at 0.645 and 1.935 um | 0.14 um, y 0.28 to 0.42 | 0.66 | 0.65 | 0.88 |
| 0.3 um met4 at 0.645 and 1.935 um | 0.14 um, y 0.28 to 0.42 | 0.62 | 0.62 | 0.85 |
| 0.14 um met1 at 0.86 and 1.72 um | 0.26 um, y 0.175 to 0.435 | 0.60 | 0.61 | 0.86 |
| 0.14 um met1 at 0.715 and 1.865 um | 0.26 um, y 0.175 to 0.435 | 0.57 | 0.55 | 0.86 |
| 0.14 um met1 at 0.645 and 1.935 um | 0.26 um, y 0.175 to 0.435 | 0.57 | 0.54 | 0.86 |
| 0.14 um met1 at 0.645 and 1.935 um | 0.14 um, y 0.28 to 0.42 | 0.56 | 0.53 | 0.83 |
| 0.14 um met1 at 0.645 and 1.935 um (as drawn) | 0.14 um, y 0.145 to 0.285 | 0.56 | 0.53 | 0.81 |

The met3 and met4 tracks were reached through a via stack at the shared contact, which needs the
WL strap 0.28 um clear of the cell edge. They lost to met1 because Magic's sidewall coupling is
larger on the thicker metals and falls off slowly with distance: on met3 at 1.29 um, BL to BLB
alone was 0.19 fF, against 0.08 fF on the 0.14 um met1 track. Shielding the upper tracks with
wider met2 rails was not pursued for the same reason, since the rail under a track takes more
than the li nodes that it hides. A narrower VDD rail (0.26 um) gained 0.003 fF and was not kept.
The height was kept. The vertical chain from the bitline contact to the pull-up end caps is at
minimum spacing throughout, so a lower cell needs the devices placed again.

The replica row is a cell of its own: the two pass gates a column at the real cell's x positions,
with drain and source on VSS through li, mcon and a met2 rail, and the same wordline poly and
contact as a real row. Its met2 strap is 0.26 um wide with a VSS rail 0.26 um away on each side,
which stands in for the neighbouring row's strap that an inner row couples to. WLR extracts at
15.03 fF, against 14.98 fF on an inner row and 12.3 to 13.9 fF on rows 0 and 15, so the replica is
never lighter than a wordline. Its diffusion is 0.27 um clear of row 15's bitline contacts. The
array's VSS and VDD rails end on two met1 straps on the left edge. WLR is labelled as text at its
right end as well, where the return wire starts, and extracts as one port.

Row 0's bitline contact pads widen on met1 to the slice's track positions, where the ports are
placed. These pads and the implant reach 0.16 um and 0.265 um below the array, and the slice's
well reaches 0.18 um above its upper edge, so the array is placed at least 0.66 um above the
slices (N diffusion to N-well, 0.34 um).

![Bitcell layout](bitcell_layout.png)

![Array corner with the replica row](array_corner_layout.png)

signoff/array.toml adds one binding row of its own, the specification's 300 nA leakage bound on the
drawn array at ff, because an analog run needs a binding row that a bench measures.

## The macro on the extracted cell

- terneg.toml gives the bitcell its layout key, so every real cell in the macro's benches is the
  extraction. In array, column_load and the replica row, each bitline and wordline piece carries
  a capacitance estimate only for its load cells, at the figures of a cell inside the drawn array
  (0.53 fF a bitline, 0.94 fF an inner row's wordline), and a real cell carries its own.
  array_full has no wire elements, since LVS compares the drawn array with it. Line resistance
  stays estimated on every piece, since the extraction is capacitance only.
- Benches read the stored data on the cells' Q and QB ports (nets q_rR_cC in the generated
  netlists). The model inlines the generated column load without its bitcell include when signoff
  supplies the extracted cell.
- The read SNM rows of terneg and of the bitcell configuration use the forcing bench. On the
  schematic it gives what the half-cell bench gave (306.0 against 305.9 mV at fs without
  mismatch, 211.1 against 210.9 mV for mean minus 3 sigma of 30 samples).
- Three benches keep a schematic on purpose: the weak-cell bench's skewed far cell (its sizes
  are the skew), the model's device-shift sweeps of the cell alone (they need the named devices)
  and the write_level bench's skewed cell beside the extracted one.

## Margins

| Target | Figure | Run (2026-12-25 UTC) |
|---|---|---|
| nbl_level_slow at -145 mV or deeper, sf | -135.5 mV | nbl, 05:30 |
| nbl_level_fast at -225 mV or shallower, fs | -209.0 mV | nbl, 05:30 |
| Steps of 40 to 80 mV a code, tt | 51.4 to 60.4 mV (first redrawn cell) | nbl_trim, 05:13 |
| write_energy at 2.8 pJ or less, tt | 3.300 pJ, over the 3 pJ limit | energy, 06:11 |

- The ballast is two units. Each unit moves the level about 3.7 mV at sf, so even none would
  leave sf near -140 mV: the fixed part of C_t (about 380 fF) is now mostly the drawn bitlines.
- The data-line precharge has its own phase, DPCHB, a latch set one gate ahead of the read
  select's enable and cleared by PCHB, so it stays low for a whole write. It saved 81 fJ.
- The write energy misses its limit after three recorded attempts (Write energy, "On the drawn
  cell"), and the level misses its design target by 9.5 mV.
