# Design failures

Each failure met while building the macro, with its cause and fix. Figures are from the schematic.

## Fire node not up when the replica wordline arrives (ss)

At ss 1.5 V 0 C the fire node had reached only 0.99 V when WLR arrived, because WREN went through
the assist configuration gates and a 2 um fire PMOS before it reached the node. We decoded NBLEN
and TRIM statically, off the fire path, fed WREN straight into the fire NAND3s and doubled the fire
PMOS to 4 um.

## NBL level short at ss with ten ballast units

With ten ballast units the level at ss was -109 mV, against -120 mV. The fixed capacitance on NVSS
is much larger than the 250 fF in the budget, so C_t was far above 0.9 pF. The ballast was first
cut to eight units and then, after the next failure was understood, to two.

## NVSS not back at ground when the clamp opens

The whole macro at tt gave -111 mV with the fire 314 ps after the far wordline. NVSS started from
+40 mV, because the charge of eight data lines and bitlines dumped into NVSS at WREN was still
draining through the clamp when WLR opened it. The NVSS step against the fire swing also gave a
total of about 1.3 pF, so the fixed part is about 0.8 pF (data lines, bitlines, driver junctions).
We delayed the clamp and the fire by two inverters after WLRF and cut the ballast to two units.
The level at tt went to -181 mV (ss -163, sf -137, ff -173, fs -202 mV).

## Column bench lost the level

The first column bench drove the far wordline and WLR through two gates from WLEN, against six in
the macro. WLR then arrived before the data lines had discharged, NVSS sat at +0.3 V when the clamp
opened, and the level was -5 mV at every code. The column bench now uses the row decoder itself.
The race between the clamp opening and the data-line discharge stays an open hazard of the design
(doc/design_review.rst).

## SNM script rejected every curve

The check that a VTC never climbs compared each point with the highest later point, which is a
fall, so every real VTC was rejected as rising by tens of millivolts. It now compares each point
with the lowest earlier one, and the pytest cases include a climbing curve and a monotonic one.

## Vmin passed at a supply where nothing switched

The first vmin deck counted a bit as written when q - qb had the right sign. At 0.92 V the cells
sat near q = qb and noise gave the sign, so the bisection ran to its floor. A bit now counts only
with its nodes at least half the supply apart.

## Write margin deck lost the transient's values

The DC sweep makes a new plot, so the transient's level and supply were no longer visible to the
margin's measure and the run was void. The values are carried over in control-language variables.

## Energy per write over its limit

The first cut drew 4.64 pJ a write at tt against 3 pJ. The restore of eight data lines and
bitlines took 1.49 pJ and the bit drivers and generator control 1.33 pJ, because every write
swung a data line of about 33 fF through an 8 um driver and a 4 um mux. The write
pull-downs moved onto the bitlines, one a column side, and the read mux opens on reads only, so
a write no longer swings the data lines. The schematic then drew 3.73 pJ, and three recorded
attempts brought it to 3.37 pJ, 3.85 pJ with the extracted column. The row was met only by
changing the structure: 3 um MIM units with six ballast units and the devices scaled with them,
no keeper, the column logic sized by fanout, and the generator drawn under the slices, 2.944 pJ
with the extracted column (doc/energy.md).

## NVSS clamp opened before the written bitlines had settled

With the pull-downs on the bitlines, the write gates rose 0.45 ns after WREN, behind the far
wordline, and the NVSS clamp opened two gates after WLRF. The eight written bitlines were still
dumping about 0.2 pC into NVSS, which sat at +0.17 V when the clamp let go, and the level at tt
was -4 mV at every code. We gave the write select its own WREN buffer, widened the NVSS clamp
from 8 to 12 um and moved the clamp and the fire six gates after WLRF. NVSS is now within 15 mV
of ground when the clamp opens, and the nbl bench prints the margin (clamp_after_bitline_ps).

## Fire node never reached its high level

The first charge pulse was five gate delays long and drove a 2 um PMOS, so the fire node reached
only 1.2 V at tt. The three-device diode stack (two NMOS over a PMOS, with body effect on the
upper NMOS) had a knee above 2 V and never limited the node either. The charge device is now
6 um, its pulse ends from the replica wordline, and the clamp is a diode PMOS in its own well
over a diode NMOS, whose knee is Vtn + |Vtp|.

