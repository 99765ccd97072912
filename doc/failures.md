# Design failures

Each entry gives what failed, why, and the fix.

## Thermal noise factor read at the top of the sweep
The sizing sweep first read gamma at 10 GHz and gave 5 to 6 for long PMOS devices, because their drain noise rises again above about 1 GHz. The script now fits the flicker part from the lowest decade and takes the white floor as the minimum of the spectrum less that part.

## Load gm/ID chosen by K alone
Maximising K ran to the end of the PMOS strong-inversion range, where one M3 unit would be 72 um wide, because the kit's PMOS gamma falls in moderate inversion. The choice now holds each load unit to 16 um2 of gate area, which costs 0.44 dB of dynamic range (doc/sizing.md).

## Gate sweep too short for the slow corner
The first VGS sweep stopped at 1.2 V and never reached strong inversion of the PMOS at ss, -20 C. It now runs to 1.6 V.

## Co-simulated logic saw no ports
ngspice reported 0 inputs and 0 outputs for the Icarus logic when its ports were declared as `logic`, which are variables. The wrapper module now declares its one packed input and one packed output as nets.

## Co-simulation does not survive a second analysis
An operating point run before the transient, to size the pixel step, left the Icarus simulation spent ("This VVP simulation has already run and can not be reused"), and the logic then had no ports in the transient. The channel bench now sizes the diffusion step with a behavioural source fed by two replica followers, so that the transient is its only analysis.

## Vectors lost between analyses
Control-section values kept with `let` live in the plot of the analysis that made them, so they vanished after the next operating point. The benches keep such values in variables with `set`.

## Control scripts read with `source` replace the circuit
A shared control script for the DC-path search was read with `source`, which loads it as a new, empty circuit. The search is now written into the loop and noise decks.

## Loop-gain vectors across plots
The two injections of the loop-gain probe ran as two AC analyses, and the second could not reach the first's vectors by plot name because ngspice numbers plots across all analyses. Each injection now writes its own file, and the figure script joins them by frequency.

## DAC bias slow after a supply ramp
The DAC's 94 unit gates load VBD with about 24 pF, and the 2 uA sink took about 12 us to pull VBD down after a ramp, past the 10 us power-up wait. A start-up pull-down in the bias block senses whether a unit copy conducts and discharges VBD until it does, then turns itself off.

## VBP filter slew-limited
With the filter capacitor tied to VDD, VBP could only fall through the 1 uA IBIAS sink and took about 3 us. The capacitor now goes to VSS, so VBP charges through the diode, and the filter resistor was cut from 300 to 100 kohm after the high resistor and capacitor corner pushed start-up to 8.5 us.

## VBPC replica left M3 in triode
The first replica cascode (W 0.42, L 0.5) had less body effect than M4, so M3 kept only 57 mV across it. A longer replica (L 3.5) restores the margin.

## VBNC replica at the wrong density
An M1 replica of W 0.5 ran at four times M1's current density and sat 90 mV above the reset level. W 2 matches M1's density.

## Long NMOS without a model
nfet_01v8 of W 0.42 and L 20 fails the model's check at ss (negative Pclm), and L 30 has no model bin. Two devices of W 0.5 and L 20 in series replace it.

## DAC bias spread
Mirror devices of W 1, L 4 gave a 3.5 % spread of the unit current; W 2, L 8 brings it to 2.7 %.

## Sampling gates dead mid-rail at ss, 1.7 V
Regular-Vt transmission gates reached 48 kohm near 0.9 V because both devices were nearly off. Low-Vt devices give 2.8 kohm at worst.

## Level-dependent pedestal
The held steps were -3.7 mV at 0.6 V and +7.1 mV at 1.2 V, a difference of 1.8 % of a 600 mV CDS output. Half-size dummy switches on HR and HS bring the difference to 0.4 mV or less.

## Comparator without a decision at ss, -20 C
A regular-Vt input pair with L 0.6 had |Vth| near 1.07 V against 1.0 V of gate drive at 0.7 V common mode, and gave no decision within 50 ns. A minimum-length input pair and low-Vt latch PMOS fix it.

