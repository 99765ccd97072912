# kavcol datasheet

kavcol is a self-calibrating, low-noise column readout channel for a SKY130 CMOS image sensor. It takes the source-follower output of one pixel column on PIX, performs correlated double sampling with an inverting gain of 4 (Cin 2 pF and Cf 0.5 pF, MIM), and holds the reset and signal samples on HR and HS for your column ADC, which converts HS − HR. At power-up each channel trims its own amplifier reset level to VREF, which a replica column on your chip supplies, so column-to-column mismatch does not eat the output swing. The analog channel is the SPICE composition `kavcol_channel`, and its logic, the trim search with the read sequencer, is the SystemVerilog module `kavcol_control`.

## Electrical characteristics

<!-- datasheet results start -->
From `signoff run signoff/kavcol.toml` on commit 1775428, which ended in SIGNOFF PASS (25 December 2026, 8 cores). The amplifier, the gain capacitors and the trim DAC are simulated from their extracted layouts (capacitance only), and the bias, CDS switches and comparator from their schematics with estimated wire loads. The model row compares the real-number model with those transistors at each corner, the logic rows come from Icarus runs of the RTL around the model, and the flow rows from the stock OpenROAD flow on sky130hd. signoff labels a transistor row "met on the schematic" because part of the circuit is schematic. The noise figure is a .noise estimate.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held CDS output for a 150 mV pixel signal, after power-up calibration, typical | at least 0.582, at most 0.618 | 0.59844 | V | tt | 0.59844 | 0.59844 | met on the schematic |
| held CDS output for a 150 mV pixel signal, after power-up calibration | at least 0.582, at most 0.618 | 0.59833 | V | ff_cold | 0.59833 | 0.59852 | met on the schematic |
| supply ramp to reset level settled within 1 mV, inside the calibration's power-up wait | at most 10 | 6.669 | us | ss_hot | 4.697 | 6.669 | met on the schematic |
| supply current averaged over a read cycle, comparator idle | at most 60 | 18.074 | uA | tt | 18.074 | 18.074 | met on the schematic |
| closed-loop gain, held CDS output over pixel step | at least 3.88, at most 4.12 | 3.9907 |  | ss_cold | 3.9907 | 3.9921 | met on the schematic |
| settling to 0.1 % of a 0.6 V output step | at most 1000 | 791.7 | ns | ss_hot | 526 | 791.7 | met on the schematic |
| phase margin of the gain-4 loop | at least 55 | 92.14 | deg | ff_cold | 92.14 | 93.49 | met on the schematic |
| phase margin of the unity-feedback reset loop | at least 55 | 84.59 | deg | ss_cold | 84.59 | 89.74 | met on the schematic |
| output swing above the reset level with incremental gain still within 3 % of 4 | at least 0.6 | 0.7469 | V | ss_cold | 0.7469 | 1.0064 | met on the schematic |
| input-referred noise at the pixel node, rms (.noise estimate) | at most 450 | 88.57 | uV | ff_hot | 68.08 | 88.57 | met on the schematic |
| input-referred noise at the pixel node, rms, stretch target | at most 300 | 88.57 | uV | ff_hot | 68.08 | 88.57 | met on the schematic (stretch) |
| trim span at the gate, smaller of the two directions from mid-code | at least 8 | 9.373 | mV | ss_cold | 9.373 | 11.781 | met on the schematic |
| reset level against the reference after calibration, every mismatch sample | at most 0.6 | 0.238 | mV | tt sample 1 | 0 | 0.238 | met on the schematic |
| reset level against the reference before calibration, sigma over the samples | no limit | 1.2892 | mV | tt, sigma of 20 samples | 1.2864 | 1.3069 | measured on the schematic (stretch) |
| settled output of the real-number model against the transistors | at most 2 | 0.0485 | % | ff_hot | 0.0005 | 0.0485 | met on the schematic |
| self-checking bench of the logic around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 | 76.664 | ns | tt | 76.664 | 76.664 | met |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.26092 | ns | tt | 0.26092 | 0.26092 | met |
| decision threshold of one trial against the reset level, code 32, HALF off, no mismatch | at least -0.05, at most 0.05 | 0.00354 | mV | ss_cold | 0.0015869 | 0.00354 | met on the schematic |
| shift of that threshold under gear integration at reltol 1e-5 and a 1 ns step | at most 0.005 | 0.0003125 | mV | tt | 0.0003125 | 0.0003125 | met on the schematic |
| trim code of one mismatch sample, decision numerics against tighter ones, difference | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| replica column's output impedance at HS, which the benches' 7 kohm VREF source must cover | at most 7000 | 6489.8 | ohm | ss_hot | 4944.1 | 6489.8 | met on the schematic |
| reset level against the reference after calibration, the design's aim | at most 0.25 | 0.238 | mV | tt sample 1 | 0 | 0.238 | met on the schematic (stretch) |
<!-- datasheet results end -->

