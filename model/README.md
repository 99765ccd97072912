# Model guide

kavcol_channel.sv is a real-number SystemVerilog model of the channel for testbenches of the logic and of the column. It has the ports of the channel subcircuit, in the same order, so it takes the place of the transistors in a testbench. It runs in Icarus Verilog 13 (`iverilog -g2012`) with a 1 ns time step. Its parameters default to the typical corner, and the model bench sets them at any corner from block simulations.

| Port | Type | Use |
|---|---|---|
| VDD, VSS | real input | rails, in volts, that clip OUT |
| PIX | real input | pixel column line, in volts |
| IBIAS | real input | bias current in amperes, 1 uA nominal |
| VREF | real input | calibration reference, in volts |
| RST, CAL | logic input | reset and calibration switches, closed when high |
| SHR, SHS | logic input | sampling switches, closed when high |
| CMPCLK | logic input | comparator clock, decides on the rising edge |
| D0 to D5, HALF | logic input | trim code and half unit, high steers to LOAD |
| HR, HS | real output | held reset and signal samples, in volts |
| Q | logic output | high when OUT was above VREF at the last decision |

An input that is X or Z counts as low. HR and HS start at 0 V and Q low.

## Operation

The model keeps OUT and G as internal reals (`out`, `gate`) and updates them once per time step according to the switches.

With RST closed, OUT settles to the reset level with the time constant of the reset loop, (C_OUT − CF + CIN + CG)/GM1. The reset level depends on the units n steered to LOAD, where n counts the code plus HALF_UNITS when HALF is high:

    V(n) = RESET_LEVEL + RESET_SLOPE·(n − n0) + RESET_CURVATURE·(n − n0)² + RESET_IBIAS_SLOPE·(IBIAS − IBIAS_NOMINAL)

Here n0 = 32 + HALF_UNITS, so RESET_LEVEL is the level at code 32 with HALF on, which is the replica's and hence the reference. The curvature is negative because gm1 grows with the added current.

When RST opens with CAL open, G floats. The model then holds the charge Q = (CIN + CF + CG)·G − CIN·PIX − CF·OUT, plus RESET_CHARGE for the switch's injection. OUT settles with TAU to V + y, where y solves

    CF·y + (CIN + CF + CG)·e(y) = (CIN + CG)·V − CIN·PIX − Q
    e(y) = y/GAIN_RESET + (1/GAIN_TOP − 1/GAIN_RESET)·y²/(2·SWING)

e(y) is how far G falls below the reset level while OUT stands y above it, so the inverse open-loop gain runs linearly from GAIN_RESET at the reset level to GAIN_TOP at SWING above it. A pixel step ΔPIX therefore gives y ≈ −(CIN/CF)·ΔPIX·(1 − 1/(A·β)), with β = CF/(CIN + CF + CG).

While SHR or SHS is high, HR or HS follows OUT. At the falling edge it holds OUT plus the sampling pedestal, which runs linearly from PEDESTAL_RESET at the reset level to PEDESTAL_TOP at SWING above it.

During a calibration trial RST and CAL are first closed together, which takes OUT and G to VREF. When RST opens with CAL still closed, OUT ramps at GM1·(V − VREF)/C_OUT and stops at the rails. At the rising edge of CMPCLK, Q becomes high when OUT − VREF plus the comparator offset is above zero, and it holds until the next edge. Q high means that the reset level at the trial code lies above VREF, so the SAR drops that bit.

The supply current is a real variable, `supply_current`, equal to SUPPLY_CURRENT·IBIAS/IBIAS_NOMINAL, because the channel has no port for it.

## Noise and mismatch

NOISE adds seeded random terms. Every sample gets the kT/C of C_HOLD and an amplifier term, and every opening of the reset switch leaves a charge of sqrt(kT·(CIN + CF + CG)) rms on G, which is common to both samples and cancels in HS − HR. The amplifier term is sized so that HS − HR, referred to PIX, carries NOISE_PIX in all, the input-referred figure of the noise bench. The comparison with ngspice runs with NOISE off, because ngspice transients are noiseless.

MISMATCH adds one seeded draw per instance, made on first use, for the untrimmed reset-level offset (RESET_OFFSET_SIGMA), for each of the 63 DAC units and the half unit (DAC_UNIT_SIGMA, which gives the code-to-level map its DNL) and for the comparator offset (CMP_OFFSET_SIGMA). RESET_OFFSET and CMP_OFFSET are added whether MISMATCH is on or not. SEED fixes every draw of an instance, and noise draws use a stream of their own, so turning NOISE on does not change the mismatch.

