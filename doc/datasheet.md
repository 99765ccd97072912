# kavcol datasheet

kavcol reads one pixel column. The pixel's source follower drives the column line PIX, which is coupled to the amplifier's gate G by Cin (four 0.5 pF MIM units). Cf (one unit) closes the loop from OUT back to G, so the closed-loop gain is -Cin/Cf = -4. RST shorts G to OUT while the pixel shows its reset level. When RST opens, the amplifier's offset and the pixel's reset level are stored on Cin, and the pixel's signal appears at OUT multiplied by -4. SHR and SHS sample OUT onto CR (node HR) and CS (node HS), 0.7 pF each, and the column ADC converts HS - HR. The amplifier, the gain capacitors and the trim DAC are laid out (layout/), and the benches simulate their extracted netlists.

![G, OUT, HR and HS through power-up, calibration and one read at tt](img/channel_tt.png)

## Ports

The analog channel is the hand-written composition `kavcol_channel` (spice/kavcol_channel.spice). The trim search logic is `kavcol_sar` (rtl/kavcol_sar.sv).

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| PIX | input | column line from the pixel source follower |
| IBIAS | input | bias current, 1 uA sunk from the pin by the chip's reference |
| VREF | input | reference from the replica column, driven through its output impedance |
| RST, CAL, SHR, SHS | input | switch controls, active high, logic levels from kit buffers |
| CMPCLK | input | comparator clock, rising edge decides |
| D0 to D5, HALF | input | trim code and half unit, from the logic |
| HR, HS | output | held reset and signal samples for the column ADC |
| Q | output | comparator decision, 1 when OUT was above VREF |

| Logic port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | power-on reset, active low |
| q | input | comparator decision |
| rst_in, shr_in, shs_in | input | read phases from the sensor's sequencer |
| d[5:0], half, cal, cmpclk, rst, shr, shs | output | channel controls, each through a sky130_fd_sc_hd__buf_2 |
| ready | output | calibration finished; the sensor must not read or step the pixel before it |

## Read cycle

A read cycle lasts 8 us. The CDS interval between the falling edges of SHR and SHS is 1.8 us.

| Phase | Start (us) | End (us) |
|---|---|---|
| RST closed, pixel shows its reset level | 0 | 1.0 |
| SHR samples the reset level | 1.2 | 2.2 |
| pixel step of up to 150 mV on PIX | 2.5 | |
| SHS samples the signal level | 2.5 | 4.0 |
| HR and HS held for the ADC | 4.0 | 8.0 |

## Calibration

After rst_n is released the logic holds RST closed at code 32 with HALF on for 10 us while the bias settles. It then turns HALF off and searches from D5 down. For each bit it closes RST and CAL for 0.5 us, so that OUT and G sit at VREF, opens RST for a 2 us integration while CAL holds G at VREF, clocks the comparator for one 100 ns cycle and keeps the bit if OUT stayed below VREF. OUT then ramps away from VREF at gm1 (Vreset - VREF) / C_OUT, which divides the comparator's offset by about 350. After the last bit HALF is turned on again, so the reset level lands within half an LSB of VREF. Calibration ends 26.2 us after reset release, with READY high, CAL open and the code held.

Until READY the logic owns RST and holds SHR and SHS low, whatever the sensor drives on rst_in, shr_in and shs_in. Afterwards the three phases pass through. The replica column runs at code 32 with HALF on.

| Step | Cycles at 10 MHz | RST | CAL | HALF | CMPCLK |
|---|---|---|---|---|---|
| power-up wait | 100 | 1 | 0 | 1 | 0 |
| trial reset | 5 | 1 | 1 | 0 | 0 |
| trial integration | 20 | 0 | 1 | 0 | 0 |
| compare | 1 | 0 | 1 | 0 | 1 |
| decide | 1 | 0 | 1 | 0 | 0 |
| done | | rst_in | 0 | 1 | 0 |

## Bias and trim

IBIAS is mirrored 1:8 into the load M3 from one copy of its unit, through an RC filter of about 0.75 us on VBP. The cascode gates track the process: VBPC from an M3 replica at half current in series with a dense diode, decoupled to VDD by 2 pF, which keeps M3 at least 114 mV above saturation at every corner, VBNC from an M1 replica at M1's current density plus a level shift. The DAC has 63 unit sources of about 71 nA in binary groups and a half unit, each steered to LOAD or to VSS, so it draws its full scale at every code. A higher code raises the reset level by about 0.36 mV per LSB at tt.

## Benches

Every bench is a plain ngspice deck in benches/, run by `signoff` at five corners: tt (1.8 V, 27 C), ss at 1.7 V and -20 C or 85 C, ff at 1.9 V and -20 C or 85 C. The pixel model (benches/pixel.inc) is an nfet_01v8 source follower (W 1 um, L 0.5 um) with a 4 uA column bias and 1.5 pF of line, on its own supply. The pixel step is sized at each corner from two replica followers so that PIX itself moves 152 mV, and no gain, function or settling figure is given when PIX moves less than 150 mV.

| Bench | What it runs | Figures |
|---|---|---|
| channel | replica column for VREF, supply ramp, power-up wait, calibration by the co-simulated logic while the sensor runs its read cycle, one read | cds_v, startup_us, supply_ua |
| step | read cycle at code 32 with HALF on | gain, settle_ns (on HS tracking with SHS closed) |
| loop | loop gain at OUT by double injection, gain-4 and reset configurations | pm_deg, pm_reset_deg |
| swing | 0.45 V ramp at PIX after a reset phase, gain-4 loop | above_reset_v where the incremental gain falls to 3.88 |
| noise | .noise at HS in the amplify phase with SHS closed | vn_uv, and bias_share_pct |
| range | reset level at codes 0, 32 and 63 with HALF on | span_mv, span_up_mv, span_down_mv |
| trim | command: the mismatch-free reset level as VREF, then each mismatch sample calibrated through the logic | error_mv, untrimmed_mv |

The noise figure is a .noise estimate, because ngspice has no periodic noise analysis. The output density at HS while SHS tracks is weighted by 2(1 - cos 2 pi f dt) with dt = 1.8 us and integrated, then divided by the gain from PIX to HS. The weight counts white noise twice, once for each sample, which includes the sampling switches' kT/C on CS. The reset switch's kT/C is common to both samples and cancels. The follower is replaced by its output resistance as a noiseless resistor, so the figure is the channel's own.

With RST and CAL open, G has no DC path. The loop and noise benches therefore bisect the RST gate level until the real switch measures 1.5 Gohm, measured with 1 pA injected at G, and print V(OUT) minus the reset level (`out_minus_reset_mv`). They give no figure when it exceeds 5 mV.
