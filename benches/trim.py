#!/usr/bin/env python3
"""Trim bench

Runs two decks for one corner and mismatch sample: the mismatch-free channel in
reset at code 32 with HALF on, which is the replica column and gives the reference,
its output impedance at HS and the LSB, then the sample itself from power-up through
calibration by the logic and into the first RST phase of its read cycle.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_scalars, run_deck, scalar  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# VREF comes through this resistance, which must be at least the replica's own
# output impedance at HS (6.49 kohm at ss_hot, the largest of the five corners).
SOURCE_OHM = 7000.0
TRIALS = 6
# trials whose OUT ended within this of VREF are taken as linear
LINEAR_V = 0.25

# The comparator's decision converges under the numerics of decision.inc. The check
# reruns one mismatch sample under tighter ones and must find the same code.
NUMERICS = ".include {root}/benches/decision.inc".format(root=ROOT)
MAX_STEP = "5n"
TIGHT_NUMERICS = ".option method=gear reltol=1e-5"
TIGHT_MAX_STEP = "1n"
CHECK_SAMPLE = ".param MC_MM_SWITCH=1"

REFERENCE_DECK = """kavcol trim reference: the replica column, mismatch-free, in reset at code 32 with HALF on
.include {header}
.param MC_MM_SWITCH=0
.include {netlist}
.include {root}/spice/kavcol_channel.spice
.include {root}/benches/common.inc
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
vhigh high 0 {{supply}}
vpix pix 0 0.9
vref vref 0 0.6
vhalf half 0 {{supply}}
vcode0 code0 0 0
xchannel vdd vss pix ibias_pin vref high vss vss high vss code0 vss vss vss vss high half
+ hr hs q kavcol_channel
iprobe 0 hs dc 0 ac 1
.control
set num_threads=1
op
let level = v(hs)
echo "reference = $&level" > reference.txt
ac lin 1 10k 10k
let impedance = abs(v(hs))
echo "replica_ohm = $&impedance" >> reference.txt

* LSB and the half unit, both with HALF off at codes 32 and 33
alter vhalf dc = 0
op
let level = v(hs)
echo "level_32 = $&level" >> reference.txt
let high = v(high)
alter vcode0 dc = $&high
op
let level = v(hs)
echo "level_33 = $&level" >> reference.txt
.endc
.end
"""

TRIAL_MEASURE = """
* trial {trial}: OUT against VREF and the code as the comparator clock rises
meas tran t_compare when v(cmpclk)={threshold} rise={trial}
meas tran out_level find v(xchannel.out) at=$&t_compare
meas tran vref_level find v(vref) at=$&t_compare
let difference = out_level - vref_level
echo "trial{trial}_out_minus_vref = $&difference" >> sample.txt
foreach bit 0 1 2 3 4 5
  meas tran level find v(d$bit) at=$&t_compare
  echo "trial{trial}_d$bit = $&level" >> sample.txt
end
"""

SAMPLE_DECK = """kavcol trim sample: power-up and calibration against the reference
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/kavcol_channel.spice
.include {root}/spice/kavcol_logic_io.spice
.include {root}/benches/pixel.inc
.include {root}/benches/common.inc
{numerics}
.param supply={{vdd}}
.param edge=2n
vdd vdd 0 pwl(0 0 1u {{supply}})
vddd vddd 0 pwl(0 0 1u {{supply}})
vss vss 0 0
vrstn rstn 0 pwl(0 0 1.05u 0 '1.05u+edge' {{supply}})
vclock_control clock_control 0 0
aclock clock_control clock kavcol_clock
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg

* reference through the replica's output resistance
vref vref_source 0 {reference}
rref vref_source vref {source_ohm}

* Pixel at its reset level. Calibration ends at 36.5 us and the logic's reads close
* RST from 36.6 to 37.6 us and from 44.6 to 45.6 us. The trimmed level is read at the
* end of the second RST phase, because the DAC current settles for several
* microseconds after HALF turns on; the first is printed beside it.
vpix vpix 0 {{supply}}
vfd fd 0 {{supply}}
xpixel vpix vss fd pix kavcol_pixel