The noise figure is a .noise estimate, because ngspice has no periodic noise analysis. The noise bench weights the output density at HS by 2(1 − cos 2πf·Δt) with Δt = 1.8 us, the CDS interval, integrates it and divides by the gain from PIX to HS. The weight counts white noise once for each sample, which includes the kT/C of both hold capacitors, and the reset switch's kT/C cancels because both samples share it.

The drawn leaves are also judged alone, on their extracted layouts, in configurations of their own. The trim DAC was redrawn in commit 1775428; its figures come from `signoff run signoff/kavcol_dac.toml` on that commit, the amplifier's from the corrected open-loop deck on the same working tree, and the capacitors' from the CI run of commit 2453a22, whose layout has not changed since. All ended in SIGNOFF PASS.

| Leaf | Figure | Result |
|---|---|---|
| kavcol_amp | open-loop gain from the reset level to 0.6 V above it, at least 60 dB | worst 75.6 dB at ff_hot |
| kavcol_caps | Cin/Cf within 1 % of 4 | 3.9908 to 3.9927 |
| kavcol_dac | step error at most 0.4 LSB | worst 0.0076 LSB at the corners, 0.246 LSB over 20 mismatch samples at tt |

The real-number model extends three figures beyond what CI runs on the transistors. Each comes from a record in doc/runs, made by a make target on the model with its parameters from the model bench at each corner. The records were made before the calibration change of commit 1775428 and have not been rerun since, so they describe the earlier calibration.

| Figure | Result | Record |
|---|---|---|
| Reset level against VREF after calibration, 1000 mismatch seeds | worst 0.284 mV (ff_hot), sigma 0.098 to 0.122 mV, none over 0.6 mV, from an untrimmed sigma of 1.186 mV | Trim residual over 1000 mismatch seeds (`make record_trim`) |
| Gain and INL over pixel steps of 0 to 150 mV | gain 3.9907 (ss_cold) to 3.9937 (ff_hot), INL at most 0.029 mV at the output, 0.005 % of full scale (ss_hot) | Linearity of the held output (`make record_linearity`) |
| IBIAS mismatch against the replica that the trim absorbs | −22.4 % to +27.6 % without mismatch, −17.1 % to +23.5 % over seeds 1 to 20 (worst corners); the model keeps the DAC's step fixed when IBIAS moves, so these figures overstate what the transistors absorb | IBIAS mismatch that the trim absorbs (`make record_ibias`) |

The model bench, run at each corner for these records, gives the model's held output within 0.0006 % (ss_cold) to 0.0485 % (ff_hot) of the transistors' for a 152 mV pixel step, against the specification's 2 %.

## Pins

The pins of `kavcol_channel` (spice/kavcol_channel.spice), in subcircuit order:

| Order | Pin | Direction | Function |
|---|---|---|---|
| 1 | VDD | supply | 1.7 to 1.9 V |
| 2 | VSS | supply | ground |
| 3 | PIX | input | column line from the pixel source follower |
| 4 | IBIAS | input | bias current, sunk from the pin |
| 5 | VREF | input | reference level from the replica column |
| 6 | RST | input | reset switch, G to OUT, closed when high |
| 7 | CAL | input | calibration switch, G to VREF, closed when high; also enables the comparator |
| 8 | SHR | input | reset sample onto HR, closed when high |
| 9 | SHS | input | signal sample onto HS, closed when high |
| 10 | CMPCLK | input | comparator clock, decides on the rising edge |
| 11 to 16 | D0 to D5 | input | trim code, high steers a group of DAC units to the load |
| 17 | HALF | input | half DAC unit, high steers it to the load |
| 18 | HR | output | held reset sample |
| 19 | HS | output | held signal sample |
| 20 | Q | output | comparator decision, high when OUT was above VREF; low while CAL and CMPCLK are both low; with CAL low, Q still shows the decision of a CMPCLK pulse while CMPCLK is high |

