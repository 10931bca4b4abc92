Read SNM of a half-selected cell
.include ../spice/bitcell.spice

.csparam vdd = {vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwl wl_drive 0 {vdd}
Rwl wl_drive wl 1k

* Precharge holds both bitlines at VDD
Rpre_a vdd bl_a 100
Rpre_b vdd bl_b 100

* OPEN-LOOP HALVES
* Both halves see the swept input directly, so each one's VTC carries its own mismatch.
Vin in 0 0
Xhalf_a bl_a wl in out_a vdd vss half_cell
Xhalf_b bl_b wl in out_b vdd vss half_cell

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out_a) v(out_b)
dc vin 0 $&vdd 5m
wrdata read_snm.txt v(out_a) v(out_b)
.endc
.end
