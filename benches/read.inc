* kavcol read cycle at code 32, pixel step of 150 mV at PIX

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}
.param fd_reset={vdd}
.param edge=2n

* supplies and references
vdd vdd 0 {supply}
vss vss 0 0
vpix vpix 0 {supply}
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
rrefsource vref_source vref 7k
vref vref_source 0 0.6

* Pixel. The step on the diffusion is sized from two replica followers 0.2 V apart,
* so that PIX itself moves 152 mV at every corner.
vstep step_shape 0 pwl(0 0 2.5u 0 2.52u 1)
bfd fd 0 v = {fd_reset} - v(step_shape) * 0.152 * 0.2 / (v(pix_high) - v(pix_low))
xpixel vpix vss fd pix kavcol_pixel
vfd_high fd_high 0 {fd_reset}
vfd_low fd_low 0 {fd_reset - 0.2}
xfollower_high vpix vss fd_high pix_high kavcol_pixel
xfollower_low vpix vss fd_low pix_low kavcol_pixel

* read phases: reset 0 to 1 us, SHR 1.2 to 2.2 us, SHS 2.5 to 4 us
vrst rst_in 0 pwl(0 {supply} 1.0u {supply} '1.0u+edge' 0)
vshr shr_in 0 pwl(0 0 1.2u 0 '1.2u+edge' {supply} 2.2u {supply} '2.2u+edge' 0)
vshs shs_in 0 pwl(0 0 2.5u 0 '2.5u+edge' {supply} 4.0u {supply} '4.0u+edge' 0)
xdrive_rst rst_in rst kavcol_drive
xdrive_shr shr_in shr kavcol_drive
xdrive_shs shs_in shs kavcol_drive

* code 32 with HALF on, calibration and comparator idle
vhigh high 0 {supply}
xdac_code5 high d5 kavcol_drive
xdac_code4 vss d4 kavcol_drive
xdac_code3 vss d3 kavcol_drive
xdac_code2 vss d2 kavcol_drive
xdac_code1 vss d1 kavcol_drive
xdac_code0 vss d0 kavcol_drive
xhalf high half kavcol_drive
xcal vss cal kavcol_drive
xcmpclk vss cmpclk kavcol_drive

* channel, with the column ADC's 50 fF on each hold node
xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
cadc_r hr vss 50f
cadc_s hs vss 50f
