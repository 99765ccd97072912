Comparator kickback and input capacitance

.include $ROOT/benches/decision.inc

vdd vdd 0 {vdd}

* clock through a kit buffer on its own supply
vclk_supply vclk_supply 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 100n 2)
xclk clk_in 0 0 vclk_supply vclk_supply clk sky130_fd_sc_hd__buf_2

* enable raised before the first clock edge, as CAL is
ven en 0 pwl(0 0 5n 0 6n {vdd})

* kickback copies, 1 mV apart through 10 kohm with 0.6 pF
vp0 sp0 0 0.3005
vn0 sn0 0 0.2995
vp1 sp1 0 0.5005
vn1 sn1 0 0.4995
vp2 sp2 0 0.7005
vn2 sn2 0 0.6995
rp0 sp0 inp0 10k
rn0 sn0 inn0 10k
rp1 sp1 inp1 10k
rn1 sn1 inn1 10k
rp2 sp2 inp2 10k
rn2 sn2 inn2 10k
cp0 inp0 0 0.6p
cn0 inn0 0 0.6p
cp1 inp1 0 0.6p
cn1 inn1 0 0.6p
cp2 inp2 0 0.6p
cn2 inn2 0 0.6p
x0 vdd 0 inp0 inn0 clk en q0 kavcol_cmp
x1 vdd 0 inp1 inn1 clk en q1 kavcol_cmp
x2 vdd 0 inp2 inn2 clk en q2 kavcol_cmp

* capacitance copy, INP ramped 20 mV while decided and again in reset
vramp inp3 0 pwl(0 0.5 30n 0.5 40n 0.52 80n 0.52 90n 0.5)
vref3 inn3 0 0.49
x3 vdd 0 inp3 inn3 clk en q3 kavcol_cmp

.control
set num_threads=1
save clk vclk_supply inp0 inn0 inp1 inn1 inp2 inn2 i(vramp)
echo "running two decisions"
tran 0.02n 400n
let half = v(vclk_supply)[0] / 2

* Measure the kick in the second decision and when both inputs are back within 0.1 mV.
* INN recovers through its 40 ns input filter, so the window runs to 395 ns.
meas tran t_fall when v(clk)=$&half fall=2
let kick_mv = 0
let kick_diff_mv = 0
let recover_ns = 0
foreach n 0 1 2
  let source_p = 0.3005 + 0.2 * $n
  let source_n = 0.2995 + 0.2 * $n
  let error_p = abs(v(inp$n) - source_p) * 1e3
  let error_n = abs(v(inn$n) - source_n) * 1e3
  let error_diff = abs(v(inp$n) - v(inn$n) - 0.001) * 1e3
  let error_sum = error_p + error_n
  meas tran kick_p max error_p from=100n to=200n
  meas tran kick_n max error_n from=100n to=200n
  meas tran kick_d max error_diff from=100n to=200n
  let t_settled = -1
  meas tran t_settled when error_sum=0.1 fall=LAST from=100n to=395n
  let recovery = (t_settled - t_fall) * 1e9
  if kick_p > kick_mv
    let kick_mv = kick_p
  end
  if kick_n > kick_mv
    let kick_mv = kick_n
  end
  if kick_d > kick_diff_mv
    let kick_diff_mv = kick_d
  end
  if recovery > recover_ns
    let recover_ns = recovery
  end
end
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "recover_ns = $&recover_ns"

* divide the ramp current by 2 mV/ns
meas tran i_decided avg i(vramp) from=32n to=38n
meas tran i_reset avg i(vramp) from=82n to=88n
let cin_decided_ff = abs(i_decided) / 2e6 * 1e15
let cin_reset_ff = abs(i_reset) / 2e6 * 1e15
echo "cin_decided_ff = $&cin_decided_ff"
echo "cin_reset_ff = $&cin_reset_ff"
.endc
.end
