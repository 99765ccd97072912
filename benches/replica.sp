kavcol replica: output impedance of the replica column at HS

* The replica column is the mismatch-free channel in reset at code 32 with HALF on,
* wired as in the channel bench: PIX held at 0.9 V, RST and SHS closed, and VREF
* taken from HS. A 1 A AC current into HS gives the impedance that a calibrating
* channel sees on VREF.

.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}

* supplies
vdd vdd 0 {supply}
vss vss 0 0
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
vpix pix 0 0.9
vref_unused vref_unused 0 0.6

* RST and SHS closed, code 32 with HALF on, CAL and the comparator idle
vhigh high 0 {supply}
xrst high rst kavcol_drive
xshr vss shr kavcol_drive
xshs high shs kavcol_drive
xcal vss cal kavcol_drive
xcmpclk vss cmpclk kavcol_drive
xhalf high half kavcol_drive
xdac_code5 high d5 kavcol_drive
xdac_code4 vss d4 kavcol_drive
xdac_code3 vss d3 kavcol_drive
xdac_code2 vss d2 kavcol_drive
xdac_code1 vss d1 kavcol_drive
xdac_code0 vss d0 kavcol_drive

xchannel vdd vss pix ibias_pin vref_unused rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
iprobe 0 hs dc 0 ac 1

.control
set num_threads=1
op
let level = v(hs)
let gate = v(xchannel.g)
let offset = (level - gate) * 1e3
echo "hs_level_v = $&level"
echo "hs_minus_gate_mv = $&offset" 

* take the impedance at 10 kHz, within the trial's band, and at 1 MHz
ac dec 10 10k 1meg
let z = abs(v(hs))
meas ac z_low find z at=10k
meas ac z_high find z at=1meg
echo "replica_ohm = $&z_low"
echo "replica_1mhz_ohm = $&z_high"
.endc
.end
