# Block figures

Each leaf has a short deck in benches/blocks/, and benches/op.sp checks the channel's operating point. They run through signoff from the configuration benches/blocks/kavcol_blocks.toml, which takes the models, supply and temperature of each corner, so `signoff sim benches/blocks/kavcol_blocks.toml cmp_decision --corner ss_hot` runs one deck at one corner. You rerun every deck at the five corners and at the crossings with

```
make -j3 blocks
```

which writes doc/runs/blocks.log. The tables below come from that run at commit 1775428, with the amplifier, the gain capacitors and the trim DAC simulated from their extracted layouts and the other leaves from their schematics. The crossings are ff_hot at 1.7 V, ss_cold at 1.9 V, and the passives against the transistors (ss, 1.7 V, -20 C with resistors and capacitors low; ff, 1.9 V, 85 C with them high). They are block checks, outside CI. Every block kept working at every crossing. The comparator's decision deck misses one target at ff_hot and ff_hot_rc_high (its +1 mV decisions at 0.3 V common mode, see below); no other deck missed one.

## Operating point (op.sp)

The channel sits in reset at codes 0, 32 and 63 with HALF on. Each margin is the smallest over the three codes of |VDS| less the saturation voltage, which a replica device in the deck takes from the channel's node voltages. M4 at the top of the swing is its margin at reset less 0.6 V, since M3 holds LOAD while OUT rises. The comparator's idle current, with its clock and CAL low, is taken at the operating point and again from a transient that starts there. Both agree at every corner, because the comparator's enable holds its latch in one state while CAL is low.

