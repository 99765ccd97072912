Comparator offset, one mismatch sample a run

vdd vdd 0 {vdd}

* clock through a kit buffer
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INP - INN ramps from -40.5 to +40.5 mV at 1 mV per decision, around 0.5 V
vsp srcp 0 pwl(0 0.47975 8.1u 0.52025)
vsn srcn 0 pwl(0 0.52025 8.1u 0.47975)
rp srcp inp 10k
rn srcn inn 10k
cp inp 0 0.6p
cn inn 0 0.6p
xcmp vdd 0 inp inn clk q kavcol_cmp

.control
set num_threads=1
save vdd q
echo "running 81 decisions"
tran 0.1n 8.1u

* take the offset halfway between the last 0 and the first 1
let half = v(vdd)[0] / 2
meas tran t_q when v(q)=$&half rise=1 from=60n
meas tran q_end find v(q) at=8.09u
let settled = 1
if q_end < half
  let settled = 0
  echo "Q fell back to 0 after its first 1"
end
let cycle = floor((t_q - 10n) / 100n)
let offset_mv = -40.4 + cycle - 0.5
echo "offset_mv = $&offset_mv"
echo "settled = $&settled"
.endc
.end
