# Gain capacitors, redrawn and laid out

kavcol_caps holds the channel's gain capacitors, built from one 0.5 pF MIM unit (sky130_fd_pr__cap_mim_m3_1, W = L = 15.66 um). Cin is four units from G to PIX, Cf is one unit from G to OUT, which sets the gain to -Cin/Cf = -4, and four dummies complete a 3 × 3 array. The top plates of Cin and Cf are on G, and both plates of every dummy are on VSS.

| Port | Connects to |
|---|---|
| PIX | bottom plates of the four Cin units |
| G | top plates of Cin and Cf |
| OUT | bottom plate of Cf |
| VSS | both plates of the four dummies |

## Schematic

xschem/kavcol_caps.sch is drawn with wires, PIX on the left, OUT on the right and VSS at the bottom. Cin is the instance array CIN[1:4], the dummies are CD[1:4], and each device has the reason for its size beside it. The three estimated wire loads (CW1 to CW3) are gone, because the extracted layout now carries the wiring. You netlist it with `make build/kavcol_caps.spice`, which gives `.subckt kavcol_caps PIX G OUT VSS`.

The new netlist was compared with the previous one, with the CW1 to CW3 lines taken out of a copy of the latter:

```
grep -v '^CW[123] ' kavcol_caps.spice > ref_no_wireload.spice
netgen -batch lvs "build/kavcol_caps.spice kavcol_caps" "ref_no_wireload.spice kavcol_caps" \
    $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl compare.out
```

netgen reported `Circuits match uniquely`: 9 MIM devices and 4 nets on both sides, with equal W and L. Only the instance names differ (XCIN[1] in place of XCIN_1).

## Layout

layout/kavcol_caps.tcl draws the unit once with the kit's generator (sky130::sky130_fd_pr__cap_mim_m3_1_draw) and places it nine times at a 20 um pitch. Cf is at the centre, the Cin units are at the four edge-centres and the dummies at the corners. The unit side is the variable `unit` at the top of the script, and the pitch follows from it. You build the GDS with `make build/layout/kavcol_caps.gds`.

Every outer unit is turned so that its bottom-plate contact faces the rim, and the array looks the same after a quarter turn. The four Cin units therefore see the same neighbours and the same wiring. Only Cf breaks the symmetry, with its contact to the east. The routing is as follows:
- G joins the five top plates with a metal5 cross that ends at the centre of each Cin unit.
- PIX is a metal5 ring around the array, reached from each Cin contact through a metal4 stub.
- VSS is a metal4 ring outside it, reached from each dummy through a metal4 stub. A short metal4 strap ties each dummy's top plate to its bottom plate.
- OUT leaves the Cf contact on metal2 and runs down between the units to the bottom edge.

Every port is labelled on its metal in the top cell. The cell measures 68.2 × 70.2 um (4788 um²).

![kavcol_caps layout](../img/kavcol_caps_layout.png)

The picture comes from `python3 tools/layout_png.py build/layout/kavcol_caps.gds doc/img/kavcol_caps_layout.png`.

## Sign-off

signoff/kavcol_caps.toml is of kind analog at the channel's five corners. Its row holds Cin/Cf, measured from G by benches/blocks/caps_unit.sp, within 1 % of 4. The specification allows 3 % on the closed-loop gain, and the amplifier's finite gain takes the rest. `signoff run signoff/kavcol_caps.toml` ended in `SIGNOFF PASS kavcol_caps: 5 passed`, with no DRC error in Magic's full rules or the KLayout deck, and LVS matched on 9 devices and 4 ports.

| Corner | Cin (pF) | Cf (pF) | Cin/Cf |
|---|---|---|---|
| tt | 2.0901 | 0.52360 | 3.9919 |
| ss_cold | 2.3470 | 0.58781 | 3.9927 |
| ss_hot | 2.3470 | 0.58781 | 3.9927 |
| ff_cold | 1.8489 | 0.46328 | 3.9908 |
| ff_hot | 1.8489 | 0.46328 | 3.9908 |

The figures are from the extracted layout. On the schematic the ratio is 4.000 (Cin 1.9996 pF, Cf 0.49991 pF at tt). Magic adds about 22.6 fF of plate-edge capacitance from G to the bottom plate of every unit, so Cin grows by 4.5 %, Cf by 4.7 %, and their ratio keeps within 0.2 % of 4. Cf carries another 1.1 fF to G where the G cross passes over its contact and the OUT wire. Note that the larger Cin also loads G in the channel.

Two crossings were run with `signoff sim`: ff_hot at vdd = 1.7 V gave 3.9908 and ss_cold at vdd = 1.9 V gave 3.9927, the same as their corners.

## Planted layout fault

tests/faults/cf_unit_large.patch draws the centre Cf unit with its side scaled by √1.2, so that it has 20 % more area. It was applied with `patch -p1` to a copy of the project, which was then built and checked with `signoff extract` and `signoff run`:

| Check | Unit drawn right | Cf unit 20 % large |
|---|---|---|
| LVS, Cf area (um²) | 245.24 | 294.12, mismatch |
| Extracted Cf at tt (pF) | 0.52360 | 0.62693 |
| Cin/Cf, every corner | 3.9908 to 3.9927, met | 3.3298 to 3.3380, not met |

Cf grows by 19.7 %. DRC fails as well next to the larger unit (via2 to MIM spacing under the OUT via, and metal4 spacing). `signoff extract` writes no netlist when LVS fails, so the extracted figures come from the netlist of the `signoff run`. No [[fault]] entry names the patch.
