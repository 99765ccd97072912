#!/usr/bin/env python3
"""Trim bench

Runs two decks for one corner and mismatch sample: the mismatch-free reset level at
code 32 with HALF on, which is the reference, then the sample itself from power-up
through calibration by the logic and into the first RST phase of its read cycle.
Prints error_mv and untrimmed_mv.
"""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_scalars, run_deck, scalar  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REFERENCE_DECK = """kavcol trim reference: mismatch-free reset level at code 32, HALF on
.include {header}
.param MC_MM_SWITCH=0
.include {netlist}
.include {root}/spice/kavcol_channel.spice
.include {root}/benches/pixel.inc
.include {root}/benches/common.inc
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0
ibias ibias_pin 0 1u
ribias ibias_pin 0 100meg
vhigh high 0 {{supply}}
vpix pix 0 0.9
vref vref 0 0.6
xchannel vdd vss pix ibias_pin vref high vss vss vss vss vss vss vss vss vss high high
+ hr hs q kavcol_channel
.control
set num_threads=1
op
let level = v(xchannel.g)
echo "reference = $&level" > reference.txt
.endc
.end
"""

SAMPLE_DECK = """kavcol trim sample: power-up and calibration against the reference
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/kavcol_channel.spice
.include {root}/spice/kavcol_logic_io.spice
.include {root}/benches/pixel.inc
.include {root}/benches/common.inc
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
rref vref_source vref 5k

* Pixel at its reset level. Calibration ends at 27.4 us, the logic's first read closes
* RST from 27.5 to 28.5 us, and the trimmed level is read at the end of that phase.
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

.save v(xchannel.g) v(ready)
.control
set num_threads=1
tran 5n 28.5u 0 5n
meas tran untrimmed find v(xchannel.g) at=11.15u
meas tran trimmed find v(xchannel.g) at=28.4u
meas tran ready_level find v(ready) at=28.4u
echo "untrimmed = $&untrimmed" > sample.txt
echo "trimmed = $&trimmed" >> sample.txt
echo "ready = $&ready_level" >> sample.txt
.endc
.end
"""


def figures(reference, untrimmed, trimmed, ready, supply):
    """Trim error and untrimmed offset in mV; refuses a search that never finished."""
    if ready < supply / 2:
        raise MeasureError("READY never rose: calibration did not finish")
    return abs(trimmed - reference) * 1e3, (untrimmed - reference) * 1e3



def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"trim: {missing} is not set; run this bench through signoff")
    try:
        values = dict(header=header, netlist=netlist, root=ROOT, stdcells=STDCELLS)
        run_deck(folder, "reference", REFERENCE_DECK.format(**values), "trim", 1800)
        reference = scalar(read_scalars(os.path.join(folder, "reference.txt")), "reference")
        run_deck(folder, "sample", SAMPLE_DECK.format(reference=reference, **values), "trim", 1800)
        sample = read_scalars(os.path.join(folder, "sample.txt"))
        error, untrimmed = figures(reference, scalar(sample, "untrimmed"),
                                   scalar(sample, "trimmed"), scalar(sample, "ready"), supply)
    except (MeasureError, subprocess.TimeoutExpired) as problem:
        sys.exit(f"trim: {problem}")
    print(f"reference_v = {reference:.6f}")
    print(f"untrimmed_mv = {untrimmed:.4f}")
    print(f"error_mv = {error:.4f}")


if __name__ == "__main__":
    main()
