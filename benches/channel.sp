kavcol channel: power-up, calibration through the logic, first read of a 150 mV pixel step

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/spice/kavcol_logic_io.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc
.include $ROOT/benches/decision.inc

.param supply={vdd}
.param edge=2n
* The first read after READY starts when RST closes at 36.603 us, and its TX window
* runs from 38.903 to 39.003 us.
.param t_read=36.603u
.param t_step='t_read+2.32u'

* The channel and its logic come up with a 1 us supply ramp. The logic's power-on
* reset is released at 1.05 us, between clock edges, so the 10 us wait ends at 11.2 us
* at every corner.
vdd vdd 0 pwl(0 0 1u {supply})
vddd vddd 0 pwl(0 0 1u {supply})
vss vss 0 0
vrstn rstn 0 pwl(0 0 1.05u 0 '1.05u+edge' {supply})
vclock_control clock_control 0 0
aclock clock_control clock kavcol_clock
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg

* Replica column on its own supplies: the mismatch-free channel in reset at code 32
* with HALF on. VREF is its output through SHS, closed.
vdd_replica vdd_replica 0 {supply}
ibias_replica ibias_replica 0 1u
ribias_replica ibias_replica 0 100meg
vpix_replica pix_replica_dc 0 0.9
xreplica vdd_replica vss pix_replica_dc ibias_replica vref_unused vdd_replica vss
+ vss vdd_replica vss vss vss vss vss vss vdd_replica vdd_replica hr_replica vref q_replica
+ kavcol_channel
vref_unused vref_unused 0 0.6

* Pixel, stepped in the TX window of the first read after calibration. The step on the
* diffusion is sized from two replica followers 0.2 V apart, so that PIX itself moves
* 152 mV at every corner.
vpix vpix 0 {supply}
vstep step_shape 0 pwl(0 0 {t_step} 0 't_step+20n' 1)
bfd fd 0 v = {supply} - v(step_shape) * 0.152 * 0.2 / (v(pix_high) - v(pix_low))
xpixel vpix vss fd pix kavcol_pixel
vfd_high fd_high 0 {supply}
vfd_low fd_low 0 {supply - 0.2}
xfollower_high vpix vss fd_high pix_high kavcol_pixel
xfollower_low vpix vss fd_low pix_low kavcol_pixel

* logic and channel
.model kavcol_logic d_cosim simulation="$ROOT/build/kavcol_logic.so" delay=1n
xlogic vddd vss clock rstn q d0 d1 d2 d3 d4 d5 half cal cmpclk rst shr shs tx ready
+ kavcol_logic_io
xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
cadc_r hr vss 50f
cadc_s hs vss 50f

.save v(xchannel.g) v(xchannel.out) i(vdd) v(vdd) v(hs) v(hr) v(pix) v(pix_high) v(pix_low) v(vref) v(ready)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(rst) v(shr) v(shs) v(tx)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* power-up, calibration and the first read, which starts when RST closes after READY
tran 5n 44.7u 0 5n
meas tran level_d0 find v(d0) at=44.5u
meas tran level_d1 find v(d1) at=44.5u
meas tran level_d2 find v(d2) at=44.5u
meas tran level_d3 find v(d3) at=44.5u
meas tran level_d4 find v(d4) at=44.5u
meas tran level_d5 find v(d5) at=44.5u
let high = v(vdd)[length(v(vdd)) - 1] / 2
let code = (level_d0 gt high) + 2 * (level_d1 gt high) + 4 * (level_d2 gt high)
let code = code + 8 * (level_d3 gt high) + 16 * (level_d4 gt high) + 32 * (level_d5 gt high)
meas tran ready_level find v(ready) at=44.5u
meas tran ready_rise when v(ready)=0.9 rise=1
meas tran read_rst_rise when v(rst)=0.9 rise=1 from=36.4u
meas tran read_rst_fall when v(rst)=0.9 fall=1 from=36.7u
meas tran read_shr_fall when v(shr)=0.9 fall=1
meas tran read_tx_rise when v(tx)=0.9 rise=1
meas tran read_tx_fall when v(tx)=0.9 fall=1
meas tran read_shs_fall when v(shs)=0.9 fall=1
meas tran tx_at_step find v(tx) at=38.933u
meas tran pix_before find v(pix) at=38.88u
meas tran pix_after find v(pix) at=40.59u
meas tran hr_held find v(hr) at=44.5u
meas tran hs_held find v(hs) at=44.5u
meas tran vref_level find v(vref) at=44.5u
let tx_high = tx_at_step gt high
echo "code = $&code" > channel.txt
echo "ready = $&ready_level" >> channel.txt
echo "tx_high_at_step = $&tx_high" >> channel.txt
echo "pix_before = $&pix_before" >> channel.txt
echo "pix_after = $&pix_after" >> channel.txt
echo "hr_held = $&hr_held" >> channel.txt
echo "hs_held = $&hs_held" >> channel.txt
echo "vref = $&vref_level" >> channel.txt
echo "t_supply = 0" >> channel.txt
echo "t_wait_end = 11.15e-6" >> channel.txt
echo "t_read = 36.603e-6" >> channel.txt
let g = v(xchannel.g)
let out = v(xchannel.out)
let supply_current = i(vdd)
let hold_reset = v(hr)
let hold_signal = v(hs)
wrdata channel.dat g supply_current out hold_reset hold_signal
.endc
.end
