CDS switch resistance and pedestals in the channel

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}
.param fd_reset={vdd}
.param edge=2n
.param pix_step=0.150

vdd vdd 0 {supply}
vss vss 0 0

* resistance copies, each switch held 1 mV across
vlevel level 0 dc 0.6
xsample vdd vss gs level level vss vss vdd vss hrs hss kavcol_cds
vsample hrs level dc 1m
xreset vdd vss gr level vref_r vdd vss vss vss hrr hsr kavcol_cds
vreset gr level dc 1m
vref_r vref_r 0 dc 0.6
xcal vdd vss gc out_c level vss vdd vss vss hrc hsc kavcol_cds
vcal gc level dc 1m
vout_c out_c 0 dc 0.6

* Pixel steps on the diffusion, sized from two replica followers 0.2 V apart so
* that PIX moves by pix_step at every corner. Channel A reads as the read cycle
* does (HR at the reset level, HS at the top). Channel B steps before SHR and back
* after it (HR at the top, HS at the reset level).
vpix vpix 0 {supply}
vfd_high fd_high 0 {fd_reset}
vfd_low fd_low 0 {fd_reset - 0.2}
xfollower_high vpix vss fd_high pix_high kavcol_pixel
xfollower_low vpix vss fd_low pix_low kavcol_pixel
vstep_a step_a 0 pwl(0 0 2.5u 0 2.52u 1)
vstep_b step_b 0 pwl(0 0 1.05u 0 1.07u 1 2.4u 1 2.42u 0)
bfd_a fd_a 0 v = {fd_reset} - v(step_a) * {pix_step} * 0.2 / (v(pix_high) - v(pix_low))
bfd_b fd_b 0 v = {fd_reset} - v(step_b) * {pix_step} * 0.2 / (v(pix_high) - v(pix_low))
xpixel_a vpix vss fd_a pix_a kavcol_pixel
xpixel_b vpix vss fd_b pix_b kavcol_pixel

* read phases: reset 0 to 1 us, SHR 1.2 to 2.2 us, SHS 2.5 to 4 us
vrst rst_in 0 pwl(0 {supply} 1.0u {supply} '1.0u+edge' 0)
vshr shr_in 0 pwl(0 0 1.2u 0 '1.2u+edge' {supply} 2.2u {supply} '2.2u+edge' 0)
vshs shs_in 0 pwl(0 0 2.5u 0 '2.5u+edge' {supply} 4.0u {supply} '4.0u+edge' 0)
xdrive_rst_a rst_in rst_a kavcol_drive
xdrive_shr_a shr_in shr_a kavcol_drive
xdrive_shs_a shs_in shs_a kavcol_drive
xdrive_rst_b rst_in rst_b kavcol_drive
xdrive_shr_b shr_in shr_b kavcol_drive
xdrive_shs_b shs_in shs_b kavcol_drive

* code 32 with HALF on, calibration and comparator idle
vhigh high 0 {supply}
xdac_code5 high d5 kavcol_drive
xdac_code4 vss d4 kavcol_drive
xdac_code3 vss d3 kavcol_drive
xdac_code2 vss d2 kavcol_drive
xdac_code1 vss d1 kavcol_drive
xdac_code0 vss d0 kavcol_drive
xhalf high half kavcol_drive
xcal_off vss cal kavcol_drive
xcmpclk vss cmpclk kavcol_drive

* two channels, each with its own bias, VREF through 7 kohm as in the read bench and
* the column ADC's 50 fF on each hold node
ibias_a ibias_a 0 1u
ribias_a ibias_a 0 100meg
vref_a vref_source_a 0 0.6
rrefsource_a vref_source_a vref_a 7k
xa vdd vss pix_a ibias_a vref_a rst_a cal shr_a shs_a cmpclk d0 d1 d2 d3 d4 d5 half
+ hr_a hs_a q_a kavcol_channel
cadc_r_a hr_a vss 50f
cadc_s_a hs_a vss 50f

