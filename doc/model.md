# NBL and write-fail model

The model gives the NBL level on the written bitline and the probability that a cell write fails,
against supply and trim code, at the corner it is run at. It is the `model` command bench of the
sign-off configuration (`python3 -m model`, package model/). At each corner it simulates short
block runs of the extracted write column and of the bitcell through the sign-off header, takes the
parameters of its equations from them, and runs the column bench of nbl_trim to compare its levels
with the transistors. It reads no other bench's results and writes only in its run folder.

The decks include $SIGNOFF_HEADER (the kit's continuous models at the corner, the temperature and
`vdd`) and $SIGNOFF_NETLIST, which for this bench holds only the write column, as Magic extracts it
(capacitance only). The column control, row decoder, far-row load, sense amplifiers and bitcell are
the schematics under spice/, as in the macro's own benches. Every run is one ngspice thread.

## NBL level

The fire swing V_FH of the enabled units couples onto NVSS against its total capacitance C_t, NVSS
drains into the eight written cells through their drivers while the fire node falls, and the
drivers and cells divide the NVSS level onto the bitline:

    V_NBL   = k_div * (V_start - V_FH * (C0 + code * Cu) / C_t * k_decay)
    k_decay = (tau / t_f) * (1 - exp(-t_f / tau)),   tau = C_t * R_nvss,   R_nvss = R_cells / k_div

C0 is 2 units and Cu is 1 unit, as designed, so a trim slip in the netlist shows up as a model
error. Assist off is V_NBL = 0. The equation of the Terneg architecture note ("NBL generator")
is changed in three places, because the block runs showed that the circuit needs it:

- V_start is NVSS when the fire node starts to fall, -5.5 to 18 mV over the corners at their own
  supply. The written bitlines are still emptying through the NVSS clamp as it opens, and the fire
  driver's gate kicks the fire node, and NVSS with it, just before the fall. At ff NVSS is already
  a few millivolts below ground at that instant.
- NVSS drains through the drivers as well as the cells, so tau takes R_nvss, which is
  R_cells / k_div (about 8 % above R_cells), not R_cells.
- V_FH is the fire node's top at the start of its fall. The nbl bench reads fire_high_mv where the
  driver's gate crosses half the supply, which can be after the fall has begun at a fast corner.
- The NVSS run holds the cells in their written state. At low supply the written cell has not
  finished flipping when the fire falls: its storage node on the written side is low, but the other
  node, raised by the long pull-up, has not yet crossed half the supply, so the written side's
  pull-down is still off and the storage node follows the bitline below ground. Such a cell drains
  NVSS hardly at all, and the model then takes k_decay = k_div = 1. The fire run records the far
  cell's rising node for this (at tt with the resized generator, the flip finishes after the fire
  below about 1.25 V). Without this rule the model read 33.5 mV short of the column at 1.2 V tt
  (model bench at tt, extracted write column, 2026-12-24 16:39 UTC); with it the largest
  difference over the supply grid at tt is 10.2 mV, at 1.1 V (the same bench, 16:56 UTC).

| Parameter | Block run | Measurement |
|---|---|---|
| V_FH, V_start, t_f | fire run: the nbl_trim column without sense amplifiers, one write at code 1, at each block supply | fire node (`xcolumn.fire0a`) at the last local maximum before its fall; NVSS at that instant; t_f = (t10 - t90) / 0.8, the fall of a linear ramp with the same 10 to 90 % time |
| C_t | NVSS run: write column and far-row load held in the written state after the fire (DIN = 0, A0 = 0, wordline high, fire drivers on, NVSS clamp off) | 1 V AC at 10 MHz on NVSS, C_t = Im(Y) / omega |
| C_unit | one cap_mim_m3_1 of the units' size, read from the simulated netlist (all units must be one size), in the same deck | the same AC reading |
| C_fixed | none | C_t minus the MIM units with one plate on NVSS, counted in the extracted netlist (11: five coupling and six ballast units; the four dummies have both plates on NVSS) |
| R_nvss, R_cells, k_div | NVSS run, DC sweep of NVSS from 0 to -0.4 V in 0.1 V steps | current and far-row bitline (`xload.bl14_s3`) read at the NVSS level the equation gives, found by four substitutions |