## Parameters

Each parameter that the model bench sets is printed by it under the name in the second column. The defaults at tt come from the runs named in the last column. "Block figures" is the record of the block decks, and "model bench" is the run at tt in the table of the next section.

| Parameter | Unit | Default | Model bench figure | Default from |
|---|---|---|---|---|
| CIN | F | 2.0901e-12 | cin_pf | caps_unit.sp cin_pf, Block figures |
| CF | F | 0.5236e-12 | cf_pf | caps_unit.sp cf_pf, Block figures |
| CG | F | 0.132e-12 | cg_pf | amp_loop.sp beta 0.1907 with CIN and CF, Block figures |
| GAIN_RESET | | 8310 | gain_reset | amp_gain.sp gain_min_db, 78.39 dB at the reset level, Block figures |
| GAIN_TOP | | 11196 | gain_top | model bench |
| SWING | V | 0.6 | | the swing row's span |
| TAU | s | 34.868e-9 | tau_ns | amp_loop.sp tau_ns, Block figures |
| RESET_LEVEL | V | 0.62242 | reset_level_v | amp_loop.sp reset_v, Block figures |
| RESET_SLOPE | V per unit | 0.36906e-3 | reset_slope_mv | model bench |
| RESET_CURVATURE | V per unit² | −1.0855e-6 | reset_curvature_uv | model bench |
| HALF_UNITS | units | 0.5349 | half_units | dac_groups.sp half_lsb, Block figures |
| IBIAS_NOMINAL | A | 1e-6 | | the chip's bias reference |
| RESET_IBIAS_SLOPE | V/A | 48.593e3 | reset_ibias_mv_per_ua | model bench |
| RESET_CHARGE | C | −0.6485e-15 | reset_charge_fc | cds_switches.sp rst_inj_fc, Block figures |
| PEDESTAL_RESET | V | −0.51338e-3 | pedestal_reset_mv | model bench |
| PEDESTAL_TOP | V | −0.022638e-3 | pedestal_top_mv | model bench |
| GM1 | S | 196.36e-6 | gm1_us | model bench |
| C_OUT | F | 0.58188e-12 | c_out_pf | model bench |
| CMP_OFFSET | V | 0.1e-3 | | cmp_offset.sp offset_mv without mismatch, StrongARM comparator redrawn |
| SUPPLY_CURRENT | A | 18.083e-6 | supply_ua | channel bench supply_ua, Results by corner |
| NOISE | bit | 0 | | |
| NOISE_PIX | V | 77.06e-6 | | noise bench vn_uv, Results by corner |
| C_HOLD | F | 0.75e-12 | | CS of kavcol_cds and the ADC's 50 fF |
| TEMPERATURE | °C | 27 | | |
| MISMATCH | bit | 0 | | |
| RESET_OFFSET | V | 0 | | |
| RESET_OFFSET_SIGMA | V | 1.2152e-3 | | trim bench untrimmed_mv sigma of 20 samples, Results by corner |
| DAC_UNIT_SIGMA | | 0.016 | | dac_lsb.sp dnl_max_lsb, worst 0.269 LSB of 20 samples, Trim DAC: schematic and layout |
| CMP_OFFSET_SIGMA | V | 7.60e-3 | | cmp_offset.sp offset_mv sigma of 20 samples, StrongARM comparator redrawn |
| SEED | | 1 | | |
| TIME_STEP | ns | 1.0 | | |

DAC_UNIT_SIGMA is not measured on one unit. A Monte Carlo of the binary groups, run once outside the repository, gives a median worst step error of 0.27 LSB over 20 samples for 1.6 % per unit, which is the figure of the DAC's 20-sample run.

## Using it in a testbench

You compile the model with your testbench and override the parameters that you need on the instance:

```systemverilog
real vdd = 1.8, vss = 0.0, pix = 0.889, ibias = 1.0e-6, vref;
kavcol_channel #(.MISMATCH(1'b1), .SEED(7)) dut (
  .VDD(vdd), .VSS(vss), .PIX(pix), .IBIAS(ibias), .VREF(vref),
  .RST(rst), .CAL(cal), .SHR(shr), .SHS(shs), .CMPCLK(cmpclk),
  .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]),
  .HALF(half), .HR(hr), .HS(hs), .Q(q));
initial vref = dut.RESET_LEVEL;
```

```
iverilog -g2012 -o build/tb model/kavcol_channel.sv tb.sv
vvp -n build/tb
```

