# kavcol

kavcol is a column readout channel for CMOS image sensors in SKY130, offered as open IP. It takes the source-follower output of a pixel column, performs correlated double sampling with an inverting gain of 4, and holds the reset and signal samples for a column ADC. Its main figure is the input-referred noise at the pixel node. At power-up each channel calibrates itself: a 6-bit current DAC trims the amplifier's reset level to a reference from a replica column, so that column-to-column mismatch does not eat the output swing.

```
            Cin 2 pF          Cf 0.5 pF
 PIX ──┬────||────┬──────────||──────────┐
       │          G ──[RST]──────────────┤
   pixel column   ├──[CAL]── VREF        │
                  │                      │
                  └── kavcol_amp ────────┴── OUT ──[SHR]── HR ═ CR 0.5 pF ─→ ADC
                      ▲ LOAD                     ├─[SHS]── HS ═ CS 0.5 pF ─→ ADC
              kavcol_dac ◄── D[5:0] HALF         └──► kavcol_cmp ◄── VREF
              kavcol_bias ◄── IBIAS                        │ Q
                                                 trim search logic (rtl/)
```

The amplifier is a cascoded common-source stage with a cascoded PMOS load, sized by the gm/ID method (doc/sizing.md). During calibration it runs open loop as the comparator's integrating preamplifier, and a successive-approximation search in SystemVerilog sets the trim code. The datasheet (doc/datasheet.md) gives the ports, the timing and the operation.

## Results

<!-- results start -->
<!-- results end -->

Figures at every corner are in doc/results.md. Rows that are not met or not built yet are listed in signoff/pending with their reasons, and `signoff run` prints them.

## Using it

You build the netlists and the logic, then run the whole channel at the typical corner, with

```
make
make channel
```

`make channel` simulates power-up, the calibration through the co-simulated logic and one read of a 150 mV pixel step, and prints the held CDS output (`cds_v`), the start-up time and the supply current. `make test` runs the project's own tests and then `signoff run` on every configuration in signoff/. Further targets, outside CI: `make sizing` (the gm/ID sweep and the load choice) and `make r3` (the RST gate-level sensitivity of the loop and noise benches).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and its Icarus bridge (ivlng) | every bench, and the logic in co-simulation |
| Icarus Verilog 13 | the logic, its testbench and its co-simulation |
| xschem | netlists of the leaves |
| SKY130A PDK under `$PDK_ROOT` | device models, xschem symbols and the sky130_fd_sc_hd buffers |
| Python 3 with pytest and matplotlib | figure scripts, the sizing script and their tests |
| signoff | the project's sign-off command |

`signoff` is a tool that the project needs: `make test` calls `signoff run signoff/kavcol.toml`, which simulates every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand on the pending list, the run ends in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/src | block descriptions, one a leaf, from which tools/schgen.py types out the xschem schematics and symbols in xschem/ |
| spice | the channel composition and the logic interface, written by hand |
| rtl, tb | the trim search logic and its testbench |
| benches | the bench decks, the pixel model and the figure scripts |
| sizing | the gm/ID sweep and the load choice |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, sizing, design review, results and failures |
| tests | the project's tests, their cases and the planted faults |
