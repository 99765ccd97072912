kavcol noise: input-referred noise at PIX, amplify phase, SHS closed

* This is a .noise estimate. ngspice has no periodic noise analysis, so the held
* sample's noise is taken as the CDS-weighted integral of the tracking noise at HS,
* 2(1 - cos 2 pi f dt) with dt = 1.8 us. The weight counts white noise twice, once per
* sample, which includes the sampling switches' kT/C on CS. The reset switch's kT/C is
* common to both samples and cancels.

.include $ROOT/benches/probe_channel.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}
.param rst_offset=0

* supplies and references
vdd vdd 0 {supply}
vss vss 0 0
vpix vpix 0 {supply}
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
rrefsource vref_source vref 5k
vref vref_source 0 0.6

* Replace the follower by its output resistance, noiseless, so that the figure is the
* channel's alone. The replica pixel gives that resistance at this corner.
vin pix_source 0 dc 0.9 ac 1
rsource pix_source pix 10k noisy=0
ccolumn pix 0 1.5p
vfd_replica fd_replica 0 {supply}
xreplica vpix vss fd_replica pix_replica kavcol_pixel
itest_pixel 0 pix_replica dc 0

* RST level set by the control section, SHS tracking, code 32 with HALF on
vrst_level rst_in 0 {supply}
vrst_offset rst_offset_level 0 {rst_offset}
xdrive_rst rst_in rst kavcol_drive
vhigh high 0 {supply}
xshs high shs kavcol_drive
xshr vss shr kavcol_drive
xcal vss cal kavcol_drive
xcmpclk vss cmpclk kavcol_drive
xdac_code5 high d5 kavcol_drive
xdac_code4 vss d4 kavcol_drive
xdac_code3 vss d3 kavcol_drive
xdac_code2 vss d2 kavcol_drive
xdac_code1 vss d1 kavcol_drive
xdac_code0 vss d0 kavcol_drive
xhalf high half kavcol_drive

* channel, probe shorted
xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ out_amp out vbp vbpc vbnc vbd g kavcol_channel_probe
vinj out out_amp dc 0
itest 0 g dc 0
cadc_r hr vss 50f
cadc_s hs vss 50f

* shunts that remove the bias block's noise in the second run
cshunt_vbp vbp vdd 1
cshunt_vbpc vbpc vdd 1
cshunt_vbnc vbnc vss 1
cshunt_vbd vbd vdd 1
.options sparse


* Lower gmin, because its currents at the nearly floating G stand in for leakage and
* move V(OUT) by about 2 mV at 1.5 Gohm.
.options gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter cshunt_vbp c = 1e-18
alter cshunt_vbpc c = 1e-18
alter cshunt_vbnc c = 1e-18
alter cshunt_vbd c = 1e-18

* follower output resistance and level
op
let level = v(pix_replica)
set pix_level = $&level
alter itest_pixel dc = 1e-6
op
let follower_ohm = (v(pix_replica) - $pix_level) / 1e-6
alter itest_pixel dc = 0
alter rsource r = $&follower_ohm
alter vin dc = $pix_level
echo "follower_ohm = $&follower_ohm"

* reset level with RST closed, then the DC path
op
let level = v(out)
set reset_level = $&level
let high = v(high)
set supply_level = $&high
* DC path at G: bisect the RST gate level to a 1.5 Gohm reset switch, measured with
* 1 pA into G, so that G keeps the reset level with RST nominally open.
set low_gate = 0
set high_gate = $supply_level
set search_step = 0
while $search_step < 24
  let gate = ($low_gate + $high_gate) / 2
  set rst_gate = $&gate
  alter vrst_level dc = $rst_gate
  alter itest dc = 0
  op
  let offset = v(g) - v(out)
  set offset_zero = $&offset
  alter itest dc = 1e-12
  op
  let resistance = (v(g) - v(out) - $offset_zero) / 1e-12
  set switch_ohm = $&resistance
  if resistance > 1.5e9
    set low_gate = $rst_gate
  else
    set high_gate = $rst_gate
  end
  let next_step = $search_step + 1
  set search_step = $&next_step
end
alter itest dc = 0
let gate = $rst_gate + v(rst_offset_level)
set rst_gate = $&gate
alter vrst_level dc = $rst_gate
alter itest dc = 1e-12
op
let offset = v(g) - v(out)
set offset_test = $&offset
alter itest dc = 0
op
let resistance = ($offset_test - v(g) + v(out)) / 1e-12
set switch_ohm = $&resistance
echo "rst_gate = $rst_gate"
echo "switch_ohm = $switch_ohm"
let out_minus_reset = v(out) - $reset_level
echo "out_minus_reset = $&out_minus_reset" > noise.txt
echo "switch_ohm = $switch_ohm" >> noise.txt

* closed-loop gain to HS at 10 kHz
ac lin 1 10k 10k
let gain = abs(v(hs) / v(pix))
echo "gain = $&gain" >> noise.txt

* noise at HS
noise v(hs) vin dec 50 1 1g
setplot previous
wrdata noise.dat onoise_spectrum

* noise at HS with the bias gates shunted
alter cshunt_vbp c = 1
alter cshunt_vbpc c = 1
alter cshunt_vbnc c = 1
alter cshunt_vbd c = 1
noise v(hs) vin dec 50 1 1g
setplot previous
wrdata noise_quiet.dat onoise_spectrum
.endc
.end