The ports of `kavcol_control` (rtl/kavcol_control.sv), which drives every control input of the channel. In the benches each output reaches the channel through a sky130_fd_sc_hd__buf_2.

| Port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | power-on reset, active low |
| q | input | comparator decision, from Q |
| d[5:0] | output | trim code, to D5 to D0 |
| half | output | half unit, to HALF |
| cal | output | to CAL |
| cmpclk | output | to CMPCLK |
| rst, shr, shs | output | read phases, to RST, SHR and SHS |
| tx | output | transfer window for the pixel, to your pixel's transfer gate driver |
| ready | output | high once calibration has finished |

## Operating conditions

These are the conditions under which the figures above were simulated.

| Pin | Condition |
|---|---|
| VDD | 1.7 to 1.9 V, −20 to 85 °C |
| VREF | the replica column's reset level at code 32 with HALF on, 0.622 V at tt and 0.572 V (ff_hot) to 0.668 V (ss_cold) over the corners, driven through up to 7 kΩ |
| PIX | the pixel's reset level (0.889 V at tt with the benches' pixel), then a fall of 0 to 150 mV in the TX window |
| PIX load | Cin, 2.09 pF at tt and 1.85 to 2.35 pF over the corners, plus 68 fF of bottom plate and wiring to ground |
| IBIAS | 1 uA sunk from the pin, equal to the replica's IBIAS |
| Column | a source follower (nfet_01v8, W 1 um, L 0.5 um) with a 4 uA column bias and 1.5 pF of column line, for which the settling figure holds |
| HR, HS | 50 fF each of ADC input, beside the 0.7 pF hold capacitors |
| clk | 10 MHz |

VREF levels and Cin are the model bench's reset_level_v and cin_pf at each corner, from the runs of the records above. The trim DAC is mirrored from IBIAS too, so a column whose IBIAS is 14 % below the replica's and whose untrimmed offset is large and negative fails the trim row (0.6 mV from VREF) at the cold corners. The bottom-plate capacitance is from the extraction of kavcol_caps. A larger column line or a smaller column bias slows the pixel's step, and the settling figure then no longer holds. Steps beyond 150 mV keep the gain within 3 % up to the swing figure, 0.7528 V above the reset level at ss_cold, which is a step of about 188 mV.

## Read timing

Once READY is high, `kavcol_control` runs the read cycle continuously, starting one clock after READY. A cycle lasts 80 clocks (8 us), and every phase changes on a rising clock edge. Your pixel must transfer its charge inside the TX window, so that PIX has settled before SHS opens.

| Phase | Clocks | Start (us) | End (us) |
|---|---|---|---|
| RST closed, the pixel shows its reset level | 0 to 9 | 0 | 1.0 |
| SHR samples the reset level | 12 to 21 | 1.2 | 2.2 |
| TX, the pixel transfers its charge | 23 | 2.3 | 2.4 |
| SHS samples the signal level | 25 to 39 | 2.5 | 4.0 |
| HR and HS held for the ADC | 40 to 79 | 4.0 | 8.0 |

The CDS interval between the falling edges of SHR and SHS is 1.8 us.

## Calibration

After you release rst_n, the logic holds RST closed at code 32 with HALF on for 10 us while the bias settles. It then turns HALF off and searches the code from D5 down. For each bit it sets the trial code and closes RST and CAL for 2 us, so that G and OUT sit at VREF while the DAC current settles, then opens RST for a 2 us integration while CAL holds G at VREF. OUT ramps away from VREF, and the ramp divides the comparator's offset by the trial's effective gain, 180 to 320 over the corners with VREF through 7 kΩ (preamp_gain of the trim and threshold benches). The logic clocks the comparator for one clock and keeps the bit if Q is low, that is, if OUT stayed below VREF. The comparator's INN input carries an RC filter of 100 kΩ and 0.4 pF, so that both inputs present about 0.4 pF while it decides and its kickback does not act as an offset. One clock after the last decision the logic opens CAL and turns HALF on again, which puts the reset level within about half an LSB of VREF, and raises READY. The logic leaves reset two clocks after you release rst_n, so READY rises about 35.5 us after the release (36.503 us in the channel bench, which releases rst_n at 1.05 us), with CAL open and the code held until the next rst_n. The code is right at the temperature and supply of the calibration. Over the whole temperature range the trimmed level of a column with a large untrimmed offset drifts beyond the trim row, so release rst_n again to recalibrate after a large change of temperature. While CAL and CMPCLK are both low, Q is low; with CAL low, Q still shows the decision of a CMPCLK pulse while CMPCLK is high.