| Corner | M1 (mV) | M2 (mV) | M3 (mV) | M4 (mV) | M4, top of swing (mV) | DAC units (mV) | Comparator idle, operating point (nA) | Comparator idle, transient (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 185 | 256 | 150 | 759 | 159 | 226 | 0.031 | 0.031 |
| ss_cold | 219 | 291 | 122 | 663 | 63 | 190 | 0.026 | 0.026 |
| ss_hot | 211 | 180 | 198 | 597 | 0 | 278 | 0.045 | 0.045 |
| ff_cold | 156 | 325 | 115 | 908 | 308 | 187 | 0.037 | 0.037 |
| ff_hot | 145 | 217 | 177 | 856 | 256 | 262 | 0.247 | 0.247 |
| ff_hot at 1.7 V | 144 | 218 | 174 | 660 | 60 | 257 | 0.197 | 0.197 |
| ss_cold at 1.9 V | 220 | 290 | 126 | 859 | 259 | 197 | 0.033 | 0.033 |
| ss_cold_rc_low | 138 | 373 | 122 | 663 | 63 | 190 | 0.026 | 0.026 |
| ff_hot_rc_high | 237 | 124 | 177 | 857 | 257 | 262 | 0.247 | 0.247 |

M3 keeps at least 114 mV at every corner. M4's computed margin at the top of the swing reaches zero at ss_hot, where the swing row still measures 0.78 V, because the gain falls off gradually as M4 enters triode.

## Amplifier (amp_gain.sp, amp_loop.sp)

amp_gain.sp biases the amplifier from diode-connected copies of M3, M4 and M2 with ideal currents and steps OUT from the reset level to 0.6 V above it. An inductor closes its DC loop, so no resistor loads OUT, and a copy of the amplifier held at the same levels gives gm1 over the output conductance, which agrees with the gain. amp_loop.sp closes the gain-4 loop with the real gain capacitors, hold switches and comparator, measures the loop gain by voltage and current injection at OUT, and times a 10 mV step to 63 %.

| Corner | Reset level (V) | Lowest open-loop gain (dB) | gm1 over output conductance, lowest (dB) | Unity-gain frequency (MHz) | Phase margin (deg) | Feedback factor | tau (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.621 | 78.8 | 78.8 | 4.70 | 89.8 | 0.191 | 34.9 |
| ss_cold | 0.668 | 78.4 | 78.4 | 4.69 | 90.1 | 0.192 | 34.9 |
| ss_hot | 0.604 | 77.0 | 77.0 | 3.75 | 90.0 | 0.192 | 43.9 |
| ff_cold | 0.634 | 79.4 | 79.4 | 5.79 | 89.6 | 0.189 | 28.2 |
| ff_hot | 0.570 | 75.6 | 75.6 | 4.63 | 89.6 | 0.190 | 35.5 |
| ff_hot at 1.7 V | 0.570 | 75.5 | 75.5 | 4.62 | 89.7 | 0.190 | 35.5 |
| ss_cold at 1.9 V | 0.668 | 80.0 | 80.0 | 4.69 | 89.8 | 0.192 | 34.9 |
| ss_cold_rc_low | 0.668 | 78.4 | 78.4 | 5.77 | 89.9 | 0.189 | 28.3 |
| ff_hot_rc_high | 0.570 | 75.6 | 75.6 | 3.77 | 89.8 | 0.192 | 43.7 |

The loop's time constant exceeds the 40 ns that the architecture budgets at ss_hot, because the 0.7 pF hold capacitors narrow the noise bandwidth. The settling row, which includes the column, still holds at ss_hot (README).

## Bias (bias_channel.sp)

The deck ramps the supply and reads the bias voltages, the DAC unit current from the LOAD current between codes 0 and 63, the bias block's own current and the time for the reset level to settle within 1 mV.

| Corner | VBP (V) | VBPC (V) | VBNC (V) | VBD (V) | DAC unit (nA) | Bias current (uA) | Start-up (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.618 | 0.396 | 0.980 | 0.761 | 71.7 | 4.55 | 5.69 |
| ss_cold | 0.443 | 0.247 | 1.056 | 0.572 | 70.7 | 4.52 | 6.10 |
| ss_hot | 0.586 | 0.297 | 1.014 | 0.746 | 71.7 | 4.55 | 6.77 |
| ff_cold | 0.666 | 0.494 | 0.943 | 0.794 | 71.7 | 4.57 | 4.79 |
| ff_hot | 0.810 | 0.564 | 0.897 | 0.968 | 72.5 | 4.59 | 5.35 |
| ff_hot at 1.7 V | 0.610 | 0.367 | 0.896 | 0.769 | 71.9 | 4.56 | 5.35 |
| ss_cold at 1.9 V | 0.643 | 0.443 | 1.058 | 0.772 | 71.5 | 4.55 | 6.12 |
| ss_cold_rc_low | 0.443 | 0.247 | 0.959 | 0.572 | 70.7 | 4.52 | 4.75 |
| ff_hot_rc_high | 0.810 | 0.564 | 1.007 | 0.968 | 72.5 | 4.59 | 6.96 |

The filter resistor adds its own 4kTR to VBP, about 41 nV/rtHz at 10 kHz at tt, so VBP is quieter than the bare diode only above a few hundred kilohertz (doc/runs/redraw_kavcol_bias.md).

## Capacitors and switches (caps_unit.sp, cds_switches.sp)

Cin and Cf are measured from G on the extracted array, with the bottom-plate coupling that extraction adds. cds_switches.sp reads two copies of the channel through a read cycle, with the pixel model, VREF through 7 kohm and 50 fF on HR and HS, one with HR at the reset level and HS 0.6 V above it and one the other way round. A pedestal is the held value 100 ns after the switch opens less OUT when it opens. The deck runs at reltol 1e-4 with a 0.25 ns step, because the pedestal near the top is not resolved at the default settings.

| Corner | Cin (pF) | Cf (pF) | Cin/Cf | SHR, SHS on-resistance, worst (kohm) | RST, CAL on-resistance, worst (kohm) | RST charge onto G (fC) | HR, HS pedestal at the reset level (mV) | HR, HS pedestal at the top (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.090 | 0.5236 | 3.9918 | 1.38 | 2.25 | -0.65 | -0.50, -0.51 | -0.33, -0.33 |
| ss_cold | 2.347 | 0.5878 | 3.9927 | 2.83 | 4.27 | -0.45 | -0.16, -0.16 | -0.24, -0.24 |
| ss_hot | 2.347 | 0.5878 | 3.9927 | 2.02 | 4.38 | -0.51 | -0.40, -0.40 | -0.30, -0.30 |
| ff_cold | 1.849 | 0.4633 | 3.9908 | 0.97 | 1.32 | -0.86 | -0.68, -0.68 | -0.32, -0.32 |
| ff_hot | 1.849 | 0.4633 | 3.9908 | 1.03 | 1.69 | -0.94 | -0.92, -0.92 | -0.43, -0.43 |
| ff_hot at 1.7 V | 1.849 | 0.4633 | 3.9908 | 1.27 | 2.65 | -0.75 | -0.85, -0.85 | -0.10, -0.10 |
| ss_cold at 1.9 V | 2.347 | 0.5878 | 3.9927 | 1.61 | 1.93 | -0.58 | -0.25, -0.25 | -0.36, -0.36 |
| ss_cold_rc_low | 1.849 | 0.4633 | 3.9908 | 2.83 | 4.27 | -0.57 | -0.20, -0.20 | -0.24, -0.24 |
| ff_hot_rc_high | 2.347 | 0.5878 | 3.9927 | 1.03 | 1.69 | -0.73 | -0.75, -0.75 | -0.38, -0.39 |

## Comparator (cmp_decision.sp, cmp_inputs.sp, cmp_sweep.sp)

The decision and kickback decks drive the comparator as a calibration trial does, with INP on a node of 0.4 pF fed through 100 kohm and INN through 6.5 kohm, EN low at the operating point and raised before the first clock. The decision deck steps the input by 1 mV at 0.3, 0.5 and 0.7 V common mode and counts wrong decisions. Its idle current is taken from an operating point and again with gmin stepping forced.

| Corner | CLK to Q for 1 mV, worst common mode (ns) | Wrong decisions | Idle current at the operating point (nA) | Same, gmin stepping forced (nA) | Kick on an input (mV) | Kick difference (mV) | Recovery (ns) | INP capacitance deciding (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.69 | 0 | 0.032 | 0.032 | 9.7 | 10.0 | 119 | 10.6 |
| ss_cold | 1.78 | 0 | 0.027 | 0.027 | 7.0 | 7.1 | 111 | 10.3 |
| ss_hot | 1.01 | 0 | 0.046 | 0.046 | 9.2 | 9.5 | 128 | 10.4 |
| ff_cold | 0.58 | 0 | 0.037 | 0.037 | 10.1 | 10.5 | 108 | 10.8 |
| ff_hot | 0.56 | 2 | 0.252 | 0.252 | 12.8 | 13.3 | 119 | 10.8 |
| ff_hot at 1.7 V | 0.69 | 0 | 0.201 | 0.201 | 10.3 | 10.7 | 112 | 10.7 |
| ss_cold at 1.9 V | 0.82 | 0 | 0.033 | 0.033 | 9.4 | 9.7 | 126 | 10.6 |
| ss_cold_rc_low | 1.75 | 0 | 0.027 | 0.027 | 6.9 | 7.1 | 93 | 10.3 |
| ff_hot_rc_high | 0.61 | 3 | 0.252 | 0.252 | 12.8 | 13.2 | 149 | 10.8 |

At ff_hot the +1 mV decisions at 0.3 V common mode come out low, a residual offset of just over 1 mV in the trial setting, which the trial's gain divides to about 0.005 mV at G. The channel's reset levels, and so VREF, lie at 0.57 V and above, and the deck keeps the case as a listed miss. The kick on an input is now nearly all on INN, which recovers through its 40 ns filter.

cmp_sweep.sp clocks the comparator once at each of 39 input differences from -200 to +200 mV at 0.6 V common mode, between stiff sources and with the trial's impedances, under six sets of numerics. The table gives the decisions out of monotonic order and those that differ from the tight reference (gear, reltol 1e-5, 0.2 ns step), stiff ; trial, for the tight reference itself, the former bench numerics (trapezoidal, reltol 1e-3, 5 ns step) and the numerics that the benches now use (gear, reltol 1e-4, 5 ns step, benches/decision.inc).

| Corner | Tight reference, stiff ; trial | Former numerics | Gear, reltol 1e-4 | Threshold, trial (mV) |
|---|---|---|---|---|
| tt | 0/0 ; 0/0 | 0/0 ; 0/1 | 0/0 ; 0/0 | -0.35 |
| ss_cold | 0/0 ; 0/0 | 4/3 ; 4/3 | 0/0 ; 0/0 | -0.75 |
| ss_hot | 0/0 ; 0/0 | 0/0 ; 0/1 | 0/0 ; 0/0 | -0.75 |
| ff_cold | 0/0 ; 0/0 | 2/2 ; 8/9 | 0/0 ; 0/0 | 0.75 |
| ff_hot | 0/0 ; 0/0 | 20/30 ; 28/33 | 0/0 ; 0/0 | 0.75 |
| ff_hot at 1.7 V | 0/0 ; 0/0 | 0/0 ; 0/1 | 0/0 ; 0/0 | 0.75 |
| ss_cold at 1.9 V | 0/0 ; 0/0 | 0/1 ; 2/3 | 0/0 ; 0/0 | -0.75 |
| ss_cold_rc_low | 0/0 ; 0/0 | 2/4 ; 2/5 | 0/0 ; 0/0 | 0.35 |
| ff_hot_rc_high | 0/0 ; 0/0 | 20/32 ; 28/32 | 0/0 ; 0/0 | -1.5 |

Between stiff sources the threshold lies at +4 to +8.5 mV, because the INN filter makes the inputs unequal there by design; with the trial's impedances it lies within 1.5 mV of zero.

The offset deck cmp_offset.sp holds one comparator, with the trial's impedances, so its spread needs mismatch samples (`--samples 20`), which the crossing run does not take. Over 20 samples at tt its offset ranged from -10.5 to +10.5 mV with a sigma of 5.46 mV at 1 mV resolution (`signoff sim benches/blocks/kavcol_blocks.toml cmp_offset --corner tt --samples 20` on commit 1775428), so its 3-sigma offset of about 16 mV reaches G as about 0.08 mV at the smallest trial gain of 193.

## Trim DAC (dac_lsb.sp, dac_groups.sp, dac_settling.sp)

The DAC is built from 127 half-width units, so that HALF is one of them and bit n is 2^(n+1) of them. dac_lsb.sp runs the extracted DAC alone through its 64 codes with LOAD held 0.3 V below VDD, biased from a half-unit diode, and gives the unit (one LSB, two half units) and the half unit in LSB. dac_groups.sp biases it from the bias block and measures each group.

| Corner | Unit (nA) | Largest step error (LSB) | Largest INL (LSB) | Half unit (LSB) | Full scale (uA) | Current at code 0 (pA) |
|---|---|---|---|---|---|---|
| tt | 71.01 | 0.0054 | 0.0027 | 0.5001 | 4.514 | 2.1 |
| ss_cold | 70.95 | 0.0075 | 0.0038 | 0.5001 | 4.461 | 2.1 |
| ss_hot | 71.04 | 0.0076 | 0.0038 | 0.5001 | 4.511 | 4.9 |
| ff_cold | 70.97 | 0.0041 | 0.0020 | 0.5001 | 4.522 | 2.1 |
| ff_hot | 71.06 | 0.0016 | 0.0015 | 0.4994 | 4.561 | -67.3 |
| ff_hot at 1.7 V | 71.06 | 0.0036 | 0.0020 | 0.4998 | 4.523 | -31.1 |
| ss_cold at 1.9 V | 70.95 | 0.0055 | 0.0028 | 0.5001 | 4.509 | 2.1 |
| ss_cold_rc_low | 70.95 | 0.0075 | 0.0038 | 0.5001 | 4.461 | 2.1 |
| ff_hot_rc_high | 71.06 | 0.0016 | 0.0015 | 0.4994 | 4.561 | -67.3 |

The DAC's own configuration (signoff/kavcol_dac.toml) also judges the step error over 20 mismatch samples at tt, worst 0.246 LSB. The current at code 0 is leakage, negative at 85 C on the fast corner.

dac_settling.sp steps the code every 2.7 us as two searches do (32, 48, 40, 36, 34, 33 and 32, 16, 24, 28, 30, 31, each followed by HALF turning on) and toggles bits 1 and 0 alone, with VBD from the bias block and LOAD held at VDD - 0.35 V, and compares the current 0.5 us and 2.5 us after each change with an operating point at the new code. The worst errors over the 19 changes, from `signoff sim benches/blocks/kavcol_blocks.toml dac_settling` at the five corners on commit 1775428:

| Corner | LSB (nA) | Worst error 0.5 us after a change (LSB) | Worst error 2.5 us after a change (LSB) |
|---|---|---|---|
| tt | 71.7 | 0.365 | 0.039 |
| ss_cold | 70.9 | 0.325 | 0.016 |
| ss_hot | 71.7 | 0.455 | 0.041 |
| ff_cold | 71.8 | 0.357 | 0.022 |
| ff_hot | 72.5 | 0.419 | 0.041 |

Each calibration trial therefore keeps RST and CAL closed for 2 us after the code changes before it integrates (doc/failures.md, "DAC current still settling when a trial integrates").
