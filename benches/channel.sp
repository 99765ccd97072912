kavcol channel: power-up, calibration through the logic, one read of a 150 mV pixel step

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/spice/kavcol_logic_io.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}
.param edge=2n
.param t_read=33u

* The channel and its logic come up with a 1 us supply ramp. The logic's power-on
* reset is released at 1.05 us, between clock edges, so the 10 us wait ends at 11 us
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

* Pixel, stepped only after calibration. The step on the diffusion is sized from two
* replica followers 0.2 V apart, so that PIX itself moves 152 mV at every corner.
vpix vpix 0 {supply}
vstep step_shape 0 pwl(0 0 '2.5u+t_read' 0 '2.52u+t_read' 1)
bfd fd 0 v = {supply} - v(step_shape) * 0.152 * 0.2 / (v(pix_high) - v(pix_low))
xpixel vpix vss fd pix kavcol_pixel
vfd_high fd_high 0 {supply}
vfd_low fd_low 0 {supply - 0.2}
xfollower_high vpix vss fd_high pix_high kavcol_pixel
xfollower_low vpix vss fd_low pix_low kavcol_pixel

* The sensor runs its 8 us read cycle from reset release, during calibration too; the
* logic keeps SHR and SHS low and owns RST until READY.
vrst_in rst_in 0 pulse(0 {supply} 1u {edge} {edge} '1u-edge' 8u)
vshr_in shr_in 0 pulse(0 {supply} 2.2u {edge} {edge} '1u-edge' 8u)
vshs_in shs_in 0 pulse(0 {supply} 3.5u {edge} {edge} '1.5u-edge' 8u)

* logic and channel
.model kavcol_logic d_cosim simulation="$ROOT/build/kavcol_logic.so" delay=1n
xlogic vddd vss clock rstn rst_in shr_in shs_in q d0 d1 d2 d3 d4 d5 half cal cmpclk rst shr shs
+ ready kavcol_logic_io
xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
cadc_r hr vss 50f
cadc_s hs vss 50f

.save v(xchannel.g) v(xchannel.out) i(vdd) v(vdd) v(hs) v(hr) v(pix) v(pix_high) v(pix_low) v(vref) v(ready)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* power-up, calibration and one read starting at 33 us
tran 5n 41u 0 5n
meas tran level_d0 find v(d0) at=32.9u
meas tran level_d1 find v(d1) at=32.9u
meas tran level_d2 find v(d2) at=32.9u
meas tran level_d3 find v(d3) at=32.9u
meas tran level_d4 find v(d4) at=32.9u
meas tran level_d5 find v(d5) at=32.9u
let high = v(vdd)[length(v(vdd)) - 1] / 2
let code = (level_d0 gt high) + 2 * (level_d1 gt high) + 4 * (level_d2 gt high)
let code = code + 8 * (level_d3 gt high) + 16 * (level_d4 gt high) + 32 * (level_d5 gt high)
meas tran ready_level find v(ready) at=32.9u
meas tran pix_before find v(pix) at=35.45u
meas tran pix_after find v(pix) at=36.99u
meas tran hr_held find v(hr) at=40.9u
meas tran hs_held find v(hs) at=40.9u
meas tran vref_level find v(vref) at=32.9u
echo "code = $&code" > channel.txt
echo "ready = $&ready_level" >> channel.txt
echo "pix_before = $&pix_before" >> channel.txt
echo "pix_after = $&pix_after" >> channel.txt
echo "hr_held = $&hr_held" >> channel.txt
echo "hs_held = $&hs_held" >> channel.txt
echo "vref = $&vref_level" >> channel.txt
echo "t_supply = 0" >> channel.txt
echo "t_wait_end = 10.95e-6" >> channel.txt
echo "t_read = 33e-6" >> channel.txt
let g = v(xchannel.g)
let out = v(xchannel.out)
let supply_current = i(vdd)
let hold_reset = v(hr)
let hold_signal = v(hs)
wrdata channel.dat g supply_current out hold_reset hold_signal
.endc
.end