## Crowbar between the charge device and the fire NMOS

Both gates came from WREN through NAND3s, and CHG_B fell about 70 ps before FIRE_B, so the
charge PMOS fought the fire NMOS of every enabled unit and the generator drew 0.60 pJ a write at
tt instead of about 0.3 pJ. Each charge gate is now a NAND2 of the inverted FIRE_B and a replica
tap, so it turns on only after its own fire NMOS has turned off.

## Data lines discharged by a write

The read select was the NAND3 of the decoded A0, SAE and WREN, so it was open in the idle phase,
closed only about 0.3 ns after WREN, and reopened when WREN fell onto bitlines still near 0 V.
DLB fell to 0.27 V in every write, which undid most of the energy saved. A latch set by WREN and
cleared by the precharge now holds the mux closed through a write and the next precharge, and
in a read the mux opens only at the far end of WLR.

## Layout: gate pads and landing pads

The first transistor primitive put a 0.33 um poly pad across the gate, which left 0.198 um to the
next gate's end cap at a 0.43 um gate pitch (poly.2 in Magic and KLayout). The pad is now 0.27 um
across the gate, and pads of neighbouring gates go on opposite sides or are dropped apart. Lone
li and met1 landing pads under a single contact were below minimum area (li.6, met1.6) and an
n-well around a 0.42 um device was under 0.84 um wide (nwell.1); the primitives now draw the
minimum sizes.

## Layout: MIM row pitch and the coupling-unit gates

The 4.3 um MIM units need a 6.0 um pitch, set by capm.2b in the KLayout deck (1.2 um between
bottom plates of different nets) and Magic's capm.11 (1.34 um from capm to foreign met3). In the
coupling units the via stacks on the charge and keeper gate pads were first drawn long in y, so
their li came within 0.17 um of the source column (li.3, twenty places); they are now drawn long
in x on top of the gate pad's own li.

## Layout behind the schematic

Twice the drawing fell behind a change of the schematic: the precharge PMOS went from 0.84 to
0.42 um, and the fire-node clamp went from a three-device stack to a diode PMOS over a diode
NMOS of 5 um with twelve ballast units. LVS reported the sizes and the device count each time,
and one edit of the size table at the top of the slice or generator script fixed it.

## Model: margin sweep with no starting state at fs

At fs, 1.0 to 1.1 V, with the bitline held at -0.45 V, the fast and hot pass gate wrote the
nominal cell with its wordline grounded, so the margin sweep never saw the starting state and the
model's run failed. The wordline sweeps now start at -0.4 V, which puts the flip back inside every
sweep and gives such a cell a margin larger than the supply.

## Model: no supply where dies need a code

The plan drew the sequencer's test dies where the model's write-fail probability is about 1/256 a
cell, expected near 1 V with the codes still apart. At sf the probability only reaches 1/256 near
0.93 V, and the fire, timed from the replica wordline in the fixed phase table, misses the
wordline below about 1.25 V at every corner but ff. There every setting fails alike. The model's
table now reaches down to 0.9 V with the assist taken as absent below its lowest block run, the
drawn dies pass or fail at every setting, and constructed dies exercise the codes.

## Flow: clock period read as picoseconds

The stock flow takes ABC's clock period from the SDC and reads the 10 in "-period 10.0" as 10 ps,
so synthesis sized for a 100 GHz clock. The flow configuration sets ABC_CLOCK_PERIOD_IN_PS to
10000.

## Generator: one ballast unit with 3 um units

With the coupling unit cut from 4.3 to 3.0 um, one ballast unit gave -171.6 mV at sf but
-270.6 mV at fs, past -250 mV (schematic, nbl at sf and fs): with little MIM on NVSS the MIM's
high corner raises the coupling ratio by about 15 %. Six ballast units give -144.3 mV at sf and
-216.1 mV at fs on the schematic, and the generator keeps six.

## Generator: NVSS clamp cut to 8 um

An 8 um NVSS clamp left NVSS about 34 mV above ground at fs when the fire came, because the
eight written bitlines were still dumping their charge through it. It stays at 12 um.

## Write gates: NOR2 pull-up halved

At 0.42 um the write gates' NOR2 pull-up saved 0.06 pJ in the gates, but the slower rise of the
pull-down gates left the written cells fighting their bitlines longer, and the array drew about
0.07 pJ more. The pull-up stays at 0.84 um.

