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
| ss | -7.5 ps | 257.5 ps |
| ff | -5.0 ps | 257.5 ps |

The logic must deliver d inside 0 to 250 ps after the ck2 rising edge at every corner, clock trees included. The lane bench launches d 60 ps after each ck2 rising edge.

## Clock phases

The stream edges must fall 31.25 ps after the ck180 sampling edge, midway to the ck270 one. The bench phases were set once at tt: ck2 rises 143.5 ps after a ck4_0 rising edge at the pins, from the clock buffer delay (equal on all six paths within 0.5 ps) and the retimer's 12.7 ps from ck2 to a stream. The `mux` bench passes with the stream edge moved by -20 and +20 ps at every corner, and a separate scan found the passing range to be -32 to +26 ps at ss and -34 to +24 ps at ff.

## Lane

PRBS7 from the d pins through the whole slice, the pads with ESD, the 6-dB three-lane channel and the far-end pads into 100 ohm, with both aggressors switching (bench drivers at VDRV swing with 45-ohm legs and 20 ps edges, PRBS15 with their own seeds, at a fixed offset of half a UI). The post code is fixed at k = 8 (3.5 dB of de-emphasis), and the leg codes come from the transistor trim search of the same corner. A run simulates 152 bits and compares 127 after a lead-in of 16. The error count of such a run proves no low error rate.

LANE_TABLE

## Driver

DRIVER_TABLE

## Regulator and pad

REG_TABLE

## Power

ENERGY_TEXT
