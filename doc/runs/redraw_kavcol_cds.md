# CDS switches redrawn

The CDS switch block kavcol_cds is now a schematic drawn in xschem with wires (xschem/kavcol_cds.sch), with a symbol of its own (xschem/kavcol_cds.sym). VDD runs along the top and VSS along the bottom. OUT, G, VREF and the four controls enter from the left, and HR and HS leave to the right. From left to right the drawing holds the RST and CAL switches on G with the wire load on OUT, then the reset sample gate and then the signal sample gate. Each sample gate is drawn as its gate inverter, the transmission gate from OUT, the two half-size dummies on the held node, the hold capacitor and the wire load of the held node. The inverter outputs are the labelled nets SHRB and SHSB. Every device keeps the size that it had in the generated schematic, with CR and CS at 0.7 pF, and has the reason for its size written beside it. The block is not laid out, so it keeps its three estimated wire loads (CW1 to CW3).

## Ports

| Port | Direction | Net |
|---|---|---|
| VDD | inout | supply, PMOS bodies and inverter sources |
| VSS | inout | ground, NMOS bodies, CR and CS bottom plates |
| G | inout | amplifier gate, sources of the RST and CAL switches |
| OUT | inout | amplifier output, RST drain and both transmission gates |
| VREF | in | CAL drain |
| RST | in | reset switch gate |
| CAL | in | calibration switch gate |
| SHR | in | reset sample gate control |
| SHS | in | signal sample gate control |
| HR | out | held reset sample, CR top plate |
| HS | out | held signal sample, CS top plate |

`make build/kavcol_cds.spice` writes `.subckt kavcol_cds VDD VSS G OUT VREF RST CAL SHR SHS HR HS`.

## Comparison with the generated schematic

The new netlist was compared in netgen with the netlist of the generated schematic that it replaces (ref.spice below). Netgen reads the kit's devices as black boxes when their instance names begin with X, and then compares no sizes. The comparison was therefore run a second time with the X taken off every transistor and MIM capacitor line of both netlists.

```
netgen -batch lvs "ref.spice kavcol_cds" "build/kavcol_cds.spice kavcol_cds" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out
sed -E 's/^X([MC][^ ]*)/\1/' ref.spice > ref_d.spice
sed -E 's/^X([MC][^ ]*)/\1/' build/kavcol_cds.spice > new_d.spice
netgen -batch lvs "ref_d.spice kavcol_cds" "new_d.spice kavcol_cds" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare_d.out
```

Both runs ended in "Circuits match uniquely", with 19 devices and 13 nets on each side and no property error in the second. To confirm that the second run compares sizes, W of MSHSDN was set to 2 um in a copy of new_d.spice, and separately W of CS to 20 um. Each copy ended in "Netlists match uniquely with property errors".

No picture of the drawing is kept. xschem's SVG export ran without an X server, but ImageMagick dropped wires and text when it turned the SVG into PNG, and no Xvfb was available for the PNG export.

## Block testbenches

benches/blocks/cds_switches.sp runs at any corner from benches/blocks/kavcol_blocks.toml:

```
signoff sim benches/blocks/kavcol_blocks.toml cds_switches --corner tt
```

It reads the on-resistance of the sample gate over 0.3 to 1.4 V and of the RST and CAL switches over 0.45 to 0.65 V, each with 1 mV across it. A transient then opens RST onto G with the gain capacitors in place and opens both sample gates at 0.6 V and 1.2 V. The pedestals are the held voltage 150 ns after the gate opens less the voltage just before, and the droop of HR is taken from then until 8 us.

| Corner | Sample gate (kohm) | RST and CAL (kohm) | RST charge onto G (fC) | HR pedestal at 0.6 V (mV) | HS pedestal at 1.2 V (mV) | HS less HR pedestal (mV) | HR droop (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.38 | 2.25 | -0.68 | -0.30 | -0.56 | -0.27 | 0.017 |
| ss_cold | 2.83 | 4.27 | -0.50 | -0.10 | -0.37 | -0.27 | 0.013 |
| ss_hot | 2.02 | 4.38 | -0.53 | -0.25 | -0.44 | -0.19 | -0.006 |
| ff_cold | 0.97 | 1.32 | -0.88 | -0.33 | -0.61 | -0.28 | 0.023 |
| ff_hot | 1.03 | 1.69 | -0.92 | -0.58 | -0.76 | -0.18 | -0.001 |
| ss_cold_rc_low | 2.83 | 4.27 | -0.64 | -0.13 | -0.47 | -0.34 | 0.016 |
| ff_hot_rc_high | 1.03 | 1.69 | -0.71 | -0.47 | -0.61 | -0.14 | -0.001 |

The sample gate stays within the 5 kohm of the architecture's switch budget at every corner. Note that the RST and CAL switches reach 4.38 kohm at ss_hot, at 0.65 V on G, which is above the 4.3 kohm written beside them. The reset-loop phase margin row, which that value serves, is judged on the channel.

benches/blocks/amp_loop.sp now closes the gain-4 loop through the real kavcol_caps and kavcol_cds, with SHS closed and the comparator idle on OUT. Its feedback factor is read from the current injection, where the amplifier output and the loaded node are one net. benches/blocks/dac_groups.sp holds LOAD 0.3 V below VDD. All three decks take their supply from {vdd} and read nets and port currents only.
