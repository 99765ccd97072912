// kavcol channel, real-number model

`timescale 1ns/1ps

module kavcol_channel #(
  // Gain-4 loop. Each comment names the model bench's figure that sets the parameter,
  // then the block figure at tt that gives the default and the record that holds it.
  parameter real CIN = 2.0901e-12,          // cin_pf; caps_unit.sp cin_pf (Block figures)
  parameter real CF = 0.5236e-12,           // cf_pf; caps_unit.sp cf_pf (Block figures)
  parameter real CG = 0.132e-12,            // cg_pf; amp_loop.sp beta 0.1907 (Block figures)
  parameter real GAIN_RESET = 8310.0,       // gain_reset; amp_gain.sp gain_min_db (Block figures)
  parameter real GAIN_TOP = 11196.0,        // gain_top; model bench (model guide)
  parameter real SWING = 0.6,               // V above the reset level where GAIN_TOP holds
  parameter real TAU = 34.868e-9,           // tau_ns; amp_loop.sp tau_ns (Block figures)

  // reset level against code, HALF and IBIAS
  parameter real RESET_LEVEL = 0.62242,     // reset_level_v; amp_loop.sp reset_v (Block figures)
  parameter real RESET_SLOPE = 0.36906e-3,  // reset_slope_mv; model bench (model guide)
  parameter real RESET_CURVATURE = -1.0855e-6,  // reset_curvature_uv; model bench (model guide)
  parameter real HALF_UNITS = 0.5349,       // half_units; dac_groups.sp half_lsb (Block figures)
  parameter real IBIAS_NOMINAL = 1.0e-6,
  parameter real RESET_IBIAS_SLOPE = 48.593e3,  // reset_ibias_mv_per_ua; model bench (model guide)

  // switches
  // reset_charge_fc; cds_switches.sp rst_inj_fc (Block figures)
  parameter real RESET_CHARGE = -0.6485e-15,
  parameter real PEDESTAL_RESET = -0.51338e-3,  // pedestal_reset_mv; model bench (model guide)
  parameter real PEDESTAL_TOP = -0.022638e-3,   // pedestal_top_mv; model bench (model guide)

  // calibration trial and comparator
  parameter real GM1 = 196.36e-6,           // gm1_us; model bench (model guide)
  parameter real C_OUT = 0.58188e-12,       // c_out_pf; model bench (model guide)
  // cmp_offset.sp offset_mv, no mismatch (StrongARM comparator redrawn)
  parameter real CMP_OFFSET = 0.1e-3,

  // supply
  // supply_ua; channel bench supply_ua (Results by corner)
  parameter real SUPPLY_CURRENT = 18.083e-6,

  // noise, off for comparisons with ngspice transients
  parameter bit  NOISE = 1'b0,
  parameter real NOISE_PIX = 77.06e-6,      // noise bench vn_uv at PIX (Results by corner)
  parameter real C_HOLD = 0.75e-12,         // CS of kavcol_cds with the ADC's 50 fF
  parameter real TEMPERATURE = 27.0,        // degrees C

  // mismatch, off unless a testbench asks for it
  parameter bit  MISMATCH = 1'b0,
  parameter real RESET_OFFSET = 0.0,        // untrimmed reset level against VREF
  // trim bench untrimmed_mv, sigma of 20 samples (Results by corner)
  parameter real RESET_OFFSET_SIGMA = 1.2152e-3,
  // One unit's current. The step error that it gives matches dac_lsb.sp dnl_max_lsb,
  // worst of 20 samples, 0.269 LSB (Trim DAC: schematic and layout, Sign-off).
  parameter real DAC_UNIT_SIGMA = 0.016,
  // cmp_offset.sp offset_mv, sigma of 20 samples (StrongARM comparator redrawn)
  parameter real CMP_OFFSET_SIGMA = 7.60e-3,
  parameter int  SEED = 1,

  parameter real TIME_STEP = 1.0            // ns
) (
  input  real  VDD, VSS, PIX, IBIAS, VREF,
  input  logic RST, CAL, SHR, SHS, CMPCLK,
  input  logic D0, D1, D2, D3, D4, D5, HALF,
  output real  HR, HS,
  output logic Q
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KT = BOLTZMANN * (TEMPERATURE + 273.15);
  localparam real GAIN = CIN / CF;
  localparam real C_GATE = CIN + CF + CG;
  localparam real REFERENCE_UNITS = 32.0 + HALF_UNITS;

  // RST ties OUT to G, so the reset loop drives everything on G but not Cf.
  localparam real TAU_RESET = (C_OUT - CF + CIN + CG) / GM1;

  // Noise of one sample at HR or HS. The noise row counts the hold capacitor's kT/C
  // twice, once per sample, so the amplifier's share is what remains of it.
  localparam real SAMPLE_KTC = $sqrt(KT / C_HOLD);
  localparam real AMPLIFIER_PIX_SQUARED = NOISE_PIX * NOISE_PIX - 2.0 * KT / C_HOLD / (GAIN * GAIN);
  localparam real AMPLIFIER_PIX = $sqrt(AMPLIFIER_PIX_SQUARED > 0.0 ? AMPLIFIER_PIX_SQUARED : 0.0);
  localparam real SAMPLE_AMPLIFIER = GAIN * AMPLIFIER_PIX / $sqrt(2.0);
  localparam real RESET_KTC_CHARGE = $sqrt(KT * C_GATE);

  real out = RESET_LEVEL;
  real gate = RESET_LEVEL;
  real charge = 0.0;
  bit floating = 1'b0;
  real supply_current = SUPPLY_CURRENT;

  integer mismatch_seed = SEED;
  integer noise_seed = SEED + 7919;
  bit drawn = 1'b0;
  real group_units [0:5];
  real half_units;
  real reset_offset;
  real cmp_offset;

  initial begin
    HR = 0.0;
    HS = 0.0;
    Q = 1'b0;
  end

  // Mismatch draws
  function real mismatch_normal();
    return $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6;
  endfunction

  function real noise_normal();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // Draw once, on first use, so that reset_level() is right even at time 0.
  function void draw_mismatch();
    for (int k = 0; k < 6; k++) begin
      group_units[k] = 0.0;
      for (int unit = 0; unit < (1 << k); unit++)
        group_units[k] += 1.0 + (MISMATCH ? DAC_UNIT_SIGMA * mismatch_normal() : 0.0);
    end
    // The half unit is two units in series, so its spread is the mean of theirs.
    half_units = HALF_UNITS;
    if (MISMATCH)
      half_units *= 1.0 + DAC_UNIT_SIGMA / $sqrt(2.0) * mismatch_normal();
    reset_offset = RESET_OFFSET + (MISMATCH ? RESET_OFFSET_SIGMA * mismatch_normal() : 0.0);
    cmp_offset = CMP_OFFSET + (MISMATCH ? CMP_OFFSET_SIGMA * mismatch_normal() : 0.0);
    drawn = 1'b1;
  endfunction

  // Reset level: G at which M1 carries the load current, RST closed
  function real reset_level(input int code, input bit half);
    real units;
    real shift;
    if (!drawn)
      draw_mismatch();
    units = half ? half_units : 0.0;
    for (int k = 0; k < 6; k++)
      if (code[k])
        units += group_units[k];
    shift = units - REFERENCE_UNITS;
    return RESET_LEVEL + RESET_SLOPE * shift + RESET_CURVATURE * shift * shift
           + RESET_IBIAS_SLOPE * (IBIAS - IBIAS_NOMINAL) + reset_offset;
  endfunction

  function real level_now();
    return reset_level(int'({D5, D4, D3, D2, D1, D0}), HALF === 1'b1);
  endfunction

  // Open-loop gain: G below the reset level while OUT stands rise above it. The
  // inverse gain runs linearly from GAIN_RESET to GAIN_TOP over the swing.
  function automatic real gate_error(input real rise);
    if (rise <= 0.0)
      return rise / GAIN_RESET;
    return rise / GAIN_RESET + (1.0 / GAIN_TOP - 1.0 / GAIN_RESET) * rise * rise / (2.0 * SWING);
  endfunction

  // Settled output of the gain-4 loop: CF*rise + C_GATE*gate_error(rise) = drive
  function automatic real settled_rise(input real drive);
    real rise;
    rise = drive / CF;
    repeat (4)
      rise = (drive - C_GATE * gate_error(rise)) / CF;
    return rise;
  endfunction

  function automatic real clip(input real value);
    if (value > VDD)
      return VDD;
    if (value < VSS)
      return VSS;
    return value;
  endfunction

  function automatic real relax(input real value, input real target, input real tau);
    return value + (target - value) * (1.0 - $exp(-TIME_STEP * 1.0e-9 / tau));
  endfunction

  function automatic real pedestal(input real level);
    return PEDESTAL_RESET + (PEDESTAL_TOP - PEDESTAL_RESET) * (level - RESET_LEVEL) / SWING;
  endfunction

  function real sample(input real level);
    real held;
    held = level + pedestal(level);
    if (NOISE)
      held += SAMPLE_KTC * noise_normal() + SAMPLE_AMPLIFIER * noise_normal();
    return held;
  endfunction

  // Output by phase
  always #(TIME_STEP) begin
    real level;
    level = level_now();
    if (RST === 1'b1 && CAL === 1'b1) begin
      out = relax(out, VREF, TAU_RESET);
      gate = VREF;
    end else if (RST === 1'b1) begin
      out = relax(out, level, TAU_RESET);
      gate = out;
    end else if (CAL === 1'b1) begin
      // open-loop integration from VREF, calibration trial
      out = clip(out + GM1 * (level - VREF) / C_OUT * TIME_STEP * 1.0e-9);
      gate = VREF;
    end else begin
      // G has just been left floating: hold its charge, with the switch's injection
      if (!floating) begin
        charge = C_GATE * gate - CIN * PIX - CF * out + RESET_CHARGE;
        if (NOISE)
          charge += RESET_KTC_CHARGE * noise_normal();
      end
      out = relax(out, clip(level + settled_rise((C_GATE - CF) * level - CIN * PIX - charge)), TAU);
      gate = (charge + CIN * PIX + CF * out) / C_GATE;
    end
    floating = RST !== 1'b1 && CAL !== 1'b1;

    if (SHR === 1'b1)
      HR = out;
    if (SHS === 1'b1)
      HS = out;
    supply_current = SUPPLY_CURRENT * IBIAS / IBIAS_NOMINAL;
  end

  // Hold samples
  always @(negedge SHR)
    HR = sample(out);

  always @(negedge SHS)
    HS = sample(out);

  // Comparator: Q high when OUT is above VREF at the clock's rising edge
  always @(posedge CMPCLK) begin
    if (!drawn)
      draw_mismatch();
    Q <= (out - VREF + cmp_offset > 0.0);
  end

endmodule
