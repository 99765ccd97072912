kavcol operating point: saturation margins of the amplifier and the trim DAC, comparator idle current

* The channel sits in reset at codes 0, 32 and 63 with HALF on. Each margin is the
* device's |VDS| less its saturation voltage. The saturation voltage comes from a
* replica of the device in this deck whose terminals copy the channel's node
* voltages, so the deck reads only nets and runs on extracted netlists too. M4's
* margin at the top of the swing is its margin at reset less 0.6 V, because M3 holds
* LOAD and the current while OUT rises.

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

* pixel at its reset level
vfd fd 0 {supply}
xpixel vpix vss fd pix kavcol_pixel

* RST closed, sampling and comparator idle, code from the sources below
vhigh high 0 {supply}
xrst high rst kavcol_drive
xshr vss shr kavcol_drive
xshs vss shs kavcol_drive
xcal vss cal kavcol_drive
xcmpclk vss cmpclk kavcol_drive
ecode5 code5 0 high 0 1
ecode4 code4 0 high 0 0
ecode3 code3 0 high 0 0
ecode2 code2 0 high 0 0
ecode1 code1 0 high 0 0
ecode0 code0 0 high 0 0
xdac_code5 code5 d5 kavcol_drive
xdac_code4 code4 d4 kavcol_drive
xdac_code3 code3 d3 kavcol_drive
xdac_code2 code2 d2 kavcol_drive
xdac_code1 code1 d1 kavcol_drive
xdac_code0 code0 d0 kavcol_drive
xhalf high half kavcol_drive

xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
cadc_r hr vss 50f
cadc_s hs vss 50f

* replica of M1 (gate G, drain at node X)
em1_g r1g 0 xchannel.g 0 1
em1_d r1d 0 xchannel.xamp.x 0 1
xr1 r1d r1g 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4
+ ad=5.8 as=8.7 pd=22.32 ps=33.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* replica of M2 (gate VBNC, source X, drain OUT)
em2_g r2g 0 xchannel.vbnc 0 1
em2_d r2d 0 xchannel.out 0 1
em2_s r2s 0 xchannel.xamp.x 0 1
xr2 r2d r2g r2s 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* replica of M4 (gate VBPC, source LOAD, drain OUT)
em4_g r4g 0 xchannel.vbpc 0 1
em4_s r4s 0 xchannel.load 0 1
em4_d r4d 0 xchannel.out 0 1
xr4 r4d r4g r4s vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0

