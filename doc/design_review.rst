Design review
=============

The architecture of the channel was read for faults before any circuit was designed,
and a second reading of the architecture and the specification found two more cases
(S1 and S2). A review of the first cut, by reading its netlists and decks and simulating
its schematics at the five corners, found six more (C1 to C6), and reading the logic and
its routed netlist found two (L1 and L2). A review of the drawn core, with the amplifier,
gain capacitors and trim DAC extracted, found D1 to D8, a reading of the amended
architecture found P1 and P2 among others, and a reading of the datasheet found T1.
Each case below was worked through against the circuit as built. The table gives the
failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The search keeps a bit while the reset level at trial plus half a unit lies
       below VREF, so removing HALF afterwards leaves an error of -0.5 to -1.5 LSB.
       With comparator and DNL terms the trim budget exceeded 0.6 mV.
     - serious
     - HALF is on during the power-up wait and in normal operation, off during the
       search and on after it, so the result rounds to the nearest code. The replica
       column runs at code 32 with HALF on.
     - SAR testbench (``make sar``): balance points at n + 0.3 and n + 0.7 return n
       and n + 1 within half an LSB, for nine values of n in both orders, and HALF is
       checked at every comparator clock. Trim row over 20 samples. The logic bench
       runs the logic around the model: the same directed cases for ten values of n
       and 200 mismatch seeds. HALF adds 0.52 to 0.53 of a unit (model bench
       ``half_units`` at the five corners), not exactly half a step, so the last
       decision threshold lies up to about 13 uV from the midpoint, and 3 of the 200
       seeds end one code above the nearest level, by 1.2 to 12.7 uV past the
       midpoint. The bench counts these as half-step cases and fails any code on the
       wrong side of its own threshold.
   * - R2
     - Trim span under 8 mV upward at the cold corners, because gm1 grows with the
       added current and with cold.
     - serious
     - DAC unit of about 68 nA and a fixed load of 8 uA, so the span from code 32
       upward exceeds 8 mV at both cold corners.
     - Range bench at every corner, printing the upward and downward spans
       (``span_up_mv``, ``span_down_mv``) and the smaller as ``span_mv``.
   * - R3
     - With RST and CAL open, G has no DC path. Junction leakage and gmin pull it far
       below the reset level, M1 turns off and the loop and noise figures are
       meaningless.
     - serious
     - The loop and noise benches bisect the RST gate level until the real switch
       measures 1.5 Gohm (1 pA injected at G), then print V(OUT) minus the reset
       level and give no figure when it exceeds 5 mV.
     - ``out_minus_reset_mv`` in both benches; one run of ``make r3`` at tt with the
       gate level moved by -50 and +50 mV (doc/runs/r3_sensitivity.md).
   * - R4
     - A slip in a drawn block's schematic never reaches the benches, which simulate
       its extraction, so the planted Cf fault could not move the gain row.
     - moderate
     - The model-moving circuit fault goes into a netlist simulated as written, and the
       Cf slip goes into the layout script.
     - The planted fault ``large_feedback_unit`` draws the centre Cf unit 20 % large in
       the layout script and must fail the gain row through extraction. The
       model-moving circuit fault ``short_vbnc_resistor`` draws the VBNC generator's
       resistor in the bias schematic at a tenth of its length, so M1 leaves
       saturation, the open-loop gain that the model takes falls, and the gain row
       fails (1.95 at tt, 2.90 at ss_cold, 1.14 at ff_hot in ``signoff sim ... step``).
       On a copy with this fault, the model bench at tt measured the reset level at
       code 32 with HALF on at 0.875 V instead of 0.622 V and 11.3 mV per code instead
       of 0.37 mV, then stopped with an error, because OUT rose only 1.9 mV for a
       10 mV fall of PIX.
       A VBNC replica at the wrong current density was tried first and is not caught
       by any row, because M1 and M2 keep their margins: with the replica's mirror at
       twice or half its width, node X moved from 0.24 V to 0.47 V or 0.12 V at
       ff_hot and the gain stayed within 0.25 % of 3.992 at tt, ss_cold and ff_hot.
       With the replica 10 times too dense (L 10 um), VBNC rose 140 mV at ff_hot and
       the swing and gain rows moved by under 0.1 %.
   * - R5
     - A 250 mV ramp never reaches the 3.88 gain point at the fast corners.
     - moderate
     - The swing bench ramps PIX by 0.45 V after a reset phase, sized from two replica
       followers, with the diffusion starting at the pixel supply so the column bias
       stays saturated. No crossing prints no figure.
     - Swing row at every corner; ``ramp_top_v`` shows how far the ramp reached.
   * - R6
     - Settling measured on the held HS includes the SHS pedestal, so HS never enters
       the 0.6 mV band of its held value.
     - moderate
     - ``settle_ns`` is taken on HS while it tracks with SHS closed, against its value
       at 3.99 us. The pedestal stays in the gain figure through HS minus HR.
     - Settling row at every corner.
   * - R7
     - IBIAS is mirrored 1:8 into M3, which multiplies the diode's noise by 8 inside
       the loop's band.
     - moderate
     - VBP is filtered by a kit resistor and MIM capacitor in the bias block.
     - Noise row; the noise bench prints ``bias_share_pct``, the share of the output
       noise power that goes away when the bias gates are shunted.
   * - R8
     - The settling budget left out the column line, whose slew and pole come before
       the loop.
     - moderate
     - The step bench drives PIX through the pixel model with its 4 uA column bias and
       1.5 pF, and the settling figure includes the column.
     - Settling row at ss_hot.
   * - S1
     - During calibration SHR and SHS passed through from the sensor. A sample taken
       while a trial integrates pulls OUT through CS, so a trial decision can flip and
       the search ends an LSB low.
     - serious
     - The logic holds SHR and SHS low and owns RST until calibration ends, and a new
       output READY tells the sensor when it may read and step the pixel.
     - The SAR testbench toggles the read inputs at random and counts a failure for any
       SHR or SHS pulse before READY; the planted fault ``read_phases_during_calibration``
       removes the gating and must fail it. The read cycle now comes from the logic's
       own sequencer, which starts after READY, and the SAR keeps its gate behind it.
       The logic bench checks that no SHR, SHS or TX comes before READY. With the
       gating removed from a copy of the logic (when the sensor still drove the
       phases), the trim bench at tt still met its row (worst of 20 samples 0.307 mV
       against 0.247 mV with the gating), so the trim row alone does not catch this
       fault.
   * - S2
     - The 150 mV step was applied to the floating diffusion, so PIX moved only about
       125 mV and OUT about 0.5 V. The settling and swing limits at 0.6 V were never
       exercised in a timed read.
     - moderate
     - The step and channel benches size the diffusion step from two replica followers
       so that PIX moves 152 mV at every corner, and print no gain, function or
       settling figure when PIX moves less than 150 mV.
     - ``pix_step_mv`` in both benches; the test ``test_step_bench_refuses_a_small_pixel_step``.
   * - C1
     - The leaves were typed by a schematic writer from a private text format, with
       devices in a grid joined only by net labels, so the topology could not be read
       and an edit made in xschem was lost at the next build.
     - serious
     - Each leaf is drawn by hand in xschem with wires, signal from left to right and
       supplies at top and bottom, with the reason for each size beside the device.
       Regular groups are instance arrays. The writer and its text format are removed.
     - One netgen comparison for each leaf, recorded in doc/runs/redraw_kavcol_*.md:
       the netlists before and after hold the same devices, sizes and nets. The three
       laid-out leaves lost their wire-load estimates, which extraction replaces.
   * - C2
     - VBPC was not filtered. Its sink alone gave about a quarter of the output noise
       power, and much of the rest lay far above what a 1.8 us CDS interval needs.
     - serious
     - A 2 pF MIM capacitor from VBPC to VDD, and hold capacitors of 0.7 pF instead of
       0.5 pF, which narrow the noise bandwidth at OUT as far as settling at ss_hot
       allows.
     - Noise row at every corner on the extracted layouts, with ``bias_share_pct``
       printed at every corner (doc/results.md).
   * - C3
     - The comparator's kickback differs between OUT and VREF, and the trim row was
       judged at tt alone.
     - moderate
     - The trim and trim_spread rows run 20 mismatch samples at all five corners. No
       corner missed (worst 0.345 mV at ss_hot on the extracted layouts), so the
       comparator was left as it is.
     - Trim and trim_spread rows at five corners.
   * - C4
     - M3 kept 45 to 54 mV above saturation at the cold corners, and the VBPC replica's
       M3 copy sat in triode although its comment said it followed M3's knee.
     - moderate
     - The dense diode of the VBPC replica is longer (L 5.5 um instead of 3.5 um), so M3
       keeps at least 114 mV at every corner and at codes 0, 32 and 63. The comments
       now say what the simulation shows.
     - The operating-point bench benches/op.sp (``make blocks``, doc/runs/blocks.log)
       prints the smallest margin of M1 to M4 and of the DAC units, and the
       comparator's idle current, at the five corners and the crossings.
   * - C5
     - Block figures came from uncommitted copies of the block decks with the corner
       edited by hand, and several disagreed with the sign-off runs.
     - moderate
     - The block decks take their models, supply and temperature from signoff through
       benches/blocks/kavcol_blocks.toml, which also holds the crossing corners.
     - ``make blocks`` at the five corners and the crossings, recorded in
       doc/runs/blocks.log, from which doc/blocks.md takes its tables.
   * - C6
     - Every operating point left the comparator's NAND latch at its metastable point,
       drawing up to 29 uA at ff_hot.
     - minor
     - A nodeset on the latch (Q low, QB high) inside the comparator's schematic.
     - The operating-point bench prints the comparator's idle current from a
       transient.
   * - L1
     - The SAR decoded HALF, CAL, CMPCLK and RST combinationally from a binary state
       register. The step from TRIAL_RESET (001) to TRIAL_INTEGRATE (010) can pass
       through 011 or 000 in the routed netlist, so a glitch could clock the
       comparator or open CAL for a moment. Found by reading the flow's netlist.
     - moderate
     - Every output of the SAR and the sequencer comes from a flop, decoded from the
       next state, so the timing of every phase is unchanged.
     - SAR testbench and the logic bench at the same cycle counts as before; the
       reset test.
   * - L2
     - The power-on reset was released straight into every flop of the logic. It
       comes with no relation to the clock, so a release near a clock edge could let
       some flops leave reset one cycle before others and start the search in a
       state that the sequence never reaches.
     - moderate
     - A two-flop release in kavcol_control, with asynchronous assertion, so that the
       whole logic leaves reset on one clock edge. READY and the read cycle come two
       clock periods later, and the channel and trim benches follow.
     - The logic bench checks READY at exactly 355 clock edges after the release (264
       before the trials' reset phase grew to 2 us, D1), and the reset test counts
       unknown outputs after it.
   * - D1
     - Calibration did not round to the nearest code at the hot corners: over 20 seeds
       the signed trim error had a mean of +0.155 mV at ss_hot and +0.173 mV at ff_hot,
       and 9 of 20 samples at each ended more than half an LSB high. Traced to the
       comparator's kick, which OUT holds and VREF loses (without mismatch the trial's
       threshold lay 0.014 to 0.087 mV below the reset level, worst at ss_hot), HALF at
       0.52 to 0.54 of a unit, and the DAC current still settling when a trial
       integrates, after VBD was kicked through layout coupling.
     - serious
     - INN reaches the comparator through 100 kohm with 0.4 pF to VSS, so both inputs
       present about 0.4 pF while it decides. The DAC is built from half-width units,
       so HALF is exactly one of them, and the bias diode from the same units. VBD is
       routed away from the group tracks. Each trial's reset phase is 2 us instead of
       0.5 us, so the DAC settles before integration. The trim bench reads the trimmed
       level after the DAC has settled from HALF turning on.
     - The threshold bench at every corner (row calibration_bias, within 0.05 mV; it
       also prints the trial's gain and how far from balance the integration ends);
       the trim bench's signed error and preamp_gain beside error_mv at every corner;
       the stretch row trim_aim (0.25 mV); doc/runs/calibration_bias.md, which splits
       the terms at every corner.
   * - D2
     - The gain-4 loop's phase margin was measured only with SHS closed, although every
       read also runs the loop with no hold capacitor (92.0 against 102.0 degrees at
       ff_cold).
     - minor
     - The loop bench measures both states, and pm_deg is the smaller.
     - Loop bench at every corner: pm_shs_closed_deg, pm_shs_open_deg and pm_deg; tests
       of the choice in both orders.
   * - D7
     - Three findings had stayed on the pending list: the open-loop deck loaded OUT
       through 1 Gohm and read 4 % low, the switch deck drove OUT from an ideal source
       with no ADC load, and the comparator's latch lost its nodeset under gmin
       stepping and drew 34.4 uA at the read bench's initial point.
     - minor
     - The open-loop deck closes its DC loop through an inductor and prints gm1 over
       the output conductance beside the gain. The switch deck reads two copies of the
       channel driven as in a read, with 50 fF on HR and HS. The comparator has an
       enable input, tied to CAL, which holds QB high while it is low, so Q is low
       while CLK is low and its idle state is unique; the nodeset is gone.
     - kavcol_amp's configuration (open_loop_gain); benches/blocks/cds_switches.sp at
       the five corners (doc/runs/blocks.log); the operating-point bench's
       cmp_op_idle_na and cmp_idle_na at every corner; the comparator's decision deck
       with gmin stepping forced (gmin_idle_na).
   * - D8
     - Under the trim bench's numerics (trapezoidal, reltol 1e-3, 5 ns maximum step) the
       comparator's decision was not monotonic at ff_hot, so the ff_hot trim figures
       rested on an integration artifact.
     - serious
     - Every deck that clocks the comparator uses gear integration at reltol 1e-4
       (benches/decision.inc), the cheapest setting that agrees with a tight reference
       at every corner.
     - benches/blocks/cmp_sweep.sp, 39 input differences in two input settings under
       six numerics at every corner; rows trim_numerics (one mismatch sample per corner
       rerun under gear at reltol 1e-5 and a 1 ns step gives the same code) and
       threshold_numerics (the threshold moves under 0.005 mV under the same
       numerics).
   * - P1
     - Holding G harder cannot remove the bias while VREF comes through the replica's
       5 to 6.5 kohm: a trial's gain is T/(C_OUT/gm1 + R Cf), about 200 at ss_hot, and
       the benches drove VREF through 5 kohm, stiffer than the replica.
     - serious
     - The comparator's systematic offset is removed at its source (D1). The trim,
       threshold and model benches drive VREF through 7 kohm, and the channel bench
       through the replica column itself.
     - The replica bench prints the replica's output impedance at HS at every corner
       (4.94 to 6.49 kohm); the trim bench measures it again in its reference deck and
       fails if it exceeds its 7 kohm source.
   * - P2
     - A mean over 20 seeds cannot resolve 0.05 mV, since its own scatter is about
       0.025 mV.
     - moderate
     - The calibration's bias is judged by the decision threshold itself, bisected at a
       fixed code without mismatch; the 20-seed mean is printed for information.
     - Row calibration_bias; the mean of signed_error_mv over the 20 seeds at every
       corner in doc/runs/calibration_bias.md.
   * - T1
     - The datasheet allowed IBIAS 14 % off the replica's, said Q stays low while CAL
       is low, and gave no temperature for the calibration's code.
     - moderate
     - Datasheet corrected.
     - Transistor runs outside CI, described in the commit message.

Review of the calibration change
--------------------------------

The comparator's input network and enable, the rebuilt DAC and bias diode and the new
numerics were described in a page and read by one reviewer against the specification
alone, with no access to the project. The reviewer found no fault that breaks a row
outright. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The DAC current 0.5 us after a code change was still 0.2 to 0.46 LSB off, which
       over a 2 us integration shifts a trial's threshold by 0.03 to 0.06 mV, as large
       as the kick that was removed.
     - moderate
     - The reset phase of each trial is 2 us. A dump node held at LOAD's voltage, which
       would remove the drain swing itself, is not built.
     - The trim bench over 20 seeds at every corner (signed error); the DAC's settling
       deck benches/blocks/dac_settling.sp at the five corners.
   * - E2
     - After a supply ramp VBD must slew about 30 pF through the 2 uA diode, so the
       first trials could run with the DAC current still rising.
     - moderate
     - The bias block's start-up pull-down discharges VBD after a ramp (unchanged); the
       diode has the same area as before.
     - Row startup at every corner, from a supply ramp; the channel and trim benches
       start from a ramp too.
   * - E3
     - CAL, which now forces Q low while CMPCLK is low, fell on the same clock edge
       that sampled the last decision, a race that no timing check sees.
     - moderate
     - CAL falls, and HALF and READY rise, one clock after that edge.
     - SAR testbench and logic bench; READY at 355 clock edges.
   * - E4
     - A trim code moves only when the threshold moves by nearly an LSB, so the same
       code under tighter numerics cannot support sub-LSB figures.
     - moderate
     - The threshold bench repeats its search under the tighter numerics.
     - Row threshold_numerics at every corner.
   * - E5
     - The trial's gain computed from the parts given (CAL switch plus source) is 165
       to 240, not 200 to 290.
     - minor
     - Figures quote the measured gain.
     - preamp_gain in the threshold and trim benches.