## Comparator repeated its last decision at ff, 85 C
A NOR latch on the StrongARM outputs loaded the node that had to flip, so the comparator favoured its previous answer and got 1 mV inputs wrong. Inverters now isolate the outputs, and a NAND latch follows them.

## Comparator idle leakage
Regular-Vt PMOS in the latch leaked about 100 nA per comparator at ff, 85 C with CLK low. High-Vt PMOS bring it to about 1.5 nA.

## Comparator offset over budget
A low-Vt input pair gave sigma 13.2 mV, because the kit's low-Vt PMOS mismatch coefficient is almost twice the regular one. A regular-Vt pair of W 8, L 0.15 gives sigma 6.2 mV at 11 fF of input capacitance.

## Stray files from a control expression
A scratch deck used `>` inside a `let` expression, which ngspice read as output redirection, leaving empty files in the project's root. Comparisons in control sections are written with `gt`.

## Power-on reset released on a clock edge
The channel bench released the logic's reset at the same instant as a clock edge. At ff, 85 C the first edge counted, so the power-up wait ended 100 ns early and HALF fell before the sample that judges start-up, which then read 10.9 us. The benches release the reset between clock edges.

## gmin at the floating gate
With RST nominally open at 1.5 Gohm, ngspice's default gmin of 1 pS on the nodes around G carried about 1 pA and moved V(OUT) 2 to 3 mV from the reset level, so a 50 mV lower RST gate level broke the 5 mV guard of the loop and noise benches. Both decks set gmin to 1 fS, after which the offset is under 0.1 mV at 27 C and about 1.6 mV at 85 C, where junction leakage is real.

## M3 close to triode at the cold corners
The operating-point bench found M3 only 45 to 54 mV above saturation at ff_cold and ss_cold, because the VBPC replica's M3 copy sits in triode at half current (it drops about 60 mV, not M3's knee) and the dense diode above it did not make up the rest at cold. The diode MR4 is now 5.5 um long instead of 3.5 um, which leaves M3 at least 114 mV above saturation at every corner and code. M4's computed margin at the top of the swing falls to about zero at ss_hot, but the swing row still reaches 0.79 V there, so the gain holds well past 0.6 V.

## Cascode bias noise
VBPC was not filtered, and its 0.5 uA sink alone gave a quarter of the output noise power through M4. A 2 pF MIM capacitor from VBPC to VDD took the noise at tt from 100 to 82 uV and the bias share from 41 to 12 %.

## Noise bandwidth against settling
A 0.5 pF capacitor at OUT brought the noise at ff_hot from 95 to 84 uV but made settling at ss_hot 805 ns. The column itself needs about 720 ns at ss_hot to settle PIX to 0.15 mV, so the loop has little time to spare. The hold capacitors were enlarged to 0.7 pF instead, which loads OUT by 0.2 pF while SHS is closed and keeps settling at ss_hot under 800 ns on the extracted layouts.

## Wider VBP filter slows start-up
A 30 kohm, 10 pF filter on VBP (same time constant, less kT/C) lowered the noise at ff_hot from 88.5 to 85.4 uV, but the larger capacitor made start-up at ss_hot 9.5 us against the 10 us limit. The 100 kohm, 3 pF filter was kept.

## Calibration runs too long at every corner
With the trim row at five corners, 100 calibration runs took about 110 s of CPU each on the extracted layouts, about 27 minutes on eight cores. Two thirds of the time steps sat at the edges of the analog logic clock, which reaches only the co-simulated logic. That clock is now a digital source (d_osc), and the trimmed level is read in the first RST phase after calibration, at 28.4 us instead of 34.4 us. A run takes about half the time.

## Co-simulation time reversal at a 20 ns step
A maximum step of 20 ns made the calibration run three times faster, but 5 of 100 runs printed "time reversal" from the Icarus shim. The step into a clock event 50 ns after the comparator clock falls was rejected while the comparator recovered, after the logic had already advanced to the event. The trim run keeps its 5 ns maximum step.