## Layout: implant spacing between the fire and clamp NMOS

Under the slices each device first carried its own implant box, and the gaps between the nsdm
of the fire NMOS and the clamp's diode NMOS, and between the psdm boxes of the charge PMOS row,
were under the implant spacing (nsdm.1, psdm.1). The gap between the two NMOS is now filled
with nsdm, and one psdm box covers the whole charge row.

## Layout: via2 against the MIM in Magic

Magic's capm.8 measures from the via2 with its met2 enclosure, not from the cut, so vias that the
KLayout deck passed were flagged. Every via2 centre keeps 0.28 um past the capm edge (VIA2_CLEAR
in the generator script).

## Layout: FIRE_B on the fire node

LVS merged FIRE_B into a fire node: the keeper's gate contact sat under the fire node's met1
spine. The pad was moved to the near end of the long gate, clear of the spine; the keeper has
since been removed (see the generator's comments).

## Energy split stopped on a missed row

The energy split runs the plain energy bench beside its own copy, and took the bench's non-zero
exit for a failed run while write_energy was over its limit, so no split was printed. A run now
fails only on a signoff error, a traceback or an exit without a missed row; the rule has its own
pytest cases.

## Generator: charge device cut to 1.5 um

With the keeper gone, a 1.5 um charge PMOS left the extracted fire node at 1.414 V at ss 1.5 V
0 C (nbl bench), under the 1.45 V that fire_high_slow needs: the charge pulse lasts only about
0.5 ns there, and the device spends most of it in saturation. At 2.5 um the node reaches 1.52 V.

## Generator: clamp narrowed to 1.5 um

A 1.5 um diode clamp drew less current from the charge device in the pulse, but the fire node
then stood higher and took as much charge again (2.932 against 2.938 pJ with the same write
select), and fs rose from 1.58 to 1.63 V against 1.70 V. The clamp stays at 2 um.

## Write select halved

A 1.5 / 1 write-select NAND2 with a unit buffer saved 0.035 pJ in the buffers and gates, but the
later pull-downs left the written cells fighting their bitlines longer; the write column drew
about 0.03 pJ more and clamp_after_bitline fell from 227 to 167 ps at ff. It stays at 3 / 2.

## Model: coupling unit of the old generator

The model measured C_unit on a 4.3 um MIM square written into its NVSS deck, while the resized
generator has 3 um units, so the coupling it assumed was about twice the real one. The model now
reads the units' size from the netlist it simulates and fails if the units differ in size.

## Model: short of the column at low supply

With the resized generator, the model read 33.5 mV short of the column at 1.2 V tt (limit
25 mV): its NVSS run holds the cells in their written state, but at low supply the written cell
has not finished flipping when the fire falls, so its pass gate meets a node that nothing holds
and drains NVSS hardly at all. The fire run now records the far cell's rising node, and where the
flip finishes after the fire the model drops the drain and the divider; the largest difference
over the grid is then 10.2 mV. The first version of the rule watched the written side's node
falling, which at 1.2 V crosses half the supply 1.2 ns before the fire, so it changed nothing:
the flip is finished only when the other node has risen.

## Model: dummies counted in C_fixed

The model counted every MIM square with a plate on NVSS, so the four dummies of the drawn column,
which have both plates on NVSS, were taken as units and C_fixed read about 80 fF low (189.7
against 269.1 fF at tt). Only squares with one plate on NVSS are counted now. C_fixed is a
reported parameter, so no level or row moved.

## Low band: read select shut before it opened (ss, 1.1 V)

The first low-band table was the 10 ns table stretched by two. The function test on it gave 5 bit
errors at ss 1.1 V 0 C and none at sf. The writes were sound (fire 3.9 ns after the far wordline,
well inside it), but in every read the select lines never rose: the select opens four gates after
WLRF, and at 1.1 V on a slow die those gates took about 2 ns, so SAE, which closes the select, came
first. The latch then resolved on its own offset. Stretching WLEN's start with the rest gained
nothing. The band's tables now keep WLEN at 0.3 ns and put SAE 8 ns into a 25 ns cycle
(function_low_band, 0 errors at ss and sf, 1.05 V), and 4.5 ns into a 15 ns cycle from 1.3 V.

## Address walk on rows of load cells

A first short bench for the decoder walked each address bit alone from address 0, but rows 1, 2
and 4 hold load cells (pass gates only), so the clean macro read back 12 errors. The bench uses
only the real rows now, in the pairs that differ in A4 alone (rows 0 and 8, 7 and 15).
## Model: cell presets dragged the bitline pair

The model's column runs preset each far-row cell by pushing 1 mA into one storage node and pulling
1 mA from the other. The pulled node sat at -0.8 V at the operating point, which turned its pass
gate on and held BLB14 at -0.29 V (and BL14 at 1.02 V through the equaliser), and the precharge
ends 0.1 ns into the run, before it could restore them. At 1.2 V tt the written cell then flipped
on its pull-up alone, 0.71 ns after the fire, and the bitline reached -136.3 mV against -109.8 mV
in the whole nbl_trim deck. This was the 33 mV by which the column deck parted from the model at
1.2 V, and the flip rule ("Model: short of the column at low supply") had been fitted to it. A
preset now only pushes the high node (-109.76 mV in the same run), and the flip rule is gone.

## Model: generator run read NVSS without the cells' drain

Taken from the generator without the cells, V_start was the NVSS offset that the clamp's release
leaves (-27.4 mV at tt 1.8 V). In the column the written cells drain it before the fire (the old
fire run, with its cells, read -13.3 mV there). The model read up to 16.1 mV deeper than the column
at tt (1.8 V). The offset is now drained with tau from the clamp's release to the fall, and the
model came within 2.4 mV.

## Model: NVSS offset read at the top near the clamp knee

At ff 1.95 V the fire node droops from the end of the charge pulse, so its top (0.87 ns) came
before the clamp let go (0.89 ns), and NVSS at the top (-2.0 mV) held none of the release's offset.
The model read 17.7 mV less negative than the column at code 3. The offset is now read at the 90 %
point of the fall, less the coupling of its first tenth, and the difference is 9.6 mV.
## Write level: two cells in one DC sweep

The first write_level deck swept the cell and the weak cell of the weak-cell bench from one
bitline source. Where one cell flipped, the solver's recovery at that point flipped the other as
well, so at 0.6 V the cell's 30-sample sigma read 42.5 mV against 49.8 mV alone, and some of the
weak cell's samples read +500 mV at 1.5 V. Each cell now has its own bitline source and its own
sweep, and the cell's figures match the run of the cell alone.

## NBL level at low supply with the 10 ns table

nbl_trim at sf 1.0 V printed levels of +4 to +7 mV for every code: the fire lands 6.5 ns into the
cycle, after WREN has fallen at 4.5 ns, so the window holds no pulse. The low-band levels come from
nbl_low_band, whose 25 ns cycle holds the wordline to 14 ns, and its script refuses a run whose
fire lands less than 1 ns before WREN falls. At 0.9 V even that table is too short (the fire lands
19 ns into the cycle), so the grid starts at 0.95 V.

## Weak cell: assist-off write in the first cycle

The first weak-cell deck wrote the 0 with NBLEN low in its first cycle, from the operating point,
and a cell with a needed level of +55 mV at 1.3 V flipped there although the same write fails in
later cycles: BLB of the far column sat at 0.53 V in that cycle only. The first cycle now only
sets the word, and the assist-off write is the second.

## Weak cell: not written by the NBL pulse

A far cell skewed to 6.1 sigma of the cell's write mismatch at sf 1.2 V (its DC needed level
-40 mV against the cell's +289.8 mV mean and 54.1 mV sigma) fails with NBLEN low, but the pulse
does not write it at code 1 or code 3. Three things add up:

- The unflipped cell drains NVSS through its open pass gate, so the written line at the cell
  reaches -78.6 mV at code 1 and -149.3 mV at code 3, against -102.1 and -168.5 mV in
  nbl_low_band, where the cells flip before the fire.
- The level is below the needed one for about 0.3 ns, which is too short for a cell near its DC
  threshold. A cell with a 1.68 / 0.15 pull-up (DC needed level +55 mV at 1.3 V) was taken to
  -116 mV at code 3, and its Q fell only from 1.13 to 0.92 V before the line came back up.
- Once the clamp has opened, NVSS floats, and the unflipped cell charges it to about +40 mV after
  the pulse, above the +26 mV that the line holds at the cell with the assist off.

Skewing by a strong pull-up with the cell's own pass gate (2.94 / 0.15 at 1.2 V, 2.1 / 0.15 at
1.3 V) gave the same result. Milder skews of the same cell at 1.2 V bracket what the pulse does
in transient: with a 1.05 / 0.15 pull-up (DC needed level +47 mV) the cell writes without the
assist, 25 ps before the fire, and with 1.26 / 0.15 (+11 mV) it fails with NBLEN low and is not
written at code 3 either. In transient the pulse therefore buys less than 36 mV of needed level
at sf 1.2 V, against 170 to 200 mV in the DC comparison.

