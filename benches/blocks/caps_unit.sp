Gain capacitor values
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/kavcol_caps.spice

* drive PIX on one copy and OUT on the other
xin pix_a g_a 0 0 kavcol_caps
vpix pix_a 0 dc 0.6 ac 1
vga g_a 0 dc 0.6

xfb 0 g_b out_b 0 kavcol_caps
vout out_b 0 dc 0.6 ac 1
vgb g_b 0 dc 0.6

.control
set num_threads=1
echo "running ac at 1 MHz"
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
