# MIMET datasheet

MIMET is a 16 Gb/s NRZ transmitter slice on the ASAP7 PDK at 0.70 V. It takes eight bits at 2 GHz from the logic, serializes them with an 8:4 retimer and a quarter-rate 4:1 mux, and drives the pads through a two-tap SST driver whose supply VDRV is regulated from a bench reference. A replica of the driver legs, trimmed against a bench 50-ohm resistor by a StrongARM comparator, sets the impedance of every leg. No analog block is laid out. Transistor figures come from the schematic (transistors in ngspice, ideal resistors and capacitors spread over corners, 0.15 fF on every local net), the link model's from the model, and the logic's timing from its routed layout. Each section says which, and names the run that made its figures.

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors | Capacitors | vref, rcal |
|---|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | nominal | nominal | nominal |
| ss | slow | 0.665 V | 105 C | +15% | +10% | vref 1% low, rcal 1% high |
| ff | fast | 0.735 V | -5 C | -15% | -10% | vref 1% high, rcal 1% low |

## Ports of `tx_slice`

| Port | Direction | Description |
|---|---|---|
| d[7:0] | in | data from the 16:8 stage, launched on the rising edge of ck2, bit 0 sent first |
| ck2, ck2b | in | 2 GHz clock and its complement |
| ck4_0, ck4_90, ck4_180, ck4_270 | in | 4 GHz phases |
| pu_code[6:0], pd_code[6:0] | in | leg trim, binary, a higher code gives a lower resistance |
| cmp_trim[6:0] | in | comparator offset trim, offset binary, 64 is zero |
| post_code[13:0] | in | thermometer code of the half slices on the post tap (post0 .. post13) |
| idle | in | 1: driver high-impedance, mux clocks held, dummy load on VDRV |
| cal_en, cal_sel[2:0], cal_clk | in | replica and comparator enable, chain and input select, strobe |
| cal_out | out | comparator decision |
| vref | in | reference, 0.45 V with 1% tolerance |
| rcal | in | external 50-ohm resistor to vss, 1% tolerance |
| txp, txn | out | pads, 150 fF with ESD clamps |
| vdd, vss | supply | 0.70 V |

The ports and signal conventions of every block are given in MIMET blocks and ports.

## Interface requirements

The figures below hold at tt, ss and ff unless a row gives a corner, and each load is the worst of the three. They come from the `pins` bench (schematic, the whole `tx_slice` with the tt codes at every corner, run while designing at commit 092f655) and from the conditions under which every other result on this page was simulated. That run predates the larger ck2 drivers of the clock buffer, the mux output buffer, the two-fin predriver input and the larger code buffers, and the bench has not been run again since, so the loads of the clock, post and code pins may have moved. A condition marked as assumed has no tolerance bench behind it.

