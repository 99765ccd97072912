kavcol_dac group currents, half unit and headroom

* supply and reference
vdd vdd 0 {vdd}
ib ibias 0 1u
rib ibias 0 100meg

xbias vdd 0 ibias vbp vbpc vbnc vbd kavcol_bias
xdac vdd 0 vbd load d0 d1 d2 d3 d4 d5 half kavcol_dac

* LOAD held 0.3 V below VDD, where M3 leaves it
vload load vdd -0.3
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vhalf half 0 0

.control
set num_threads=1
* keep results in variables, because every op starts a new plot
echo "dac_groups: code 0"
op
let tmp = v(vdd)
set supply = "$&tmp"
let tmp = i(vload)
set zero = "$&tmp"

* measure each group alone
foreach input vd0 vd1 vd2 vd3 vd4 vd5 vhalf
  echo "dac_groups: $input alone"
  alter $input dc=$supply
  op
  let tmp = i(vload)
  set i_$input = "$&tmp"
  alter $input dc=0
end

* sweep LOAD at full scale
foreach input vd0 vd1 vd2 vd3 vd4 vd5
  alter $input dc=$supply
end
echo "dac_groups: full scale at LOAD 0.35, 0.3 and 0.2 V below VDD"
alter vload dc=-0.35
op
let tmp = i(vload)
set full_low = "$&tmp"
alter vload dc=-0.3
op
let tmp = i(vload)
set full_mid = "$&tmp"
alter vload dc=-0.2
op
let tmp = i(vload)
set full_high = "$&tmp"

* express groups in mean units
let group0 = $i_vd0 - $zero
let group1 = $i_vd1 - $zero
let group2 = $i_vd2 - $zero
let group3 = $i_vd3 - $zero
let group4 = $i_vd4 - $zero
let group5 = $i_vd5 - $zero
let unit = (group0 + group1 + group2 + group3 + group4 + group5)/63
let unit_na = unit*1e9
let ratio_d0 = group0/unit
let ratio_d1 = group1/unit/2
let ratio_d2 = group2/unit/4
let ratio_d3 = group3/unit/8
let ratio_d4 = group4/unit/16
let ratio_d5 = group5/unit/32
let half_lsb = ($i_vhalf - $zero)/unit
let zero_pa = $zero*1e12
let full_scale_ua = $full_mid*1e6
let headroom_pct = 100*($full_low - $full_high)/$full_mid
print unit_na ratio_d0 ratio_d1 ratio_d2 ratio_d3 ratio_d4 ratio_d5 half_lsb zero_pa full_scale_ua headroom_pct
.endc
.end
