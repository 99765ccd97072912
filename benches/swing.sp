kavcol swing: slow 0.45 V pixel ramp in the gain-4 loop

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}
.param edge=2n

* supplies and references
vdd vdd 0 {supply}
vss vss 0 0
vpix vpix 0 {supply}
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
rrefsource vref_source vref 5k
vref vref_source 0 0.6

* The diffusion starts at the pixel supply, so the column bias stays saturated while
* PIX falls. The ramp is sized from two replica followers 0.55 V apart, so that PIX
* itself falls by 0.45 V.
vramp ramp_shape 0 pwl(0 0 2u 0 42u 1)
bfd fd 0 v = {supply} - v(ramp_shape) * 0.45 * 0.55 / (v(pix_high) - v(pix_low))
xpixel vpix vss fd pix kavcol_pixel
vfd_high fd_high 0 {supply}
vfd_low fd_low 0 {supply - 0.55}
xfollower_high vpix vss fd_high pix_high kavcol_pixel
xfollower_low vpix vss fd_low pix_low kavcol_pixel

* reset for 1 us, then the gain-4 loop with SHS tracking, code 32 with HALF on
vrst rst_in 0 pwl(0 {supply} 1u {supply} '1u+edge' 0)
xdrive_rst rst_in rst kavcol_drive
vhigh high 0 {supply}
xshs high shs kavcol_drive
xshr vss shr kavcol_drive
xcal vss cal kavcol_drive
xcmpclk vss cmpclk kavcol_drive
xdac_code5 high d5 kavcol_drive
xdac_code4 vss d4 kavcol_drive
xdac_code3 vss d3 kavcol_drive
xdac_code2 vss d2 kavcol_drive
xdac_code1 vss d1 kavcol_drive
xdac_code0 vss d0 kavcol_drive
xhalf high half kavcol_drive

xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
cadc_r hr vss 50f
cadc_s hs vss 50f

.save v(pix) v(xchannel.out) v(pix_high) v(pix_low)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10n 42u
meas tran out_reset find v(xchannel.out) at=1.9u
echo "out_reset = $&out_reset" > swing.txt
let out = v(xchannel.out)
wrdata swing.dat v(pix) out
.endc
.end
