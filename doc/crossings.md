# Crossing runs

The sign-off corners pair slow devices with low supply and fast devices with high supply. The
ranges of the specification also allow the pairings below, which no corner reaches, so each
block's shortest bench was run once at each of them, outside CI. The corners are defined in
signoff/crossings/crossings.toml (which includes the sign-off configuration), and every run used
the extracted write column with the other blocks on the schematic, as in sign-off, at one nominal
sample (`--samples 0`).

The runs were made by `make crossings` (scripts/run_crossings.sh) on commit 4d37c0a plus the
pass-gate voltage lines of the nbl_trim deck, on 2026-12-24 between 03:40 and 04:05 UTC. Each run is
`signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0`, and its log is
build/crossings/BENCH.CORNER.log.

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

| Crossing | Code 0 | Code 1 | Code 2 | Code 3 | Pass gate, code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|---|---|
| ss_high_cold | -132.4 mV | -196.3 mV | -260.7 mV | -325.7 mV | 2.146 V | 2.211 V | 2.276 V |
| ff_low_hot | -95.4 mV | -141.3 mV | -187.6 mV | -233.2 mV | 1.641 V | 1.688 V | 1.733 V |
| sf_low_hot | -98.1 mV | -144.2 mV | -191.3 mV | -236.4 mV | 1.644 V | 1.691 V | 1.736 V |
| ff_mim_high | -117.0 mV | -175.2 mV | -232.7 mV | -291.1 mV | 2.125 V | 2.183 V | 2.241 V |
| ss_mim_low | -102.4 mV | -151.6 mV | -201.2 mV | -250.0 mV | 1.652 V | 1.701 V | 1.750 V |

At the default code 1 every crossing holds the level rows of the specification: at most -120 mV
at 1.5 V (worst -141.3 mV, ff_low_hot) and never below -250 mV at 1.95 V (worst -196.3 mV,
ss_high_cold), with the pass gate within 2.2 V (2.146 V). Codes 2 and 3 at 1.95 V 0 C on a slow
die reach -261 and -326 mV, 2.21 and 2.28 V across the pass gate, as the plan expected. Those
codes are meant for dies that fail code 1 at the low end of the supply, and the datasheet will
give them.

## Cell and read path

| Crossing | Write margin, nominal | Level in that run | Far cell flip after WL | Read SNM, half-selected | Access time, 0 and 70 C |
|---|---|---|---|---|---|
| ss_high_cold | 1121 mV | -198.1 mV | 0.096 ns | 442 mV | 2.84, 2.85 ns |
| ff_low_hot | 866 mV | -142.3 mV | 0.097 ns | 287 mV | 2.88, 2.88 ns |
| sf_low_hot | 679 mV | -145.3 mV | 0.148 ns | 369 mV | 2.95, 2.95 ns |
| ff_mim_high | 1243 mV | -176.5 mV | 0.065 ns | 336 mV | see below |
| ss_mim_low | 751 mV | -152.3 mV | 0.177 ns | 354 mV | see below |

The write margin and read SNM here are single nominal samples, so they are compared with the
mean of the mismatch rows, not with the limits, which apply to mean minus 3 sigma. No block stopped
working at any crossing and no row was missed, so no new row was added.
