# Bias generator redrawn

The bias generator kavcol_bias is now a schematic drawn in xschem with wires (xschem/kavcol_bias.sch). VDD runs along the top and VSS along the bottom. IBIAS enters from the left and the four bias lines leave to the right. The groups stand side by side in this order: the reference diode with its VBP filter, the NMOS mirror, the DAC unit bias, the VBD start-up, the VBPC replica, the VBNC replica and the estimated wire loads. The regular groups are the instance arrays MNB[1:2], MNS[1:4] and MUD[1:28], and every device carries the reason for its size beside it. The sizes are those of the generated schematic. The block is not laid out, so it keeps its four wire-load capacitors CW1 to CW4.

## Ports

| Port | Direction | Net |
|---|---|---|
| VDD | inout | supply, PMOS sources and n-wells, top plate of CBPC |
| VSS | inout | ground, NMOS sources, substrate, resistor bodies |
| IBIAS | inout | 1 uA reference into the diode MD, gates of MPF and MPN |
| VBP | out | M3 gates, filtered by RF and CF |
| VBPC | out | M4 gate, diode MR4 decoupled by CBPC |
| VBNC | out | M2 gate, MPN into RN and MR1 |
| VBD | out | DAC unit gates, diode MUD[1:28] |

`make build/kavcol_bias.spice` writes `.subckt kavcol_bias VDD VSS IBIAS VBP VBPC VBNC VBD`.

## Comparison with the generated schematic

The new netlist was compared in netgen with the netlist of the generated schematic (ref.spice below). Netgen reads the kit's transistors as black boxes when their instance names begin with X, and then compares no sizes, so the comparison was run a second time with the X taken off the transistor lines of both copies.

```
netgen -batch lvs "ref.spice kavcol_bias" "build/kavcol_bias.spice kavcol_bias" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out
sed -E 's/^X(M[^ ]*)/\1/' ref.spice > ref_m.spice
sed -E 's/^X(M[^ ]*)/\1/' build/kavcol_bias.spice > new_m.spice
netgen -batch lvs "ref_m.spice kavcol_bias" "new_m.spice kavcol_bias" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare_m.out
```

Both runs ended in "Circuits match uniquely". In the second, netgen merged 31 parallel transistors on each side and compared 24 devices and 13 nets with no property error, so W, L and nf agree for every transistor. To confirm that sizes are compared, W of MR4 was changed from 0.42 to 0.5 um in a copy of new_m.spice, and netgen then reported a property error on MR4. The poly resistors and MIM capacitors stay black boxes in netgen, so their lines (RF, CF, CBPC, RN) and the wire loads CW1 to CW4 were compared as text and are identical.

## Testbench

benches/blocks/bias_channel.sp holds the channel at reset (RST closed as 5 kohm) with the bias generator on its own supply pin, the trim DAC and the amplifier. The code inputs are driven through sky130_fd_sc_hd__buf_2 cells. The deck carries no models, temperature or netlists of its own, so you run it at any corner with

```
signoff sim benches/blocks/kavcol_blocks.toml bias_channel --corner tt
```

The amplifier and the DAC may be simulated from their extracted layouts, so the deck reads only nets and port currents. The DAC unit current is the change of the current into LOAD from code 0 to code 63, with HALF on in both, divided by 63. The bias current is that of the generator's VDD pin less the 1 uA reference. The VBP noise is read at 10 kHz, 100 kHz and 1 MHz, first with the filter and then with RF shorted and CF removed. The second run alters devices inside kavcol_bias, so it needs the schematic of kavcol_bias, which is never extracted. The start-up times are measured after a 1 us supply ramp, to within 1 mV of the value at 40 us. Saturation margins are not printed here, because benches/op.sp gives them.

## Results

All figures are from the schematic netlists with estimated wire loads, at code 32 with HALF on.

| Corner | VBP (V) | VBPC (V) | VBNC (V) | VBD (V) | Reset level (V) | DAC unit (nA) | Bias current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.6177 | 0.3961 | 0.9801 | 0.7384 | 0.6224 | 71.65 | 4.553 |
| ss_cold | 0.4430 | 0.2473 | 1.0560 | 0.5537 | 0.6677 | 70.87 | 4.514 |
| ss_hot | 0.5862 | 0.2971 | 1.0145 | 0.7212 | 0.6042 | 71.75 | 4.544 |
| ff_cold | 0.6659 | 0.4939 | 0.9431 | 0.7739 | 0.6365 | 71.57 | 4.564 |
| ff_hot | 0.8099 | 0.5638 | 0.8971 | 0.9420 | 0.5728 | 72.38 | 4.589 |
| ss_cold_rc_low | 0.4430 | 0.2473 | 0.9591 | 0.5537 | 0.6685 | 70.87 | 4.515 |
| ff_hot_rc_high | 0.8099 | 0.5638 | 1.0074 | 0.9420 | 0.5719 | 72.38 | 4.589 |

VBP noise in nV/rtHz, with the filter and with the bare diode, and start-up times in us:

| Corner | 10 kHz | 100 kHz | 1 MHz | Bare, 10 kHz | Bare, 1 MHz | RF share, 10 kHz | VBP | VBD | Reset level |
|---|---|---|---|---|---|---|---|---|---|
| tt | 67.57 | 51.72 | 11.48 | 53.95 | 33.15 | 40.68 | 5.96 | 6.24 | 5.68 |
| ss_cold | 62.38 | 46.60 | 9.63 | 48.87 | 29.39 | 38.78 | 6.51 | 6.41 | 6.08 |
| ss_hot | 76.98 | 57.36 | 10.97 | 60.70 | 37.66 | 47.34 | 7.16 | 7.31 | 6.74 |
| ff_cold | 59.54 | 46.14 | 12.08 | 48.34 | 29.30 | 34.75 | 4.93 | 5.32 | 4.78 |
| ff_hot | 73.59 | 57.57 | 13.77 | 60.11 | 37.56 | 42.44 | 5.44 | 6.12 | 5.35 |
| ss_cold_rc_low | 59.30 | 45.74 | 12.20 | 48.87 | 29.43 | 33.60 | 4.85 | 5.31 | 4.72 |
| ff_hot_rc_high | 77.53 | 57.71 | 10.83 | 60.12 | 37.52 | 48.96 | 7.40 | 7.45 | 6.95 |

Every start-up ends within the 10 us power-up wait of the calibration. Note that below the filter's corner RF adds its own thermal noise (40.7 nV/rtHz at tt, the 4kTR of 100 kohm), so VBP is noisier with the filter than the bare diode at 10 kHz and 100 kHz, and of the three frequencies it is quieter only at 1 MHz.

The deck was run once at each of the seven corners of benches/blocks/kavcol_blocks.toml. Mismatch was not simulated, and no supply or temperature crossings beyond those corners were run.