The block supplies are 1.0 to 1.25 V in 50 mV steps, then 1.35, 1.5, 1.65, 1.8 and 1.95 V, so the
corner's own supply is always one of them and the grid reaches the lowest supply at which the
column fires. The fire run stops at 3 ns at 1.4 V and above, and at 5 ns below, so that a fire
started before WREN falls at 4.5 ns finishes in the run. A fire whose driver switches after 4.5 ns
counts as none, and the level table gives V_NBL = 0 there and at every table supply below; one
that switches after the wordline falls at 4 ns still takes the bitline below ground, and the level
table follows it, but the write-fail table takes the assist as absent there. Between block
supplies the level is interpolated linearly in supply. The table reaches down to 0.9 V, below the
lowest block supply, with the assist taken as absent there, because that is where a cell write at
sf starts to fail at about 1/256.

Over the block supplies at tt, the model's code 1 level is held against the written bitline of
its own fire run (row model_nbl_agreement_supply, at most 25 mV, tt only). At the other corners
the same figure is printed but not held: at ss 1.0 V the bitline has not even been pulled to
ground by the end of the run (+60.7 mV), so there is no write to compare, and the figure reads
60.7 mV (model bench at ss in `make datasheet`, 2026-12-24 17:21 UTC); at sf it is 7.0 mV.

The transistor levels come from the column bench of nbl_trim (decoder, column control, extracted
write column, far-row load, sense amplifiers) at the same corner. To keep the bench to about one
CPU minute, each code's 10 ns cycle of the nbl_trim stimulus is run alone for 3.5 ns from the
operating point, with the far-row cells preset to the data of the cycle before (1 mA into one
storage node for 50 ps, released long before the wordline). The level is the minimum of the written
bitline at the far-row cell, as in nbl_trim, and the run fails if that minimum falls in the last
0.5 ns. At tt this gives -113.80, -165.20, -221.15 and -272.84 mV for codes 0 to 3 (model bench,
2026-12-24 16:56 UTC), against -113.30, -165.72, -221.77 and -272.93 mV from the whole nbl_trim deck
(`signoff sim signoff/terneg.toml nbl_trim --corner tt`, 2026-12-24 at 16:39 UTC, extracted write
column), within 0.7 mV.

## Write-fail probability

A write fails when the written cell's wordline-sweep write margin is below zero. The margin is
taken as normal at each corner:

    P_fail(VDD, code) = Phi(-mu(VDD, V_NBL(VDD, code)) / sigma)

P_fail is per cell write in one direction. The cell is symmetric, so the other direction is taken
as equal.

- mu is the margin of the nominal bitcell alone, swept as the write_margin bench sweeps its margin
  cell: BL held at the level and BLB at the supply through 100 ohm, the cell starting with Q high,
  the wordline swept in 5 mV steps, margin = VDD minus the wordline at which Q falls through
  VDD / 2. The grid is 1.0 to 1.9 V in 0.1 V steps and 1.95 V, by 0 to -0.45 V in 50 mV steps,
  interpolated bilinearly. The sweep runs from -0.4 V to 0.5 V above the supply, so a cell that
  will not write gives a negative margin, and a cell that a fast, hot pass gate writes with its
  wordline grounded (fs, 1.0 V, -0.45 V) still gives a flip point.
- sigma comes from each device's threshold sensitivity and each geometry's effective threshold
  sigma, combined in quadrature over the six devices. A sensitivity is the central difference of
  the margin for a 25 mV shift from a 0 V source in series with that device's gate (2 mV sweep
  steps), at 1.5 V with the model's code 1 level on the bitline. The same sigma is used at every
  supply and code.
- The effective threshold sigma is the spread of equivalent gate offsets over 200 instances of each
  geometry in one DC run, every instance its own mismatch draw. A common source in series with all
  gates is swept over +/-0.3 V, and each instance's offset is the shift at which its current equals
  the median instance's at zero, interpolated in log current. Each geometry is biased at the
  terminal voltages that its device with the most gate drive has just before the nominal cell
  flips (pass gate on the BL side, pull-down on the BLB side, pull-up on the BL side).

The header holds the kit's mismatch off (`MC_MM_SWITCH=0`). The mismatch deck switches it on with
`.param MC_MM_SWITCH=1` after the header, since ngspice takes the last definition of a parameter.
ngspice takes the first `.option seed`, which is the header's, so the draws follow signoff's fixed
seed (1 in a run without samples) and a second seed line in the deck would be ignored.

