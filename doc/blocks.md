# Block figures

Each leaf has a short deck in benches/blocks/, and benches/op.sp checks the channel's operating point. They run through signoff from the configuration benches/blocks/kavcol_blocks.toml, which takes the models, supply and temperature of each corner, so `signoff sim benches/blocks/kavcol_blocks.toml cmp_decision --corner ss_hot` runs one deck at one corner. You rerun every deck at the five corners and at the crossings with

```
make -j3 blocks
```

which writes doc/runs/blocks.log. The tables below come from that run at commit e6a0695, with the amplifier, the gain capacitors and the trim DAC simulated from their extracted layouts and the other leaves from their schematics. The crossings are ff_hot at 1.7 V, ss_cold at 1.9 V, and the passives against the transistors (ss, 1.7 V, -20 C with resistors and capacitors low; ff, 1.9 V, 85 C with them high). They are block checks, outside CI. Every block kept working at every crossing, and none missed its target there.

## Operating point (op.sp)

The channel sits in reset at codes 0, 32 and 63 with HALF on. Each margin is the smallest over the three codes of |VDS| less the saturation voltage, which a replica device in the deck takes from the channel's node voltages. M4 at the top of the swing is its margin at reset less 0.6 V, since M3 holds LOAD while OUT rises. The comparator's idle current comes from a transient with its clock low.

| Corner | M1 (mV) | M2 (mV) | M3 (mV) | M4 (mV) | M4, top of swing (mV) | DAC units (mV) | Comparator idle (nA) |
|---|---|---|---|---|---|---|---|
| tt | 185 | 256 | 150 | 759 | 159 | 218 | 0.03 |
| ss_cold | 219 | 291 | 122 | 663 | 63 | 182 | 0.03 |
| ss_hot | 211 | 180 | 198 | 597 | 0 | 269 | 0.07 |
| ff_cold | 156 | 325 | 115 | 908 | 308 | 179 | 0.06 |
| ff_hot | 145 | 217 | 177 | 856 | 256 | 253 | 0.27 |
| ff_hot at 1.7 V | 144 | 218 | 174 | 660 | 60 | 247 | 0.24 |
| ss_cold at 1.9 V | 220 | 290 | 126 | 859 | 259 | 189 | 0.08 |
| ss_cold_rc_low | 138 | 373 | 122 | 662 | 63 | 182 | 0.03 |
| ff_hot_rc_high | 237 | 124 | 177 | 857 | 257 | 253 | 0.27 |

M3 keeps at least 114 mV at every corner. M4's computed margin at the top of the swing reaches zero at ss_hot, where the swing row still measures 0.79 V, because the gain falls off gradually as M4 enters triode.

## Amplifier (amp_gain.sp, amp_loop.sp)

amp_gain.sp biases the amplifier from diode-connected copies of M3, M4 and M2 with ideal currents and steps OUT from the reset level to 0.6 V above it. amp_loop.sp closes the gain-4 loop with the real gain capacitors, hold switches and comparator, measures the loop gain by voltage and current injection at OUT, and times a 10 mV step to 63 %.

| Corner | Reset level (V) | Lowest open-loop gain (dB) | Unity-gain frequency (MHz) | Phase margin (deg) | Feedback factor | tau (ns) |
|---|---|---|---|---|---|---|
| tt | 0.621 | 78.4 | 4.70 | 89.8 | 0.191 | 34.9 |
| ss_cold | 0.668 | 78.1 | 4.69 | 90.1 | 0.192 | 34.9 |
| ss_hot | 0.604 | 76.7 | 3.75 | 90.0 | 0.192 | 43.9 |
| ff_cold | 0.634 | 79.0 | 5.79 | 89.6 | 0.189 | 28.2 |
| ff_hot | 0.570 | 75.3 | 4.63 | 89.6 | 0.190 | 35.5 |
| ff_hot at 1.7 V | 0.570 | 75.2 | 4.62 | 89.7 | 0.190 | 35.5 |
| ss_cold at 1.9 V | 0.668 | 79.6 | 4.69 | 89.8 | 0.192 | 34.9 |
| ss_cold_rc_low | 0.668 | 78.1 | 5.77 | 89.9 | 0.189 | 28.3 |
| ff_hot_rc_high | 0.570 | 75.3 | 3.77 | 89.8 | 0.192 | 43.7 |

The loop's time constant exceeds the 40 ns that the architecture budgets at ss_hot, because the 0.7 pF hold capacitors narrow the noise bandwidth. The settling row, which includes the column, still holds at ss_hot (README).

## Bias (bias_channel.sp)

The deck ramps the supply and reads the bias voltages, the DAC unit current from the LOAD current between codes 0 and 63, the bias block's own current and the time for the reset level to settle within 1 mV.

