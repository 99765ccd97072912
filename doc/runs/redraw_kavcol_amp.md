# Column amplifier redrawn

The column amplifier kavcol_amp is now a schematic drawn in xschem with wires (xschem/kavcol_amp.sch) and a layout drawn by a Magic script (layout/kavcol_amp.tcl). The stack runs from M3 at VDD through M4 and M2 to M1 at VSS. G enters from the left and OUT leaves to the right. M3 is the instance array M3[1:8], and every device keeps the size that it had in the generated schematic of commit 1a1c985. The three wire-load capacitors CW1 to CW3 are gone, because the extracted layout now gives those loads.

## Ports

| Port | Direction | Net |
|---|---|---|
| VDD | inout | supply, M3 sources, n-well |
| VSS | inout | ground, M1 sources, substrate ties |
| G | in | M1 gate |
| OUT | out | M4 and M2 drains |
| LOAD | inout | M3 drains and M4 source, fed by the trim DAC |
| VBP | in | M3 gates |
| VBPC | in | M4 gate |
| VBNC | in | M2 gate |

`make build/kavcol_amp.spice` writes `.subckt kavcol_amp VDD VSS G OUT LOAD VBP VBPC VBNC`.

## Comparison with the generated schematic

The new netlist was compared in netgen with the netlist of the generated schematic at 1a1c985, from which the three CW lines had been removed. Netgen reads the kit's transistors as black boxes when their instance names begin with X, and then compares no sizes, so the comparison was run a second time with the X taken off the transistor lines.

```
grep -v '^CW[123] ' old/kavcol_amp.spice > old_nowire.spice
netgen -batch lvs "old_nowire.spice kavcol_amp" "build/kavcol_amp.spice kavcol_amp" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out
sed -E 's/^X(M[^ ]*)/\1/' old_nowire.spice > old_m.spice
sed -E 's/^X(M[^ ]*)/\1/' build/kavcol_amp.spice > new_m.spice
netgen -batch lvs "old_m.spice kavcol_amp" "new_m.spice kavcol_amp" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare_m.out
```

Here old/kavcol_amp.spice is the netlist built from the generated schematic at 1a1c985. Both runs ended in "Circuits match uniquely". In the second, netgen merged the eight M3 units on each side into one device and found no property error, so W, L and nf agree for all four devices.

## Layout

![kavcol_amp layout](../img/kavcol_amp_layout.png)

The devices are stacked on one vertical axis in the order of the schematic. M3 is one row of ten fingers of W 4 um and L 4 um, with the eight units in the middle and a dummy finger at each end. M1 has its four fingers between two dummy fingers. The dummies have gate, source and drain on the supply of their own well, so LVS drops them. Each device has its own guard ring. The rings of M3 and M4 are joined in metal1 and share one n-well, which is tied to VDD on the VDD strap over M3. The rings of M2 and M1 are joined in metal1 and tied to VSS on the VSS strap under M1, and they are the only substrate ties. Each device carries two metal2 straps across its fingers, one for each of its channel nets, and three short metal2 links on the axis join LOAD, OUT and X between neighbouring devices. The bias and input lines leave to the left, and OUT and LOAD to the right.

Every size is a variable at the top of the script. M4 is set by its total width `m4_w` (24 um) over `m4_fingers` (4), and you change it together with W of M4 in the schematic. The layout was also built with `m4_w` at 28 and 32 um, and DRC and LVS passed at both against the schematic netlist with the same W.

The cell measures 45.4 by 28.1 um, and signoff reports an area of 1275.3 um2.

## Open-loop gain

The testbench benches/blocks/amp_gain.sp biases the amplifier with replica devices, holds OUT at the reset level plus a shift through 1 Gohm, and reads the 10 Hz gain for shifts from 0 to 0.6 V in 25 mV steps. It prints the smallest gain as gain_min_db. The limit of at least 60 dB comes from the open-loop gain row of the budgets in the architecture, where it keeps the gain error within 1 % of the 3 % allowed.

| Corner | Schematic (dB) | Extracted layout (dB) | Reset level (V) |
|---|---|---|---|
| tt | 78.39 | 78.39 | 0.621 |
| ss_cold | 78.14 | 78.10 | 0.667 |
| ss_hot | 76.68 | 76.70 | 0.603 |
| ff_cold | 79.04 | 79.04 | 0.635 |
| ff_hot | 75.32 | 75.31 | 0.571 |

The schematic figures come from `signoff sim signoff/kavcol_amp.toml amp_gain --corner CORNER --schematic`, and the extracted figures from `signoff run signoff/kavcol_amp.toml`. Note that the replica of M4 that sets VBPC in the testbench is drawn at W 24 um, so it must follow a change of M4.

## Sign-off

`signoff run signoff/kavcol_amp.toml` ended in SIGNOFF PASS, with zero DRC errors in the KLayout and Magic decks, an LVS match and the gain row met at all five corners on the extracted netlist. Mismatch was not simulated, and antenna and density rules were not run.
