# kavcol

kavcol is a column readout channel for CMOS image sensors in SKY130, offered as open IP. It takes the source-follower output of a pixel column, performs correlated double sampling with an inverting gain of 4, and holds the reset and signal samples for a column ADC. Its main figure is the input-referred noise at the pixel node. At power-up each channel calibrates itself: a 6-bit current DAC trims the amplifier's reset level to a reference from a replica column, so that column-to-column mismatch does not eat the output swing.

```
            Cin 2 pF          Cf 0.5 pF
 PIX ──┬────||────┬──────────||──────────┐
       │          G ──[RST]──────────────┤
   pixel column   ├──[CAL]── VREF        │
                  │                      │
                  └── kavcol_amp ────────┴── OUT ──[SHR]── HR ═ CR 0.7 pF ─→ ADC
                      ▲ LOAD                     ├─[SHS]── HS ═ CS 0.7 pF ─→ ADC
              kavcol_dac ◄── D[5:0] HALF         └──► kavcol_cmp ◄── VREF
              kavcol_bias ◄── IBIAS                        │ Q
                                                 trim search and read sequencer (rtl/)
```

The amplifier is a cascoded common-source stage with a cascoded PMOS load, sized by the gm/ID method (doc/sizing.md). During calibration it runs open loop as the comparator's integrating preamplifier, and a successive-approximation search in SystemVerilog sets the trim code. The same logic then runs the read cycle. A real-number SystemVerilog model of the channel (model/) serves testbenches of the logic and the column, and takes its parameters from block simulations at any corner. The datasheet (doc/datasheet.md) gives the ports, the timing and the operation.

## Results

<!-- results start -->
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
<!-- results end -->

Figures at every corner are in doc/results.md. Rows that are not met or not built yet are listed in signoff/pending with their reasons, and `signoff run` prints them. No row of the specification is pending. The list holds one finding that is not corrected yet, in the model bench's pedestal near the top of the swing, and CI prints it. The last five rows are the project's own, beyond the specification: the calibration's bias, two checks that the comparator's decisions converge under the benches' numerics, the replica column's output impedance against the 7 kohm through which the benches drive VREF, and the design's 0.25 mV aim for the trim row, which is a stretch row.

The noise bench also prints the share of the output noise power that the bias block contributes (`bias_share_pct`, the power that goes away when the bias gates are shunted). From the same run:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Noise at PIX (uV rms, .noise estimate) | 77.10 | 68.08 | 79.27 | 75.77 | 88.57 |
| Bias share of the output noise power (%) | 13.9 | 13.7 | 13.8 | 14.3 | 14.5 |

The design aims at 80 uV at every corner and reaches it except at ff_hot. A larger load at OUT would lower the noise further, but settling at ss_hot, 791.7 ns against the 800 ns that the design keeps as its own margin, leaves no room for it (doc/failures.md, "Noise bandwidth against settling").

## Calibration

A calibration trial can be biased by anything that offsets its decision, and the bias would shift every trimmed level alike. The threshold bench runs one trial at code 32 with HALF off and no mismatch and bisects VREF until the decision flips: in the run above the threshold lies +0.0016 to +0.0035 mV from the reset level over the five corners, and the trial's effective gain is 193 to 313. Over the 20 mismatch seeds of the trim row the mean signed error is −0.032 to +0.022 mV by corner, and the worst error 0.238 mV. doc/runs/calibration_bias.md splits the terms that biased the calibration before (the comparator's kick, HALF at 0.53 of a unit, the DAC current still settling when a trial integrated) and shows each removed. Every deck that clocks the comparator runs gear integration at reltol 1e-4 (benches/decision.inc), at which the comparator's sweep deck finds its decisions monotonic and equal to a tight reference at every corner, and one trim sample per corner under tighter numerics gives the same code.

## Layout

The amplifier, the gain capacitors and the trim DAC are drawn by the Magic scripts in layout/, and `make` writes their GDS into build/layout/. Each has a configuration of its own in signoff/, which checks DRC in Magic's and KLayout's decks, LVS against the xschem netlist and one row on the block alone. The trim DAC was redrawn from half-width units, so that HALF is exactly one of them; its figures below come from `signoff run signoff/kavcol_dac.toml` on commit 1775428, which ended in SIGNOFF PASS, and the amplifier's from `signoff run signoff/kavcol_amp.toml` on the working tree later committed as 1775428, after the open-loop deck was corrected.

