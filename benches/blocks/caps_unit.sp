Gain capacitor ratio

* Cin from G with PIX driven
xin pix_a g_a 0 0 kavcol_caps
vpix pix_a 0 dc {vdd / 3} ac 1
vga g_a 0 dc {vdd / 3}

* Cf from G with OUT driven
xfb 0 g_b out_b 0 kavcol_caps
vout out_b 0 dc {vdd / 3} ac 1
vgb g_b 0 dc {vdd / 3}

.control
set num_threads=1
echo "caps_unit: ac at 1 MHz"
ac lin 1 1meg 1meg

* take each capacitance from the current into its held G
let cin_pf = 1e12 * mag(i(vga)) / (2 * pi * 1e6)
let cf_pf = 1e12 * mag(i(vgb)) / (2 * pi * 1e6)
let ratio = cin_pf / cf_pf
echo "cin_pf = $&cin_pf"
echo "cf_pf = $&cf_pf"
echo "ratio = $&ratio"
.endc
.end
