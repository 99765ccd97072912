#!/usr/bin/env python3
"""Model bench"""
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, run_deck, read_scalars, read_table, scalar, value_at  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "kavcol_channel.sv")
READ_TESTBENCH = os.path.join(ROOT, "model", "kavcol_read_tb.sv")

IBIAS_NOMINAL = 1e-6
IBIAS_STEP = 10e-9
SWING = 0.6
STEP_TIME = 1.4005e-6
TIMEOUT = 900

BLOCKS_DECK = """kavcol model parameters: block simulations at the corner
.include {header}
.include {netlist}
.include $ROOT/spice/kavcol_channel.spice
.include $ROOT/benches/probe_channel.inc
.include $ROOT/benches/common.inc

.param supply={{vdd}}
.param edge=2n
vhigh high 0 {{supply}}

* Reset level: RST closed, code and IBIAS set by the control section
vdd_reset vdd_reset 0 {{supply}}
ibias_reset ibias_reset 0 1u
ribias_reset ibias_reset 0 100meg
vpix_reset pix_reset 0 0.9
vref_reset vref_reset 0 0.6
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {{supply}}
vhalf half_reset 0 {{supply}}
xreset vdd_reset 0 pix_reset ibias_reset vref_reset high 0 0 0 0 code0 code1 code2 code3
+ code4 code5 half_reset hr_reset hs_reset q_reset kavcol_channel

* Open-loop gain and capacitances: G driven, OUT held, RST and CAL open, code 32 with
* HALF on. The tie carries the amplifier's own output current.
vdd_load vdd_load 0 {{supply}}
ibias_load ibias_load 0 1u
ribias_load ibias_load 0 100meg
vpix_load pix_load 0 0.9
vref_load vref_load 0 0.6
vgate_load g_load 0 dc 0.6 ac 0
vhold_load out_load 0 dc 0.6 ac 0
vtie_load out_amp_load out_load 0
xload vdd_load 0 pix_load ibias_load vref_load 0 0 0 0 0 0 0 0 0 0 high high
+ hr_load hs_load q_load out_amp_load out_load vbp_load vbpc_load vbnc_load vbd_load g_load
+ kavcol_channel_probe

* Loop time constant, pedestals and supply current in the channel. RST opens
* at 0.5 us, SHR samples from 0.6 to 0.9 us and SHS from 1 to 2.2 us, and PIX falls
* by 10 mV at 1.4 us and by another 140 mV at 1.7 us.
vdd_step vdd_step 0 {{supply}}
ibias_step ibias_step 0 1u
ribias_step ibias_step 0 100meg
vref_source_step vref_source_step 0 0.6
rref_step vref_source_step vref_step 7k
vpix_step pix_source_step 0 pwl(0 0.9 1.4u 0.9 1.401u 0.89 1.7u 0.89 1.701u 0.75)
xdrive_pix_step pix_source_step pix_step kavcol_drive
vrst_step rst_in_step 0 pwl(0 {{supply}} 0.5u {{supply}} '0.5u+edge' 0)
vshr_step shr_in_step 0 pwl(0 0 0.6u 0 '0.6u+edge' {{supply}} 0.9u {{supply}} '0.9u+edge' 0)
vshs_step shs_in_step 0 pwl(0 0 1u 0 '1u+edge' {{supply}} 2.2u {{supply}} '2.2u+edge' 0)
xdrive_rst_step rst_in_step rst_step kavcol_drive
xdrive_shr_step shr_in_step shr_step kavcol_drive
xdrive_shs_step shs_in_step shs_step kavcol_drive
xstep vdd_step 0 pix_step ibias_step vref_step rst_step 0 shr_step shs_step 0
+ 0 0 0 0 0 high high hr_step hs_step q_step kavcol_channel
cadc_r_step hr_step 0 50f
cadc_s_step hs_step 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reset level at code 32 with HALF on, then HALF off and codes 0 and 63
op
let high = v(high)
set supply_level = $&high
let reset_32_half = v(xreset.g)
set reset_level = $&reset_32_half
print reset_32_half > blocks.txt
alter vhalf dc = 0
op
let reset_32 = v(xreset.g)
print reset_32 >> blocks.txt
alter vcode5 dc = 0
op
let reset_0 = v(xreset.g)
print reset_0 >> blocks.txt
alter vcode0 dc = $supply_level
alter vcode1 dc = $supply_level
alter vcode2 dc = $supply_level
alter vcode3 dc = $supply_level
alter vcode4 dc = $supply_level
alter vcode5 dc = $supply_level
op
let reset_63 = v(xreset.g)
print reset_63 >> blocks.txt

* IBIAS raised at code 32 with HALF on
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vhalf dc = $supply_level
alter ibias_reset dc = {ibias_raised}
op
let reset_32_half_ibias = v(xreset.g)
let ibias_step = {ibias_step}
print reset_32_half_ibias ibias_step >> blocks.txt
alter ibias_reset dc = 1u

* With G at the reset level and OUT at it and at the top of the swing: output
* conductance and load with OUT driven, then gm1 and the capacitances with G driven.
alter vgate_load dc = $reset_level
alter vhold_load dc = $reset_level
alter vgate_load ac = 0
alter vhold_load ac = 1
ac dec 1 100 1meg
let output_re = real(i(vtie_load))
let load_im = imag(-i(vhold_load))
wrdata output_reset.dat output_re load_im
alter vhold_load ac = 0
alter vgate_load ac = 1
ac dec 1 100 1meg
let amplifier_re = real(i(vtie_load))
let gate_im = imag(-i(vgate_load))
let input_im = imag(i(vpix_load))
let feedback_im = imag(i(vhold_load) - i(vtie_load))
wrdata gate_reset.dat amplifier_re gate_im input_im feedback_im

* the same at the top of the swing
let top = $reset_level + {swing}
alter vhold_load dc = $&top
alter vgate_load ac = 0
alter vhold_load ac = 1
ac dec 1 100 1meg
let output_re = real(i(vtie_load))
let load_im = imag(-i(vhold_load))
wrdata output_top.dat output_re load_im
alter vhold_load ac = 0
alter vgate_load ac = 1
ac dec 1 100 1meg
let amplifier_re = real(i(vtie_load))
let gate_im = imag(-i(vgate_load))
let input_im = imag(i(vpix_load))
let feedback_im = imag(i(vhold_load) - i(vtie_load))
wrdata gate_top.dat amplifier_re gate_im input_im feedback_im

* pedestals, loop step and supply current
save v(xstep.out) v(hr_step) v(hs_step) i(vdd_step)
tran 5n 2.3u
let out = v(xstep.out)
let hr = v(hr_step)
let hs = v(hs_step)
let supply = -i(vdd_step)
wrdata step.dat out hr hs supply
.endc
.end
"""

