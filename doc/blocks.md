# Block figures

Each leaf has a short deck in benches/blocks/, a plain ngspice deck at tt that you run from the project's root, for example `ngspice -b benches/blocks/cmp_decision.sp`. The figures below came from those decks and from copies of them at the other four corners (the corner's model section, supply and temperature changed), on the schematic netlists of the leaves as first committed together. They are block checks, outside CI. The channel's own rows are judged by `signoff run` (README and doc/results.md).

## Amplifier (amp_gain.sp, amp_loop.sp)

The decks bias the amplifier from diode-connected copies of M3, M4 and M2 fed by ideal currents, with an ideal 2.2 uA into LOAD for the DAC.

| Corner | Reset level (V) | Lowest open-loop gain, reset to +0.6 V (dB) | Loop unity gain (MHz) | Phase margin (deg) | tau (ns) |
|---|---|---|---|---|---|
| tt | 0.619 | 78.2 | 6.10 | 89.2 | 27.3 |
| ss_cold | 0.664 | 78.5 | 6.73 | 89.2 | 24.6 |
| ss_hot | 0.602 | 76.3 | 5.36 | 89.3 | 31.1 |
| ff_cold | 0.632 | 79.4 | 6.78 | 89.2 | 24.4 |
| ff_hot | 0.569 | 75.3 | 5.40 | 89.3 | 30.9 |

## Bias and trim DAC (bias_channel.sp, dac_groups.sp)

| Corner | VBP (V) | VBPC (V) | VBNC (V) | VBD (V) | M3 VSD above saturation (mV) | DAC unit (nA) | Start-up, reset level within 1 mV (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.618 | 0.490 | 0.980 | 0.738 | 83 | 71.6 | 5.60 |
| ss_cold | 0.443 | 0.333 | 1.009 | 0.554 | 62 | 70.8 | 5.24 |
| ss_hot | 0.586 | 0.406 | 0.965 | 0.721 | 122 | 71.6 | 5.87 |
| ff_cold | 0.666 | 0.579 | 0.997 | 0.774 | 53 | 71.8 | 5.42 |
| ff_hot | 0.810 | 0.662 | 0.954 | 0.942 | 107 | 72.4 | 6.05 |

The bias block draws 4.6 uA besides IBIAS. The half unit is two unit devices in series and gives 0.53 to 0.54 of a unit, which widens the rounding bound of the trim to 0.54 LSB. A 40-sample mismatch run at tt (seeds 1 to 40) gave sigma(I)/I of 1.17 % for one unit against the array's mean, a worst DNL of -0.22 LSB and a worst INL of 0.15 LSB. The M3 margin exceeds the intended 50 to 100 mV at the hot corners because the replica's offset grows faster with temperature than M3's saturation voltage. LOAD still sits within 0.2 to 0.3 V of VDD.

## Capacitors and switches (caps_unit.sp, cds_switches.sp)

A 15.66 um square MIM unit measures 0.500 pF at tt, so Cin is 1.9997 pF and Cf 0.4999 pF. With the kit's high and low capacitor corners the unit is 0.564 and 0.440 pF and the ratio stays 4.000.

| Corner | SHR, SHS on-resistance over 0.3 to 1.4 V, worst (kohm) | RST on-resistance over 0.45 to 0.65 V (kohm) | Pedestal HS at 1.2 V minus HR at 0.6 V (mV) |
|---|---|---|---|
| tt | 1.38 | 1.48 to 2.25 | -0.36 |
| ss_cold | 2.83 | 1.86 to 4.20 | -0.40 |
| ss_hot | 2.02 | 2.35 to 4.33 | -0.32 |
| ff_cold | 0.97 | 1.00 to 1.32 | -0.35 |
| ff_hot | 1.03 | 1.30 to 1.69 | -0.24 |

The pedestals were taken with OUT driven through 5 kohm with 0.6 pF on it, which is not the amplifier's own output impedance.

## Comparator (cmp_decision.sp, cmp_inputs.sp, cmp_offset.sp)

| Corner | CLK to Q for 1 mV, worst over 0.3, 0.5 and 0.7 V common mode (ns) | Idle current, CLK low (nA) | Kick on an input, 10 kohm and 0.6 pF (mV) | INP capacitance deciding / idle (fF) |
|---|---|---|---|---|
| tt | 0.69 | 1.50 | 9.7 | 10.8 / 3.4 |
| ss_cold | 1.71 | 1.61 | 6.9 | 10.6 / 3.5 |
| ss_hot | 0.96 | 1.49 | 9.2 | 10.6 / 3.2 |
| ff_cold | 0.58 | 1.32 | 10.1 | 10.9 / 3.7 |
| ff_hot | 0.56 | 1.59 | 12.8 | 10.9 / 3.3 |

The offset over 30 mismatch samples (seed 17) has sigma 6.2 mV at tt and 6.4 mV at ss_cold, so 3 sigma is about 19 mV against the 30 mV allowed before the preamplifier's gain. The idle current is at the level of the simulator's gmin currents. Offset at the other three corners was not run.

## Crossings of the ranges

Each block's deck was also run once at supply and temperature crossings that the specification's ranges allow, outside CI: the amplifier at ff, 1.7 V, 85 C; the bias and DAC at ff, 1.7 V, 85 C and ss, 1.9 V, -20 C, and with the resistor and capacitor corners set against the transistor corner (worst start-up 6.9 us at ff, 85 C with resistors and capacitors high); the switches and the comparator at ff, 1.7 V, 85 C, ss, 1.9 V, -20 C and tt, 1.7 V, 85 C. Every block kept working and within its targets there. These crossings are not yet rows of the configuration.
