Trim DAC step size and linearity over every code

vdd vdd 0 {vdd}

* VBD from a diode-connected half-unit copy at the half-unit current of the bias block
xdiode vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=12 nf=1 ad=0.725 as=0.725 pd=6.08 ps=6.08
iunit vbd 0 {2u/56}

* LOAD held 0.3 V below VDD, where the amplifier's load leaves it
vload vdd load 0.3

* Code bits from one swept source. The 0.25 offset keeps floor() away from its steps.
vcode code 0 0
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
vhalf half 0 0

xdac vdd 0 vbd load d0 d1 d2 d3 d4 d5 half kavcol_dac

.control
set num_threads=1

* operating point at every code, HALF off
echo "dac_lsb: sweeping codes 0 to 63"
dc vcode 0 63 1

* current into LOAD, in mean steps
let current = -i(vload)
let steps = current[1,63] - current[0,62]
let unit = (current[63] - current[0]) / 63
let codes = vector(64)
let unit_na = unit * 1e9
let dnl_max_lsb = vecmax(abs(steps / unit - 1))
let inl_max_lsb = vecmax(abs((current - current[0]) / unit - codes))
print unit_na dnl_max_lsb inl_max_lsb
let tmp = unit
set lsb = "$&tmp"
let tmp = v(d5)[32]
set supply = "$&tmp"

* Half unit at code 32, HALF off and on. The tighter tolerance keeps the
* solver's error well under the 36 nA step on a 2.3 uA current.
echo "dac_lsb: half unit at code 32"
option reltol=1e-7
alter vcode dc = 32
op
let tmp = -i(vload)
set half_off = "$&tmp"
alter vhalf dc = $supply
op
let half_lsb = (-i(vload) - $half_off) / $lsb
print half_lsb
.endc
.end
