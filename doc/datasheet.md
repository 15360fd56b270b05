# MIMET datasheet

MIMET is a 16 Gb/s NRZ transmitter slice on the ASAP7 PDK at 0.70 V. It takes eight bits at 2 GHz from the logic, serializes them with an 8:4 retimer and a quarter-rate 4:1 mux, and drives the pads through a two-tap SST driver whose supply VDRV is regulated from a bench reference. A replica of the driver legs, trimmed against a bench 50-ohm resistor by a StrongARM comparator, sets the impedance of every leg. Every figure on this page comes from the schematic (transistors in ngspice, ideal resistors and capacitors spread over corners, 0.15 fF on every local net), with no layout.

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

## Timing of d

The data d[7:0] must arrive at the pins between the limits below, measured from the 50% point of the ck2 rising edge to the 50% point of d. The early limit is the hold of the latch that keeps d[i+4], and the late limit is set by d[i], which passes straight through from the ck2 falling edge to the mux flops. The limits were found by the `retimer` bench (a sweep of the launch time in 20 ps steps, refined to 2.5 ps), with the real mux flops as the stream loads.

| Corner | Earliest arrival | Latest arrival |
|---|---|---|
| tt | -7.5 ps | 257.5 ps |
| ss | -7.5 ps | 260.0 ps |
| ff | -5.0 ps | 257.5 ps |

The logic must deliver d inside 0 to 250 ps after the ck2 rising edge at every corner, clock trees included. The lane bench launches d 60 ps after each ck2 rising edge.

## Clock phases

The stream edges must fall 31.25 ps after the ck180 sampling edge, midway to the ck270 one. The bench phases were set once at tt: ck2 rises 143.5 ps after a ck4_0 rising edge at the pins, from the clock buffer delay (equal on all six paths within 0.5 ps) and the retimer's 12.7 ps from ck2 to a stream. The `mux` bench passes with the stream edge moved by -20 and +20 ps at every corner, and shorter runs on copies of that bench, kept outside the project, found the passing range to be -32 to +26 ps at ss and -34 to +24 ps at ff.

## Lane

PRBS7 from the d pins through the whole slice, the pads with ESD, the 6-dB three-lane channel and the far-end pads into 100 ohm, with both aggressors switching (bench drivers at VDRV swing with 45-ohm legs and 20 ps edges, PRBS15 with their own seeds, at a fixed offset of half a UI). The post code is fixed at k = 8 (3.5 dB of de-emphasis), and the leg codes come from the transistor trim search of the same corner. A run simulates 152 bits and compares 127 after a lead-in of 16. The error count of such a run proves no low error rate.

Figures are from the CI sign-off run of commit 69ecfa1 (`signoff run signoff/mimet.toml`, bench `lane`). At ss the trim search stops on its 8-code rule, so the lane does not run there yet.

| Figure | tt | ff | tt, wires doubled | ff, wires doubled |
|---|---|---|---|---|
| pull-up and pull-down codes | 43, 47 | 17, 18 | 43, 47 | 17, 17 |
| bit errors in 127 bits | 0 | 0 | 0 | 0 |
| far-end eye height | 191 mV | 212 mV | 177 mV | 201 mV |
| far-end eye width | 0.84 UI | 0.81 UI | 0.88 UI | 0.83 UI |
| energy per bit | 0.205 pJ | 0.232 pJ | 0.217 pJ | 0.244 pJ |
| VDRV | 450.6 mV | 456.9 mV | 450.6 mV | 457.0 mV |
| latency, d pins to far-end sample | 11 UI | 11 UI | 11 UI | 11 UI |

## Driver

The driver is 48 half slices a side. Each leg is an 800-ohm resistor at the pad, the data switch, and a trim network of a fixed resistor and seven binary fingers on the supply side. Figures are from bench `drv` in the same run, with the codes found by the trim search.

| Figure | tt | ff | Specification |
|---|---|---|---|
| legs after trim, lowest and highest | 49.80, 49.87 ohm | 49.19, 49.38 ohm | 45 to 55 ohm |
| differential return loss to 8 GHz | 10.16 dB | 10.13 dB | at least 8 dB |
| the same, every wire load doubled | 9.73 dB | 9.65 dB | at least 8 dB |
| de-emphasis at k = 0 and k = 14 | 0.00, 7.37 dB | 0.00, 7.34 dB | at most 0.1, at least 6 dB |
| largest de-emphasis step (k = 13 to 14) | 0.82 dB | 0.82 dB | at most 1.5 dB |
| launched swing, de-emphasis off | 0.452 Vppd | 0.461 Vppd | at least 0.35 Vppd, within 10% of tt |

With k half slices on the post tap the settled de-emphasis is close to 20·log10(48/(48-2k)). The legs are not quite linear, so k = 12 gives 5.8 dB against the ideal 6.02 dB, and the highest setting, k = 14, gives 7.3 to 7.4 dB.

## Regulator and pad

VDRV follows vref through an error amplifier with an NMOS input pair and a 1:50 PMOS pass mirror, with 200 pF of decoupling, a 0.1 mA bleed and an idle dummy load. Bench `reg` (real regulator and driver, idle exit at k = 14 into repeated bits and PRBS7, same run) and the block benches `regulator` and `pad` (run at each corner while designing, with `signoff sim`) give these figures.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| VDRV settling after idle exit (2% band) | 0 ns | not run | 0 ns | `reg` |
| largest VDRV excursion after idle exit | 1.27 mV (wires doubled) | not run | 0.80 mV (wires doubled) | `reg` |
| driver current on repeated bits at k = 14 | 3.95 mA | not run | 4.02 mA | `reg` |
| VDRV with vref open | 35 mV | 79 mV | 34 mV | `regulator` |
| VDRV with vref at vdd | 696 mV | 661 mV | 732 mV | `regulator` |
| regulator bias, bleed included | 142 uW | 118 uW | 175 uW | `regulator` |
| pad and ESD capacitance | 210.0 fF | 221.2 fF | 198.8 fF | `pad` |

VDRV never leaves the 2% band after idle exit, so the settling time reads 0 ns. With vref open or at vdd, VDRV falls outside the ready window (vdd/2 to 7·vdd/8) that the sequencer will check.

## Power

The lane's energy per bit is the mean power drawn from vdd over whole ck2 cycles of the checked bits, divided by 16 Gb/s. It includes the regulator and driver, the predrivers, the serializer, the clock buffers and the idle replica and comparator, and it excludes the synthesised logic and the bench clock sources. At tt it is 0.205 pJ/bit (3.3 mW), against 0.8 pJ/bit. Block benches measured the retimer at 4.8 uW, the mux at 144 uW and the clock buffers at 34 uW at tt, each from its own vdd.
