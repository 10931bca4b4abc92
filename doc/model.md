# NBL and write-fail model

The model gives the NBL level on the written bitline and the probability that a cell write fails,
against supply and trim code, at the corner it is run at. It is the `model` command bench of the
sign-off configuration (`python3 -m model`, package model/). At each corner it simulates short
block runs of the NBL generator without the array's cells, of the write column held in its written
state and of the bitcell, through the sign-off header, and takes the parameters of its equations
from them. It then holds its levels against column writes, which it never reads for a parameter.
It reads no other bench's results and writes only in its run folder.

The decks include $SIGNOFF_HEADER (the kit's continuous models at the corner, the temperature and
`vdd`) and $SIGNOFF_NETLIST, which for this bench holds only the write column, as Magic extracts it
(capacitance only). The column control, row decoder, far-row load and bitcell are the schematics
under spice/, as in the macro's own benches. Every run is one ngspice thread.

## NBL level

The fire swing V_FH of the enabled units couples onto NVSS against its total capacitance C_t, NVSS
drains into the eight written cells through their drivers while the fire node falls, and the
drivers and cells divide the NVSS level onto the bitline:

    V_NBL   = k_div * (V_start - V_FH * (C0 + code * Cu) / C_t * k_decay)
    k_decay = (tau / t_f) * (1 - exp(-t_f / tau)),   tau = C_t * R_nvss,   R_nvss = R_cells / k_div
    V_start = (V_90 + 0.1 * V_FH * C_g / C_t) * exp(-t_held / tau)

C0 is 2 units and Cu is 1 unit, as designed, so a trim slip in the netlist shows up as a model
error. Assist off is V_NBL = 0. The equation of the Terneg architecture note ("NBL generator")
is changed in three places, because the block runs showed that the circuit needs it:

- V_start is the offset on NVSS when the fire node starts to fall. As the NVSS clamp lets go, its
  falling gate pulls NVSS below ground (17 to 40 mV over the corners at their own supply, in the
  generator run), and the written cells drain that offset until the fire falls. The generator run
  has no cells, so the offset is read there at the 90 % point of the fall (V_90), less what the
  first tenth of the fall has coupled through the generator's own three units (C_g, code 1), and
  drained with tau for t_held, the time from the clamp gate's fall through half the supply to the
  90 % point.
- NVSS drains through the drivers as well as the cells, so tau takes R_nvss, which is
  R_cells / k_div (about 8 % above R_cells), not R_cells.
- V_FH is the fire node's top at the start of its fall. The nbl bench reads fire_high_mv where the
  driver's gate crosses half the supply, which can be after the fall has begun at a fast corner.
  Near the clamp knee (ff and sf at 1.95 V) the node droops from the end of the charge pulse, so
  its top comes before the clamp lets go. NVSS at the top then misses the release's offset, which
  is why the offset is read at the 90 % point.

| Parameter | Block run | Measurement |
|---|---|---|
| V_FH, V_90, t_held, t_f | generator run: the nbl_trim column without the far row's cells and the sense amplifiers, one write at code 1 at each block supply | fire node (`xcolumn.fire0a`) at the last local maximum before its fall; NVSS at the fall's 90 % point; the clamp gate (`clamp_g`) through half the supply; t_f = (t10 - t90) / 0.8, the fall of a linear ramp with the same 10 to 90 % time |
| C_t | NVSS run: write column and far-row load held in the written state after the fire (DIN = 0, A0 = 0, wordline high, fire drivers on, NVSS clamp off) | 1 V AC at 10 MHz on NVSS, C_t = Im(Y) / omega |
| C_unit | one cap_mim_m3_1 of the units' size, read from the simulated netlist (all units must be one size), in the same deck | the same AC reading |
| C_fixed | none | C_t minus the MIM units with one plate on NVSS, counted in the extracted netlist (7: five coupling and two ballast units; the four dummies have both plates on NVSS) |
| R_nvss, R_cells, k_div | NVSS run, DC sweep of NVSS from 0 to -0.6 V in 0.1 V steps | current and far-row bitline (`xload.bl14_s3`) read at the NVSS level the equation gives, found by four substitutions |

The generator run is the nbl_trim bench's own circuit lines (decoder, column control, extracted
write column, replica wordline return), so it follows any change to the column control without an
edit. Its load is the column load with the far row's sixteen cells taken out: the bitline and
wordline wires, the other rows' pass gates and the replica row stay. So the written bitlines load
the generator with their capacitance but drain nothing, and the NVSS run brings in the cells.

