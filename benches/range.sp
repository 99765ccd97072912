kavcol range: reset level at codes 0, 32 and 63 with HALF on

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}

* supplies and references
vdd vdd 0 {supply}
vss vss 0 0
vpix vpix 0 {supply}
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
rrefsource vref_source vref 5k
vref vref_source 0 0.6
vfd fd 0 {supply}
xpixel vpix vss fd pix kavcol_pixel

* RST closed, code from the control section, HALF on
vhigh high 0 {supply}
xrst high rst kavcol_drive
xshr vss shr kavcol_drive
xshs vss shs kavcol_drive
xcal vss cal kavcol_drive
xcmpclk vss cmpclk kavcol_drive
xhalf high half kavcol_drive
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac_code5 code5 d5 kavcol_drive
xdac_code4 code4 d4 kavcol_drive
xdac_code3 code3 d3 kavcol_drive
xdac_code2 code2 d2 kavcol_drive
xdac_code1 code1 d1 kavcol_drive
xdac_code0 code0 d0 kavcol_drive

xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel

.control
set num_threads=1

* code 0
op
let level = v(xchannel.g)
set level_0 = $&level
let high = v(high)
set supply_level = $&high

* code 32
alter vcode5 dc = $supply_level
op
let level = v(xchannel.g)
set level_32 = $&level

* code 63
alter vcode4 dc = $supply_level
alter vcode3 dc = $supply_level
alter vcode2 dc = $supply_level
alter vcode1 dc = $supply_level
alter vcode0 dc = $supply_level
op
let level = v(xchannel.g)
set level_63 = $&level

echo "level_0 = $level_0" > range.txt
echo "level_32 = $level_32" >> range.txt
echo "level_63 = $level_63" >> range.txt
.endc
.end