In these continuous models the mismatch of nfet_01v8 and pfet_01v8 is a delvto alone: the tox line
is commented out and there is no voff term. For the NMOS the draw, the matching coefficient over
sqrt(W L), is scaled by geometry factors as well. At 0.42/0.15 the coefficient alone gives 13.4 mV
and the factors (1.42 x 1.55 x 1.89) bring delvto to about 55 mV, and the run measures about 61 mV
as an equivalent gate offset at the pass gate's bias. The PMOS draw is not scaled, and the pull-up
(0.42/0.5) measures 13 mV against 12.8 mV from its coefficient. So the pass gate's effective sigma
in this kit is well above the 23 mV that the design review expected (case C9), and close to the
55 mV that the architecture note first assumed.

### Export for the die model

Every run writes p_fail_table.json in its run folder. `python3 -m model --table FILE` also writes it
to FILE, but the bench's command under signoff has no such argument, and the run folder is the only
place a bench may write there. The table holds the corner, the command and date that made it, the
supply grid (0.9 to 1.95 V in 50 mV steps), P_fail, mu and the NBL level for assist off and codes 0
to 3 at each supply, and sigma. The recorded table in tests/cases/model_table_sf.json was made by
`signoff sim signoff/terneg.toml model --corner sf --samples 0` within `make datasheet` on
2026-12-24 at 17:23 UTC (resized generator) and copied from build/datasheet/model_sf.json. It must be made again in the same way
whenever the write column, the bitcell or the model changes.

## Results

Each corner's figures come from the model bench of the full sign-off run of commit 47a7e55
(`.ci/run` on a fresh clone with an empty HOME, 2026-12-24, from 18:18 UTC), with the write column
extracted and the other blocks on the schematic. All figures are the model's, except the column
levels, which are the transistors' (column bench). The CPU time is that of the ngspice runs, about
2 s more for Python, with eight runs sharing 8 cores.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| nbl_error_mv (limit 25) | 3.9 | 1.6 | 14.4 | 3.8 | 7.3 |
| worst code | 1 | 2 | 2 | 2 | 3 |
| model, codes 0 to 3 (mV) | -116.8, -169.1, -221.4, -273.6 | -103.3, -153.9, -204.4, -254.5 | -101.1, -150.4, -199.6, -248.8 | -87.9, -129.0, -170.1, -211.0 | -130.4, -193.1, -255.8, -317.3 |
| column, codes 0 to 3 (mV) | -113.8, -165.2, -221.2, -272.8 | -104.8, -153.4, -205.9, -253.8 | -111.7, -160.5, -214.0, -263.1 | -89.5, -129.4, -173.9, -213.2 | -128.8, -188.2, -251.7, -310.1 |
| V_FH (mV) | 1662 | 1522 | 1841 | 1505 | 1818 |
| V_start (mV) | -13.3 | -1.4 | -2.9 | -5.5 | -5.4 |
| C_t, C_fixed, C_unit (fF) | 487, 269, 19.8 | 539, 280, 23.5 | 442, 259, 16.6 | 470, 287, 16.6 | 511, 252, 23.5 |
| R_cells, R_nvss (ohm) | 404, 435 | 539, 575 | 370, 402 | 507, 542 | 397, 430 |
| k_div | 0.927 | 0.936 | 0.922 | 0.934 | 0.923 |
| t_f, tau (ps) | 80, 212 | 128, 310 | 97, 177 | 98, 255 | 94, 220 |
| k_decay | 0.832 | 0.819 | 0.771 | 0.831 | 0.813 |
| lowest block supply that fires; in time (V) | 1.05; 1.1 | 1.2; 1.2 | 1.0; 1.0 | 1.1; 1.15 | 1.05; 1.05 |
| grid difference, printed, held at tt only (mV at V) | 10.2 at 1.1 | 60.7 at 1.0 | 10.2 at 1.95 | 7.0 at 1.05 | 26.4 at 1.5 |
| effective sigma: pass, down, up (mV) | 61.4, 26.6, 13.4 | 61.2, 26.5, 13.3 | 61.5, 26.4, 13.5 | 62.1, 26.6, 13.0 | 60.6, 26.5, 13.8 |
| margin per volt: pass, BL-side up | -0.92, 0.28 | -0.92, 0.32 | -0.92, 0.28 | -0.92, 0.28 | -0.98, 0.31 |
| sigma at 1.5 V code 1; at 1.0 V off (mV) | 57.0; 57.3 | 56.8; 57.2 | 57.2; 55.1 | 57.6; 55.7 | 59.6; 56.6 |
| mu at 1.5 V: off, code 1 (mV) | 639, 805 | 569, 754 | 704, 852 | 499, 649 | 784, 1015 |
| log10 P_fail at 1.5 V: off, 0, 1, 2, 3 | -28.8, -39.2, -44.9, -51.2, -58.1 | -23.2, -33.8, -39.8, -46.3, -53.9 | -34.4, -44.7, -49.7, -55.1, -61.2 | -17.6, -25.0, -29.0, -33.4, -38.2 | -39.2, -54.9, -64.7, -75.8, -88.1 |
| CPU time of the simulations (s) | 147 | 132 | 147 | 143 | 150 |

