.include row_decoder.spice
.include array.spice
.include column_control.spice
.include write_column.spice
.include sense_amp.spice

.subckt terneg A0 A1 A2 A3 A4 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ WLEN PCHB SAE WREN NBLEN TRIM0 TRIM1 VDD VSS

* DECODER AND ARRAY
Xdecoder A1 A2 A3 A4 WLEN wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr VDD VSS row_decoder
Xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr wlrf VDD VSS array

* COLUMN PERIPHERY
Xcontrol PCHB SAE WREN A0 NBLEN TRIM0 TRIM1 wlrf_column DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ pchb_buf dpchb sel_even selb_even sel_odd selb_odd wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 wbl3 wblb3 wbl4 wblb4 wbl5 wblb5 wbl6 wblb6 wbl7 wblb7 wbl8 wblb8 wbl9 wblb9 wbl10 wblb10 wbl11 wblb11 wbl12 wblb12 wbl13 wblb13 wbl14 wblb14 wbl15 wblb15
+ clamp_g fire0_b fire1_b fire2_b chg0_b chg1_b chg2_b VDD VSS column_control
Xcolumn bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dl4 dlb4 dl5 dlb5 dl6 dlb6 dl7 dlb7
+ wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 wbl3 wblb3 wbl4 wblb4 wbl5 wblb5 wbl6 wblb6 wbl7 wblb7 wbl8 wblb8 wbl9 wblb9 wbl10 wblb10 wbl11 wblb11 wbl12 wblb12 wbl13 wblb13 wbl14 wblb14 wbl15 wblb15
+ pchb_buf dpchb sel_even selb_even sel_odd selb_odd clamp_g fire0_b fire1_b fire2_b chg0_b chg1_b chg2_b VDD VSS write_column

* SENSE AMPLIFIERS
Xsense0 dl0 dlb0 SAE DOUT0 VDD VSS sense_amp
Xsense1 dl1 dlb1 SAE DOUT1 VDD VSS sense_amp
Xsense2 dl2 dlb2 SAE DOUT2 VDD VSS sense_amp
Xsense3 dl3 dlb3 SAE DOUT3 VDD VSS sense_amp
Xsense4 dl4 dlb4 SAE DOUT4 VDD VSS sense_amp
Xsense5 dl5 dlb5 SAE DOUT5 VDD VSS sense_amp
Xsense6 dl6 dlb6 SAE DOUT6 VDD VSS sense_amp
Xsense7 dl7 dlb7 SAE DOUT7 VDD VSS sense_amp

* WIRE ESTIMATES
* Wordline stubs from the decoder and bitline stubs into the column periphery are a few
* um each and sit in the array's own wire loads. The return path of the replica wordline
* runs 40 um of met2 down the far edge to the NBL control.
Rwlrf_return wlrf wlrf_column 36
Cwlrf_return wlrf_column VSS 4f

* SAE runs 40 um of met1 along the eight sense amplifiers
Csae_wire SAE VSS 4f
.ends terneg