Drive VREF at `dut.RESET_LEVEL`, the mismatch-free level at code 32 with HALF on, as the replica column does. The untrimmed offset of the channel against VREF is then RESET_OFFSET plus its draw. A checker calls `dut.reset_level(code, half)` to find the code whose level is nearest VREF. The function uses the instance's draws and the present IBIAS, and it is valid from time 0. The model's update process never ends, so your testbench must call `$finish`.

For a corner other than tt, you take the parameters from the model bench. It writes them as a macro, `KAVCOL_MODEL_PARAMETERS`, into kavcol_model_parameters.svh in its run folder (build/signoff/kavcol.sim.model/spec/model/CORNER/ after `signoff sim`). That file is generated and is not kept in the repository. You compile it ahead of the model and write ``kavcol_channel #(`KAVCOL_MODEL_PARAMETERS, .MISMATCH(1'b1)) dut (...)``.

kavcol_read_tb.sv is the model bench's read of one pixel step and also serves as a smoke test:

```
iverilog -g2012 -o build/kavcol_read_tb model/kavcol_channel.sv model/kavcol_read_tb.sv
vvp -n build/kavcol_read_tb
```

## Model bench

`signoff sim signoff/kavcol.toml model --corner tt` runs benches/model.py at one corner. Its first deck holds four circuits at the corner's models, supply and temperature, and measures only at nets and ports:
- The channel with RST closed gives the reset level at codes 0, 32 and 63 with HALF off, at code 32 with HALF on and at code 32 with IBIAS 1 % high.
- The probe composition of the channel, with G driven and OUT held by sources, gives gm1, the output conductance and so the open-loop gain at the reset level and 0.6 V above it, the capacitance on OUT with G held, and Cin, Cf and the rest of G's capacitance. G never floats there, so no gate level for the reset switch is needed.
- The channel in a short transient, with PIX driven through 200 ohm, gives the RST charge from the step of OUT as RST opens, the time to 63 % of a 40 mV output step, the pedestals of SHR at the reset level and SHS 0.6 V above it, and the supply current.

The second deck is the transistor read of benches/read.inc, the same circuit as the step bench, with a 150 mV pixel step. The model then reads the same step in Icarus, with the PIX levels before and after the step taken from the transistor read and with noise off. The bench prints the parameters, both held outputs and `error_pct`, which is |(HS − HR)model − (HS − HR)transistors| / |(HS − HR)transistors| × 100. The specification allows 2 %, and the design aims at 0.5 %.

From `signoff sim signoff/kavcol.toml model --corner CORNER` on the working tree of commit 2453a22, with the amplifier, capacitors and DAC extracted and the other leaves from their schematics:

| Corner | HS − HR, model (V) | HS − HR, transistors (V) | error_pct | Run time (s) |
|---|---|---|---|---|
| tt | 0.60721 | 0.60708 | 0.0213 | 45 |
| ss_hot | 0.60688 | 0.60700 | 0.0198 | 43 |
| ff_cold | 0.60695 | 0.60706 | 0.0176 | 42 |

ss_cold and ff_hot were not run by hand. CI runs the bench at all five corners.

The parameters that the same run printed at tt, which give the defaults marked "model bench" above:

| Figure | Value | Figure | Value |
|---|---|---|---|
| cin_pf | 2.0901 | half_units | 0.52765 |
| cf_pf | 0.5236 | reset_ibias_mv_per_ua | 48.593 |
| cg_pf | 0.13303 | reset_charge_fc | −0.683 |
| gain_reset | 8701.8 | pedestal_reset_mv | −0.51338 |
| gain_top | 11196 | pedestal_top_mv | −0.022638 |
| tau_ns | 37.919 | gm1_us | 196.36 |
| reset_level_v | 0.62242 | c_out_pf | 0.58188 |
| reset_slope_mv | 0.36906 | supply_ua | 18.08 |
| reset_curvature_uv | −1.0855 | | |

## Limits

- Settling is one pole with TAU, with no slew limit. The column and the pixel are not modelled, because PIX is an input.
- Power-up is not modelled. The reset level is there from time 0, and VDD only clips OUT.
- The comparator has no delay, kickback or metastability, and its offset is constant.
- The reset level is quadratic in the DAC units and linear in IBIAS. It does not follow VDD or temperature within one set of parameters, which holds for one corner.
- Below the reset level the open-loop gain stays at GAIN_RESET. Pedestals are linear in the level between their two points.
- Noise is white and independent from sample to sample, so flicker noise's correlation between the two samples is not modelled.
- The calibration ramp is linear in V − VREF until OUT reaches a rail.