* replica of one M3 unit (gate VBP, drain LOAD)
em3_g r3g 0 xchannel.vbp 0 1
em3_d r3d 0 xchannel.load 0 1
xr3 r3d r3g vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* replicas of one DAC unit per group (gate VBD, drain at the group's node)
eu_g rug 0 xchannel.vbd 0 1
eu_n0 run0 0 xchannel.xdac.n0 0 1
xrun0 run0 rug vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=12 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
eu_n1 run1 0 xchannel.xdac.n1 0 1
xrun1 run1 rug vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=12 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
eu_n2 run2 0 xchannel.xdac.n2 0 1
xrun2 run2 rug vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=12 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
eu_n3 run3 0 xchannel.xdac.n3 0 1
xrun3 run3 rug vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=12 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
eu_n4 run4 0 xchannel.xdac.n4 0 1
xrun4 run4 rug vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=12 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
eu_n5 run5 0 xchannel.xdac.n5 0 1
xrun5 run5 rug vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=12 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
eu_nh runh 0 xchannel.xdac.nh 0 1
xrunh runh rug vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=12 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

* comparator alone on its own supply, clock and enable low, inputs at the reset level
vdd_cmp vdd_cmp 0 {supply}
vcmp_p cmp_p 0 0.6
vcmp_n cmp_n 0 0.6
xcmp_idle vdd_cmp vss cmp_p cmp_n vss vss cmp_q kavcol_cmp
ccmp_q cmp_q vss 5f


.control
set num_threads=1

* margins at codes 0, 32 and 63
foreach code 0 32 63
  foreach bit 0 1 2 3 4 5
    alter ecode$bit gain = 0
  end
  if $code = 32
    alter ecode5 gain = 1
  end
  if $code = 63
    foreach bit 0 1 2 3 4 5
      alter ecode$bit gain = 1
    end
  end
  op
  let m1 = v(r1d) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = v(r2d) - v(r2s) - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
  let m3 = v(vdd) - v(r3d) - abs(@m.xr3.msky130_fd_pr__pfet_01v8[vdsat])
  let m4 = v(r4s) - v(r4d) - abs(@m.xr4.msky130_fd_pr__pfet_01v8[vdsat])
  let m4_top = m4 - 0.6
  let unit = v(vdd) - v(run0) - abs(@m.xrun0.msky130_fd_pr__pfet_01v8[vdsat])
  let dac = unit
  let unit = v(vdd) - v(run1) - abs(@m.xrun1.msky130_fd_pr__pfet_01v8[vdsat])
  if unit < dac
    let dac = unit
  end
  let unit = v(vdd) - v(run2) - abs(@m.xrun2.msky130_fd_pr__pfet_01v8[vdsat])
  if unit < dac
    let dac = unit
  end
  let unit = v(vdd) - v(run3) - abs(@m.xrun3.msky130_fd_pr__pfet_01v8[vdsat])
  if unit < dac
    let dac = unit
  end
  let unit = v(vdd) - v(run4) - abs(@m.xrun4.msky130_fd_pr__pfet_01v8[vdsat])
  if unit < dac
    let dac = unit
  end
  let unit = v(vdd) - v(run5) - abs(@m.xrun5.msky130_fd_pr__pfet_01v8[vdsat])
  if unit < dac
    let dac = unit
  end
  let unit = v(vdd) - v(runh) - abs(@m.xrunh.msky130_fd_pr__pfet_01v8[vdsat])
  if unit < dac
    let dac = unit
  end
  let reset = v(xchannel.out)
  echo "op code $code: reset $&reset M1 $&m1 M2 $&m2 M3 $&m3 M4 $&m4 M4_top $&m4_top DAC $&dac"
  set m1_$code = $&m1
  set m2_$code = $&m2
  set m3_$code = $&m3
  set m4_$code = $&m4
  set m4top_$code = $&m4_top
  set dac_$code = $&dac
  let cmp_op = -1e9 * i(vdd_cmp)
  set cmpop_$code = $&cmp_op
end
echo "op vbp = $&v(xchannel.vbp) vbpc = $&v(xchannel.vbpc) vbnc = $&v(xchannel.vbnc) vbd = $&v(xchannel.vbd) load = $&v(xchannel.load)"

* smallest margins over the codes, in mV
compose m1_all values $m1_0 $m1_32 $m1_63
let m1_mv = 1e3 * vecmin(m1_all)
compose m2_all values $m2_0 $m2_32 $m2_63
let m2_mv = 1e3 * vecmin(m2_all)
compose m3_all values $m3_0 $m3_32 $m3_63
let m3_mv = 1e3 * vecmin(m3_all)
compose m4_all values $m4_0 $m4_32 $m4_63
let m4_mv = 1e3 * vecmin(m4_all)
compose m4_top_all values $m4top_0 $m4top_32 $m4top_63
let m4_top_mv = 1e3 * vecmin(m4_top_all)
compose dac_all values $dac_0 $dac_32 $dac_63
let dac_mv = 1e3 * vecmin(dac_all)
echo "m1_margin_mv = $&m1_mv"
echo "m2_margin_mv = $&m2_mv"
echo "m3_margin_mv = $&m3_mv"
echo "m4_margin_mv = $&m4_mv"
echo "m4_top_margin_mv = $&m4_top_mv"
echo "dac_margin_mv = $&dac_mv"

* comparator idle current at the operating points, the largest over the codes
compose cmp_op_all values $cmpop_0 $cmpop_32 $cmpop_63
let cmp_op_idle_na = vecmax(cmp_op_all)
echo "cmp_op_idle_na = $&cmp_op_idle_na"

* comparator idle current from a transient, after its clock has been low for 1 us
save i(vdd_cmp)
tran 1n 2u
meas tran cmp_idle avg i(vdd_cmp) from=1u to=2u
let cmp_idle_na = -1e9 * cmp_idle
echo "cmp_idle_na = $&cmp_idle_na"
.endc
.end
