# Calibration bias by term

The calibration ends at the largest code whose trial decides "below", so any offset of the trial's decision, referred to G, shifts every trimmed level by that much. The threshold bench (benches/threshold.sp) measures the offset directly. It runs one trial as the logic drives it, at code 32 with HALF off and without mismatch, with VREF through 7 kΩ, and bisects VREF until the decision flips. The bias is the threshold less the reset level at that code, so a negative bias leaves the trimmed level high. The bench also prints the trial's effective gain (OUT − VREF at the comparator clock over VREF's offset, from trials 0.5 mV either side) and how far OUT ends from VREF when VREF equals the reset level.

## Threshold with and without the comparator's input network

The comparator's INN now reaches its transistor through 100 kΩ with 0.4 pF to VSS. The first column comes from the same working tree with that network taken out of the comparator's netlist (MIN's gate on INN, no resistor or capacitor), run as `signoff sim` of benches/threshold.sp at each corner. The others come from `signoff run signoff/kavcol.toml` of the working tree later committed as the calibration change, 25 December 2026. Gear integration at reltol 1e-4 in both.

| Corner | Bias without the network (mV) | Bias with it (mV) | Same, gear at reltol 1e-5, 1 ns step (mV) | Trial gain | OUT − VREF at balance (mV) | Referred to G (mV) |
|---|---|---|---|---|---|---|
| tt | −0.0504 | +0.0026 | +0.0023 | 254 | +0.40 | +0.0016 |
| ss_cold | −0.0135 | +0.0035 | +0.0032 | 193 | +0.42 | +0.0022 |
| ss_hot | −0.0865 | +0.0035 | +0.0032 | 197 | +0.21 | +0.0011 |
| ff_cold | −0.0155 | +0.0016 | +0.0013 | 313 | +0.30 | +0.0010 |
| ff_hot | −0.0695 | +0.0026 | +0.0023 | 281 | +0.44 | +0.0016 |

Without the network the comparator's kick is held on OUT, a high-impedance node of about 0.4 pF during a trial, and leaks away through VREF's source, so the kick acts as an offset of 3 to 17 mV at the comparator (the bias times the trial gain). With the network both inputs present about 0.4 pF while it decides. The integration itself ends within 0.5 mV of balance at OUT, about 0.002 mV at G, so charge injection from RST is not a term worth removing.

Earlier threshold runs of the previous comparator and DAC (a scratch copy of the same search with VREF through 6.5 kΩ, same date) gave −0.079 mV at ss_hot, −0.067 mV at ff_hot and −0.048 mV at tt under gear at reltol 1e-4. Under the former trim numerics (trapezoidal, reltol 1e-3, 5 ns maximum step) the same runs gave −0.061 mV at ss_hot and −0.059 mV at tt, and +0.264 mV at ff_hot, where the decision was not monotonic in VREF (finding D8). With the input network in place, trapezoidal integration still gave −0.29 mV at ff_hot, so both changes are needed.

## Half unit

HALF was two units in series and added 0.526 to 0.542 of a unit. Built as one of the DAC's half-width units it adds 0.4988 to 0.5014 of an LSB over the five corners in the trim bench's reference deck (half_units, the run above), and 0.4996 to 0.5002 in the DAC's block decks.

## DAC current while a trial integrates

The DAC's settling deck (benches/blocks/dac_settling.sp) steps the code as the search does. With the previous layout the current was 0.57 to 1.32 LSB off 0.5 us after the worst change (a run of the deck on the previous layout). With VBD routed away from the group tracks and the bias diode built from half units it is 0.33 to 0.46 LSB, falling to 0.02 to 0.04 LSB 2.5 us after the change (`signoff sim benches/blocks/kavcol_blocks.toml dac_settling` at the five corners on commit 1775428). Over 20 seeds with the comparator's network and the new DAC, the trim bench gave these signed errors (`signoff sim signoff/kavcol.toml trim --samples 20` on the working tree, 25 December 2026):

| Reset phase of a trial | Trimmed level read | ss_hot mean (mV) | ss_hot worst (mV) | ff_hot mean (mV) | ff_hot worst (mV) |
|---|---|---|---|---|---|
| 0.5 us | first read, 1 us after HALF | −0.052 | 0.292 | −0.040 | 0.425 |
| 2 us | first read, 1 us after HALF | −0.104 | 0.296 | −0.076 | 0.327 |
| 2 us | second read, 9 us after HALF | −0.032 | 0.238 | +0.007 | 0.214 |

In the first row a trial at code 28 at ff_hot decided at balance while the settled level lay half an LSB higher, because the DAC current was still short after the code change. The first read lies 0.04 to 0.10 mV below the settled level on average, because the DAC current is still settling from HALF turning on.

## Signed trim error over 20 seeds

From `signoff run signoff/kavcol.toml` of the same working tree, the mean, sigma and largest value of signed_error_mv (trimmed minus reference) over the 20 samples at each corner, taken from the samples' logs. The mean of 20 samples scatters by about 0.025 mV, so it is for information, and the threshold above is the figure that judges the bias.

| Corner | Mean (mV) | Sigma (mV) | Largest magnitude (mV) | LSB (mV) | Samples beyond half an LSB |
|---|---|---|---|---|---|
| tt | +0.022 | 0.096 | 0.238 | 0.365 | 1 |
| ss_cold | +0.002 | 0.102 | 0.202 | 0.328 | 1 |
| ss_hot | −0.032 | 0.122 | 0.238 | 0.411 | 1 |
| ff_cold | −0.019 | 0.095 | 0.165 | 0.330 | 0 |
| ff_hot | +0.007 | 0.124 | 0.214 | 0.413 | 2 |

Before these changes the same row gave a mean of +0.087 mV at tt, +0.155 mV at ss_hot and +0.173 mV at ff_hot, with 9 of 20 samples beyond half an LSB at each hot corner. The samples that still end beyond half an LSB do so by at most 0.056 mV (0.15 LSB, at tt), within what the DAC's mismatch allows (step error up to 0.24 LSB over 20 samples at tt); no sample was traced further.