READ_DECK = """kavcol model comparison: transistor read of a 150 mV pixel step
.include {header}
.include {netlist}
.include $ROOT/benches/read.inc

.save v(hs) v(hr) v(pix)
.control
set num_threads=1
tran 1n 8u 0 1n
meas tran pix_before find v(pix) at=2.45u
meas tran pix_after find v(pix) at=3.99u
meas tran hr_held find v(hr) at=7.9u
meas tran hs_held find v(hs) at=7.9u
print pix_before pix_after hr_held hs_held > read.txt
.endc
.end
"""


# Parameters from the block decks

def reset_curve(levels, ibias_step):
    """Reset level against the units steered to LOAD.

    Takes the levels at codes 0, 32 and 63 with HALF off, at code 32 with HALF on,
    and at code 32 with HALF on and IBIAS raised by ibias_step. The level is
    quadratic in the units x above 32, through the three codes with HALF off. The
    half unit's size is where that curve meets the level with HALF on. Slope and
    curvature are then referred to code 32 with HALF on.
    """
    low = scalar(levels, "reset_0")
    mid = scalar(levels, "reset_32")
    top = scalar(levels, "reset_63")
    with_half = scalar(levels, "reset_32_half")
    # through x = -32, 0 and 31
    slope_down = (mid - low) / 32
    slope_up = (top - mid) / 31
    curvature = (slope_up - slope_down) / 63
    slope = slope_up - curvature * 31
    if slope <= 0:
        raise MeasureError("the reset level does not rise with the code")
    rise = with_half - mid
    if curvature == 0:
        half_units = rise / slope
    else:
        discriminant = slope * slope + 4 * curvature * rise
        if discriminant < 0:
            raise MeasureError("the level with HALF on lies off the code curve")
        half_units = (-slope + math.sqrt(discriminant)) / (2 * curvature)
    if not 0.25 < half_units < 0.75:
        raise MeasureError(f"HALF moves the reset level by {half_units:.3f} units, not about 0.5")
    if ibias_step <= 0:
        raise MeasureError("the IBIAS step must be positive")
    return {
        "reset_level": with_half,
        "reset_slope": slope + 2 * curvature * half_units,
        "reset_curvature": curvature,
        "half_units": half_units,
        "reset_ibias_slope": (scalar(levels, "reset_32_half_ibias") - with_half) / ibias_step,
    }


