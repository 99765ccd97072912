CDS switch resistance and pedestal

vdd vdd 0 {vdd}

* resistance copies, each switch held 1 mV across
vlevel level 0 dc 0.6
xsample vdd 0 gs level level 0 0 vdd 0 hrs hss kavcol_cds
vsample hrs level dc 1m
xreset vdd 0 gr level vref_r vdd 0 0 0 hrr hsr kavcol_cds
vreset gr level dc 1m
vref_r vref_r 0 dc 0.6
xcal vdd 0 gc out_c level 0 vdd 0 0 hrc hsc kavcol_cds
vcal gc level dc 1m
vout_c out_c 0 dc 0.6

* control drivers
vrst rst_in 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
vshr shr_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.0u {vdd} 1.001u 0)
vshs shs_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.5u {vdd} 1.501u 0)
xbrst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbshr shr_in 0 0 vdd vdd shr sky130_fd_sc_hd__buf_2
xbshs shs_in 0 0 vdd vdd shs sky130_fd_sc_hd__buf_2

* OUT through 5 kohm with 0.6 pF, stepped after both samples are held
vlow src_low 0 pwl(0 0.6 1.7u 0.6 1.71u 1.2)
rlow src_low out_low 5k
clow out_low 0 0.6p
vhigh src_high 0 pwl(0 1.2 1.7u 1.2 1.71u 0.6)
rhigh src_high out_high 5k
chigh out_high 0 0.6p

* reset at 0.6 V with Cin and Cf on G
xlow vdd 0 g_low out_low vref rst 0 shr shs hr_low hs_low kavcol_cds
xcaps pix g_low out_low 0 kavcol_caps
vpix pix 0 0.6
vref vref 0 0.55

* samples at 1.2 V with G held
xhigh vdd 0 g_high out_high vref 0 0 shr shs hr_high hs_high kavcol_cds
vg_high g_high 0 0.6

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

* run one reset and both samples
echo "running the sampling transient"
save g_low hr_low hs_low hr_high hs_high
tran 0.5n 8u
meas tran g_before find v(g_low) at=0.79u
meas tran g_after find v(g_low) at=0.95u
meas tran hr_low_before find v(hr_low) at=0.99u
meas tran hr_low_after find v(hr_low) at=1.15u
meas tran hs_low_before find v(hs_low) at=1.49u
meas tran hs_low_after find v(hs_low) at=1.65u
meas tran hr_high_before find v(hr_high) at=0.99u
meas tran hr_high_after find v(hr_high) at=1.15u
meas tran hs_high_before find v(hs_high) at=1.49u
meas tran hs_high_after find v(hs_high) at=1.65u
meas tran hr_low_end find v(hr_low) at=7.99u

* report injection and pedestals
let rst_inj_fc = (g_after - g_before) * 2.5e-12 * 1e15
let ped_hr_06_mv = (hr_low_after - hr_low_before) * 1e3
let ped_hs_06_mv = (hs_low_after - hs_low_before) * 1e3
let ped_hr_12_mv = (hr_high_after - hr_high_before) * 1e3
let ped_hs_12_mv = (hs_high_after - hs_high_before) * 1e3
let ped_diff_mv = ped_hs_12_mv - ped_hr_06_mv
let hold_hr_mv = (hr_low_end - hr_low_after) * 1e3
echo "rst_inj_fc = $&rst_inj_fc"
echo "ped_hr_06_mv = $&ped_hr_06_mv"
echo "ped_hs_06_mv = $&ped_hs_06_mv"
echo "ped_hr_12_mv = $&ped_hr_12_mv"
echo "ped_hs_12_mv = $&ped_hs_12_mv"
echo "ped_diff_mv = $&ped_diff_mv"
echo "hold_hr_mv = $&hold_hr_mv"
.endc
.end
