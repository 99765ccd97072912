Column amplifier open-loop gain over the swing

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

xamp vdd 0 g out load vbp vbpc vbnc kavcol_amp

* Hold OUT at G + vshift through 1 Gohm and open the loop with 1 F, so
* the 10 Hz gain is the open-loop gain at that output level.
vshift out fb 0
rfb fb g 1g
cg g in 1
vin in 0 dc 0 ac 1

.control
set num_threads=1

* step the output from the reset level to 0.6 V above it
let shift = 0
let gain_min_db = 1000
let out_at_min_v = 0
while shift < 0.6125
  alter vshift dc = $&shift
  op
  let level = v(out)
  ac lin 1 10 10
  let gain = db(v(out))
  setplot const
  echo step: out $&op1.level V, gain $&ac1.gain dB
  if shift = 0
    let reset_v = op1.level
    let vbp_v = op1.vbp
    let vbpc_v = op1.vbpc
    let vbnc_v = op1.vbnc
  end
  if ac1.gain < gain_min_db
    let gain_min_db = ac1.gain
    let out_at_min_v = op1.level
  end
  let top_v = op1.level
  let shift = shift + 0.025
  destroy all
end

echo reset_v = $&reset_v
echo top_v = $&top_v
echo gain_min_db = $&gain_min_db
echo out_at_min_v = $&out_at_min_v
echo vbp_v = $&vbp_v
echo vbpc_v = $&vbpc_v
echo vbnc_v = $&vbnc_v
.endc
.end