def amplifier(output_table, gate_table):
    """gm1 and the open-loop gain gm1 over the output conductance, at the lowest
    frequency of the two AC runs at one output level."""
    gm1 = -column(gate_table, "amplifier_re")[0]
    conductance = -column(output_table, "output_re")[0]
    if gm1 <= 0 or conductance <= 0:
        raise MeasureError(f"gm1 ({gm1:g} S) and the output conductance ({conductance:g} S) "
                           "must be positive")
    return gm1, gm1 / conductance


def capacitances(output_table, gate_table):
    """Output load with G held, and Cin, Cf and the rest on G with OUT held, at the
    highest frequency of the AC runs."""
    omega = 2 * math.pi * column(output_table, "frequency")[-1]
    load = column(output_table, "load_im")[-1] / omega
    omega = 2 * math.pi * column(gate_table, "frequency")[-1]
    total = column(gate_table, "gate_im")[-1] / omega
    cin = column(gate_table, "input_im")[-1] / omega
    cf = column(gate_table, "feedback_im")[-1] / omega
    values = {"c_out": load, "cin": cin, "cf": cf, "cg": total - cin - cf}
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"{name} is {value:g} F, not positive")
    return values


def step_figures(table, cf, reset_level):
    """Reset charge, loop time constant, sampling pedestals at the reset level and at
    the top of the swing, and supply current, from the channel's transient."""
    times = column(table, "time")
    out = column(table, "out")
    closed = value_at(times, out, 0.49e-6)
    before = value_at(times, out, 1.39e-6)
    final = value_at(times, out, 1.69e-6)
    if final - before < 0.02:
        raise MeasureError(f"OUT rose {(final - before) * 1e3:.1f} mV for a 10 mV fall of PIX")

    # time to 63 % of the small step
    mark = before + (1 - math.exp(-1)) * (final - before)
    tau = None
    for index in range(1, len(times)):
        if times[index] > STEP_TIME and out[index - 1] < mark <= out[index]:
            fraction = (mark - out[index - 1]) / (out[index] - out[index - 1])
            tau = times[index - 1] + fraction * (times[index] - times[index - 1]) - STEP_TIME
            break
    if tau is None or tau <= 0:
        raise MeasureError("OUT never reaches 63 % of its step")

    # each hold node 10 ns before its switch opens and 100 ns after
    samples = []
    for name, end in (("hr", 0.9e-6), ("hs", 2.2e-6)):
        hold = column(table, name)
        tracked = value_at(times, hold, end - 10e-9)
        samples.append((tracked, value_at(times, hold, end + 0.1e-6) - tracked))
    (low, pedestal_low), (high, pedestal_high) = samples
    if high - low < 0.3:
        raise MeasureError(f"the two samples lie only {(high - low) * 1e3:.0f} mV apart")
    slope = (pedestal_high - pedestal_low) / (high - low)
    pedestal_reset = pedestal_low + slope * (reset_level - low)

    supply = column(table, "supply")
    window = [value for time, value in zip(times, supply) if 0.3e-6 <= time <= 0.48e-6]
    if not window:
        raise MeasureError("no supply current samples between 0.3 and 0.48 us")
    return {
        "reset_charge": -cf * (before - closed),
        "tau": tau,
        "pedestal_reset": pedestal_reset,
        "pedestal_top": pedestal_reset + slope * SWING,
        "supply_current": sum(window) / len(window),
    }


def parameters(folder):
    levels = read_scalars(os.path.join(folder, "blocks.txt"))
    values = reset_curve(levels, scalar(levels, "ibias_step"))
    tables = {name: read_table(os.path.join(folder, name + ".dat")) for name in
              ("output_reset", "gate_reset", "output_top", "gate_top")}
    values["gm1"], values["gain_reset"] = amplifier(tables["output_reset"], tables["gate_reset"])
    values["gain_top"] = amplifier(tables["output_top"], tables["gate_top"])[1]
    values.update(capacitances(tables["output_reset"], tables["gate_reset"]))
    values.update(step_figures(read_table(os.path.join(folder, "step.dat")), values["cf"],
                               values["reset_level"]))
    return values


# Model and comparison

OVERRIDES = [
    ("CIN", "cin"), ("CF", "cf"), ("CG", "cg"), ("GAIN_RESET", "gain_reset"),
    ("GAIN_TOP", "gain_top"), ("TAU", "tau"), ("RESET_LEVEL", "reset_level"),
    ("RESET_SLOPE", "reset_slope"), ("RESET_CURVATURE", "reset_curvature"),
    ("HALF_UNITS", "half_units"), ("RESET_IBIAS_SLOPE", "reset_ibias_slope"),
    ("RESET_CHARGE", "reset_charge"), ("PEDESTAL_RESET", "pedestal_reset"),
    ("PEDESTAL_TOP", "pedestal_top"), ("GM1", "gm1"), ("C_OUT", "c_out"),
    ("SUPPLY_CURRENT", "supply_current"),
]