ibias_b ibias_b 0 1u
ribias_b ibias_b 0 100meg
vref_b vref_source_b 0 0.6
rrefsource_b vref_source_b vref_b 7k
xb vdd vss pix_b ibias_b vref_b rst_b cal shr_b shs_b cmpclk d0 d1 d2 d3 d4 d5 half
+ hr_b hs_b q_b kavcol_channel
cadc_r_b hr_b vss 50f
cadc_s_b hs_b vss 50f

* Tighter numerics for the pedestals. With the default reltol of 1e-3 and a 1 ns step
* the top pedestal read -0.11 mV at tt, against -0.33 mV both with these settings and
* with reltol 1e-5 at a 0.1 ns step.
.options reltol=1e-4 chgtol=1e-16

.control
set num_threads=1

* sweep the switch resistances
echo "sweeping switch resistance over the signal range"
dc vlevel 0.3 1.4 0.01
let r_sample = 1m / abs(i(vsample))
let r_reset = 1m / abs(i(vreset))
let r_cal = 1m / abs(i(vcal))
meas dc sample_max max r_sample
meas dc reset_max max r_reset from=0.45 to=0.65
meas dc cal_max max r_cal from=0.45 to=0.65
let sh_ron_kohm = sample_max / 1e3
let rst_ron_kohm = reset_max / 1e3
let cal_ron_kohm = cal_max / 1e3
echo "sh_ron_kohm = $&sh_ron_kohm"
echo "rst_ron_kohm = $&rst_ron_kohm"
echo "cal_ron_kohm = $&cal_ron_kohm"

* run one read in each channel
echo "running the read transient"
save v(xa.out) v(xa.g) v(hr_a) v(hs_a) v(xb.out) v(hr_b) v(hs_b)
tran 0.25n 8u 0 0.25n

* OUT when each switch opens, each hold node 100 ns later
meas tran out_a_closed find v(xa.out) at=0.99u
meas tran g_a_closed find v(xa.g) at=0.99u
meas tran out_a_shr find v(xa.out) at=2.2u
meas tran g_a_shr find v(xa.g) at=2.2u
meas tran hr_a_held find v(hr_a) at=2.3u
meas tran out_a_shs find v(xa.out) at=4.0u
meas tran hs_a_held find v(hs_a) at=4.1u
meas tran hr_a_end find v(hr_a) at=7.9u
meas tran out_b_shr find v(xb.out) at=2.2u
meas tran hr_b_held find v(hr_b) at=2.3u
meas tran out_b_shs find v(xb.out) at=4.0u
meas tran hs_b_held find v(hs_b) at=4.1u

* Charge left on G when RST opens, with the loop closed: Cin and Cf (2 and 0.5 pF)
* see G move and Cf also sees OUT move.
let rst_inj_fc = ((g_a_shr - g_a_closed) * 2.5e-12 - (out_a_shr - out_a_closed) * 0.5e-12) * 1e15

* pedestals, and HR's drift over the rest of the read while OUT rises
let out_reset_v = out_a_shr
let out_top_v = out_a_shs
let top_above_reset_v = out_a_shs - out_a_shr
let ped_hr_reset_mv = (hr_a_held - out_a_shr) * 1e3
let ped_hs_top_mv = (hs_a_held - out_a_shs) * 1e3
let ped_hr_top_mv = (hr_b_held - out_b_shr) * 1e3
let ped_hs_reset_mv = (hs_b_held - out_b_shs) * 1e3
let ped_diff_mv = ped_hs_top_mv - ped_hr_reset_mv
let hold_hr_mv = (hr_a_end - hr_a_held) * 1e3
echo "rst_inj_fc = $&rst_inj_fc"
echo "out_reset_v = $&out_reset_v"
echo "out_top_v = $&out_top_v"
echo "top_above_reset_v = $&top_above_reset_v"
echo "ped_hr_reset_mv = $&ped_hr_reset_mv"
echo "ped_hs_reset_mv = $&ped_hs_reset_mv"
echo "ped_hr_top_mv = $&ped_hr_top_mv"
echo "ped_hs_top_mv = $&ped_hs_top_mv"
echo "ped_diff_mv = $&ped_diff_mv"
echo "hold_hr_mv = $&hold_hr_mv"
.endc
.end
