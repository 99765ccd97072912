kavcol_bias operating point, VBP noise and start-up in the channel at reset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/kavcol_amp.spice
.include build/kavcol_bias.spice
.include build/kavcol_dac.spice
* KLU gives wrong .noise results, so the Sparse solver is selected
.options sparse
.temp 27

* supply and reference, bias block on its own supply pin
vdd vdd 0 1.8
vbias vdd vdd_bias 0
ib ibias 0 dc 1u ac 1
rib ibias 0 100meg

xbias vdd_bias 0 ibias vbp vbpc vbnc vbd kavcol_bias
xdac vdd 0 vbd load 0 0 0 0 0 vdd vdd kavcol_dac
xamp vdd 0 g out load vbp vbpc vbnc kavcol_amp

* RST closed as 5 kohm, input and hold capacitors
rrst g out 5k
cin g 0 2p
chold out 0 0.5p

.control
set num_threads=1
option sparse

* check the operating point
echo "bias_channel: operating point"
op
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let vbd_v = v(vbd)
let reset_v = v(out)
let m3_margin_v = v(vdd) - v(load) - abs(@m.xamp.xm3_1.msky130_fd_pr__pfet_01v8[vdsat])
let m1_margin_v = v(xamp.x) - @m.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin_v = v(out) - v(xamp.x) - @m.xamp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3_unit_ua = 1e6*abs(@m.xamp.xm3_1.msky130_fd_pr__pfet_01v8[id])
let dac_unit_na = 1e9*abs(@m.xdac.xmu0.msky130_fd_pr__pfet_01v8[id])
let bias_ua = 1e6*(i(vbias) - 1e-6)
print vbp_v vbpc_v vbnc_v vbd_v reset_v m3_margin_v m1_margin_v m2_margin_v m3_unit_ua dac_unit_na bias_ua

* read VBP noise at 10 kHz, 100 kHz and 1 MHz
echo "bias_channel: VBP noise with the filter"
noise v(vbp) ib dec 20 1k 10meg
* each noise run leaves its spectrum in the first of two new plots
setplot noise1
let vbp_nv_10k = 1e9*onoise_spectrum[20]
let vbp_nv_100k = 1e9*onoise_spectrum[40]
let vbp_nv_1m = 1e9*onoise_spectrum[60]
print vbp_nv_10k vbp_nv_100k vbp_nv_1m

* short the resistor and remove the capacitor to see the bare diode
echo "bias_channel: VBP noise without the filter"
alter r.xbias.xrf.rbody l=1e-3
alter r.xbias.xrf.rhead l=1e-3
alter c.xbias.xcf.c1 c=1e-18
noise v(vbp) ib dec 20 1k 10meg
setplot noise3
let bare_nv_10k = 1e9*onoise_spectrum[20]
let bare_nv_100k = 1e9*onoise_spectrum[40]
let bare_nv_1m = 1e9*onoise_spectrum[60]
print bare_nv_10k bare_nv_100k bare_nv_1m

* compare the share of RF with its 4kTR
let resistor_nv_10k = sqrt(noise1.vbp_nv_10k^2 - bare_nv_10k^2)
print resistor_nv_10k

* restore the filter, since reset drops every alter
reset

* ramp the supply in 1 us, settle to 1 mV of the value at 40 us
echo "bias_channel: start-up after a supply ramp"
alter vdd pwl = [ 0 0 0.1u 0 1.1u 1.8 ]
save v(vbp) v(vbd) v(out)
tran 5n 40u 0 5n
let error_vbp = abs(v(vbp) - v(vbp)[length(v(vbp))-1])
let error_vbd = abs(v(vbd) - v(vbd)[length(v(vbd))-1])
let error_reset = abs(v(out) - v(out)[length(v(out))-1])
meas tran settle_vbp when error_vbp=1m fall=last
meas tran settle_vbd when error_vbd=1m fall=last
meas tran settle_reset when error_reset=1m fall=last
let startup_vbp_us = settle_vbp*1e6
let startup_vbd_us = settle_vbd*1e6
let startup_reset_us = settle_reset*1e6
print startup_vbp_us startup_vbd_us startup_reset_us
.endc
.end