PRINTED = [
    ("cin_pf", "cin", 1e12), ("cf_pf", "cf", 1e12), ("cg_pf", "cg", 1e12),
    ("gain_reset", "gain_reset", 1), ("gain_top", "gain_top", 1), ("tau_ns", "tau", 1e9),
    ("reset_level_v", "reset_level", 1), ("reset_slope_mv", "reset_slope", 1e3),
    ("reset_curvature_uv", "reset_curvature", 1e6), ("half_units", "half_units", 1),
    ("reset_ibias_mv_per_ua", "reset_ibias_slope", 1e-3),
    ("reset_charge_fc", "reset_charge", 1e15), ("pedestal_reset_mv", "pedestal_reset", 1e3),
    ("pedestal_top_mv", "pedestal_top", 1e3), ("gm1_us", "gm1", 1e6),
    ("c_out_pf", "c_out", 1e12), ("supply_ua", "supply_current", 1e6),
]


def parameter_header(values, corner):
    """A macro of parameter overrides for the model's instance."""
    lines = [f"// Generated by benches/model.py from the block simulations at {corner}.",
             "`define KAVCOL_MODEL_PARAMETERS \\"]
    entries = [f"  .{name}({values[key]:.9e})" for name, key in OVERRIDES]
    lines += [entry + ", \\" for entry in entries[:-1]] + [entries[-1]]
    return "\n".join(lines) + "\n"


def error_pct(model_cds, transistor_cds):
    if transistor_cds == 0:
        raise MeasureError("the transistors' held output is zero")
    return abs(model_cds - transistor_cds) / abs(transistor_cds) * 100



def run_model(folder, header, pix_before, pix_after, supply):
    """One read of the model in Icarus with the corner's parameters; its held outputs."""
    parameters_path = os.path.join(folder, "kavcol_model_parameters.svh")
    with open(parameters_path, "w") as handle:
        handle.write(header)
    program = os.path.join(folder, "kavcol_read_tb")
    print("model: running the model in Icarus", file=sys.stderr)
    compile_command = ["iverilog", "-g2012", "-o", program,
                       f"-Pkavcol_read_tb.PIX_BEFORE={pix_before:.9f}",
                       f"-Pkavcol_read_tb.PIX_AFTER={pix_after:.9f}",
                       f"-Pkavcol_read_tb.SUPPLY={supply:.6f}",
                       parameters_path, MODEL, READ_TESTBENCH]
    for command in (compile_command, ["vvp", "-n", program]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
        with open(os.path.join(folder, "icarus.log"), "a") as log:
            log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{command[0]} failed: {(result.stderr or result.stdout).strip()}")
    path = os.path.join(folder, "model.txt")
    with open(path, "w") as handle:
        handle.write("".join(line + "\n" for line in result.stdout.splitlines() if " = " in line))
    return read_scalars(path)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this bench through signoff")
    try:
        files = dict(header=header, netlist=netlist)
        run_deck(folder, "blocks", BLOCKS_DECK.format(
            ibias_raised=f"{IBIAS_NOMINAL + IBIAS_STEP:.6g}", ibias_step=f"{IBIAS_STEP:.6g}",
            swing=SWING, **files), "model", TIMEOUT)
        values = parameters(folder)
        run_deck(folder, "read", READ_DECK.format(**files), "model", TIMEOUT)
        read = read_scalars(os.path.join(folder, "read.txt"))
        pix_before, pix_after = scalar(read, "pix_before"), scalar(read, "pix_after")
        model = run_model(folder, parameter_header(values, corner), pix_before, pix_after, supply)
        model_cds = scalar(model, "hs_held") - scalar(model, "hr_held")
        transistor_cds = scalar(read, "hs_held") - scalar(read, "hr_held")
        error = error_pct(model_cds, transistor_cds)
    except (MeasureError, subprocess.TimeoutExpired, OSError) as problem:
        sys.exit(f"model: {problem}")
    for name, key, scale in PRINTED:
        print(f"{name} = {values[key] * scale:.6g}")
    print(f"pix_step_mv = {(pix_before - pix_after) * 1e3:.3f}")
    print(f"hr_model_v = {scalar(model, 'hr_held'):.6f}")
    print(f"hs_model_v = {scalar(model, 'hs_held'):.6f}")
    print(f"hr_transistor_v = {scalar(read, 'hr_held'):.6f}")
    print(f"hs_transistor_v = {scalar(read, 'hs_held'):.6f}")
    print(f"cds_model_v = {model_cds:.6f}")
    print(f"cds_transistor_v = {transistor_cds:.6f}")
    print(f"error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
