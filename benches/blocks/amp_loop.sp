Column amplifier gain-4 loop

vdd vdd 0 {vdd}

* VBP from one M3 unit as a diode at IBIAS
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp 0 1u

* VBPC from an M4 copy whose source sits 0.3 V below VDD
vload_ref load_ref vdd -0.3
xbpc vbpc vbpc load_ref vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
ibpc vbpc 0 10.2u

* VBNC from an M2 copy whose source sits at 0.3 V
vx_ref x_ref 0 0.3
xbnc vbnc vbnc x_ref 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
ibnc vdd vbnc 10.2u

* trim DAC at code 32 with HALF on
idac vdd load 2.2u

xamp vdd 0 g x load vbp vbpc vbnc kavcol_amp

* probe between the amplifier output x and the loaded node y
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0

* gain-4 capacitors, switches with SHS closed, comparator idle, ADC load
xcaps pix g y 0 kavcol_caps
xcds vdd 0 g y vref 0 0 0 vdd hr hs kavcol_cds
xcmp vdd 0 y vref 0 0 q kavcol_cmp
cadc_r hr 0 50f
cadc_s hs 0 50f
vref vref 0 0.6
vpix pix 0 dc 0 pulse(0 10m 100n 1n 1n 10u 20u)

* Give G a DC path of 1 Gohm, which puts its pole near 60 Hz, far below the loop's band.
rdc g y 1g

.control
set num_threads=1

* check the operating point
echo "amp_loop: operating point"
op
let reset_v = v(y)
let vbpc_v = v(vbpc)
echo reset_v = $&reset_v
echo vbpc_v = $&vbpc_v

* inject voltage, then current, and combine the two (Middlebrook)
echo "amp_loop: voltage injection"
ac dec 40 1k 1g
let vx = v(x)
let vy = v(y)
alter vprobe acmag = 0
alter iprobe acmag = 1
echo "amp_loop: current injection"
ac dec 40 1k 1g
* Take the feedback factor from this run, where x and y are one node. The
* voltage injection would count the amplifier's own coupling from G to x against it.
let beta_mag = abs(v(g) / v(y))
let forward = -i(vprobe)
let tv = -ac1.vx / ac1.vy
let ti = (1 - forward) / forward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = abs(loop)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
meas ac loop_gain_db find loop_db at=1e3
meas ac beta find beta_mag at=100e3
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_at_ugf
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg

* step PIX by 10 mV and time the output to 63 %
echo "amp_loop: 10 mV step"
tran 0.1n 1.2u
let out = v(y)
meas tran start_v find out at=99n
meas tran end_v find out at=1.19u
let mark = start_v + 0.632 * (end_v - start_v)
meas tran t63 when out=mark cross=1
let tau_ns = (t63 - 100.5n) * 1e9
let closed_gain = (end_v - start_v) / 0.01
echo tau_ns = $&tau_ns
echo closed_gain = $&closed_gain
.endc
.end
