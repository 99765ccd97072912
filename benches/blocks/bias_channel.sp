kavcol_bias in the channel at reset: bias levels, DAC unit current, VBP noise and start-up

* KLU gives wrong .noise results, so the Sparse solver is selected
.options sparse

* Supply at {vdd} for the operating points and the noise runs. The transient starts
* from 0 V and ramps it in 1 us.
vdd vdd 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
vbias vdd vdd_bias 0
ib ibias 0 dc 1u ac 1
rib ibias 0 100meg

* code 32 with HALF on, through kit buffers
ecode0 code0 0 vdd 0 0
ecode1 code1 0 vdd 0 0
ecode2 code2 0 vdd 0 0
ecode3 code3 0 vdd 0 0
ecode4 code4 0 vdd 0 0
ecode5 code5 0 vdd 0 1
ehalf codeh 0 vdd 0 1
xbuf_d0 code0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_d1 code1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d2 code2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d3 code3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d4 code4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d5 code5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_half codeh 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

* bias block on its own supply pin, DAC current read at LOAD
xbias vdd_bias 0 ibias vbp vbpc vbnc vbd kavcol_bias
xdac vdd 0 vbd load_dac d0 d1 d2 d3 d4 d5 half kavcol_dac
vload load_dac load 0
xamp vdd 0 g out load vbp vbpc vbnc kavcol_amp

* RST closed as 5 kohm, input and hold capacitors
rrst g out 5k
cin g 0 2p
chold out 0 0.5p

.control
set num_threads=1
option sparse

* read the bias levels at code 32
echo "bias_channel: operating point at code 32"
op
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let vbd_v = v(vbd)
let reset_v = v(out)
* bias block current less the 1 uA reference
let bias_ua = 1e6*i(vbias) - 1
print vbp_v vbpc_v vbnc_v vbd_v reset_v bias_ua

* Take the DAC unit from the LOAD current at codes 0 and 63. HALF stays on in both,
* so its half unit cancels.
echo "bias_channel: LOAD current at codes 0 and 63"
alter ecode5 gain = 0
op
let load_current = i(vload)
set code_zero = $curplot
foreach bit 0 1 2 3 4 5
  alter ecode$bit gain = 1
end
op
let load_current = i(vload)
let dac_unit_na = 1e9*(load_current - {$code_zero}.load_current)/63
print dac_unit_na

* return to code 32
foreach bit 0 1 2 3 4
  alter ecode$bit gain = 0
end

* read VBP noise at 10 kHz, 100 kHz and 1 MHz
echo "bias_channel: VBP noise with the filter"
noise v(vbp) ib dec 20 1k 10meg
* each noise run leaves its spectrum in the first of two new plots
setplot previous
set filtered = $curplot
let vbp_nv_10k = 1e9*onoise_spectrum[20]
let vbp_nv_100k = 1e9*onoise_spectrum[40]
let vbp_nv_1m = 1e9*onoise_spectrum[60]
print vbp_nv_10k vbp_nv_100k vbp_nv_1m

* Short the resistor and remove the capacitor to see the bare diode. This reaches
* into the kit devices of the kavcol_bias schematic, which is never extracted.
echo "bias_channel: VBP noise without the filter"
alter r.xbias.xrf.rbody l=1e-3
alter r.xbias.xrf.rhead l=1e-3
alter c.xbias.xcf.c1 c=1e-18
noise v(vbp) ib dec 20 1k 10meg
setplot previous
let bare_nv_10k = 1e9*onoise_spectrum[20]
let bare_nv_100k = 1e9*onoise_spectrum[40]
let bare_nv_1m = 1e9*onoise_spectrum[60]
print bare_nv_10k bare_nv_100k bare_nv_1m

* compare the share of RF with its 4kTR
let resistor_nv_10k = sqrt({$filtered}.vbp_nv_10k^2 - bare_nv_10k^2)
print resistor_nv_10k

* restore the filter, since reset drops every alter
reset

* ramp the supply, settle to 1 mV of the value at 40 us
echo "bias_channel: start-up after a supply ramp"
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