The block supplies are 1.0 to 1.25 V in 50 mV steps, then 1.35, 1.5, 1.65, 1.8 and 1.95 V, so the
corner's own supply is always one of them and the grid reaches the lowest supply at which the
column fires. The generator run stops at 3 ns at 1.4 V and above, and at 5 ns below, so that a fire
started before WREN falls at 4.5 ns finishes in the run. A 3 ns run without a fire fails, because
a later fire would be missed. A fire whose driver switches after 4.5 ns counts as none, and the level
table gives V_NBL = 0 there and at every table supply below; one that switches after the wordline
falls at 4 ns still takes the bitline below ground, and the level table follows it, but the
write-fail table takes the assist as absent there. Between block supplies the level is
interpolated linearly in supply. The table reaches down to 0.9 V, below the lowest block supply,
with the assist taken as absent there, because that is where a cell write at sf starts to fail at
about 1/256.

## Transistor levels

The model's levels are held against column writes: the nbl_trim bench's column (decoder, column
control, extracted write column, far-row load) without its sense amplifiers, which only load the
data lines that a write keeps shut. Each write is one code's 10 ns cycle of the nbl_trim stimulus,
run alone from the operating point with the far-row cells preset to the data of the cycle before.
It runs until 0.8 ns after the generator's fire at its supply, or as long as the generator run
where the generator did not fire within the write. The level is the minimum of the written bitline
at the far-row cell, as in nbl_trim, and a write that fired fails if that minimum falls in its last
0.3 ns (over the five corners it came at least 0.37 ns before the end). The corner's own supply takes every code at nbl_trim's 10 ps step, and every other grid
supply takes code 1 at 20 ps.

| Row | Limit | Corners | Figure |
|---|---|---|---|
| model_nbl_agreement | at most 25 mV | all five | largest difference over codes 0 to 3 at the corner's own supply (`nbl_error_mv`) |
| model_nbl_agreement_supply | at most 25 mV | tt | largest difference at code 1 over the block supplies, the model zero where the generator did not fire within the write (`nbl_error_grid_mv`) |

A preset pushes 1 mA into the high storage node of each far-row cell for 50 ps and lets go at
0.1 ns. It must never pull the low node: below ground, that node turns its pass gate on, and the
precharge ends 0.1 ns into the run, before it has restored the bitline pair. The earlier presets
did pull it, and this is where the model parted from the column by 33 mV at 1.2 V tt. In the old
fire run reduced to its 1.2 V write (the deck of commit 5454ec3 with the header of its model run
at tt, extracted write column, plain ngspice, 2026-12-24 23:19 UTC), the pulled node sat at
-0.80 V at the operating point, BLB14 at -0.29 V and BL14 at 1.02 V through the equaliser, and
BLB14 was at 0.15 V when the wordline rose. The written cell then flipped on its long pull-up
alone, 0.71 ns after the fire, and the bitline reached -136.3 mV. The same write with the
high node pushed and nothing pulled (23:19 UTC) held both lines at 1.2 V, flipped 0.82 ns before
the fire and reached -109.76 mV, against -109.80 mV in the first three cycles of the whole
nbl_trim deck at 1.2 V (23:18 UTC). The old fire run's late flip was also what its flip rule
(drain and divider dropped where the flip ends after the fire) had been fitted to, so the rule is
gone. With the new presets the column reads -113.89, -165.49, -221.36 and -273.30 mV at tt 1.8 V
for codes 0 to 3, against -113.30, -165.72, -221.77 and -272.93 mV from the whole nbl_trim deck
(2026-12-24 16:39 UTC), within 0.6 mV.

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
2026-12-25 at 08:42 UTC (drawn cell, two ballast units, write replica) and copied from
build/datasheet/model_sf.json. It must be made again in the same way whenever the write column,
the bitcell or the model changes. It gives P_fail with the assist off at sf 1.0 V as 4.7e-4 a
cell and sigma as 55.3 mV, and 1e-19.0 with the assist off and 1e-32.5 at code 1 at 1.5 V.

## Results

