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

## Energy per write over its limit (open)

The write energy at tt is 4.64 pJ against 3 pJ. Splitting the supply in a copy of the energy deck
gave: bitline and data-line restore 1.49 pJ, bit drivers and generator control 1.33 pJ, coupling
units and clamp 0.51 pJ, column phase buffers 0.64 pJ, decoder 0.45 pJ, sense amplifiers 0.17 pJ,
array 0.07 pJ. Each data line carries about 33 fF of mux, driver, precharge and latch junctions,
against about 12 fF on a bitline, and the 8 um pull-downs of the bit drivers are the largest gate
load. No fix has been tried yet. The row is on the pending list with this figure.
