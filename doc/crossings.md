# Crossing runs

The sign-off corners pair slow devices with low supply and fast devices with high supply. The
ranges of the specification also allow the pairings below, which no corner reaches, so each
block's shortest bench was run once at each of them, outside CI. The corners are defined in
signoff/crossings/crossings.toml (which includes the sign-off configuration), and every run used
the extracted write column with the other blocks on the schematic, as in sign-off, at one nominal
sample (`--samples 0`).

The runs were made by `make crossings` (scripts/run_crossings.sh) on commit d69a2b5, on 2026-12-24 between 16:59 and 17:14 UTC,
with the resized generator (3 um units, six ballast units, no keeper). Each run is
`signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0`, and its log is
build/crossings/BENCH.CORNER.log.

They were not run again after the write replica was added to the column control, nor after the
weak-cell bench moved to the low-voltage band with a skewed far cell, so the weak_cell figures
below are those of the earlier deck, and every figure is that of the column control without the
replica.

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
| ss_high_cold | -133.5 mV | -194.8 mV | -260.1 mV | -319.7 mV | 59.6 to 65.3 mV | 2.145 V | 2.210 V | 2.270 V |
| ff_low_hot | -87.7 mV | -128.0 mV | -170.7 mV | -209.7 mV | 39.0 to 42.8 mV | 1.628 V | 1.671 V | 1.710 V |
| sf_low_hot | -89.4 mV | -128.5 mV | -171.4 mV | -209.8 mV | 38.3 to 43.0 mV | 1.629 V | 1.671 V | 1.710 V |
| ff_mim_high | -128.5 mV | -188.2 mV | -250.5 mV | -308.1 mV | 57.7 to 62.2 mV | 2.138 V | 2.201 V | 2.258 V |
| ss_mim_low | -88.9 mV | -129.4 mV | -174.3 mV | -214.4 mV | 40.2 to 44.8 mV | 1.629 V | 1.674 V | 1.714 V |

At the default code 1 every crossing holds the level rows of the specification: at most -120 mV
at 1.5 V (worst -128.0 mV, ff_low_hot, 8 mV inside) and never below -250 mV at 1.95 V (worst
-194.8 mV, ss_high_cold), with the pass gate within 2.2 V (2.145 V). The resized generator has a
smaller C_t, so the level at 1.5 V is closer to its limit than with the first generator (-141.3 mV
at ff_low_hot); the nbl_level_slow row at sf (-129.7 mV) is as close. Codes 2 and 3 at 1.95 V 0 C
on a slow die reach -260 and -320 mV, 2.21 and 2.27 V across the pass gate; the datasheet gives
them.

The step rows apply at 1.8 V tt. At 1.5 V the step is smaller, in proportion to the fire swing,
and two crossings give 38.3 and 39.0 mV, under the 40 mV that the rows set at 1.8 V; signoff
prints them as missed because the crossing configuration applies every row at every corner. The
datasheet gives the steps against supply at tt.

## Cell and read path

| Crossing | Write margin, nominal | Level in that run | Far cell flip after WL | Read SNM, half-selected | Access time, 0 and 70 C |
|---|---|---|---|---|---|
| ss_high_cold | 1118 mV | -196.2 mV | 0.093 ns | 442 mV | 2.84, 2.85 ns |
| ff_low_hot | 848 mV | -126.8 mV | 0.108 ns | 287 mV | 2.88, 2.88 ns |
| sf_low_hot | 661 mV | -128.4 mV | 0.152 ns | 369 mV | 2.95, 2.96 ns |
| ff_mim_high | 1259 mV | -189.7 mV | 0.071 ns | 336 mV | 2.77, 2.78 ns |
| ss_mim_low | 726 mV | -130.0 mV | 0.162 ns | 354 mV | 3.03, 3.02 ns |

The write margin and read SNM here are single nominal samples, so they are compared with the
mean of the mismatch rows, not with the limits, which apply to mean minus 3 sigma. No block stopped
working at any crossing, and no row was missed at the conditions where the specification sets it,
so no new row was added.
