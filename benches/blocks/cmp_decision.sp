Comparator decision time and idle current

* clock through a kit buffer on its own supply
vclk_supply vclk_supply 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 100n 7)
xclk clk_in 0 0 vclk_supply vclk_supply clk sky130_fd_sc_hd__buf_2

* One comparator at each common-mode level, inputs through 10 kohm with 0.6 pF.
* Cycles 0 to 6 carry -5, +1, -1, +1, +1, -1, -1 mV, changed 25 ns before each clock edge.
vp0 sp0 0 pwl(0 0.2975 75n 0.2975 76n 0.3005 175n 0.3005 176n 0.2995 275n 0.2995 276n 0.3005 475n 0.3005 476n 0.2995)
vn0 sn0 0 pwl(0 0.3025 75n 0.3025 76n 0.2995 175n 0.2995 176n 0.3005 275n 0.3005 276n 0.2995 475n 0.2995 476n 0.3005)
vp1 sp1 0 pwl(0 0.4975 75n 0.4975 76n 0.5005 175n 0.5005 176n 0.4995 275n 0.4995 276n 0.5005 475n 0.5005 476n 0.4995)
vn1 sn1 0 pwl(0 0.5025 75n 0.5025 76n 0.4995 175n 0.4995 176n 0.5005 275n 0.5005 276n 0.4995 475n 0.4995 476n 0.5005)
vp2 sp2 0 pwl(0 0.6975 75n 0.6975 76n 0.7005 175n 0.7005 176n 0.6995 275n 0.6995 276n 0.7005 475n 0.7005 476n 0.6995)
vn2 sn2 0 pwl(0 0.7025 75n 0.7025 76n 0.6995 175n 0.6995 176n 0.7005 275n 0.7005 276n 0.6995 475n 0.6995 476n 0.7005)

rp0 sp0 inp0 10k
rn0 sn0 inn0 10k
cp0 inp0 0 0.6p
cn0 inn0 0 0.6p
vdd0 vdd0 0 {vdd}
x0 vdd0 0 inp0 inn0 clk q0 kavcol_cmp

rp1 sp1 inp1 10k
rn1 sn1 inn1 10k
cp1 inp1 0 0.6p
cn1 inn1 0 0.6p
vdd1 vdd1 0 {vdd}
x1 vdd1 0 inp1 inn1 clk q1 kavcol_cmp

rp2 sp2 inp2 10k
rn2 sn2 inn2 10k
cp2 inp2 0 0.6p
cn2 inn2 0 0.6p
vdd2 vdd2 0 {vdd}
x2 vdd2 0 inp2 inn2 clk q2 kavcol_cmp

.control
set num_threads=1
save clk vclk_supply q0 q1 q2 i(vdd0) i(vdd1) i(vdd2)

* check the latch state at the operating point
echo "operating point with CLK low"
op
let op_idle_na = 0
foreach n 0 1 2
  let i_na = -i(vdd$n) * 1e9
  if i_na > op_idle_na
    let op_idle_na = i_na
  end
end
let op_q_v = max(v(q0), max(v(q1), v(q2)))
echo "op_idle_na = $&op_idle_na"
echo "op_q_v = $&op_q_v"
destroy all

echo "running seven decisions at 0.3, 0.5 and 0.7 V"
tran 0.05n 1000n

* check every decision and time each change of Q
let half = v(vclk_supply)[0] / 2
compose expect values 0 1 0 1 1 0 0
let errors = 0
let delay_ns = 0
foreach n 0 1 2
  foreach k 1 2 3 4 5 6
    let t0 = $k * 100n
    let t1 = t0 + 50n
    let t2 = t0 + 95n
    let t3 = t0 + 99n
    meas tran t_clk when v(clk)=$&half rise=1 from=$&t0 to=$&t1
    let t_q = -1
    if expect[$k] > expect[$k - 1]
      meas tran t_q when v(q$n)=$&half rise=1 from=$&t0 to=$&t2
    end
    if expect[$k] < expect[$k - 1]
      meas tran t_q when v(q$n)=$&half fall=1 from=$&t0 to=$&t2
    end
    if expect[$k] <> expect[$k - 1]
      if t_q < 0
        let errors = errors + 1
        echo "cm$n cycle $k: Q did not change"
      else
        let d = (t_q - t_clk) * 1e9
        if d > delay_ns
          let delay_ns = d
        end
      end
    end
    meas tran q_low min v(q$n) from=$&t1 to=$&t3
    meas tran q_high max v(q$n) from=$&t1 to=$&t3
    if expect[$k] = 1 & q_low < half
      let errors = errors + 1
      echo "cm$n cycle $k: Q low after the decision"
    end
    if expect[$k] = 0 & q_high > half
      let errors = errors + 1
      echo "cm$n cycle $k: Q high after the decision"
    end
  end
end
echo "delay_ns = $&delay_ns"
echo "errors = $&errors"

* take the idle current 240 ns after the last decision
let static_na = 0
foreach n 0 1 2
  meas tran i_idle avg i(vdd$n) from=900n to=990n
  let i_na = -i_idle * 1e9
  if i_na > static_na
    let static_na = i_na
  end
end
echo "static_na = $&static_na"
.endc
.end