Each corner's figures come from one model run on commit a940008 (`signoff sim
signoff/terneg.toml model --corner C --samples 0`, 2026-12-24: tt from 23:50 UTC, ss and ff from
23:52 UTC, sf and fs from 23:54 UTC, two runs at a time on an 8-core machine shared with other
work), with the write column extracted and the other blocks on the schematic. All figures are the
model's, except the column levels and the grid difference, which compare with the transistors
(column writes). The CPU time is that of the ngspice runs (cpu_seconds.txt), about 2 s more for
Python.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| nbl_error_mv (limit 25) | 4.0 | 3.7 | 9.6 | 2.7 | 8.0 |
| worst code | 1 | 1 | 3 | 1 | 3 |
| model, codes 0 to 3 (mV) | -117.5, -169.5, -221.5, -273.4 | -106.9, -157.3, -207.6, -257.6 | -107.6, -156.5, -205.3, -254.0 | -91.4, -132.3, -173.2, -213.8 | -132.0, -194.7, -257.3, -318.6 |
| column, codes 0 to 3 (mV) | -113.9, -165.5, -221.4, -273.3 | -104.9, -153.6, -206.1, -254.1 | -111.8, -160.8, -214.2, -263.6 | -89.6, -129.6, -174.1, -213.6 | -129.0, -188.7, -252.0, -310.6 |
| grid difference, held at tt only (mV at V) | 7.1 at 1.0 | 75.4 at 1.0 | 4.3 at 1.95 | 7.3 at 1.05 | 17.0 at 1.0 |
| grid difference where the generator fires (mV at V) | 4.0 at 1.8 | 5.5 at 1.65 | 4.3 at 1.95 | 4.1 at 1.1 | 9.1 at 1.05 |
| V_FH (mV) | 1655 | 1516 | 1841 | 1499 | 1817 |
| NVSS offset alone, drained (mV) | -40.0, -14.3 | -21.9, -5.2 | -21.5, -10.9 | -29.7, -9.1 | -17.1, -7.2 |
| t_held (ps) | 219 | 446 | 121 | 301 | 190 |
| C_t, C_fixed, C_unit (fF) | 487, 269, 19.8 | 539, 280, 23.5 | 442, 259, 16.6 | 470, 287, 16.6 | 511, 252, 23.5 |
| R_cells, R_nvss (ohm) | 404, 435 | 538, 575 | 370, 402 | 506, 542 | 397, 430 |
| k_div | 0.927 | 0.936 | 0.922 | 0.934 | 0.923 |
| t_f, tau (ps) | 80, 212 | 127, 310 | 100, 177 | 96, 254 | 94, 220 |
| k_decay | 0.833 | 0.821 | 0.764 | 0.833 | 0.813 |
| lowest block supply that fires; in time (V) | 1.05; 1.1 | 1.2; 1.2 | 1.0; 1.0 | 1.1; 1.15 | 1.05; 1.05 |
| effective sigma: pass, down, up (mV) | 61.4, 26.6, 13.4 | 61.2, 26.5, 13.3 | 61.5, 26.5, 13.5 | 62.2, 26.6, 13.0 | 60.7, 26.6, 13.8 |
| margin per volt: pass, BL-side up | -0.92, 0.28 | -0.92, 0.32 | -0.88, 0.28 | -0.88, 0.28 | -0.96, 0.31 |
| sigma at 1.5 V code 1; at 1.0 V off (mV) | 57.2; 57.3 | 56.8; 57.2 | 54.7; 55.1 | 55.3; 55.7 | 58.4; 56.6 |
| mu at 1.5 V: off, code 1 (mV) | 639, 807 | 569, 758 | 704, 853 | 499, 653 | 784, 963 |
| log10 P_fail at 1.5 V: off, 0, 1, 2, 3 | -28.6, -39.1, -44.8, -51.0, -57.8 | -23.2, -34.2, -40.2, -46.8, -54.4 | -37.5, -49.0, -54.4, -60.3, -67.0 | -19.1, -27.4, -31.8, -36.6, -41.8 | -40.7, -53.6, -60.7, -68.5, -77.1 |
| CPU time of the simulations (s) | 122 | 123 | 102 | 124 | 112 |

The model is within 9.6 mV of the transistors at every corner and code (ff, code 3). At code 1 it
is within 9.1 mV wherever the generator fires, over the whole grid at every corner (4.0 mV at
tt). Its error still grows with the code at ff and fs (ff 4.2 to 9.6 mV less negative than the
column from code 0 to 3, fs 3.0 to 8.0 mV more negative), which points at the drain term. We have
not traced it further.

Where the generator does not fire within the write, the model takes the assist as absent, and the
grid difference is the column's own bitline there. At tt 1.0 V the column reaches -7.1 mV as the
clamp lets go (4.33 ns in the generator run) with no fire before WREN falls, and at fs 1.0 V
-17.0 mV, where the clamp lets go at 3.61 ns and the fire driver starts to switch only at 4.83 ns,
after WREN has fallen. At ss 1.0 V the bitline has not
even been pulled to ground by the end of the write (+75.4 mV), and at ss 1.15 V a fire after WREN
falls takes it to -37.7 mV. The grid row is held at tt only, so these stand as printed figures.

The CPU time depends on what else the machine is running: the margin, sensitivity and mismatch
decks, which did not change, took 19.0 s in one run and 23.8 s in another at the same time. The
old model (commit 5454ec3) and this one, started together at tt, took 132.0 and 122.0 s of ngspice
CPU (23:50 UTC). The generator run (44.4 s) costs less than the old fire run (58.6 s), because it
has no cells, and the column writes (45.1 s against 40.9 s) each stop 0.8 ns after the fire. With
the writes stopping 1.2 ns after the fire, a first pair of runs took 117.5 s (old) and 128.6 s
(23:46 UTC), which is why the window was cut.

At sf the write fails with probability 4.7e-4 a cell at 1.0 V with the assist off, and the fire
comes in time only from 1.15 V. So where P_fail is about 1/256 a cell (about 0.92 V in this run,
0.93 V in the recorded table), the codes give no assist at all, and at 1.25 V and above even
assist off fails less than 5e-9 a cell. The sequencer's drawn dies therefore either pass at every
setting or fail at every setting, and its constructed dies cover the dies that need a code
(tests/sequencer).

The sigma at ff, sf and fs is 1.2 to 2.5 mV below the run of commit 47a7e55 (57.2, 57.6 and 59.6
mV), because the pass gate's margin per volt moved from -0.92 to -0.88 at ff and sf. The
sensitivities are central differences of margins read at 2 mV wordline steps over a 50 mV shift,
so each is resolved only to about 0.04, and the few millivolts by which the code 1 level at 1.5 V
moved are enough to step one.

With the write replica in the column control (commit 7b2f9f8), the full sign-off run
(`.ci/run`, 2026-12-25 from 02:05 UTC) gives:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| nbl_error_mv (limit 25) | 4.4 | 3.8 | 4.9 | 2.4 | 6.3 |
| worst code | 1 | 1 | 2 | 1 | 3 |
| grid difference, held at tt only (mV at V) | 7.0 at 1.0 | 213.5 at 1.0 | 3.2 at 1.35 | 8.2 at 1.05 | 15.7 at 1.05 |
| CPU time of the simulations (s) | 102 | 118 | 94 | 106 | 103 |

The ss grid figure is at 1.0 V, where the generator does not fire within the write and the model
gives zero; the column's bitline at that supply was not traced in this run. The grid row is held
at tt alone.

### On the drawn cell

With the drawn cell extracted in every macro bench, two ballast units and the data-line phase, one
model run a corner (`signoff sim signoff/terneg.toml model --corner C --samples 0 -j 1`, the five
started together on 2026-12-25 at 09:03 UTC on the netlists of commit eec7dc0, beside a
three-thread weak-cell run) gives the following. The figures are the model's, but for the column
levels and the grid differences, which compare with the transistors.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| nbl_error_mv (limit 25) | 5.5 | 6.1 | 9.4 | 3.5 | 12.4 |
| worst code | 1 | 3 | 2 | 1 | 3 |
| model, codes 0 to 3 (mV) | -125.4, -181.5, -237.5, -293.5 | -116.5, -171.8, -226.8, -281.6 | -114.6, -166.8, -218.9, -271.0 | -95.7, -138.6, -181.7, -224.4 | -145.5, -214.8, -283.7, -350.5 |
| column, codes 0 to 3 (mV) | -122.0, -176.0, -237.5, -291.8 | -114.0, -166.5, -224.9, -275.5 | -117.9, -169.4, -228.3, -277.2 | -94.4, -135.2, -183.2, -223.7 | -141.9, -206.0, -276.4, -338.1 |
| grid difference, held at tt only (mV at V) | 13.6 at 1.05 | 205.7 at 1.0 | 6.7 at 1.0 | 7.7 at 1.05 | 10.4 at 1.65 |
| grid difference where the generator fires (mV at V) | 13.6 at 1.05 | 9.1 at 1.8 | 6.7 at 1.0 | 7.4 at 1.8 | 10.4 at 1.65 |
| V_FH (mV) | 1661 | 1519 | 1845 | 1503 | 1826 |
| C_t, C_fixed, C_unit (fF) | 443, 304, 19.8 | 479, 315, 23.5 | 408, 292, 16.6 | 438, 321, 16.6 | 450, 286, 23.5 |
| lowest block supply that fires; in time (V) | 1.05; 1.1 | 1.2; 1.2 | 1.0; 1.0 | 1.1; 1.15 | 1.05; 1.1 |
| sigma at 1.5 V code 1; at 1.0 V off (mV) | 55.3; 57.3 | 56.8; 57.2 | 57.1; 55.0 | 55.3; 55.7 | 58.9; 56.6 |
| mu at 1.5 V: off, code 1 (mV) | 639, 820 | 569, 776 | 704, 861 | 499, 660 | 784, 984 |
| log10 P_fail at 1.5 V: off, 0, 1, 2, 3 | -30.5, -42.7, -49.4, -56.7, -64.9 | -23.2, -35.3, -42.0, -49.6, -58.5 | -34.5, -45.6, -50.9, -56.9, -63.5 | -19.0, -27.8, -32.5, -37.6, -43.3 | -40.0, -54.3, -62.3, -71.1, -80.9 |
| CPU time of the simulations (s) | 139 | 137 | 117 | 132 | 127 |

The model is within 12.4 mV of the transistors at every corner and code (fs, code 3), and within
5.5 mV at tt. The grid row at tt (model_nbl_agreement_supply, 13.6 mV against 25) is set at
1.05 V, the lowest supply at which the generator fires at tt, but not in time (model -99.4 mV,
column -113.0 mV); from 1.1 V it is within 5 mV. C_t is 32 to 61 fF below the run of commit a940008
above: four ballast units (66 to 94 fF, four times C_unit) went, and the eight written bitlines
of the drawn cell took back only part of that. At ss 1.0 V
the column's bitline is still +205.7 mV at the end of the write, as in the sign-off run above
(213.5 mV), where the model gives zero; the grid row is held at tt alone. The trim-fault and
sigma sections below were not rerun on the drawn cell.

## Sigma against the write_margin row

The write_margin row and the model bench of the full sign-off run of commit 47a7e55 (30 fixed
seeds at each corner, the model before its generator run) give, from the row's 30 per-sample
margins:

| Corner | Row mean | Row sigma | Row mean - 3 sigma | Model mu, 1.5 V code 1 | Model sigma |
|---|---|---|---|---|---|
| ss | 739.3 mV | 55.4 mV | 573.2 mV | 754.1 mV | 56.8 mV |
| sf | 636.3 mV | 53.8 mV | 475.0 mV | 648.9 mV | 57.6 mV |

The sign-off table lists the mean plus 3 sigma beside the mean minus 3 sigma (905.4 and 573.2 mV
at ss), not the mean.

In that run the model's mean is 12.6 to 14.8 mV above the row's, 1.2 to 1.5 standard errors of a 30-sample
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

The model of the results above gives mu 758.2 and 652.8 mV and sigma 56.8 and 55.3 mV at ss and
sf, so its mean lies 16.5 to 18.9 mV above the row's and its sigma 2.5 to 2.8 % above. Its code 1
level at 1.5 V is now 3.7 mV (ss) and 2.7 mV (sf) deeper than the column's, which adds a few
millivolts to mu. The row was not run again.

## Trim fault

With tests/faults/trim_segments_swapped.patch applied (the one-unit and two-unit segments swap
their enables) to a scratch copy of commit a940008, the model run at tt (2026-12-24 23:57 UTC)
gives nbl_error_mv = 57.1 mV at code 2 (limit 25), so model_nbl_agreement fails on the slip. The
column reads -113.9, -220.8, -165.9 and -273.3 mV for codes 0 to 3, while the model keeps its
designed units and reads -118.8, -170.9, -223.0 and -275.1 mV. The model's own levels move by a
few millivolts, because its generator run at code 1 now fires four units. The grid row fails as
well (56.1 mV at 1.95 V).

## What is not covered

- Sigma is taken at 1.5 V and code 1 and used at every supply and code. At 1.0 V with the assist
  off it differs by less than 4 % at every corner run.
- The generator's own mismatch is not in P_fail, and neither is the decay of the level during the
  write; the margin is static, with the bitline held at the peak level.
- Below 1.0 V the table has no block run and takes the assist as absent. With the fixed phase
  table the fire already misses the wordline at 1.0 V at every corner but ff.
- The model takes the assist as absent where its generator does not fire within the write, while
  the column's bitline there still goes below ground as the clamp lets go or a fire comes after
  WREN falls (7.1 mV at tt 1.0 V, 17.0 mV at fs 1.0 V, 37.7 mV at ss 1.15 V).