The model is within 14.4 mV of the transistors at every corner and code (ff, code 2). With the
smaller C_t of the resized generator the decay factor k_decay is 0.77 to 0.83 (0.90 to 0.91 with
the first generator), so the drain during the fall matters more. At ff the model reads 10.1 to
14.4 mV less negative than the column at every code, and its decay is largest there (t_f / tau
0.55), which points at the drain term; at fs it reads 1.6 to 7.3 mV more negative. We have not
traced either to a part of the circuit; both stay inside the limit, so the equation has no
further term.

The supply-grid difference is held at tt only. At ss 1.0 V the written bitline has not been pulled
to ground by the end of the run, so there is no level to compare; at fs the 26.4 mV at 1.5 V is
the run of the model's fire deck at 1.5 V against its own bitline, outside the row.

At sf the write fails with probability 7.5e-4 a cell at 1.0 V with the assist off, and the fire
comes in time only from 1.15 V. So where P_fail is about 1/256 a cell (0.93 V in the recorded
table), the codes give no assist at all, and at 1.25 V and above even assist off fails less than
5e-9 a cell. The sequencer's drawn dies therefore either pass at every setting or fail at every
setting, and its constructed dies cover the dies that need a code (tests/sequencer).

## Sigma against the write_margin row

The write_margin row and the model bench of the same sign-off run (30 fixed seeds at each corner)
give, from the row's 30 per-sample margins:

| Corner | Row mean | Row sigma | Row mean - 3 sigma | Model mu, 1.5 V code 1 | Model sigma |
|---|---|---|---|---|---|
| ss | 739.3 mV | 55.4 mV | 573.2 mV | 754.1 mV | 56.8 mV |
| sf | 636.3 mV | 53.8 mV | 475.0 mV | 648.9 mV | 57.6 mV |

The sign-off table lists the mean plus 3 sigma beside the mean minus 3 sigma (905.4 and 573.2 mV
at ss), not the mean.

The model's mean is 12.6 to 14.8 mV above the row's, 1.2 to 1.5 standard errors of a 30-sample
mean (about 10 mV). Each sample applies its own transistor level (-151.9 mV at ss, -128.6 mV at sf on
average), within 2 mV of the model's code 1 level, so the bitline level is not the reason. The
first generator gave within 4 mV with the same cell; the resized generator's level decays faster after
the fire, and the row's sweep applies the level that the written bitline holds, which we have not
compared with the model's static level in the sweep.

The model's sigma is 3 to 7 % above the row's. The sensitivities are slopes at the nominal cell,
while the pass gate's effective sigma is about 60 mV, so a linear sum is only an estimate where the
margin bends over that range. The effective sigma is read at one bias, the flip point, while a
device sees a range of biases during the sweep. And 30 samples pin a sigma only to about 13 % (one
standard error), so the difference is within what the row itself can tell. The row also varies the
generator's devices, but its NBL level moves by only 2.5 mV (ss) and 2.6 mV (sf) sigma over the
samples.

## Trim fault

With tests/faults/trim_segments_swapped.patch applied (the one-unit and two-unit segments swap
their enables), the fault's model run in the same sign-off run gives nbl_error_mv from 45.6 mV (sf)
to 65.0 mV (fs), 57.1 mV at tt (limit 25). At tt the column reads -113.8, -220.4, -165.7 and
-272.8 mV for codes 0 to 3, while the model keeps its designed units and reads -118.1, -170.5,
-222.9 and -275.3 mV, so the model row fails on the slip. The model's own levels move by a few
millivolts too, because its fire run at code 1 now fires four units.

## What is not covered

- Sigma is taken at 1.5 V and code 1 and used at every supply and code. At 1.0 V with the assist
  off it differs by less than 4 % at every corner run.
- The generator's own mismatch is not in P_fail, and neither is the decay of the level during the
  write; the margin is static, with the bitline held at the peak level.
- Below 1.0 V the table has no block run and takes the assist as absent. With the fixed phase
  table the fire already misses the wordline at 1.0 V at every corner but ff.
