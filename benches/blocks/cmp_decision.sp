Comparator decision time and idle current

.include $ROOT/benches/decision.inc

* clock through a kit buffer on its own supply
vclk_supply vclk_supply 0 {vdd}
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 300n 7)
xclk clk_in 0 0 vclk_supply vclk_supply clk sky130_fd_sc_hd__buf_2

* enable low at the operating point, raised before the first clock edge as CAL is,
* and lowered again after the last decision
ven en 0 pwl(0 0 5n 0 6n {vdd} 2050n {vdd} 2051n 0)

* One comparator at each common-mode level, with the trial's impedances: INP held on
* 0.4 pF through 100 kohm, INN at the common mode through the replica's 6.5 kohm.
* Cycles 0 to 6 carry -5, +1, -1, +1, +1, -1, -1 mV on INP, changed 230 ns (about six
* time constants) before each clock edge.
vp0 sp0 0 pwl(0 0.295 80n 0.295 81n 0.301 380n 0.301 381n 0.299 680n 0.299 681n 0.301 1280n 0.301 1281n 0.299)
vn0 sn0 0 0.3
vp1 sp1 0 pwl(0 0.495 80n 0.495 81n 0.501 380n 0.501 381n 0.499 680n 0.499 681n 0.501 1280n 0.501 1281n 0.499)
vn1 sn1 0 0.5
vp2 sp2 0 pwl(0 0.695 80n 0.695 81n 0.701 380n 0.701 381n 0.699 680n 0.699 681n 0.701 1280n 0.701 1281n 0.699)
vn2 sn2 0 0.7

rp0 sp0 inp0 100k
rn0 sn0 inn0 6.5k
cp0 inp0 0 0.4p
vdd0 vdd0 0 {vdd}
x0 vdd0 0 inp0 inn0 clk en q0 kavcol_cmp

rp1 sp1 inp1 100k
rn1 sn1 inn1 6.5k
cp1 inp1 0 0.4p
vdd1 vdd1 0 {vdd}
x1 vdd1 0 inp1 inn1 clk en q1 kavcol_cmp

rp2 sp2 inp2 100k
rn2 sn2 inn2 6.5k
cp2 inp2 0 0.4p
vdd2 vdd2 0 {vdd}
x2 vdd2 0 inp2 inn2 clk en q2 kavcol_cmp

.control
set num_threads=1
save clk en vclk_supply q0 q1 q2 i(vdd0) i(vdd1) i(vdd2)

* check the latch state at the operating point
echo "operating point with CLK and EN low"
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
tran 0.05n 2400n

* check every decision and time each change of Q
let half = v(vclk_supply)[0] / 2
compose expect values 0 1 0 1 1 0 0
let errors = 0
let delay_ns = 0
foreach n 0 1 2
  foreach k 1 2 3 4 5 6
    let t0 = $k * 300n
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

* take the idle current 250 ns after EN has fallen
let static_na = 0
let q_idle_v = 0
foreach n 0 1 2
  meas tran i_idle avg i(vdd$n) from=2300n to=2390n
  meas tran q_at_end max v(q$n) from=2300n to=2390n
  let i_na = -i_idle * 1e9
  if i_na > static_na
    let static_na = i_na
  end
  if q_at_end > q_idle_v
    let q_idle_v = q_at_end
  end
end
echo "static_na = $&static_na"
echo "q_idle_v = $&q_idle_v"
destroy all

* Skip the direct Newton iteration, so that gmin stepping must find the operating point.
* A latch without a unique idle state settles at its metastable point here.
echo "operating point by gmin stepping"
option noopiter
op
let gmin_idle_na = 0
foreach n 0 1 2
  let i_na = -i(vdd$n) * 1e9
  if i_na > gmin_idle_na
    let gmin_idle_na = i_na
  end
end
echo "gmin_idle_na = $&gmin_idle_na"
.endc
.end