The larger cause is the other bitline. A write pulls one side of the column down and leaves the
other floating at its precharge, so a cell that has not flipped reads that side down through its
own low node. With the weak cell at sf 1.2 V, code 3, BLB14 fell from 1.2 V to 0.08 V in the
1.0 ns from the far wordline to the clamp's opening, before the fire, and QB, which must rise
through its pass gate, had nothing to rise to (weak_cell deck with BL14, BLB14, Q, QB and NVSS
saved, extracted write column, nominal sample, 2026-12-25 00:25 UTC). The DC sweep holds BLB at
VDD and never sees this. A cross-coupled pair of minimum PMOS on each bitline pair, which keeps the
high side up once the other falls, was tried on the schematic write column: the nominal sample
then flips 0.50 ns after the fire (00:27 UTC), and over the 30 samples 26 are written, 0.16 to
1.21 ns after the fire, while 29 of 30 still fail with NBLEN low (00:33 to 00:44 UTC). The pair
adds about 1 fF to every bitline and 35 fJ to a write (energy bench at tt on the schematic,
2.528 against 2.563 pJ, 00:19 UTC), which the 3 pJ limit does not leave room for beside the write
replica (2.984 pJ). The weak-cell row stays on the pending list with these three attempts (code 1,
code 3, code 3 with the pair); the pair belongs to the read assist's cross-coupled PMOS, which is
drawn with the sense amplifier once the data-line precharge has freed the energy.

