.include row_decoder.spice
.include array.spice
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
Xcolumn bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3 dl4 dlb4 dl5 dlb5 dl6 dlb6 dl7 dlb7
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 PCHB SAE WREN A0 NBLEN TRIM0 TRIM1 wlrf_column VDD VSS write_column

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
* runs 40 um of met2 down the far edge to the NBL generator.
Rwlrf_return wlrf wlrf_column 36
Cwlrf_return wlrf_column VSS 4f

* SAE runs 40 um of met1 along the eight sense amplifiers
Csae_wire SAE VSS 4f
.ends terneg