| Item | Requirement or figure |
|---|---|
| far-end termination | 100 ohm differential with the common mode left open, or AC coupled. A termination to ground or to a common mode other than VDRV/2 lies outside every result. |
| output common mode | VDRV/2 with either data value: 224.6, 221.8 and 228.5 mV at tt, ss and ff. A 50-ohm termination to ground on each pad pulls it to 99 to 123 mV and moves the legs off their trimmed operating point. |
| pads in idle | high impedance |
| d[7:0] input load | at most 0.27 fF a pin (charge of a real edge) |
| ck2, ck2b input load | at most 0.41 fF |
| ck4_0 to ck4_270 input load | at most 0.69 fF |
| pu_code[k], pd_code[k] input load | 0.43 and 0.22 fF a bit, every bit alike, because the binary weight sits behind the code buffers |
| post_code[k] input load | 0.98 fF a bit |
| cmp_trim[k] input load | 0.108 fF × 2^k, 6.9 fF for bit 6 |
| idle input load | 55 fF |
| cal_en, cal_sel0, cal_clk input load | 0.90, 0.79 and 0.41 fF |
| clock and data levels | rail to rail, 0 to vdd |
| clock and data edges (assumed) | 15 ps linear edges (12 ps from 10 to 90%) through 50 ohm. Slower edges are not characterised. |
| clock duty cycle (assumed) | 50% at vdd/2 at the pins. The clock buffer keeps it within 0.16% (bench `clock`). |
| spacing of the four ck4 phases (assumed) | 62.5 ps at the pins. The buffers add at most 0.40 ps of skew (bench `clock`). |
| ck2 against ck4 | ck2 rises 143.5 ps after ck4_0 at the pins. The `mux` bench moves the stream edges, not ck2, by ±20 ps at every corner. With ck2 itself 20 ps late the mux makes bit errors at ss (a case run outside the project's benches). ck2b is the complement of ck2 (assumed). |
| d arrival | 2.5 to 250 ps after the ck2 rising edge at the pins (Timing of d) |
| clock jitter | none is applied in any transistor bench. The link model's error-rate estimate assumes 0.5 ps rms of random jitter and 1.0 mV rms of noise at the far end. |
| idle power, clocks running | 1.75, 1.41 and 2.21 mW at tt, ss and ff (2.50, 2.11 and 3.00 mA from vdd) |
| idle power, clocks stopped | 1.74, 1.40 and 2.20 mW |

Idle power is mostly the regulator feeding its dummy load, which draws the driver's mean current so that VDRV barely steps at idle exit. The clocks add 6 to 7 uA. For comparison, the slice draws 2.6 mW at tt with data held and the clocks stopped, and 4.1 mW sending PRBS7 (Power). The `idle` pin and the high bits of `cmp_trim` are the heaviest loads on the logic's outputs.

## Ports of `mimet_logic`

| Port | Direction | Description |
|---|---|---|
| clk | in | 1 GHz word clock, the clock of every register outside the 16:8 output |
| ck2 | in | 2 GHz clock of the 16:8 output, rising with every rising edge of clk |
| rst_n | in | reset, active low, taken on clk |
| word[15:0] | in | external word, taken on every rising edge of clk and sent when the PRBS source is off |
| rx_word[15:0], rx_valid | in | word for the PRBS checker when loopback is off, taken on every clk edge with rx_valid high |
| reg_addr[4:0], reg_write, reg_wdata[15:0] | in | register port, written on the rising edge of clk |
| reg_rdata[15:0] | out | register at reg_addr, one cycle after the address |
| cal_busy, cal_valid, cal_fail | out | sequence running, codes valid, calibration failed |
| d[7:0] | out | data to the retimer, launched on the rising edge of ck2 |
| pu_code[6:0], pd_code[6:0] | out | leg trim codes, 64 after reset |
| cmp_trim[6:0] | out | comparator offset trim, 64 after reset |
| post_code[13:0] | out | thermometer code of the half slices on the post tap |
| idle | out | 1 while cal_valid is low or the idle bit is set |
| cal_en, cal_sel[2:0], cal_clk | out | replica and comparator enable, chain and input select, strobe |
| cal_out | in | comparator decision, read through two flops |

## Registers

Addresses are word addresses on `reg_addr`. Fields not listed read 0. A write of CONTROL writes every field of it, so a write that starts a calibration must carry the idle, PRBS, order and loopback settings that are wanted. Access is read-write (RW), read-only (RO) or self-clearing (SC: a write of 1 acts once, and the field reads 0).

| Address | Register | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | [0] start | SC | 0 | write 1 to start a calibration |
| | | [1] idle | RW | 0 | hold the driver idle |
| | | [2] prbs | RW | 1 | 1 sends the PRBS, 0 sends `word` |
| | | [4:3] order | RW | 0 | 0 PRBS7, 1 PRBS9, 2 PRBS15, 3 PRBS31 (generator and checker) |
| | | [5] loopback | RW | 0 | the checker takes the sent word |
| | | [6] inject | SC | 0 | write 1 to flip bit 0 of the next word |
| | | [7] clear | SC | 0 | write 1 to clear the checker |
| 0x01 | POST | [3:0] post | RW | 0 | post code 0 to 14, 15 acts as 14; write the trained code (see Start sequence) |
| 0x02 | STATUS | [0] busy, [1] valid, [2] fail | RO | 0 | calibration state |
| | | [3] locked | RO | 0 | PRBS checker locked |
| | | [7:4] cause | RO | 0 | cause code of the last failure |
| | | [11:8] step | RO | 0 | sequencer step: 0 ready, 1 settling, 2 and 3 offset trim, 4 and 5 VDRV check, 6 and 7 pull-up, 8 and 9 pull-down, 10 chain off, 11 done, 12 failed |
| 0x03 | CMP_TRIM | [6:0] | RO | 64 | comparator trim in use |
| 0x04 | PU_CODE | [6:0] | RO | 64 | pull-up code in use |
| 0x05 | PD_CODE | [6:0] | RO | 64 | pull-down code in use |
| 0x06 | TRIM_HALVES | [6:0] straight, [14:8] swapped | RO | 0 | trip codes of the offset trim |
| 0x07 | PU_HALVES | [6:0] straight, [14:8] swapped | RO | 0 | trip codes of the pull-up |
| 0x08 | PD_HALVES | [6:0] straight, [14:8] swapped | RO | 0 | trip codes of the pull-down |
| 0x09 | PRBS_ERRORS | [15:0] | RO | 0 | checker error count, cleared by CONTROL[7] |
| 0x0a | SETTLE_START | [15:0] | RW | 128 | clocks of settling after cal_en rises |
| 0x0b | SETTLE_STROBE | [15:0] | RW | 16 | clocks between a change of code or select and the next strobe, at least 16 |
| 0x0c | TIMEOUT_SETTLE | [15:0] | RW | 256 | time-out of the settling wait, in clocks |
| 0x0d | TIMEOUT_TRIM | [15:0] | RW | 512 | time-out of the offset trim |
| 0x0e | TIMEOUT_VDRV | [15:0] | RW | 128 | time-out of the VDRV check |
| 0x0f | TIMEOUT_PU | [15:0] | RW | 512 | time-out of the pull-up search |
| 0x10 | TIMEOUT_PD | [15:0] | RW | 512 | time-out of the pull-down search |
| 0x11 | SEARCH | [6:0] halves | RW | 16 | largest allowed difference of straight and swapped trip codes |
| | | [10:8] window | RW | 6 | the swapped search covers 2^window codes |

A trip code reads 0 when its search never decided 1, because code 0 can never be the first code decided 1.

A calibration that fails records one of the causes below in STATUS.

| Cause | Meaning |
|---|---|
| 0 | no failure |
| 1 | settling wait timed out |
| 2 | offset trim timed out |
| 3 | offset trim ended at an end of its range or window |
| 4 | offset trim halves too far apart |
| 5 | VDRV check timed out |
| 6 | VDRV below vdd/2 (vref open) |
| 7 | VDRV above 13·vdd/16 (vref at vdd) |
| 8 | pull-up search timed out |
| 9 | pull-up search ended at an end (rcal open) |
| 10 | pull-up halves too far apart |
| 11 | pull-down search timed out |
| 12 | pull-down search ended at an end |
| 13 | pull-down halves too far apart |
| 14 | sequencer state illegal (an upset); the sequence stops with the codes kept and none valid |

## Timing of d

The data d[7:0] must arrive at the pins between the limits below, measured from the 50% point of the ck2 rising edge at the pins to the 50% point of d, so the clock buffer delay lies inside the window. The early limit is set by the straight path: the next word's d[i] must not pass the hold stage of the selector before the buffered ck2 has shut its first input. The latch that keeps d[i+4] has a longer hold stage and closes first. The late limit is set by d[i], which passes from the ck2 falling edge through the selector to the mux flops. The limits were found by the `retimer` bench with `clkbuf` and the slice's wire loads in the clock path and the real mux flops as stream loads, resolved to 2.5 ps (bench `retimer` under `signoff sim` at commit 07b1c8d, schematic, runs while designing).

| Corner | Earliest arrival | Latest arrival |
|---|---|---|
| tt | -5.0 ps | 260.0 ps |
| ss | -7.5 ps | 265.0 ps |
| ff | -2.5 ps | 257.5 ps |

With every wire load doubled the limits are -10.0 and 257.5 ps at ss and -5.0 and 260.0 ps at ff. The logic must deliver d inside 0 to 250 ps after the ck2 rising edge at the pins at every corner, clock trees included. The lane launches d at 60 ps at tt, at 250 ps at ss and at 0 ps at ff. At commit 07b1c8d the lane at ff got 0 of 127 bits wrong with d at 0 ps, nominal and with doubled wires, and the lane at ss with doubled wires 0 of 127 with d at 250 ps (schematic, runs while designing).

The routed logic delivers d between 88.25 ps after the ck2 edge at the fast corner and 213.26 ps at the slow corner, 5% derate and clock tree included, inside the window by 88 ps and 36 ps (bench `flow` in the CI sign-off run of commit f167ea7, routed layout with parasitics extracted by the flow, the kit's slow library at 0.63 V and 100 C and fast library at 0.77 V and 0 C). The constraints and the flow are described in the logic's block reference.

## Clock phases

The stream edges must fall 31.25 ps after the ck180 sampling edge, midway to the ck270 one. The bench phases were set once at tt: ck2 rises 143.5 ps after a ck4_0 rising edge at the pins, from the clock buffer delay (equal on all six paths within 0.5 ps) and the retimer's 12.7 ps from ck2 to a stream. The selector of commit 07b1c8d takes about 11 ps at tt, so the streams change about 2 ps before that point. The `mux` bench passes with the stream edge moved by -20 and +20 ps at every corner.

## Start sequence

Reset starts nothing. After reset the codes are 64, POST is 0, `cal_valid` is low and the pads are idle, and they stay so until the host starts a calibration. The host does the following:

1. Holds `rst_n` low for at least two rising edges of `clk`, with `clk` and `ck2` running.
2. Releases `rst_n` and waits two `clk` cycles, because `rst_n` is registered once and a write on the first edge is lost.
3. Writes SETTLE_START, SETTLE_STROBE, the time-outs and SEARCH if their reset values are not wanted. Each time-out must be at least as long as its step.
4. Writes CONTROL with bit 0 set and the other fields as wanted (0x0005 starts a calibration and keeps the PRBS on, while 0x0001 would select `word`).
5. Waits for `cal_busy` low with `cal_valid` or `cal_fail` high. The pins change on the first `clk` edge after the write and STATUS on the second.
6. Writes POST with the trained post code (8 at tt, ss and ff, 9 at ss with every wire load doubled, see Lane), because POST resets to 0.

With the reset values, `cal_valid` rises exactly SETTLE_START + 41·(SETTLE_STROBE + 7) + 21 clocks after the CONTROL write, 1092 clocks of the 1 GHz word clock (1.092 us), on any chain that calibrates. A failing calibration raises `cal_fail` no later. The `logic` bench holds both: reset alone leaves `cal_busy` and `cal_valid` low for 4000 clocks, more than the 1920 clocks of all five time-outs together, and the write raises `cal_valid` after 1092 clocks, each step checked at the pins.

## Calibration

When started, the logic enables the regulator with the driver idle, waits SETTLE_START clocks, trims the comparator's offset on two divider taps 0.9 mV apart in both orders, checks VDRV against the window vdd/2 to 13·vdd/16, trims the pull-up against rcal and the pull-down against the trimmed pull-up, each straight and then swapped in a 64-code window, and then switches the replica and comparator off. A full calibration is 41 strobes. SETTLE_STROBE must stay at 16 or more, because the chain's VDRV/2 reference needs that long to follow a large code step (the strobe bench's block reference). Halves more than 16 codes apart, a search that ends at a range or window end, a VDRV outside the window, every time-out and an illegal sequencer state end in FAIL, with `cal_fail` raised, a cause code and no code marked valid. Idle keeps every code, and leaving idle does not recalibrate. The registers and cause codes are given in the logic's block reference.

| Figure | tt | ss | ff |
|---|---|---|---|
| codes cmp_trim, pu, pd found by the logic on the chain model | 64, 58, 57 | 64, 95, 87 | 64, 30, 31 |
| legs at those codes on the joined transistor chain | 49.78, 49.68 ohm | 50.40, 50.81 ohm | 49.19, 49.07 ohm |
| VDRV with the replica chain on | 449.0 mV | 444.0 mV | 455.2 mV |

Codes and legs are from bench `cal` in the CI sign-off run of commit 8823cc7 (schematic). With vref open, VDRV stays under 80 mV, and with vref tied to vdd it is 560 mV at ss under the 5.6 mA calibration load (661 mV unloaded), so both fail the window (bench `regulator` at ss, schematic).

## Idle entry and exit

`idle` follows the idle bit (CONTROL[1]) one `clk` cycle after the write that changes it, and it is also high while `cal_valid` is low. In idle the predrivers hold both data switches of every half slice off, so the pads are high impedance, the clock buffer holds the mux clocks, and a dummy load on VDRV draws the driver's mean current with de-emphasis off (2.27 mA at tt), so the regulator's load barely steps at exit. Codes, post code and `cal_valid` are kept, and leaving idle starts no calibration. Idle exit into repeated bits at k = 14, the largest load step, leaves VDRV inside its 2% band (see Regulator and pad).

## Lane

PRBS7 from the d pins through the whole slice, the pads with ESD, the 6-dB three-lane channel and the far-end pads into 100 ohm, with both aggressors switching (bench drivers at VDRV swing with 45-ohm legs and 20 ps edges, PRBS15 with their own seeds, at the delay that the link model found worst for eye height). Other aggressor delays give a narrower eye: at ss the forced lanes at 0.1875 and 0.9375 UI read narrower widths than the trained one (link model reference, Margin scans at ss). The codes come from the logic on the corner's chain model and the post code from the link model's training. A run simulates 152 bits and compares 127 after a lead-in of 16. The error count of such a run proves no low error rate.

Figures are from the CI sign-off run of commit 8823cc7 (`signoff run signoff/mimet.toml`, bench `lane`, schematic, with the model's figures marked).

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| pull-up and pull-down codes | 58, 57 | 95, 87 | 30, 31 | 57, 56 | 95, 87 | 29, 30 |
| post code, delay of each aggressor (model) | 8, 0.6875 UI | 8, 0.6875 UI | 8, 0.6875 UI | 8, 0.6875 UI | 9, 0.625 UI | 8, 0.6875 UI |
| bit errors in 127 bits | 0 | 0 | 0 | 0 | 0 | 0 |
| far-end eye height | 170.69 mV | 166.44 mV | 175.21 mV | 168.84 mV | 148.55 mV | 173.11 mV |
| far-end eye width, read at the trained aggressor delay | 0.938 UI | 0.922 UI | 0.922 UI | 0.922 UI | 0.891 UI | 0.938 UI |
| model eye on the same bits, error (model) | 163.9 mV, 4.00% | 158.4 mV, 4.81% | 169.4 mV, 3.32% | 159.4 mV, 5.62% | 164.0 mV, 10.41% | 164.9 mV, 4.72% |
| energy per bit | 0.255 pJ | 0.230 pJ | 0.290 pJ | 0.274 pJ | 0.253 pJ | 0.310 pJ |
| VDRV | 449.9 mV | 444.8 mV | 456.4 mV | 449.9 mV | 444.6 mV | 456.3 mV |
| latency, d pins to far-end sample | 11 UI | 12 UI | 11 UI | 12 UI | 12 UI | 11 UI |

At ss the lane also runs at post code 4 (eye 160.76 mV, model 173.25 mV, 7.77% apart) and with both aggressors 0.25 UI from their trained delays (eye 196.05 mV, model 200.54 mV, 2.29% apart), in the same run.

## Link model

The model takes its terms from block decks at the corner being judged: tx_slice driven from the d pins into 50 ohm from each pad to a held VDRV/2, with a rising and a falling edge leaving each of the four mux phases at post codes 0 and 14, the driver's output impedance and output noise at each held data state, and the 12-port network of the ladder that the lane simulates, terminated with the lane's own loads. It trains the post code and each aggressor's delay on the worst-case (peak-distortion) eye, and gives three eyes at the trained point: the worst-case eye, a statistical eye, and the eye of one period of PRBS15 with PRBS15 aggressors read by the lane's own eye code. The statistical eye and its error rates assume 1.0 mV rms of noise at the sampler (the driver's own, 0.18 mV at ss, from `.noise`, and a stated receiver noise) and 0.5 ps rms of random jitter, because ngspice's devices make no noise in a transient; they are estimates, and rates below 1e-16 are not resolved. The eye width with mismatch adds, at ss, the per-phase timing errors of the worst of 20 serializer mismatch seeds at tt (seed 8: -0.37, +1.35, -1.36 and +0.38 ps, from `make serializer` at commit 631d65c, outside CI). Figures are from bench `model` in the same CI run (model, built on schematic block decks).

| Figure | tt | ss | ff |
|---|---|---|---|
| post code, delay of each aggressor | 8, 0.6875 UI | 8, 0.6875 UI | 8, 0.6875 UI |
| worst-case eye height, width | 115.79 mV, 0.839 UI | 111.09 mV, 0.830 UI | 120.70 mV, 0.845 UI |
| statistical eye at 1e-12, height, width | 119.90 mV, 0.791 UI | 114.91 mV, 0.778 UI | 124.94 mV, 0.793 UI |
| the same width with the serializer's phase errors |  | 0.738 UI |  |
| PRBS15 eye height, width | 139.92 mV, 0.875 UI | 130.86 mV, 0.891 UI | 144.98 mV, 0.891 UI |
| estimated error rate, log10, at the best phase and level | below -16 | below -16 | below -16 |
| noise at the sampler, the driver's share | 1.017, 0.183 mV | 1.016, 0.180 mV | 1.015, 0.174 mV |

## Driver

The driver is 48 half slices a side. Both legs of a half slice share one trim network on the pad side, a base finger and seven binary fingers each with a PMOS and an NMOS code switch, and the data switches connect its common node to VDRV or vss. Figures are from bench `drv` in the same CI run, schematic.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| legs after trim, lowest and highest | 49.71, 49.73 ohm | 50.34, 51.10 ohm | 49.07, 49.13 ohm | 45 to 55 ohm |
| differential return loss to 8 GHz | 10.15 dB | 10.10 dB | 10.05 dB | at least 8 dB |
| the same, every wire load doubled | 9.98 dB | 9.87 dB | 9.72 dB | at least 8 dB |
| de-emphasis at k = 0 and k = 14 | 0.00, 7.61 dB | 0.00, 7.62 dB | 0.00, 7.62 dB | at most 0.1, at least 6 dB |
| largest de-emphasis step (k = 13 to 14) | 0.83 dB | 0.83 dB | 0.83 dB | at most 1.5 dB |
| launched swing, de-emphasis off | 0.4525 Vppd | 0.4436 Vppd | 0.4617 Vppd | at least 0.35 Vppd, within 10% of tt |

With k half slices on the post tap the settled de-emphasis is close to 20·log10(48/(48-2k)), 6.03 dB at k = 12 at tt.

## Regulator and pad

VDRV follows vref through an error amplifier with an NMOS input pair and a 1:50 PMOS pass mirror, with 200 pF of decoupling, a 0.1 mA bleed and an idle dummy load. Bench `reg` (real regulator and driver, idle exit at k = 14 into repeated bits and PRBS7) is from the same CI run. The block benches `regulator` and `pad` were run at each corner with `signoff sim` while designing.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| VDRV settling after idle exit (2% band), nominal and doubled wires | 0, 0 ns | 0, 0 ns | 0, 0 ns | `reg` |
| largest VDRV excursion after idle exit | 1.81 mV | 3.63 mV | 1.19 mV | `reg` |
| VDRV ripple under PRBS7 | 0.76 mV | 0.76 mV | 0.80 mV | `reg` |
| driver current on repeated bits at k = 14 | 4.09 mA | 3.99 mA | 4.25 mA | `reg` |
| VDRV with vref open | 35 mV | 79 mV | 34 mV | `regulator` |
| VDRV with vref at vdd, unloaded | 696 mV | 661 mV | 732 mV | `regulator` |
| whole pad node, worst of the two data states | 283 fF | 293 fF | 273 fF | `pad` |

VDRV never leaves the 2% band after idle exit, so the settling time reads 0 ns.

## Margins with every wire load doubled

On this kit no analog block is laid out, so every wire load doubled stands in for layout. The table sets each figure of the CI sign-off run of commit 8823cc7 with doubled wires beside its nominal one, from the benches named in each row (schematic). The codes are those of the lane, each found by the logic on that bench's own chain model at the same corner and wire scale, and the headroom of a code is its distance to the nearer end of its range, 0 or 127. The table was written by `python3 -m mimet.datasheet` from that run's values of the rows and the bench logs beside them.

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| far-end eye height (lane) | 170.69 mV | 166.44 mV | 175.21 mV | 168.84 mV | 148.55 mV | 173.11 mV |
| far-end eye width at the trained aggressor delay (lane) | 0.9375 UI | 0.9219 UI | 0.9219 UI | 0.9219 UI | 0.8906 UI | 0.9375 UI |
| launched swing (drv) | 0.4525 Vppd | 0.4436 Vppd | 0.4617 Vppd | 0.4511 Vppd | 0.4436 Vppd | 0.4601 Vppd |
| return loss to 8 GHz (drv) | 10.1486 dB | 10.1011 dB | 10.0518 dB | 9.9757 dB | 9.873 dB | 9.7155 dB |
| VDRV settling after idle exit (reg) | 0.0 ns | 0.0 ns | 0.0 ns | 0.0 ns | 0.0 ns | 0.0 ns |
| energy per bit (lane) | 0.2548 pJ/bit | 0.2300 pJ/bit | 0.2896 pJ/bit | 0.2744 pJ/bit | 0.2533 pJ/bit | 0.3097 pJ/bit |
| pull-up code pu | 58 | 95 | 30 | 57 | 95 | 29 |
| headroom of pu_code | 58 above 0 | 32 below 127 | 30 above 0 | 57 above 0 | 32 below 127 | 29 above 0 |
| pull-down code pd | 57 | 87 | 31 | 56 | 87 | 30 |
| headroom of pd_code | 57 above 0 | 40 below 127 | 31 above 0 | 56 above 0 | 40 below 127 | 30 above 0 |
| comparator trim cmp_trim | 64 | 64 | 64 | 64 | 64 | 64 |
| headroom of cmp_trim | 63 below 127 | 63 below 127 | 63 below 127 | 63 below 127 | 63 below 127 | 63 below 127 |

The least headroom is 29 codes, for the pull-up code at ff with doubled wires, and the pull-up code at ss keeps 32 codes below the top. The margin scans at ss set the model's eye against post code and aggressor delay beside the lane's transistor points (the link model's block reference, Margin scans at ss).

![eye against post code at ss, model and lane](img/margin_post_ss.png)

![eye against aggressor delay at ss, model and lane](img/margin_delay_ss.png)

## Mismatch

Bench `mismatch` draws a 15 mV sigma threshold offset for every transistor through the BSIM-CMG instance parameter `delvtrand`, over 20 fixed seeds at tt. Each seed characterises its own trim chain, the logic calibrates on that model in Icarus, and the seed's own driver, regulator and pads are then measured at the codes found. Every slice and predriver is its own instance with its own draws, and a transistor drawn with a multiplier gets one draw for its parallel devices, which overstates their spread. Figures are from the CI sign-off run of commit 8823cc7 (schematic). The method and every seed are given in the mismatch bench's reference.

| Figure | Lowest (seed) | Highest (seed) | Sigma | Specification |
|---|---|---|---|---|
| samples with a calibration ended in DONE | 20 of 20 | | | at least 20 |
| leg after trim, 4 legs a sample | 49.27 ohm (12) | 50.35 ohm (16) | 0.22 ohm | 45 to 55 ohm |
| launched swing, de-emphasis off | 0.4267 Vppd (13) | 0.4891 Vppd (11) | 0.0158 Vppd | at least 0.35 Vppd |
| comparator offset before trim | -46.1 mV (10) | +25.2 mV (4) | 19.2 mV | |
| comparator trim code | 49 (4) | 90 (10) | 11.0 | |
| pull-up code | 55 (2) | 61 (13) | 1.6 | |
| pull-down code | 55 (4) | 57 (1) | 0.75 | |
| VDRV error against the nominal 449.0 mV | -25.3 mV (13) | +36.6 mV (11) | 15.4 mV | |

Every code keeps at least 37 codes to either end of its range (the comparator trim of seed 10). The lowest swing belongs to the seed with the lowest VDRV, because the swing follows VDRV while the legs are trimmed to rcal. With VDRV near 387 mV at ss, below 3 sigma of this regulator offset and with vref 1% low, the logic still finds codes inside the range and the legs of the joined chain lie at 50.27 and 50.62 ohm (own rows `chain_pu_leg_vdrv_low` and `chain_pd_leg_vdrv_low`, bench `cal`, same run).

## Power

The lane's energy per bit is the mean power drawn from vdd over whole ck2 cycles of the checked bits, divided by 16 Gb/s. It includes the regulator and driver, the predrivers, the serializer, the clock buffers, the idle replica and comparator and the slice's own pads, and it excludes the synthesised logic, the bench clock sources and the bench pads of the aggressors and the far end, which sit on a supply of their own. At tt it is 0.255 pJ/bit (4.1 mW), against 0.8 pJ/bit, in the CI run named above.
