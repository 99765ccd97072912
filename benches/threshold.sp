kavcol threshold: calibration bias of one trial at code 32 with HALF off

* The channel runs one calibration trial as the logic drives it: RST and CAL closed,
* RST open for a 2 us integration, the comparator clocked for 100 ns, and Q read
* before the next trial would begin. VREF comes through the same 7 kohm as in the
* trim bench. It is bisected until the decision flips, and the threshold's offset
* from the reset level at this code is the calibration bias (a negative bias leaves
* the trimmed level high).

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/decision.inc

.param supply={vdd}

* supplies, replica source and pixel at its reset level
vdd vdd 0 {supply}
vss vss 0 0
vdigital vdigital 0 {supply}
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
vref vref_source 0 0.6
rref vref_source vref 7k
vpix vpix 0 {supply}
vfd fd 0 {supply}
xpixel vpix vss fd pix kavcol_pixel

* Controls through kit buffers with 1 ns edges, as from the logic. RST opens at
* 0.5 us and CMPCLK is high from 2.5 to 2.6 us.
vrst rst_in 0 pwl(0 {supply} 0.5u {supply} 0.501u 0)
vcal cal_in 0 {supply}
vcmpclk cmpclk_in 0 pwl(0 0 2.5u 0 2.501u {supply} 2.6u {supply} 2.601u 0)
vlow low_in 0 0
vhigh high_in 0 {supply}
xbuf_rst rst_in vss vss vdigital vdigital rst sky130_fd_sc_hd__buf_2
xbuf_cal cal_in vss vss vdigital vdigital cal sky130_fd_sc_hd__buf_2
xbuf_cmpclk cmpclk_in vss vss vdigital vdigital cmpclk sky130_fd_sc_hd__buf_2
xbuf_d5 high_in vss vss vdigital vdigital d5 sky130_fd_sc_hd__buf_2
xbuf_d4 low_in vss vss vdigital vdigital d4 sky130_fd_sc_hd__buf_2
xbuf_d3 low_in vss vss vdigital vdigital d3 sky130_fd_sc_hd__buf_2
xbuf_d2 low_in vss vss vdigital vdigital d2 sky130_fd_sc_hd__buf_2
xbuf_d1 low_in vss vss vdigital vdigital d1 sky130_fd_sc_hd__buf_2
xbuf_d0 low_in vss vss vdigital vdigital d0 sky130_fd_sc_hd__buf_2
xbuf_half low_in vss vss vdigital vdigital half sky130_fd_sc_hd__buf_2
xbuf_shr low_in vss vss vdigital vdigital shr sky130_fd_sc_hd__buf_2
xbuf_shs low_in vss vss vdigital vdigital shs sky130_fd_sc_hd__buf_2

xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
cadc_r hr vss 50f
cadc_s hs vss 50f

.save v(xchannel.g) v(xchannel.out) v(vref) v(q) v(vdigital)
.control
set num_threads=1

* reset level at code 32 with CAL open
alter vcal dc = 0
op
let level = v(xchannel.g)
set reset_level = $&level
let high = v(vdigital)
set high_level = $&high
set half_level = $&high
alter vcal dc = $high_level
echo "reset_level_v = $reset_level"

* Trials at both ends of the search range give the gain and must decide opposite ways.
setplot const
let level_const = $reset_level
let half_supply = $high_level / 2
let source = level_const - 0.5e-3
alter vref dc = $&source
tran 1n 2.7u 0 5n
meas tran out_level find v(xchannel.out) at=2.5u
meas tran vref_level find v(vref) at=2.5u
meas tran q_level find v(q) at=2.68u
let difference = out_level - vref_level
set difference_below = $&difference
set q_below = $&q_level
setplot const
let source = level_const + 0.5e-3
alter vref dc = $&source
tran 1n 2.7u 0 5n
meas tran out_level find v(xchannel.out) at=2.5u
meas tran vref_level find v(vref) at=2.5u
meas tran q_level find v(q) at=2.68u
let difference = out_level - vref_level
set difference_above = $&difference
set q_above = $&q_level
setplot const
let gain = ($difference_below - $difference_above) / 1e-3
echo "preamp_gain = $&gain"

* A trial at the reset level itself shows how far from balance the integration ends.
let source = level_const
alter vref dc = $&source
tran 1n 2.7u 0 5n
meas tran out_level find v(xchannel.out) at=2.5u
meas tran vref_level find v(vref) at=2.5u
let difference = (out_level - vref_level) * 1e3
set difference_balance = $&difference
setplot const
echo "balance_out_minus_vref_mv = $difference_balance"
let balance_at_gate = $difference_balance / gain
echo "balance_at_gate_mv = $&balance_at_gate"
let bracketed = ($q_below gt half_supply) * ($q_above lt half_supply)

* bisect VREF between the ends
let low = -0.5e-3
let high = 0.5e-3
let step = 0
while step lt 12
  let middle = (low + high) / 2
  let source = level_const + middle
  alter vref dc = $&source
  tran 1n 2.7u 0 5n
  meas tran q_level find v(q) at=2.68u
  set q_value = $&q_level
  setplot const
  let q_const = $q_value
  if q_const gt half_supply
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let bias = (low + high) / 2 * 1e3
let resolution = (high - low) * 1e3
echo "bias_resolution_mv = $&resolution"
if bracketed
  echo "bias_mv = $&bias"
else
  echo "threshold: the trials 0.5 mV either side of the reset level did not decide opposite ways"
end

* Repeat the search within 10 uV of the threshold under tighter numerics, which must
* find the same threshold.
option method=gear reltol=1e-5
let middle = (low + high) / 2
let low = middle - 10e-6
let high = middle + 10e-6
let source = level_const + low
alter vref dc = $&source
tran 0.5n 2.7u 0 1n
meas tran q_level find v(q) at=2.68u
set q_low = $&q_level
setplot const
let source = level_const + high
alter vref dc = $&source
tran 0.5n 2.7u 0 1n
meas tran q_level find v(q) at=2.68u
set q_high = $&q_level
setplot const
let tight_bracketed = ($q_low gt half_supply) * ($q_high lt half_supply)
let step = 0
while step lt 5
  let middle = (low + high) / 2
  let source = level_const + middle
  alter vref dc = $&source
  tran 0.5n 2.7u 0 1n
  meas tran q_level find v(q) at=2.68u
  set q_value = $&q_level
  setplot const
  let q_const = $q_value
  if q_const gt half_supply
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let bias_tight = (low + high) / 2 * 1e3
if bracketed * tight_bracketed
  echo "bias_tight_mv = $&bias_tight"
  let shift = abs(bias_tight - bias)
  echo "numerics_shift_mv = $&shift"
else
  echo "threshold: under the tighter numerics the threshold lies more than 10 uV away"
end
.endc
.end