## Co-simulation hung or dead in Icarus
In one sign-off run a calibration sample hung at the start of its transient with both threads of the Icarus co-simulation asleep. In a clean clone, all 100 samples then ran with the logic dead (READY never rose), while the same decks passed with the logic compiled in the working tree, although the two compiled files differed only in their internal addresses. The Icarus shim runs the logic in a second thread, and its start-up depends on that thread's timing. The logic is now compiled by Verilator (`ngspice vlnggen`) into a library that runs in ngspice's own thread, which gave the same trimmed levels to within 0.4 uV and repeats from run to run. The SAR testbench still runs in Icarus.

## Port labels on vias
The G and PIX labels of the capacitor array were first placed over via4 patches, and Magic moved them from metal5 to via4. They now sit on the metal5 cross between units and on the PIX ring between stubs.

## Guard rings of neighbouring devices overlapped
Magic reported "This layer can't abut or partially overlap between subcells" where M3 and M4, and M2 and M1, shared one side of a guard ring. The rings are now 0.3 um apart, joined in metal1, with n-well painted over the gap between M3 and M4. Metal at the ring corners also broke mcon and metal1 spacing, and is cut to 60 % of the side with a metal1 bridge across the ring.

## Latch-up spacing in the DAC array
Magic's deck reported rule LU.3 at 110 places, because the unit array had n-taps only in a ring around it. Every row now has an n-tap under its VDD rail, except the bottom row, whose tap broke li.3 spacing to the ring and is not needed there.

## Noise plots named by number
The redrawn bias deck lost its noise figures ("no such plot named noise1") once two more operating points came before the noise runs, because ngspice numbers plots across every analysis. The deck now uses `setplot previous` and keeps the plot name in a variable.

## Device probes into instance arrays
The bias deck probed `@m.xamp.xm3_1`, which the redrawn amplifier netlists as `XM3[1]` and the extraction renames. Block and channel decks that hold a drawn leaf now read nets and port currents only, and the operating-point bench takes saturation voltages from replica devices of its own.

## Feedback factor read low
The first net-level feedback factor in amp_loop.sp read 0.156 to 0.169, because it was taken in the voltage-injection run, where the amplifier's output swings opposite to the injected node and its coupling to G counted against the factor. It is now read in the current-injection run and gives 0.190 to 0.192.

## Comparator latch at its metastable point
With CLK low both inputs of the NAND latch are high, so the latch has three DC solutions, and every operating point found the symmetric one, drawing 16 to 58 uA. A nodeset inside the comparator's schematic (Q low, QB high) now gives 0.03 nA at tt and 0.3 nA at ff_hot.

## Net label on a wire crossing
A net label placed where two wires cross joined BX to OPB in the comparator's drawing, and xschem exited with status 10. The label now sits off the crossing.

## Offset deck without mismatch
The comparator's offset deck held 30 copies in one run with its own mismatch library. Under signoff a run has mismatch only when a row or `--samples` asks for it, so all 30 copies were identical. The deck now holds one comparator, so a run is one sample, and the spread comes from `--samples 20`.

## VBNC replica slip not caught
A VBNC replica at the wrong current density was meant to be the planted circuit fault that moves the model. With the replica's mirror at twice or half its width, or the replica ten times too dense, node X moved between 0.12 and 0.47 V at ff_hot, yet the gain stayed within 0.25 % of 3.992 and the swing moved under 0.1 %, because M1 and M2 keep wide margins. The planted fault draws the VBNC generator's resistor at a tenth of its length instead, which takes M1 out of saturation and fails the gain row at every corner (design review, R4).

## SAR outputs decoded from a binary state
The routed netlist kept the SAR's three-bit binary state, and HALF, CAL, CMPCLK and RST were decoded from it combinationally, so the step from 001 to 010 could pass through 011 and clock the comparator for a moment. Each output is now a flop loaded from the decoded next state, which keeps every phase on the same clock edge as before.

## Per-corner slack in the stock flow
`report_worst_slack` takes no corner in this OpenROAD, and the flow's metrics give only the worst over all corners. A final-report hook (flow/corner_slack.tcl) times the paths of each corner with `find_timing_paths -corner`, and the parser checks the worst of them against the flow's own metric.

## Flow log read as figures
The flow's log holds lines of the form "name = value", which the sign-off would judge as figures. The flow script keeps the log in flow.log and prints only its progress and its three figures.

