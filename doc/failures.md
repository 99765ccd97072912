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
