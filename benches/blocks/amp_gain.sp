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

* Open loop with OUT unloaded. The inductor closes the loop at DC only, so that OUT
* sits at G + vshift, and at 10 Hz it is 6e13 ohm against an output resistance of
* about 40 Mohm. The 1 F capacitor drives G from vin.
xamp vdd 0 g out load vbp vbpc vbnc kavcol_amp
vshift out fb 0
lfb fb g 1e12
cg g in 1
vin in 0 dc 0 ac 1

* Conductance copy at the same operating point, with G and OUT held by sources set
* from the open-loop run: gm1 from the current into OUT with G driven, the output
* conductance with OUT driven.
idac_copy vdd load_copy 2.2u
xcopy vdd 0 g_copy out_copy load_copy vbp vbpc vbnc kavcol_amp
vgate_copy g_copy 0 dc 0 ac 0
vout_copy out_copy 0 dc 0 ac 0

.control
set num_threads=1

* step the output from the reset level to 0.6 V above it
let shift = 0
let gain_min_db = 1000
let out_at_min_v = 0
let ratio_min_db = 1000
while shift < 0.6125
  alter vshift dc = $&shift
  op
  let level = v(out)
  let gate = v(g)
  ac lin 1 10 10
  let gain = db(v(out))
  setplot const

  * hold the copy at the open-loop run's levels
  alter vgate_copy dc = $&op1.gate
  alter vout_copy dc = $&op1.level
  alter vgate_copy ac = 1
  alter vout_copy ac = 0
  ac lin 1 10 10
  let gm = -real(i(vout_copy))
  setplot const
  alter vgate_copy ac = 0
  alter vout_copy ac = 1
  ac lin 1 10 10
  let gout = -real(i(vout_copy))
  setplot const
  let ratio = db(ac2.gm / ac3.gout)

  echo step: out $&op1.level V, gain $&ac1.gain dB, gm1/gout $&ratio dB
  if shift = 0
    let reset_v = op1.level
    let vbp_v = op1.vbp
    let vbpc_v = op1.vbpc
    let vbnc_v = op1.vbnc
    let gm1_reset_us = ac2.gm * 1e6
    let gout_reset_ns = ac3.gout * 1e9
    let gain_reset_db = ac1.gain
    let ratio_reset_db = ratio
  end
  if ac1.gain < gain_min_db
    let gain_min_db = ac1.gain
    let out_at_min_v = op1.level
  end
  if ratio < ratio_min_db
    let ratio_min_db = ratio
  end
  let top_v = op1.level
  let shift = shift + 0.025
  destroy all
end

echo reset_v = $&reset_v
echo top_v = $&top_v
echo gain_reset_db = $&gain_reset_db
echo gain_min_db = $&gain_min_db
echo out_at_min_v = $&out_at_min_v
echo gm1_reset_us = $&gm1_reset_us
echo gout_reset_ns = $&gout_reset_ns
echo gm1_gout_reset_db = $&ratio_reset_db
echo gm1_gout_min_db = $&ratio_min_db
echo vbp_v = $&vbp_v
echo vbpc_v = $&vbpc_v
echo vbnc_v = $&vbnc_v
.endc
.end
