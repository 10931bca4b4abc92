# Write energy

The write energy is the charge drawn from VDD over one write cycle of the energy bench (every
bit of the word flipped, far row, code 1) times the supply, at 1.8 V tt 25 C. The limit is 3 pJ.

## Method

The split comes from a copy of the energy deck in which every block, and every group of the
column control, has its own supply source. Decoder, array and sense amplifiers are split by
instance in terneg. The write column is split into its slices (precharge and mux) and the NBL
generator, and the column control by the groups under its section comments. The bit drivers
draw nothing from VDD. The groups add up to the bench's own figure, and for the untuned netlist
both gave 3.733 pJ.

Every figure in the table is from the schematic.

## Breakdown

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

## Attempts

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

## Extracted write column

With the drawn write column extracted (capacitance only) and the rest of the macro on the
schematic, the same bench gives 3.848 pJ at tt (extracted write column, energy bench at tt,
2026-12-24 03:38 UTC, `signoff sim signoff/terneg.toml energy --corner tt`), about 0.48 pJ above the
schematic. Magic extracts 393 fF of wiring on the column. The lines that switch in a write are the
PCHB rails (29 fF), the fire and charge gate buses that run along the 100 um MIM row (13, 8, 9 and
6 fF on the enabled segments' lines), the fire nodes with the n-wells of their clamp PMOS (about
20 fF each), and the bitline tracks of the slices. A shorter MIM row, with the units in two rows
under the devices, would cut the bus lengths, but it was not tried.
