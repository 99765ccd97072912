# Trim DAC: schematic and layout

kavcol_dac is drawn by hand in xschem/kavcol_dac.sch and laid out by layout/kavcol_dac.tcl. Its 63 unit sources (pfet_01v8, W 5 µm, L 12 µm) form the binary groups MU0 and MU1[1:2] to MU5[1:32], and a series pair of units (MUH1, MUH2) gives the half unit. Each group's drain goes to LOAD through MSLk while its input is high and to VSS through MSVk while it is low, so every unit carries the same current at every code. One minimum inverter per input drives the LOAD switch.

| Port | Direction | Use |
|---|---|---|
| VDD | supply | unit sources, n-well |
| VSS | supply | dump path, substrate |
| VBD | input | gate bias of every unit, from the bias block's unit diode |
| LOAD | output | summed current into the amplifier's load node |
| D0 to D5 | input | code bits, high steers the group to LOAD |
| HALF | input | half unit, high steers it to LOAD |

## Schematic

The schematic has one column for each input. The unit group sits at the top under the VDD rail, its steering pair below it and the inverter at the bottom above the VSS rail. The inputs enter from the left and LOAD leaves to the right. Each device carries the reason for its size beside it. The wire-load capacitors CW1 to CW3 of the earlier schematic are gone, because the extracted layout now supplies those loads.

You build the netlist with `make build/kavcol_dac.spice`. Its first line is `.subckt kavcol_dac VDD VSS VBD LOAD D0 D1 D2 D3 D4 D5 HALF`.

## Comparison with the earlier netlist

The netlist of the generated schematic, saved before the redraw, was compared with the new one after its three wire-load lines were removed:

```
grep -v '^CW[123] ' /work/ref_netlists/kavcol_dac.spice > ref_nowire.spice
netgen -batch lvs "ref_nowire.spice kavcol_dac" "build/kavcol_dac.spice kavcol_dac" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out
```

netgen reported `Circuits match uniquely`. Both sides have 86 pfet_01v8 and 7 nfet_01v8 (36 devices and 26 nets after the parallel units are merged), and the pin lists are equivalent.

## Layout

The 65 units (MU0 to MU5 and the half-unit pair) form one array of 13 rows by 5 columns at a pitch of 14 µm by 7 µm. MU0 is at the centre. The other 64 units form 32 pairs that are point-symmetric about it, so every group and the half-unit pair share the centroid of the array. A pair goes to the group chosen by its bit-reversed index, which spreads each group over the whole array. A ring of 40 dummy units surrounds the array. Their gates, sources and drains are tied to VDD, so LVS drops them.

Every active unit is wired the same way:
- The source goes down to a VDD rail on metal1 under its row.
- The drain has a via to its group's metal2 track. Each row carries eight tracks (N0 to N5, NH and NHS) over its units.
- The gate contact joins the row's metal1 gate line and has a via to the VBD track above the row.

The tracks end on metal3 trunks at the right of the array, one for each net. The switch strip stands beside the trunks with one slice for each input (MSLk, MSVk and the inverter), and each slice's group net runs to its trunk in a gap between two rows. LOAD, VSS and VDD are metal3 trunks along the strip. The n-wells are tied to VDD by a tap ring around the array, a tap under every row's rail and a tap in every slice. The substrate is tied to VSS by one tap in every slice, and no other net taps it. Every port is labelled in the top cell, VDD, VSS, VBD and LOAD on metal3 and the inputs on metal2.

The cell measures 129.6 µm by 108.0 µm (13 997 µm²).

![kavcol_dac layout](../img/kavcol_dac_layout.png)

The extraction gives about 250 fF on each group's drain net, because its track runs over every row, 650 fF on VBD and 28 fF on LOAD. The earlier estimates were 10 fF on N5, 50 fF on VBD and 30 fF on LOAD.

## Sign-off

signoff/kavcol_dac.toml judges the block on its own with the channel's five corners. Its testbench, benches/blocks/dac_lsb.sp, biases VBD from a diode-connected unit at 2 µA / 28, holds LOAD 0.3 V below VDD and takes an operating point at each of the 64 codes with HALF low. It prints the mean step (`unit_na`), the largest step error (`dnl_max_lsb`) and the largest deviation from the straight line through code 0 and code 63 (`inl_max_lsb`). The limit of 0.4 LSB on the step error comes from the architecture, section Budgets, row Trim error. Any step error below 1 LSB also keeps the DAC monotonic.

You run it with `signoff run signoff/kavcol_dac.toml`, which ended in `SIGNOFF PASS kavcol_dac: 5 passed; not applicable: lef, rebuilt, goals, faults`. DRC was clean in the KLayout and the Magic decks, LVS matched, and the rows below were judged on the extracted netlist.

| Corner | unit_na (nA) | dnl_max_lsb | inl_max_lsb |
|---|---|---|---|
| tt | 71.05 | 0.0052 | 0.0026 |
| ss_cold | 71.12 | 0.0066 | 0.0033 |
| ss_hot | 71.15 | 0.0068 | 0.0034 |
| ff_cold | 70.91 | 0.0042 | 0.0021 |
| ff_hot | 71.01 | 0.0016 | 0.0016 |

Over 20 fixed-seed mismatch samples at tt, the largest step error was 0.269 LSB (sample 2) and the mean step ranged from 68.3 to 73.1 nA. The same run on the schematic netlist gave 0.276 LSB at worst. The samples differ between the two because extraction orders the devices differently.

The testbench was also run once, outside the configuration, at ff_hot with 1.7 V, at ss_cold with 1.9 V and at tt with 1.7 V and 85 °C. The largest step error there was 0.006 LSB.

## Open points

The channel's configuration still simulates this block from its schematic, which no longer has wire loads, until the layout is added to it. The drain nets now carry about 250 fF each instead of the 10 fF estimate, which the channel's calibration must absorb during its reset phase. The trim rows of the channel have not been run with the extracted DAC.
