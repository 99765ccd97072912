Comparator offset, one mismatch sample a run

.include $ROOT/benches/decision.inc

vdd vdd 0 {vdd}

* clock through a kit buffer
vclk clk_in 0 pulse(0 {vdd} 10n 1n 1n 49n 200n)
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* enable raised before the first clock edge, as CAL is
ven en 0 pwl(0 0 5n 0 6n {vdd})

* With the trial's impedances: INP held on 0.4 pF through 100 kohm, INN at 0.5 V through
* the replica's 6.5 kohm. INP - INN steps from -40 to +40 mV, 1 mV per decision, 10 ns
* after each clock fall, so that INP settles for 3.5 time constants before the next edge.
bsp srcp 0 v = 0.5 + 1m * (floor((time - 70n) / 200n) - 39)
vsn srcn 0 0.5
rp srcp inp 100k
rn srcn inn 6.5k
cp inp 0 0.4p
xcmp vdd 0 inp inn clk en q kavcol_cmp

.control
set num_threads=1
save vdd q
echo "running 81 decisions"
tran 0.1n 16.2u

* take the offset halfway between the last 0 and the first 1
let half = v(vdd)[0] / 2
meas tran t_q when v(q)=$&half rise=1 from=60n
meas tran q_end find v(q) at=16.19u
let settled = 1
if q_end < half
  let settled = 0
  echo "Q fell back to 0 after its first 1"
end
let cycle = floor((t_q - 10n) / 200n)
let offset_mv = -40 + cycle - 0.5
echo "offset_mv = $&offset_mv"
echo "settled = $&settled"
.endc
.end
