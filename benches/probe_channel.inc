* kavcol channel with a loop probe at OUT

* The leaves are joined as in the channel composition, with OUT split into the
* amplifier's side (OUT_AMP) and the load side (OUT) for a loop probe, and the bias
* gates brought out so that a bench can shunt their noise.
.subckt kavcol_channel_probe VDD VSS PIX IBIAS VREF RST CAL SHR SHS CMPCLK
+ D0 D1 D2 D3 D4 D5 HALF HR HS Q OUT_AMP OUT VBP VBPC VBNC VBD G
xamp VDD VSS G OUT_AMP LOAD VBP VBPC VBNC kavcol_amp
xbias VDD VSS IBIAS VBP VBPC VBNC VBD kavcol_bias
xcaps PIX G OUT VSS kavcol_caps
xcds VDD VSS G OUT VREF RST CAL SHR SHS HR HS kavcol_cds
xdac VDD VSS VBD LOAD D0 D1 D2 D3 D4 D5 HALF kavcol_dac
xcmp VDD VSS OUT VREF CMPCLK CAL Q kavcol_cmp
.ends