.model kavcol_logic d_cosim simulation="{root}/build/kavcol_logic.so" delay=1n
xlogic vddd vss clock rstn q d0 d1 d2 d3 d4 d5 half cal cmpclk rst shr shs tx ready
+ kavcol_logic_io
xchannel vdd vss pix ibias_pin vref rst cal shr shs cmpclk d0 d1 d2 d3 d4 d5 half hr hs q
+ kavcol_channel
cadc_r hr vss 50f
cadc_s hs vss 50f

.save v(xchannel.g) v(xchannel.out) v(vref) v(ready) v(cmpclk)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.control
set num_threads=1
tran 5n 45.6u 0 {max_step}
meas tran untrimmed find v(xchannel.g) at=11.15u
meas tran first_read find v(xchannel.g) at=37.5u
meas tran trimmed find v(xchannel.g) at=45.5u
meas tran ready_level find v(ready) at=45.5u
echo "untrimmed = $&untrimmed" > sample.txt
echo "trimmed = $&trimmed" >> sample.txt
echo "first_read = $&first_read" >> sample.txt
echo "ready = $&ready_level" >> sample.txt

* code at the end
foreach bit 0 1 2 3 4 5
  meas tran level find v(d$bit) at=45.5u
  echo "final_d$bit = $&level" >> sample.txt
