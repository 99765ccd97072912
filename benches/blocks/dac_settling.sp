kavcol_dac current after each code change of the trim search, biased by kavcol_bias

* supply and reference
vdd vdd 0 {vdd}
ib ibias 0 1u
rib ibias 0 100meg

* Code steps of two searches and single toggles of bits 1 and 0, one every 2.7 us
* as the logic's trials, through kit buffers. Each change opens the 0.5 us reset
* phase, and the integration ends 2.5 us after it.
vc_d0 c_d0 0 dc 0 pwl(0u 0 18.5u 0 18.501u {vdd} 23.9u {vdd} 23.901u 0 37.4u 0 37.401u {vdd} 42.8u {vdd} 42.801u 0 50.9u 0 50.901u {vdd} 53.6u {vdd} 53.601u 0)
vc_d1 c_d1 0 dc 0 pwl(0u 0 15.8u 0 15.801u {vdd} 18.5u {vdd} 18.501u 0 34.7u 0 34.701u {vdd} 42.8u {vdd} 42.801u 0 45.5u 0 45.501u {vdd} 48.2u {vdd} 48.201u 0)
vc_d2 c_d2 0 dc 0 pwl(0u 0 13.1u 0 13.101u {vdd} 15.8u {vdd} 15.801u 0 32u 0 32.001u {vdd} 42.8u {vdd} 42.801u 0)
vc_d3 c_d3 0 dc 0 pwl(0u 0 10.4u 0 10.401u {vdd} 13.1u {vdd} 13.101u 0 29.3u 0 29.301u {vdd} 42.8u {vdd} 42.801u 0)
vc_d4 c_d4 0 dc 0 pwl(0u 0 7.7u 0 7.701u {vdd} 10.4u {vdd} 10.401u 0 26.6u 0 26.601u {vdd} 42.8u {vdd} 42.801u 0)
vc_d5 c_d5 0 dc 0 pwl(0u {vdd} 26.6u {vdd} 26.601u 0 42.8u 0 42.801u {vdd})
vc_half c_half 0 dc 0 pwl(0u {vdd} 5u {vdd} 5.001u 0 21.2u 0 21.201u {vdd} 23.9u {vdd} 23.901u 0 40.1u 0 40.101u {vdd} 42.8u {vdd} 42.801u 0)
xbuf_d0 c_d0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_d1 c_d1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d2 c_d2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d3 c_d3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d4 c_d4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d5 c_d5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_half c_half 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

* bias block on its own supply pin, so that the buffers' current stays out of VBD
vbias vdd vdd_bias 0
xbias vdd_bias 0 ibias vbp vbpc vbnc vbd kavcol_bias
xdac vdd 0 vbd load d0 d1 d2 d3 d4 d5 half kavcol_dac

* LOAD held 0.35 V below VDD, near the reset level of M3's drain
vload load vdd -0.35

.options reltol=1e-5 abstol=1e-14 chgtol=1e-17

.control
set num_threads=1
set codes = ( 32 32 48 40 36 34 33 33 32 16 24 28 30 31 31 32 34 32 33 32 )
set halves = ( 1 0 0 0 0 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 )

* settled current and VBD at each state
op
let tmp = v(vdd)
set supply = "$&tmp"
set settled = ( )
set settled_vbd = ( )
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let code = $codes[$index]
  let bit = 0
  foreach source vc_d0 vc_d1 vc_d2 vc_d3 vc_d4 vc_d5
    let level = $supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter $source dc = $&level
    let bit = bit + 1
  end
  let level = $supply * $halves[$index]
  alter vc_half dc = $&level
  op
  let tmp = i(vload)
  set settled = ( $settled "$&tmp" )
  let tmp = v(vbd)
  set settled_vbd = ( $settled_vbd "$&tmp" )
end

* LSB from codes 0 and 63, HALF off
foreach source vc_d0 vc_d1 vc_d2 vc_d3 vc_d4 vc_d5 vc_half
  alter $source dc = 0
end
op
let tmp = i(vload)
set zero = "$&tmp"
foreach source vc_d0 vc_d1 vc_d2 vc_d3 vc_d4 vc_d5
  alter $source dc = $supply
end
op
let tmp = i(vload)
set full = "$&tmp"

* the search in time
echo "dac_settling: 19 code changes over 56 us"
save vload#branch vbd
tran 2n 56.5u 0 5n
let lsb = ($full - $zero) / 63
let lsb_na = lsb * 1e9
print lsb_na

* state before the first change against its operating point
meas tran before find i(vload) at=4.9u
let start_err_na = (before - $settled[1]) * 1e9
print start_err_na

* error after each change, against the new state's settled value
let worst05 = 0
let worst25 = 0
set from = 1
foreach index 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let change = 5e-6 + ($index - 2) * 2.7e-6
  let t05 = change + 0.5e-6
  let t25 = change + 2.5e-6
  set at05 = "$&t05"
  set at25 = "$&t25"
  meas tran current05 find i(vload) at=$at05
  meas tran current25 find i(vload) at=$at25
  meas tran vbd05 find v(vbd) at=$at05
  let err05_na = (current05 - $settled[$index]) * 1e9
  let err25_na = (current25 - $settled[$index]) * 1e9
  let err05_lsb = err05_na / lsb_na
  let err25_lsb = err25_na / lsb_na
  let vbd05_mv = (vbd05 - $settled_vbd[$index]) * 1e3
  echo "dac_settling: step $from, code $codes[$from] half $halves[$from] to code $codes[$index] half $halves[$index]"
  echo "step{$from}_err05_na = $&err05_na"
  echo "step{$from}_err25_na = $&err25_na"
  echo "step{$from}_err05_lsb = $&err05_lsb"
  echo "step{$from}_err25_lsb = $&err25_lsb"
  echo "step{$from}_vbd05_mv = $&vbd05_mv"
  if abs(err05_lsb) > worst05
    let worst05 = abs(err05_lsb)
  end
  if abs(err25_lsb) > worst25
    let worst25 = abs(err25_lsb)
  end
  set from = $index
end
let err05_worst_lsb = worst05
let err25_worst_lsb = worst25
print err05_worst_lsb err25_worst_lsb
.endc
.end
