# Crossing runs

The sign-off corners pair slow devices with low supply and fast devices with high supply. The
ranges of the specification also allow the pairings below, which no corner reaches, so each
block's shortest bench was run once at each of them, outside CI. The corners are defined in
signoff/crossings/crossings.toml (which includes the sign-off configuration), and every run used
the extracted write column with the other blocks on the schematic, as in sign-off, at one nominal
sample (`--samples 0`).

The runs were made by `make crossings` (scripts/run_crossings.sh) on the netlists of commit
eec7dc0, on 2026-12-25 between 08:51 and 09:02 UTC, with the drawn cell extracted in every macro
bench, the write replica, the data-line phase and two ballast units. Each run is
`signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0`, and its log is
build/crossings/BENCH.CORNER.log. The earlier runs (commit d69a2b5, 2026-12-24, schematic cell,
six ballast units, no write replica) are replaced here.

| Crossing | Process (field name) | Supply | Temp | MIM and resistors |
|---|---|---|---|---|
| ss_high_cold | ss | 1.95 V | 0 C | high |
| ff_low_hot | ff | 1.5 V | 70 C | low |
| sf_low_hot | sf (kit's fs section) | 1.5 V | 70 C | low |
| ff_mim_high | ff | 1.95 V | 70 C | high |
| ss_mim_low | ss | 1.5 V | 0 C | low |

## NBL level and pass-gate voltage

NBL level at the far-row cell for codes 0 to 3 (nbl_trim, column bench), and the pass gate's
gate-to-source voltage, VDD minus the level, of the same cell.

| Crossing | Code 0 | Code 1 | Code 2 | Code 3 | Steps | Pass gate, code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|---|---|---|
| ss_high_cold | -145.2 mV | -211.1 mV | -284.0 mV | -346.4 mV | 62.4 to 72.9 mV | 2.161 V | 2.234 V | 2.296 V |
| ff_low_hot | -92.7 mV | -133.9 mV | -180.6 mV | -221.8 mV | 41.1 to 46.8 mV | 1.634 V | 1.681 V | 1.722 V |
| sf_low_hot | -92.5 mV | -133.9 mV | -179.7 mV | -219.5 mV | 39.7 to 45.8 mV | 1.634 V | 1.680 V | 1.720 V |
| ff_mim_high | -140.6 mV | -204.0 mV | -272.8 mV | -335.6 mV | 62.8 to 68.8 mV | 2.154 V | 2.223 V | 2.286 V |
| ss_mim_low | -92.4 mV | -135.8 mV | -183.7 mV | -225.4 mV | 41.7 to 47.9 mV | 1.636 V | 1.684 V | 1.725 V |

At the default code 1 every crossing holds the level rows of the specification: at most -120 mV
at 1.5 V (worst -133.9 mV, ff_low_hot and sf_low_hot, 13.9 mV inside) and never below -250 mV at
1.95 V (worst -211.1 mV, ss_high_cold), with the pass gate within 2.2 V (2.161 V). The drawn
cell's bitlines and the two ballast units leave C_t about where the six units and the bitline
estimate had it, and the level at 1.5 V is 6 mV deeper than in the earlier runs. Codes 2 and 3 at
1.95 V 0 C on a slow die reach -284 and -346 mV, 2.23 and 2.30 V across the pass gate; the
datasheet gives them.

The step rows apply at 1.8 V tt. At 1.5 V the step is smaller, in proportion to the fire swing,
and sf_low_hot gives 39.7 mV, under the 40 mV that the rows set at 1.8 V; signoff prints it as
missed because the crossing configuration applies every row at every corner, and that is why
scripts/run_crossings.sh exits with status 1. The datasheet gives the steps against supply at tt.

## Cell and read path

| Crossing | Write margin, nominal | Level in that run | Read SNM, half-selected | Access time, 0 and 70 C |
|---|---|---|---|---|
| ss_high_cold | 1134 mV | -208.4 mV | 442 mV | 2.84, 2.85 ns |
| ff_low_hot | 857 mV | -133.9 mV | 287 mV | 2.88, 2.88 ns |
| sf_low_hot | 666 mV | -134.3 mV | 369 mV | 2.95, 2.96 ns |
| ff_mim_high | 1281 mV | -206.4 mV | 337 mV | 2.77, 2.78 ns |
| ss_mim_low | 732 mV | -135.5 mV | 354 mV | 3.03, 3.02 ns |

The write margin and read SNM here are single nominal samples, so they are compared with the
mean of the mismatch rows, not with the limits, which apply to mean minus 3 sigma. The read SNM
bench forces each storage node in turn on the extracted cell, and the nominal sample gives the
same figure for both halves.

The weak-cell bench runs its skewed far cell at each crossing's supply (1.5 or 1.95 V), with its
low-band table. At every crossing the skewed cell keeps its 1 with NBLEN low, and the pulse does
not write it either (no flip time; level at the cell -194.6 to -196.1 mV at 1.5 V and -303.2 and
-306.3 mV at 1.95 V), for the reason that leaves weak_cell_flip unmet (design failures, "Weak
cell: not written by the NBL pulse"). The earlier runs' flip times belong to the unskewed cell of
the earlier deck and are not repeated.

No block stopped working at any crossing, and no row was missed at the conditions where the
specification sets it, so no new row was added.