end
{trial_measures}.endc
.end
"""


def figures(reference, untrimmed, trimmed, ready, supply):
    """Trim error and untrimmed offset in mV; refuses a search that never finished."""
    if ready < supply / 2:
        raise MeasureError("READY never rose: calibration did not finish")
    return abs(trimmed - reference) * 1e3, (untrimmed - reference) * 1e3


def code_of(levels, supply):
    """Code from the six DAC input levels, D0 first."""
    if len(levels) != 6:
        raise MeasureError(f"{len(levels)} DAC levels, expected 6")
    code = 0
    for bit, level in enumerate(levels):
        if not -0.2 * supply <= level <= 1.2 * supply:
            raise MeasureError(f"D{bit} at {level:g} V, outside the supply")
        if abs(level - supply / 2) < 0.1 * supply:
            raise MeasureError(f"D{bit} at {level:g} V, neither low nor high")
        code += (level > supply / 2) << bit
    return code


def preamp_gain(trials, trimmed, final_code, lsb, half_units, reference):
    """Effective gain of the trials from OUT - VREF against each trial's reset level.

    Each trial's reset level (HALF off) is placed from the trimmed level (final code
    with HALF on) by the mismatch-free LSB, and the gain is the slope of a straight
    line through the trials that stayed linear. Returns None when fewer than two
    distinct codes stayed linear."""
    if lsb <= 0:
        raise MeasureError(f"LSB of {lsb:g} V is not positive")
    points = []
    for code, out_minus_vref in trials:
        if abs(out_minus_vref) < LINEAR_V:
            level = trimmed - (final_code + half_units - code) * lsb
            points.append((level - reference, out_minus_vref))
    if len({x for x, _ in points}) < 2:
        return None
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def reference_figures(folder, values):
    """Reference level, replica impedance, LSB and half unit from the reference deck."""
    run_deck(folder, "reference", REFERENCE_DECK.format(**values), "trim", 1800)
    replica = read_scalars(os.path.join(folder, "reference.txt"))
    reference = scalar(replica, "reference")
    impedance = scalar(replica, "replica_ohm")
    if impedance > SOURCE_OHM:
        raise MeasureError(f"the replica's output impedance of {impedance:.0f} ohm "
                           f"exceeds the bench's {SOURCE_OHM:.0f} ohm VREF source")
    lsb = scalar(replica, "level_33") - scalar(replica, "level_32")
    if lsb <= 0:
        raise MeasureError(f"code 33 sits {lsb * 1e3:g} mV from code 32, not above it")
    half_units = (reference - scalar(replica, "level_32")) / lsb
    return reference, impedance, lsb, half_units


def run_sample(folder, name, values, reference, numerics, max_step):
    """Calibrates one sample and returns its untrimmed level, its trimmed level in the
    second and the first read, READY, the final code and each trial's code with
    OUT - VREF at its decision."""
    supply = float(os.environ["SIGNOFF_VDD"])
    measures = "".join(TRIAL_MEASURE.format(trial=trial, threshold=supply / 2)
                       for trial in range(1, TRIALS + 1))
    deck = SAMPLE_DECK.format(reference=reference, source_ohm=SOURCE_OHM,
                              trial_measures=measures, numerics=numerics,
                              max_step=max_step, **values)
    run_deck(folder, name, deck.replace("sample.txt", name + ".txt"), "trim", 1800)
    sample = read_scalars(os.path.join(folder, name + ".txt"))
    final_code = code_of([scalar(sample, f"final_d{bit}") for bit in range(6)], supply)
    trials = []
    for trial in range(1, TRIALS + 1):
        code = code_of([scalar(sample, f"trial{trial}_d{bit}") for bit in range(6)], supply)
        trials.append((code, scalar(sample, f"trial{trial}_out_minus_vref")))
    return (scalar(sample, "untrimmed"), scalar(sample, "trimmed"),
            scalar(sample, "first_read"), scalar(sample, "ready"), final_code, trials)


def main(argv):
    if argv[1:] not in ([], ["--check"]):
        sys.exit("usage: trim.py [--check]")
    check = argv[1:] == ["--check"]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"trim: {missing} is not set; run this bench through signoff")
    values = dict(header=header, netlist=netlist, root=ROOT, stdcells=STDCELLS)
    try:
        reference, impedance, lsb, half_units = reference_figures(folder, values)
        print(f"replica_ohm = {impedance:.1f}")
        print(f"reference_v = {reference:.6f}")
        print(f"lsb_mv = {lsb * 1e3:.4f}")
        print(f"half_units = {half_units:.4f}")
        if check:
            # one mismatch sample from the run's seed, at both numerics
            codes = []
            for name, numerics, max_step in (
                    ("sample", NUMERICS, MAX_STEP),
                    ("sample_tight", TIGHT_NUMERICS, TIGHT_MAX_STEP)):
                untrimmed, trimmed, _, ready, code, _ = run_sample(
                    folder, name, values, reference, CHECK_SAMPLE + "\n" + numerics, max_step)
                figures(reference, untrimmed, trimmed, ready, supply)
                print(f"{name}_code = {code}")
                print(f"{name}_signed_error_mv = {(trimmed - reference) * 1e3:.4f}")
                codes.append(code)
            print(f"code_difference = {abs(codes[1] - codes[0])}")
            return
        untrimmed, trimmed, first_read, ready, final_code, trials = run_sample(
            folder, "sample", values, reference, NUMERICS, MAX_STEP)
        error, spread = figures(reference, untrimmed, trimmed, ready, supply)
        gain = preamp_gain(trials, trimmed, final_code, lsb, half_units, reference)
    except (MeasureError, subprocess.TimeoutExpired) as problem:
        sys.exit(f"trim: {problem}")
    print(f"trim_code = {final_code}")
    print(f"untrimmed_mv = {spread:.4f}")
    print(f"signed_error_mv = {(trimmed - reference) * 1e3:.4f}")
    print(f"error_mv = {error:.4f}")
    print(f"first_read_signed_error_mv = {(first_read - reference) * 1e3:.4f}")
    if gain is None:
        print("trim: fewer than two trials stayed linear, so no preamp_gain is printed",
              file=sys.stderr)
    else:
        print(f"preamp_gain = {gain:.1f}")


if __name__ == "__main__":
    main(sys.argv)