| Cell | Size (um) | Area (um2) | Matching | Row |
|---|---|---|---|---|
| kavcol_amp | 45.4 x 28.1 | 1275 | M3's eight units in one row between dummies, M1's four fingers between dummies, guard rings | open-loop gain from the reset level to 0.6 V above it, at least 60 dB (worst 75.6 dB at ff_hot) |
| kavcol_caps | 68.2 x 70.2 | 4788 | 3 x 3 common centroid, Cf at the centre, Cin's four units around it, dummies at the corners, top plates on G | Cin/Cf within 1 % of 4 (3.9908 to 3.9927) |
| kavcol_dac | 129.6 x 121.0 | 15682 | 127 half-width units and 3 dummies in a 5 x 26 array of 65 point-symmetric pairs, each binary group spread about the centre, HALF one unit, a ring of dummies, VBD routed apart from the group tracks | step error at most 0.4 LSB at every corner (worst 0.0076) and over 20 mismatch samples at tt (worst 0.246) |

![kavcol_amp](doc/img/kavcol_amp_layout.png) ![kavcol_caps](doc/img/kavcol_caps_layout.png) ![kavcol_dac](doc/img/kavcol_dac_layout.png)

## Model and logic

model/kavcol_channel.sv models the channel with its own ports, real for the analog nodes and logic for the controls (model/README.md). The model bench (`signoff sim signoff/kavcol.toml model --corner tt`) takes the model's parameters from block simulations at the corner, runs one read of a 150 mV pixel step in the model and on the transistors, and prints the difference of the held outputs as `error_pct`. The model's long records in doc/runs (trim over 1,000 seeds, linearity, the tolerated IBIAS mismatch) were made before the calibration change of commit 1775428 (the comparator's input network, the half-width DAC units and the 2 us reset phase of each trial) and have not been rerun since, and the model does not carry that change's terms yet.

The logic's top is kavcol_control (rtl/): the trim search, the read sequencer and a two-flop release of the power-on reset. Its bench `logic` runs two Icarus testbenches. The reset test counts every output still unknown after reset, and the self-checking bench tb/kavcol_logic_tb.sv runs the logic around the model through calibration and two reads, for directed balance points and 200 mismatch seeds, and prints its failed checks. flow/flow.sh takes the same logic through the stock OpenROAD flow on sky130hd, with the slow and fast corners and a 5 % derate, and prints routing violations and the worst setup and hold slack.

## Using it

You build the netlists and the logic, then run the whole channel at the typical corner, with

```
make
make channel
```

`make channel` simulates power-up, the calibration through the co-simulated logic (READY at 36.5 us) and one read of a 150 mV pixel step, and prints the held CDS output (`cds_v`), the start-up time and the supply current. `make test` runs the project's own tests and then `signoff run` on every configuration in signoff/. `make` also draws the three laid-out leaves into build/layout/ from their Magic scripts. Further targets, outside CI: `make sizing` (the gm/ID sweep and the load choice), `make r3` (the RST gate-level sensitivity of the loop and noise benches) `make records` (trim over 1,000 seeds, linearity and the tolerated IBIAS mismatch, on the model at the five corners, recorded in doc/runs/), `make flow` (the flow alone, in build/flow) and `make blocks` (every block deck and the operating-point bench at the five corners and the crossings of the supply, temperature and passive ranges, recorded in doc/runs/blocks.log).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench, and the logic in co-simulation |
| Icarus Verilog 13 | the logic's testbenches, the reset test and the model |
| OpenROAD-flow-scripts with Yosys and OpenROAD, `$FLOW_HOME` | the logic's stock flow on sky130hd |
| Verilator 5 and g++ | the logic compiled for the co-simulation (`ngspice vlnggen`) |
| xschem | netlists of the leaves |
| Magic, netgen and KLayout | layouts of three leaves, their extraction, LVS and DRC |
| SKY130A PDK under `$PDK_ROOT` | device models, xschem symbols and the sky130_fd_sc_hd buffers |
| Python 3 with pytest and matplotlib | figure scripts, the sizing script and their tests |
| signoff | the project's sign-off command |

`signoff` is a tool that the project needs: `make test` calls `signoff run signoff/kavcol.toml`, which simulates every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand on the pending list, the run ends in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the six leaves, drawn by hand, with their symbols |
| layout | Magic scripts that draw the amplifier, the gain capacitors and the trim DAC |
| spice | the channel composition and the logic interface, written by hand |
| rtl, tb | the trim search, the read sequencer and their testbenches |
| model | the real-number model of the channel and its read testbench |
| flow | the flow script, its design configuration and constraints |
| benches | the bench decks, the pixel model and the figure scripts |
| sizing | the gm/ID sweep and the load choice |
| signoff | the channel's configuration, the locked limits, the pending list and one configuration for each laid-out leaf |
| doc | datasheet, sizing, design review, results and failures |
| tests | the project's tests, their cases and the planted faults |
