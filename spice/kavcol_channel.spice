* kavcol channel

.subckt kavcol_channel VDD VSS PIX IBIAS VREF RST CAL SHR SHS CMPCLK D0 D1 D2 D3 D4 D5 HALF HR HS Q

* amplifier and its bias
xamp VDD VSS G OUT LOAD VBP VBPC VBNC kavcol_amp
xbias VDD VSS IBIAS VBP VBPC VBNC VBD kavcol_bias

* gain-setting capacitors
xcaps PIX G OUT VSS kavcol_caps

* reset, calibration and sampling switches
xcds VDD VSS G OUT VREF RST CAL SHR SHS HR HS kavcol_cds

* trim DAC into the load
xdac VDD VSS VBD LOAD D0 D1 D2 D3 D4 D5 HALF kavcol_dac

* comparator on the output
xcmp VDD VSS OUT VREF CMPCLK CAL Q kavcol_cmp

.ends
