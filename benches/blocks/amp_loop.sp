Column amplifier gain-4 loop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/kavcol_amp.spice
.temp 27

vdd vdd 0 1.8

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

* gain-4 network, sample and ADC load
cin g pix 2p
cf y g 0.5p
chold y 0 0.5p
cadc y 0 50f
vpix pix 0 dc 0 pulse(0 10m 100n 1n 1n 10u 20u)

* Give G a DC path of 1 Gohm, which puts its pole near 60 Hz, far below the loop's band.
rdc g y 1g

.control
set num_threads=1

* check the operating point
op
let reset_v = v(y)
* add the 5 fF wire estimate on G
let cg_ff = 1e15 * @m.xamp.xm1.msky130_fd_pr__nfet_01v8[cgg] + 5
let beta = 0.5 / (0.5 + 2 + cg_ff / 1000)
echo reset_v = $&reset_v
echo cg_ff = $&cg_ff
echo beta = $&beta

* inject voltage, then current, and combine the two (Middlebrook)
echo running the voltage injection
ac dec 40 1k 1g
let vx = v(x)
let vy = v(y)
alter vprobe acmag = 0
alter iprobe acmag = 1
echo running the current injection
ac dec 40 1k 1g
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
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_at_ugf
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
echo loop_gain_db = $&loop_gain_db

* step PIX by 10 mV and time the output to 63 %
echo running the step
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
