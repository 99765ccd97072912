kavcol loop: loop gain at OUT in the gain-4 and reset configurations

.include $ROOT/benches/probe_channel.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/common.inc

.param supply={vdd}
.param rst_offset=0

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

* RST and SHS levels set by the control section, code 32 with HALF on
vrst_level rst_in 0 {supply}
vrst_offset rst_offset_level 0 {rst_offset}
xdrive_rst rst_in rst kavcol_drive
vhigh high 0 {supply}
vshs_level shs_in 0 {supply}
xshs shs_in shs kavcol_drive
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

* channel with the probe: voltage from OUT_AMP to OUT, current into OUT
xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ out_amp out vbp vbpc vbnc vbd g kavcol_channel_probe
vinj out out_amp dc 0 ac 0
iinj 0 out dc 0 ac 0
itest 0 g dc 0
cadc_r hr vss 50f
cadc_s hs vss 50f


* Lower gmin, because its currents at the nearly floating G stand in for leakage and
* move V(OUT) by about 2 mV at 1.5 Gohm.
.options gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reset level with RST closed
op
let level = v(out)
set reset_level = $&level
let high = v(high)
set supply_level = $&high
echo "reset_level = $reset_level"

* reset loop: RST closed
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 10 1g
let tv = -v(out_amp) / v(out)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_reset_voltage.dat tv_re tv_im
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let ti = i(vinj) / (1 - i(vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_reset_current.dat ti_re ti_im

* gain-4 loop: RST at the gate level of a 1 to 10 Gohm switch
* DC path at G: bisect the RST gate level to a 1.5 Gohm reset switch, measured with
* 1 pA into G, so that G keeps the reset level with RST nominally open.
set low_gate = 0
set high_gate = $supply_level
set search_step = 0
while $search_step < 24
  let gate = ($low_gate + $high_gate) / 2
  set rst_gate = $&gate
  alter vrst_level dc = $rst_gate
  alter itest dc = 0
  op
  let offset = v(g) - v(out)
  set offset_zero = $&offset
  alter itest dc = 1e-12
  op
  let resistance = (v(g) - v(out) - $offset_zero) / 1e-12
  set switch_ohm = $&resistance
  if resistance > 1.5e9
    set low_gate = $rst_gate
  else
    set high_gate = $rst_gate
  end
  let next_step = $search_step + 1
  set search_step = $&next_step
end
alter itest dc = 0
let gate = $rst_gate + v(rst_offset_level)
set rst_gate = $&gate
alter vrst_level dc = $rst_gate
alter itest dc = 1e-12
op
let offset = v(g) - v(out)
set offset_test = $&offset
alter itest dc = 0
op
let resistance = ($offset_test - v(g) + v(out)) / 1e-12
set switch_ohm = $&resistance
echo "rst_gate = $rst_gate"
echo "switch_ohm = $switch_ohm"
let out_minus_reset = v(out) - $reset_level
echo "out_minus_reset = $&out_minus_reset" > loop.txt
echo "switch_ohm = $switch_ohm" >> loop.txt

* gain-4 loop with SHS closed, CS on OUT
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 10 1g
let tv = -v(out_amp) / v(out)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_gain4_shs_closed_voltage.dat tv_re tv_im
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let ti = i(vinj) / (1 - i(vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_gain4_shs_closed_current.dat ti_re ti_im

* gain-4 loop with SHS open, no hold capacitor on OUT
* The read runs this way from RST opening to SHR and between SHR and SHS. The RST
* gate level found above is kept.
alter vshs_level dc = 0
op
let out_minus_reset = v(out) - $reset_level
echo "out_minus_reset_shs_open = $&out_minus_reset" >> loop.txt
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 10 1g
let tv = -v(out_amp) / v(out)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_gain4_shs_open_voltage.dat tv_re tv_im
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let ti = i(vinj) / (1 - i(vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_gain4_shs_open_current.dat ti_re ti_im
.endc
.end