| Corner | VBP (V) | VBPC (V) | VBNC (V) | VBD (V) | DAC unit (nA) | Bias current (uA) | Start-up (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.618 | 0.396 | 0.980 | 0.738 | 71.7 | 4.55 | 5.70 |
| ss_cold | 0.443 | 0.247 | 1.056 | 0.554 | 70.9 | 4.51 | 6.11 |
| ss_hot | 0.586 | 0.297 | 1.014 | 0.721 | 71.8 | 4.54 | 6.77 |
| ff_cold | 0.666 | 0.494 | 0.943 | 0.774 | 71.6 | 4.56 | 4.80 |
| ff_hot | 0.810 | 0.564 | 0.897 | 0.942 | 72.4 | 4.59 | 5.37 |
| ff_hot at 1.7 V | 0.610 | 0.367 | 0.896 | 0.743 | 71.8 | 4.56 | 5.36 |
| ss_cold at 1.9 V | 0.643 | 0.443 | 1.058 | 0.753 | 71.6 | 4.55 | 6.13 |
| ss_cold_rc_low | 0.443 | 0.247 | 0.959 | 0.554 | 70.9 | 4.51 | 4.76 |
| ff_hot_rc_high | 0.810 | 0.564 | 1.007 | 0.942 | 72.4 | 4.59 | 6.97 |

The filter resistor adds its own 4kTR to VBP, about 41 nV/rtHz at 10 kHz at tt, so VBP is quieter than the bare diode only above a few hundred kilohertz (doc/runs/redraw_kavcol_bias.md).

## Capacitors and switches (caps_unit.sp, cds_switches.sp)

Cin and Cf are measured from G on the extracted array, with the bottom-plate coupling that extraction adds.

| Corner | Cin (pF) | Cf (pF) | Cin/Cf | SHR, SHS on-resistance, worst (kohm) | RST, CAL on-resistance, worst (kohm) | RST charge onto G (fC) |
|---|---|---|---|---|---|---|
| tt | 2.090 | 0.5236 | 3.9918 | 1.38 | 2.25 | -0.65 |
| ss_cold | 2.347 | 0.5878 | 3.9927 | 2.83 | 4.27 | -0.48 |
| ss_hot | 2.347 | 0.5878 | 3.9927 | 2.02 | 4.38 | -0.51 |
| ff_cold | 1.849 | 0.4633 | 3.9908 | 0.97 | 1.32 | -0.84 |
| ff_hot | 1.849 | 0.4633 | 3.9908 | 1.03 | 1.69 | -0.87 |
| ff_hot at 1.7 V | 1.849 | 0.4633 | 3.9908 | 1.27 | 2.65 | -0.71 |
| ss_cold at 1.9 V | 2.347 | 0.5878 | 3.9927 | 1.61 | 1.93 | -0.60 |
| ss_cold_rc_low | 1.849 | 0.4633 | 3.9908 | 2.83 | 4.27 | -0.60 |
| ff_hot_rc_high | 2.347 | 0.5878 | 3.9927 | 1.03 | 1.69 | -0.68 |

## Comparator (cmp_decision.sp, cmp_inputs.sp)

| Corner | CLK to Q for 1 mV, worst common mode (ns) | Static current, CLK low (nA) | Kick on an input (mV) | Kick difference (mV) | Recovery (ns) | INP capacitance deciding (fF) |
|---|---|---|---|---|---|---|
| tt | 0.69 | 1.50 | 9.7 | 0.86 | 35.8 | 10.6 |
| ss_cold | 1.71 | 1.61 | 6.9 | 0.80 | 33.9 | 10.3 |
| ss_hot | 0.96 | 1.49 | 9.2 | 0.82 | 35.7 | 10.4 |
| ff_cold | 0.58 | 1.32 | 10.1 | 0.80 | 35.7 | 10.8 |
| ff_hot | 0.56 | 1.56 | 12.8 | 0.76 | 37.4 | 10.8 |
| ff_hot at 1.7 V | 0.70 | 1.55 | 10.3 | 0.63 | 36.5 | 10.7 |
| ss_cold at 1.9 V | 0.77 | 1.54 | 9.4 | 0.99 | 35.3 | 10.6 |
| ss_cold_rc_low | 1.71 | 1.61 | 6.9 | 0.80 | 33.9 | 10.3 |
| ff_hot_rc_high | 0.56 | 1.56 | 12.8 | 0.76 | 37.4 | 10.8 |

The offset deck cmp_offset.sp holds one comparator, so its spread needs mismatch samples (`--samples 20`), which the crossing run does not take. Over 20 samples at each corner the 3-sigma offset was 22 to 28 mV, largest at ff_hot, against the 30 mV that the preamplifier's gain allows (doc/runs/redraw_kavcol_cmp.md).

## Trim DAC (dac_lsb.sp, dac_groups.sp)

dac_lsb.sp runs the extracted DAC alone through its 64 codes with LOAD held 0.3 V below VDD. dac_groups.sp biases it from the bias block and measures each group.

| Corner | Unit (nA) | Largest step error (LSB) | Largest INL (LSB) | Half unit (LSB) | Full scale (uA) | Current at code 0 (pA) |
|---|---|---|---|---|---|---|
| tt | 71.05 | 0.0052 | 0.0026 | 0.535 | 4.514 | 2.1 |
| ss_cold | 71.12 | 0.0066 | 0.0033 | 0.526 | 4.468 | 2.1 |
| ss_hot | 71.15 | 0.0068 | 0.0034 | 0.542 | 4.515 | 4.9 |
| ff_cold | 70.91 | 0.0042 | 0.0021 | 0.526 | 4.515 | 2.1 |
| ff_hot | 71.01 | 0.0016 | 0.0016 | 0.541 | 4.555 | -67.1 |
| ff_hot at 1.7 V | 71.02 | 0.0037 | 0.0021 | 0.542 | 4.517 | -30.9 |
| ss_cold at 1.9 V | 71.12 | 0.0048 | 0.0024 | 0.525 | 4.516 | 2.1 |
| ss_cold_rc_low | 71.12 | 0.0066 | 0.0033 | 0.526 | 4.468 | 2.1 |
| ff_hot_rc_high | 71.01 | 0.0016 | 0.0016 | 0.541 | 4.555 | -67.1 |

The DAC's own configuration (signoff/kavcol_dac.toml) also judges the step error over 20 mismatch samples at tt, worst 0.27 LSB. The current at code 0 is leakage, negative at 85 C on the fast corner.
