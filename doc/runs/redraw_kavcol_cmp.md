# StrongARM comparator redrawn

kavcol_cmp is drawn by hand in xschem/kavcol_cmp.sch, with wires, and stays a schematic. VDD runs along the top and VSS along the bottom. INP, INN and CLK enter from the left and Q leaves to the right. The clock inverter sits at the far left and drives CLKB up the left side and over the core to the four reset switches. The core is drawn symmetrically about the tail MT: the input pair MIP and MIN, the cross-coupled PMOS pair MLPP and MLPN, the cross-coupled NMOS pair MLNP and MLNN, and the reset switches MRDP, MROM, MRDN and MROP on the outside. OM and OP leave to the right through the output inverters (MOMP, MOMN and MOPP, MOPN) into the NAND latch, whose QB half (MBP1, MBP2, MBN1, MBN2) stands left of its Q half (MQP1, MQP2, MQN1, MQN2). The estimated wire load CW1 (5 fF) hangs on Q. Every device keeps the size of the generated schematic, and the reason for each size is written beside it.

| Port | Direction | Use |
|---|---|---|
| VDD | supply | tail, latch and inverter PMOS, n-wells |
| VSS | supply | reset switches, NMOS, substrate |
| INP | input | gate of MIP |
| INN | input | gate of MIN |
| CLK | input | high to decide, low to reset |
| Q | output | high when INP is above INN at the decision |

You build the netlist with `make build/kavcol_cmp.spice`. Its first line is `.subckt kavcol_cmp VDD VSS INP INN CLK Q`.

## Latch nodeset

With CLK low both inputs of the NAND latch are high, so the latch has three operating points and the DC solver found the metastable one. A code block in the schematic (`only_toplevel=false`) places `.nodeset v(Q)=0 v(QB)=1.7` inside the subcircuit, so every testbench that instantiates the comparator starts with Q low and QB high. ngspice expands the nodeset for each instance of the subcircuit.

An operating point of the comparator alone, CLK low and both inputs at 0.5 V, was run with the netlist before and after the change:

| Corner | Netlist | V(Q) (V) | V(QB) (V) | Supply current |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | generated | 0.779 | 0.779 | 16.3 uA |
| tt, 1.8 V, 27 C | drawn, with nodeset | 0.000 | 1.800 | 0.032 nA |
| ff, 1.9 V, 85 C | generated | 0.843 | 0.843 | 57.9 uA |
| ff, 1.9 V, 85 C | drawn, with nodeset | 0.000 | 1.900 | 0.31 nA |

The decision testbench repeats this check at every corner (`op_idle_na`, `op_q_v`).

## Comparison with the generated schematic

The new netlist was compared in netgen with the netlist built from the generated schematic of commit c12277d. netgen reads the kit's transistors as black boxes when their instance names begin with X, and then compares no sizes, so the X was removed from the transistor lines of both copies first:

```
sed 's/^XM/M/' build/kavcol_cmp.spice > new.spice
sed 's/^XM/M/' generated/kavcol_cmp.spice > ref.spice
netgen -batch lvs "new.spice kavcol_cmp" "ref.spice kavcol_cmp" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl comp.out
```

netgen reported `Circuits match uniquely` with no property error. Both sides have 26 devices (13 nfet_01v8, 5 pfet_01v8, 5 pfet_01v8_hvt, 2 pfet_01v8_lvt and the capacitor) and 17 nets, so W, L and nf agree device for device. To confirm that sizes are compared, W of MIN was set to 7 in a copy of the reference, and netgen then reported `Property errors were found` on that device. The nodeset line is the one intended difference between the netlists, and netgen does not read it.

## Block testbenches

The three testbenches in benches/blocks take models, temperature and the supply from signoff, so you run each at any corner with, for example, `signoff sim benches/blocks/kavcol_blocks.toml cmp_decision --corner ss_cold`. The clock reaches the comparators through a sky130_fd_sc_hd__buf_2, and every input is driven through 10 kohm with 0.6 pF.

| Testbench | What it runs | Figures |
|---|---|---|
| cmp_decision | seven decisions of ±1 mV after a -5 mV start, at 0.3, 0.5 and 0.7 V common mode | `delay_ns` (clock edge to Q, worst), `errors`, `static_na` (supply current 240 ns after the last decision, CLK low), `op_idle_na` and `op_q_v` (operating point) |
| cmp_inputs | three decisions at 1 mV, and a 20 mV ramp on INP while deciding and in reset | `kick_mv` (largest input disturbance), `kick_diff_mv` (its differential part), `recover_ns` (back within 0.1 mV), `cin_decided_ff`, `cin_reset_ff` |
| cmp_offset | INP - INN ramped from -40.5 to +40.5 mV at 1 mV per decision around 0.5 V | `offset_mv` (halfway between the last 0 and the first 1), `settled` |

A run is one mismatch sample, so cmp_offset gives the offset without mismatch by default and one sample for each seed under `--samples N`.

Results on the schematic netlists, worst over the three common-mode levels:

| Corner | delay_ns | static_na | op_idle_na | kick_mv | kick_diff_mv | recover_ns | cin_decided_ff |
|---|---|---|---|---|---|---|---|
| tt | 0.689 | 1.50 | 0.032 | 9.67 | 0.861 | 35.8 | 10.6 |
| ss_cold | 1.712 | 1.61 | 0.027 | 6.92 | 0.799 | 33.9 | 10.3 |
| ss_hot | 0.960 | 1.49 | 0.046 | 9.18 | 0.824 | 35.7 | 10.4 |
| ff_cold | 0.583 | 1.32 | 0.037 | 10.13 | 0.797 | 35.7 | 10.8 |
| ff_hot | 0.561 | 1.56 | 0.279 | 12.78 | 0.760 | 37.4 | 10.8 |
| ss_cold_rc_low | 1.712 | 1.61 | 0.027 | 6.92 | 0.799 | 33.9 | 10.3 |
| ff_hot_rc_high | 0.561 | 1.56 | 0.279 | 12.78 | 0.760 | 37.4 | 10.8 |

`errors` was 0 at every corner. The comparator holds no resistor or capacitor of the kit, so the crossings with the other RC corner give the figures of their process corner.

The offset was run at every corner without mismatch, and again with `--samples 20` (20 fixed seeds), for example `signoff sim benches/blocks/kavcol_blocks.toml cmp_offset --corner ff_hot --samples 20`. The resolution is 1 mV.

| Corner | Without mismatch (mV) | Least (mV) | Greatest (mV) | Sigma (mV) | 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.1 | -11.9 | 11.1 | 7.60 | 22.8 |
| ss_cold | 0.1 | -11.9 | 13.1 | 7.52 | 22.6 |
| ss_hot | 0.1 | -11.9 | 12.1 | 7.40 | 22.2 |
| ff_cold | -1.9 | -18.9 | 9.1 | 8.58 | 25.7 |
| ff_hot | 0.1 | -21.9 | 11.1 | 9.17 | 27.5 |
| ss_cold_rc_low | 0.1 | -11.9 | 13.1 | 7.52 | 22.6 |
| ff_hot_rc_high | 0.1 | -21.9 | 11.1 | 9.17 | 27.5 |

`settled` was 1 in every run. The 3-sigma offset stays below the 30 mV that the trim error row of the budgets (kavcol architecture, section Budgets) allows for the comparator, with the least margin at ff_hot. No row of the block configuration judges these figures yet.