## Stale stages in the flow's work folder
The flow's make rules keep stages that are already built, so a changed source could be routed from an old netlist. The flow script clears the logs, objects, reports and results folders before each run.

## Route violations not in the DRC report
5_route_drc.rpt is empty when routing is clean, and 6_report.json holds only the finish stage's metrics. The flow script takes the DRC and antenna counts from 5_2_route.json.

## Model bench slowed by DC sweeps
The first model bench took 8.5 minutes at one corner, because DC sweeps run about 20 times slower under the sign-off's `ngbehavior=hsa`. The bench now takes its gain and capacitances from two AC points each and its reset levels from operating points, and runs in about 45 s.

## Pedestals of the switch deck did not match the channel
benches/blocks/cds_switches.sp drove OUT from an ideal source through 5 kohm and 0.6 pF, with no ADC load, and gave pedestals of -0.30 and -0.56 mV at 0.6 and 1.2 V at tt where the channel gives -0.51 mV at the reset level. The deck now reads two copies of the channel with the pixel model, VREF through its source resistance and 50 fF on HR and HS, so OUT is driven by the amplifier in its gain-4 loop. At the default reltol of 1e-3 the pedestal near the top of the swing was not resolved (-0.11 against -0.33 mV at tt), so the deck sets reltol 1e-4 and a 0.25 ns step. It gives -0.51 mV at the reset level, as the channel does, and -0.31 mV at the top.

## Open-loop gain deck loaded the output
benches/blocks/amp_gain.sp closed its DC loop through 1 Gohm from OUT to G, which loaded the amplifier's output resistance of about 45 Mohm, so it read 78.39 dB at tt instead of 78.77 dB. A 1e12 H inductor now closes the loop at DC only. An amplifier copy held at the same gate and output levels gives gm1 over the output conductance in the same run, and the two agree within 0.001 dB over the swing at every corner.

## Comparator latch with three operating points
With CLK low both inputs of the NAND latch are high, so the latch had three DC solutions. A nodeset picked one, but it was lost whenever an operating point needed gmin stepping, and the initial point of the read bench then drew 34.4 uA (58 uA at ff_hot). The comparator now has an enable input EN, tied to CAL in the channel. While EN is low a third input on the QB gate holds QB high, so Q is low while CLK is low and the idle state is unique, and the nodeset is gone. Forced gmin stepping gives the same 0.03 to 0.25 nA as a plain operating point at every corner.

## Phase margin taken with SHS closed only
The loop bench measured the gain-4 loop only with CS on OUT. In every read the loop also runs with both sampling switches open (1.0 to 1.2 us and 2.2 to 2.5 us), where the margin is about 10 degrees smaller, 92.1 against 102.1 degrees at ff_cold. The bench now measures both states, and pm_deg is the smaller.

## Calibration biased by the comparator's kick
Over 20 seeds the trim ended high at the hot corners (mean +0.155 mV at ss_hot, +0.173 mV at ff_hot). Bisecting VREF in one trial without mismatch put the decision threshold 0.05 to 0.08 mV below the reset level. The main term was the comparator's kick: OUT holds the charge that the input pair kicks onto it, while VREF, which comes through the replica's 5 to 6.5 kohm and carries about 1 fF at the comparator, lets it leak away within the decision, so the kick acted as an offset of 10 to 16 mV. INN now reaches its transistor through 100 kohm with 0.4 pF to VSS, so both gates see about 0.4 pF while the comparator decides, and the threshold lies within 0.003 mV of the reset level at every corner (doc/runs/calibration_bias.md).

## Comparator decision under trapezoidal integration
Under the trim bench's former numerics (trapezoidal, reltol 1e-3, 5 ns maximum step) the comparator was not monotonic at ff_hot. Between stiff sources Q was high from -70 to +5 mV, and with the new input network a threshold run still gave -0.29 mV at ff_hot. The comparator's sweep deck found gear integration at reltol 1e-4 the cheapest setting that agrees with a tight reference at every corner (trapezoidal at 1e-4 missed one point at ss_cold), at about twice the old cost per step. Every deck that clocks the comparator includes benches/decision.inc. A calibration run nevertheless takes about 30 s of CPU instead of about 55 s, because the trapezoidal runs spent many steps on the comparator's edges.

