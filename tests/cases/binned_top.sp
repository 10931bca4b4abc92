Terneg top netlist under the kit's binned model library
* The test fills in LIBRARY and SPICE; every input is held through a resistor.

.lib LIBRARY tt
.include SPICE/terneg.spice

.param vdd=1.8
Vsupply vdd 0 {vdd}
Vhigh high_source 0 {vdd}
Rnblen high_source nblen 500
Rtrim0 high_source trim0 500
Rlow0 0 low 500

Xdut low low low low low low low low low low low low low
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ low low low low nblen trim0 low vdd 0 terneg

.control
tran 10p 0.5n
meas tran supply_current avg i(vsupply) from=0.4n to=0.5n
print supply_current
.endc
.end
