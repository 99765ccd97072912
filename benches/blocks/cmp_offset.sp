Comparator offset over mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param MC_MM_SWITCH=1
.option seed=17
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/kavcol_cmp.spice
.temp 27
.param supply=1.8

vdd vdd 0 {supply}
vclk clk_in 0 pulse(0 {supply} 10n 1n 1n 49n 100n)
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INP - INN ramps from -40.5 to +40.5 mV at 1 mV per decision, around 0.5 V
vsp srcp 0 pwl(0 0.47975 8.1u 0.52025)
vsn srcn 0 pwl(0 0.52025 8.1u 0.47975)

* one mismatch sample with its input network
.subckt sample clk srcp srcn vdd q
rp srcp inp 10k
rn srcn inn 10k
cp inp 0 0.6p
cn inn 0 0.6p
xcmp vdd 0 inp inn clk q kavcol_cmp
.ends

xs0 clk srcp srcn vdd q0 sample
xs1 clk srcp srcn vdd q1 sample
xs2 clk srcp srcn vdd q2 sample
xs3 clk srcp srcn vdd q3 sample
xs4 clk srcp srcn vdd q4 sample
xs5 clk srcp srcn vdd q5 sample
xs6 clk srcp srcn vdd q6 sample
xs7 clk srcp srcn vdd q7 sample
xs8 clk srcp srcn vdd q8 sample
xs9 clk srcp srcn vdd q9 sample
xs10 clk srcp srcn vdd q10 sample
xs11 clk srcp srcn vdd q11 sample
xs12 clk srcp srcn vdd q12 sample
xs13 clk srcp srcn vdd q13 sample
xs14 clk srcp srcn vdd q14 sample
xs15 clk srcp srcn vdd q15 sample
xs16 clk srcp srcn vdd q16 sample
xs17 clk srcp srcn vdd q17 sample
xs18 clk srcp srcn vdd q18 sample
xs19 clk srcp srcn vdd q19 sample
xs20 clk srcp srcn vdd q20 sample
xs21 clk srcp srcn vdd q21 sample
xs22 clk srcp srcn vdd q22 sample
xs23 clk srcp srcn vdd q23 sample
xs24 clk srcp srcn vdd q24 sample
xs25 clk srcp srcn vdd q25 sample
xs26 clk srcp srcn vdd q26 sample
xs27 clk srcp srcn vdd q27 sample
xs28 clk srcp srcn vdd q28 sample
xs29 clk srcp srcn vdd q29 sample

.control
set num_threads=1
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29
echo "running 30 mismatch samples over 81 decisions"
tran 0.1n 8.1u

* take each offset halfway between the last 0 and the first 1
let offsets = vector(30) * 0
let bad = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let t_q = -1
  meas tran t_q when v(q$k)=0.9 rise=1 from=60n
  meas tran q_end find v(q$k) at=8.09u
  if t_q < 0 | q_end < 0.9
    let bad = bad + 1
    echo "sample $k did not settle at 1"
  else
    let cycle = floor((t_q - 10n) / 100n)
    let offsets[$k] = -40.4 + cycle - 0.5
  end
end
print offsets
let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2) * 30 / 29)
let offset_3sigma_mv = 3 * offset_sigma_mv
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_3sigma_mv = $&offset_3sigma_mv"
echo "bad_samples = $&bad"
.endc
.end