## Half unit from two units in series
HALF added 0.52 to 0.54 of a unit, because the ratio of two units in series to one rests on the model's length dependence. Every group is now built from half-width units (W 2.5, L 12), so that HALF is exactly one of them, and it adds 0.4996 to 0.5002 of an LSB at the five corners.

## Half-width units against the unit-width bias diode
W 2.5 and W 5 fall in different bins of the kit's PMOS model, so the half-width DAC units mirrored about 50 nA from the W 5 bias diodes instead of 35.7 nA, and the LSB grew by 40 % (0.44 to 0.56 mV at the gate). The bias diode is now built from 56 of the same half units, which brings the LSB back to 71 nA.

## VBD coupled to the DAC's group tracks
In the DAC's first layout the VBD tracks ran beside the group tracks, with up to 119 fF to the half unit's node and 54 fF to bit 5's. When a group's drain jumped between the LOAD and VSS steering states it kicked VBD, which holds about 30 pF behind a diode of about 27 uS, so the current was 0.6 to 1.3 LSB off 0.5 us after a code change. VBD now leaves each row at its left end, and a VDD plate covers each unit's channel. With the bias diode rebuilt from half units, the worst error 0.5 us after a change is 0.33 to 0.46 LSB and 2.5 us after it 0.02 to 0.04 LSB over the five corners (benches/blocks/dac_settling.sp). The rest comes from coupling between neighbouring group tracks, with N0 to NH at 201 fF, and is not removed in the layout. Steering the idle groups into a node held near LOAD's voltage instead of VSS took every error below 0.003 LSB in a scratch run of the old schematic; that node is not built.

## DAC current still settling when a trial integrates
With the code changed at the start of a 0.5 us reset phase, a trial integrated while the DAC current was still up to 0.4 LSB off, and in 20 seeds at ff_hot a trial at code 28 decided at balance although the settled level lay half an LSB higher (worst trim error 0.425 mV). The reset phase of each trial is now 2 us (RESET_CYCLES 20), so integration starts well within 0.1 LSB of the settled current, and calibration ends 9.1 us later, at about 35.5 us after the reset is released.

## Trimmed level read while the DAC settled
The trim bench read the trimmed level 1 us after HALF turned on, in the first RST phase after calibration, and found it 0.09 to 0.11 mV below its settled value on average at the hot corners. The bench now reads it in the second read's RST phase, 9 us after HALF turns on, and prints the first read's figure beside it.

## CAL raced the last decision
With the comparator's output forced low while CAL is low, CAL fell on the same clock edge that sampled the last decision. The logic now turns CAL off, and HALF and READY on, one clock after that edge.

## Comparator decks with symmetric inputs
With the INN network in place, the decision deck's old inputs (10 kohm and 0.6 pF on both sides) gave 12 wrong decisions at tt, because the network balances the kick only when INP is a held node of about 0.4 pF, as OUT is in a trial. The decision and offset decks drive INP through 100 kohm with 0.4 pF and INN through 6.5 kohm. The kickback deck needed a longer recovery window, because INN recovers through its 40 ns filter. At ff_hot the decision deck still gets the +1 mV decision at 0.3 V common mode wrong, which is a residual offset of just over 1 mV there (about 0.005 mV at the gate). It is below the channel's reset levels and stays in the deck as a listed miss.

## Idle current read too soon after a decision
The decision deck's transient idle current, taken 250 ns after EN falls, reads about 0.8 nA against 0.03 nA from the operating point at tt, because the comparator's floating tail node settles over microseconds. The operating-point bench, whose transient starts from its operating point, gives the same current both ways.

## Pedestal near the top in the model bench
The model bench takes its pedestals from a transient at the default reltol with a 5 ns step and PIX driven through 200 ohm, and its pedestal near the top of the swing reads about 0.31 mV higher than the switch deck's at tt. About 0.17 mV of it is numerics and 0.14 mV the stiff drive. The model bench is unchanged, and the finding stays in signoff/pending.