| Step | Clocks | RST | CAL | HALF | CMPCLK |
|---|---|---|---|---|---|
| power-up wait | 100 | 1 | 0 | 1 | 0 |
| trial reset | 20 | 1 | 1 | 0 | 0 |
| trial integration | 20 | 0 | 1 | 0 | 0 |
| compare | 1 | 0 | 1 | 0 | 1 |
| decide | 1 | 0 | 1 | 0 | 0 |
| end of search | 1 | 0 | 1 | 0 | 0 |
| done, reading | | read cycle | 0 | 1 | 0 |

VREF must come from a source of at most 7 kΩ at low frequency; the replica column's own output impedance at HS is 4.9 to 6.5 kΩ over the corners (replica bench). Each calibrating channel draws current from VREF during its trials, so calibrate the channels that share one replica one at a time, with CAL open in the others, or buffer VREF. No bench with several channels on one VREF has been run yet.

Until READY the logic holds SHR and SHS low, so your ADC must not convert before it. Your replica column must run at code 32 with HALF on and the nominal IBIAS, with RST and SHS closed, so that HS gives VREF.

## Area

Three of the six leaves are drawn (layout/). The bias, the CDS switches and the comparator are not drawn yet, so the channel's total area is not known.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| kavcol_amp | 45.4 x 28.1 | 1275 |
| kavcol_caps | 68.2 x 70.2 | 4788 |
| kavcol_dac | 129.6 x 121.0 | 15682 |

![kavcol_amp](img/kavcol_amp_layout.png) ![kavcol_caps](img/kavcol_caps_layout.png) ![kavcol_dac](img/kavcol_dac_layout.png)

## Curves

![G, OUT, HR and HS through power-up, calibration and one read at tt](img/channel_tt.png)

G, OUT, HR and HS through power-up, calibration and the first read of a 152 mV pixel step, from the channel bench at tt in `signoff run signoff/kavcol.toml` on commit 1775428 (transistors, three leaves extracted). The six calibration trials show as OUT's ramps between 13 and 36 us, each after a 2 us reset phase. The run gives cds_v 0.59844 V, trim code 32, start-up 5.600 us and supply current 18.074 uA, and READY rises at 36.5 us.

![Noise density at PIX and its integral with the CDS weight at tt](img/noise_tt.png)

Noise density referred to PIX, without and with the CDS weight, and the weighted integral, from the noise bench at tt in the same run (transistors, three leaves extracted, .noise estimate). The integral ends at 77.10 uV rms. The weight's nulls at multiples of 1/Δt (556 kHz) remove flicker noise and leave white noise counted twice.

![Residual after trim and untrimmed offset over 1000 seeds](img/trim_residual.png)

Residual of the reset level against VREF after calibration, and the untrimmed offset, over seeds 1 to 1000 at the five corners, from `make record_trim` (Trim residual over 1000 mismatch seeds) on the model, calibrated by `kavcol_control`, working tree of commit 2453a22 with local changes. The mismatch sigmas are the model's defaults from the transistor runs at tt at every corner, because the model bench does not set them, so the untrimmed spread is the same at every corner.

![Held output against the pixel step and its deviation from the best line](img/linearity.png)

HS − HR against the pixel step at the five corners, and its deviation from the best straight line over 0 to 150 mV, from `make record_linearity` (Linearity of the held output) on the model with its parameters from the model bench at each corner, working tree of commit 2453a22 with local changes. The model keeps its gain until OUT reaches VDD, because its open-loop gain is fitted only up to 0.6 V above the reset level, so the flat tops show where the model clips and not where the transistors lose gain. The swing figure in the electrical table is the one that holds.