On the drawn cell the pair no longer reaches the limit even without mismatch. With the extracted
cell and column and the data-line precharge on its own phase, the pair on every bitline pair
(schematic devices at the array's near end, in a copy of the array netlists) writes the nominal
skewed cell 0.617 ns after the fire (weak_cell at sf 1.2 V, `--samples 0`, 2026-12-25 04:20 UTC),
against 0.5 ns, and adds 38.5 fJ to a write (energy bench at tt, 3.497 against 3.458 pJ, 04:16 and
04:20 UTC). Without the pair the same cell is still not written. The row stays pending.
## Write replica: first copy faster than the write

The first write replica was a NAND2 of the two write-select lines driving a seventh of a
pull-down into a quarter of a bitline. Its copy crossed half the supply 190 ps before the real
written bitline at ss (nbl_skew, extracted write column, 2026-12-24 23:19 UTC, the write with WREN
and WLEN together), because the write gate's NOR2 takes about 230 ps to raise a 3 um pull-down
gate while the NAND2 had almost no load. With WREN 0.5 ns late the charge pulse was then cut
short again (fire node 1483 mV at ss) and the late level at ff was only -83 mV. A copy has to
start from a gate that carries a pull-down's load, so the next one used half a write gate.

## Write replica: half a write gate over the energy limit

Half a write gate (a NOR2 with 0.42 um PMOS on each select line, loaded with half a pull-down's
gate) on the same quarter bitline followed the real bitline by 1 to 47 ps at half supply over ss,
tt, ff and fs (nbl_skew, extracted write column, 23:25 to 23:27 UTC). But it cost 55 fJ a write
with the assist off, and write_energy rose from 2.944 to 3.006 pJ at tt (energy bench, 23:29
UTC), over the 3 pJ limit. The copy is now pulled down through 0.42 um devices by bit 7's own
write gates, so it switches no gate of its own: 2.975 pJ (23:33 UTC).

## Write replica: copy ahead of the bitline at fs

With a 0.5 fF wire estimate the copy crossed half the supply up to 5 ps before the real bitline
at fs and 2 ps before it at ff (nbl_skew, extracted write column, 23:36 UTC). The far end of the
real bitline waits for its wire and for NVSS, which rises most at 1.95 V. At 2 fF the copy trails
by 12 to 16 ps there and by up to 70 ps at ss, for 10 fJ more (2.984 pJ at tt, 23:40 UTC).

## Model supply grid: replica at the first gate

With the replica joined at the first gate of the replica-wordline delay, the model's supply-grid
row missed at tt: 97.6 mV at 1.05 V (model bench, tt, 2026-12-25 00:10 UTC), against 25 mV, and
at fs the model stopped because the bitline at 1.05 V was still falling at the end of its run
(00:21 UTC). At 1.05 V the write is so slow that the replica's detector switched about 0.45 ns
after the far end of WLR, and the fire's gate crossed half the supply at about 4.64 ns, after
WREN had fallen at 4.5 ns but before wren_buf followed it. The model then counts no fire, while
its own column run records the first 98 mV of the fire at the end of its 5 ns run. Without the
replica the fire's gate rose at 4.28 ns there and the bitline's lowest point came at 4.77 ns,
30 ps inside the 0.2 ns that the model keeps clear at the end of the run, so the fire cannot come
later at that supply. The replica now joins at the third gate, where the two inverters before it
hide the write at 1.05 V, its detector has a 1.26 um PMOS, and the first inverter a 0.84 um
NMOS, which trips earlier on the slow WLRF. The fire at 1.05 V tt is back at 4.28 ns, and the row
reads 9.9 mV (00:30 UTC).

## Write replica: NOR2 on the replica bitline

To save the detector's delay, the replica bitline was taken straight into a NOR2 in place of the
second inverter of the replica-wordline delay, with the first gate an inverter again. The NOR2's
1.68 um series PMOS loaded the first inverter and rose more slowly than the inverter it replaced,
so at 1.05 V tt the fire's gate still rose 0.19 ns later than without the replica (4.47 against
4.28 ns, the model's column run with its nodes saved, 2026-12-25 00:17 UTC). At ff the late
write's fire came earlier, while the far cell was still flipping, and the late level fell from
-130 to -98 mV (nbl_skew, extracted write column, 00:15 UTC).

## Bitcell gate contacts against the pull-up gates and the substrate tap

The first drawn cell failed poly.2 in both decks. The gate contact pads ended 0.11 um below the
0.5 um pull-up gates, which left a notch in one poly shape. The pads now run up to the pull-up
gates. Magic also counts the substrate tap as P diffusion for the wordline contact (licon.9 with
psdm.5a, 0.235 um), so the tap was moved 0.025 um up.

## Array configuration with only a stretch row

signoff/array.toml with the locked rows alone ended in an error on spec, because an analog run
needs at least one binding row that a bench measures and array_leakage_drawn is a stretch row. We
added array_leakage_drawn_bound, the same figure and the same 300 nA bound, binding.

## Bitline capacitance of the drawn cell

The first drawn cell put 0.65 fF a cell on BL and 0.67 fF on BLB in the array, against the
0.192 fF in the array netlists' estimate, and 0.98 fF on an inner wordline against 0.258 fF. The
estimate assumed a cell 1.6 um tall, and under logic rules the cell is 2.855 um. On the energy
bench that took the write to about 3.45 pJ against the 3 pJ limit.

We moved the bitlines to 0.3 um met3 first, with the met2 rails below as a shield and a via stack
at the shared contact. That gave 0.66 fF on the lone cell's BL at a quarter-pitch spacing and
0.74 fF at the slice's track positions, and met4 gave 0.62 fF. Magic's sidewall coupling is larger
on the thicker metals, so BL to BLB alone grew to 0.19 fF. Narrowing the met1 track to its 0.14 um
minimum and spacing BL, BLB and the next column's BL evenly at 1.29 um gave 0.56 fF. The wordline
strap was cut to 0.14 um and laid over its own poly, which took the lone cell's WL from 0.87 to
0.81 fF. In the array a cell now carries 0.53 fF on each bitline and 0.94 fF on an inner
wordline, and the array netlists' estimates for the load cells are those figures. The height was
not lowered, because that needs the devices placed again. The table of attempts is in the drawn
blocks notes, section "As drawn".

On the energy bench at tt the write then draws 3.333 pJ, and 2.731 pJ with the assist off
(write_pj and write_off_pj, extracted cell, 2026-12-25 04:17 UTC). That is still over the 3 pJ
limit, so the bitline load is not yet fixed.

## PCHB buffer cut with its load

Once the data-line precharge had its own phase, PCHB_BUF lost a third of its gate load, and its
buffer was cut from size 2 to size 1.5 to keep the old 0.4 ns edge. The late-WREN write of
nbl_skew at sf then reached only -119.9 mV against the -120 mV of skew_late_level_slow (nbl_skew
with its nodes probed, extracted write column, 2026-12-25 03:21 UTC). That level had only 0.5 mV
to spare before, and the buffer's edge moves it by about as much. The buffer stays at size 2,
which on the lighter load rises faster than before and gives -120.7 mV at sf (03:23 UTC),
against -120.5 mV before the change.

## Write energy over its limit on the drawn cell

With the drawn cell extracted in every macro bench the write drew 3.458 pJ at tt (energy split,
2026-12-25 04:01 UTC), against 2.897 pJ on the old bitline estimate and the 3 pJ limit. The cell
carries about 0.66 fF of wiring a cell on each bitline and 0.98 fF on the wordline, so a bitline is
now about 20 fF. Each fF on all 32 bitlines costs 54 fJ a write ("Write energy", per femtofarad of
bitline), because every write swings eight written lines fully, discharges eight half-selected
lines fully and droops the eight unwritten lines by about 0.5 V. The periphery was resized
against its real loads and gave back 52 fJ (3.406 pJ, 05:07 UTC). The rest has to come from the
cell's own bitline capacitance, and write_energy stays missed until the cell is redrawn.

The cell was then redrawn for its bitlines (0.14 um met1 tracks set 1.29 um apart, 0.53 fF a
cell). With that cell, the periphery's sizing and two ballast units the write draws 3.287 pJ
(energy bench at tt, 05:30 UTC), and 3.300 pJ once the row decoder went back to its earlier sizes
(06:11 UTC, below), the best of three recorded attempts, and write_energy stands on
the pending list with it. Meeting 3 pJ needs about 0.2 fF a cell on each bitline, which a tall
cell of 2.855 um does not give, so the next step is a shorter cell. With the redrawn cell the
level at sf is -135.5 mV and at fs -209.0 mV (nbl, 05:30 UTC).

## NBL level short at sf on the drawn cell

The same extraction put about 60 fF more on NVSS through the eight written bitlines, and with six
ballast units the level at sf was -118.1 mV against -120 mV (nbl bench, 04:21 UTC). Two ballast
units take C_t at sf from 563 to 500 fF and the level to -132.6 mV, with fs at -205.2 mV (nbl at
sf and fs, 05:10 UTC) and the trim steps inside 40 to 80 mV at tt. At about 3.7 mV a unit, even
no ballast would leave sf near -140 mV, short of the -145 mV design target, because the fixed part
of C_t (about 380 fF) is now most of it.

## Late-WREN level at ff on the drawn cell

With WREN 0.5 ns after WLEN the column bench at ff reaches only -51.0 mV on the drawn cell
(nbl_skew at ff, six ballast units, before the periphery changes, 05:01 UTC). No row binds it,
because at ff the late level only has the -250 mV floor, but the late write there gets little
assist. The periphery changes with a unit wren_buf, which starts the charge pulse later in that
write, took it to -29.2 mV with six ballast units and -45.3 mV with two (05:01 and 04:56 UTC).
With wren_buf back at size 2 it was -55.2 mV (05:04 UTC), so wren_buf stays at size 2. With the
final netlist it is -55.2 mV (nbl_skew at ff, 05:13 UTC).

## Row decoder cut with its load

The periphery sizing against the drawn loads took the WLEN buffer to unit size and the wordline
and replica drivers from size 3 to 2, which saved about 40 fJ a write. On the full sign-off run
the model's supply-grid row then failed at 1.05 V tt (95.6 mV against 25 mV): the slower replica
wordline put the generator's fire after the 4.5 ns end of WREN in the model's run of the
generator alone, so the model took the assist as absent there while the column still fired. The
decoder went back to its earlier sizes, and the row gives 13.6 mV (model at tt, 06:11 UTC) for
3.300 pJ a write.

