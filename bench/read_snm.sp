Read SNM of a half-selected cell, each storage node forced in turn
.include ../spice/bitcell.spice

.csparam vdd = {vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwl wl_drive 0 {vdd}
Rwl wl_drive wl 1k

* Precharge holds both bitlines at VDD
Rpre_bl vdd bl 100
Rpre_blb vdd blb 100

* FORCING SOURCE
* One source holds Q, then QB, through 1 ohm, while the other node's path stands at
* 1 teraohm. Both sweeps run on one parse of the netlist, so both curves see one mismatch
* draw.
Vin in 0 0
Rforce_q in q 1
Rforce_qb in qb 1e12

Xcell bl blb wl q qb vdd vss bitcell

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(q) v(qb)

* Q forced, QB read
dc vin 0 $&vdd 5m
let out_a = v(qb)
set first = $curplot

* QB forced, Q read
alter rforce_q resistance = 1e12
alter rforce_qb resistance = 1
dc vin 0 $&vdd 5m
let out_b = v(q)
let out_a = {$first}.out_a
if length(out_b) = length(out_a)
  wrdata read_snm.txt out_a out_b
else
  echo "the two sweeps differ in length, no curves"
end
.endc
.end
