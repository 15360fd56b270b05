# Interface loads, pad common mode and idle current

Bench `pins` simulates the whole `tx_slice` (clock buffers, retimer, mux, driver, pads, regulator, replica and comparator) at its operating state and prints what a block driving its pins must know: the load of every kind of input pin, the common mode of the pads, and the supply current in idle. It is the plain ngspice deck `benches/pins.sp`, with no row of its own. The deck reads the cells as they are, so figures that depend on a cell (the code pins on `codebuf`, for example) follow a resized cell when the bench is run again.

The codes are those of the tt lane at every corner (pu 58, pd 57, cmp_trim 64, post code 8). They are parameters of the deck (`pu_code`, `pd_code`, `trim_code`, `post_code`). The input loads and the idle current barely depend on them. The pads' common mode follows VDRV/2 for balanced legs, so it is close at the trained codes of ss and ff too, while the swing at ss and ff is lower than with their own codes.

## Testbench

Every input is driven as in the lane. The six clocks and d[7:0] come from pulse and PWL sources with 15 ps edges through 50 ohm, and the codes and controls from static sources through 1 kohm. The clocks start with ck2 rising 143.5 ps after ck4_0 and stop by 1.76 ns in the state they start in (ck2 low, ck2b high, ck4_0 and ck4_270 low, ck4_90 and ck4_180 high). vref is 0.45 V·vref_scale through 1 kohm and rcal is 50 ohm·rcal_scale to ground. The pads carry 100 ohm across them with the common mode left open. The transient ceiling is 2 ps, as in the lane.

The deck measures in four steps.

1. Transient of 2.7 ns. Idle is asserted from the operating point to 750 ps, so the idle current with the clocks running is read over the first ck2 period (243.5 to 743.5 ps). After idle is released, the charge of each clock edge is read as the current of its source integrated over the half period that follows the edge. Once the clocks have stopped with ck2 low, every d input is transparent (the sel2 input of d0 to d3, the latch of d4 to d7), and d[7:0] fall at 2250 ps and rise at 2500 ps. The charge of each d edge is read over 200 ps, less the leakage over the 200 ps before the fall. The effective capacitance is the larger of the two edge charges divided by vdd, so it holds the Miller charge of the first stage.
2. Operating points with data held at 1 and at 0 and the clocks stopped, into the 100 ohm load and then into 50 ohm from each pad to ground. Each is checked before its figure is printed. The data-1 point must match the common mode of the transient with the clocks stopped within 2 mV, and every point must hold the data it was given. A failed check prints an error and voids the run, because an operating point can leave a latch between its states.
3. Operating point with idle asserted and the clocks stopped, for the idle current without clocks.
4. Small-signal analysis at 1 GHz of the code and control pins, C = Im(I)/(2·pi·f·V) at the pin. All eleven pins are excited at once, first at their operating levels and then with every one of them flipped, and the larger value is printed. At tt, each pin excited alone gave the same figure within 0.01 fF (the largest difference was cal_clk against cal_en, which share the comparator).

The currents are those of the vdd pin of the slice. The clock and data sources and vref are outside it. One run takes 203 CPU s at tt, 193 s at ss and 210 s at ff.

Run with `signoff sim signoff/mimet.toml pins --corner tt` (and ss, ff).

## Results

Figures are from the schematic, run while designing with `signoff sim signoff/mimet.toml pins --corner tt` (and ss, ff) at commit 3548af8. Commit 092f655 changed only comments of the deck, and tt run again there printed every figure unchanged.

### Input loads

| Pin | Method | tt (fF) | ss (fF) | ff (fF) |
|---|---|---|---|---|
| d0 .. d3 (`sel2` input) | edge charge | 0.227 | 0.202 | 0.267 |
| d4 .. d7 (`latch` hold stage) | edge charge | 0.209 | 0.185 | 0.248 |
| ck2, ck2b | edge charge | 0.349 | 0.310 | 0.409 |
| ck4_0, ck4_90, ck4_180, ck4_270 (largest) | edge charge | 0.582 | 0.513 | 0.684 |
| pu0 .. pu6 | 1 GHz | 0.359 | 0.308 | 0.430 |
| pd0 .. pd6 | 1 GHz | 0.179 | 0.154 | 0.215 |
| post0 .. post13 | 1 GHz | 0.807 | 0.687 | 0.980 |
| cmp_trim0 | 1 GHz | 0.090 | 0.077 | 0.108 |
| cmp_trim6 | 1 GHz | 5.74 | 4.94 | 6.89 |
| idle | 1 GHz | 45.5 | 39.4 | 54.9 |
| cal_en | 1 GHz | 0.737 | 0.624 | 0.895 |
| cal_sel0 | 1 GHz | 0.665 | 0.573 | 0.791 |
| cal_clk | 1 GHz | 0.335 | 0.284 | 0.406 |

The eight d pins fall into two groups by structure, and the bench measures all eight. d0 to d3 each drive one `sel2` input, and d4 to d7 each drive the hold stage of one `latch`. Within a group the figures agree to 0.0001 fF. The four phases differ by less than 0.005 fF. Each code bit drives one `codebuf` input in the driver and one in the replica, so every bit of pu (two-fin inverters) or pd (one-fin inverters) carries the same load, and the binary weight lies on the buffer's output. The comparator trim is binary at its gates, so cmp_trim6 is 64 times cmp_trim0. Each post bit drives one `predriver`. The idle pin reaches every predriver, the clock buffer and the regulator's dummy load, and is the heaviest input by far. At tt, small-signal figures at 1 GHz were 0.176 fF for d0, 0.269 fF for ck2 and 0.404 fF for ck4_0, so the edge charge is 30 to 45% higher than the small-signal load on the switching pins.

At commit 07b1c8d the d0 to d3 inputs drive the hold stage of `sel2`, two-fin inverters in place of the two-fin gates of its a inverter. In the deck with 10 Gohm shunts their edge charge is 0.234, 0.206 and 0.275 fF at tt, ss and ff, against 0.227 fF at tt and 0.267 fF at ff with the selector of commit e99d443 in the same decks (runs while designing). The same shunts moved d4 to d7 from 0.209 to 0.218 fF at tt and from 0.248 to 0.264 fF at ff with either selector, and at tt every other figure by less than 0.1% (design note on the pins bench's last operating point). ck2 and ck2b stay at 0.349 fF at tt, because `clkbuf` stands between the pins and the retimer. The other figures of the table above were not rerun against those of commit 3548af8.

### Pads

| Figure | tt | ss | ff |
|---|---|---|---|
| common mode, data 1 and data 0, 100 ohm across the pads | 224.6 mV | 221.8 mV | 228.5 mV |
| differential level held, data 1 (post code 8) | 150.8 mV | 136.2 mV | 166.4 mV |
| common mode, 50 ohm from each pad to ground | 110.8 mV | 99.2 mV | 123.3 mV |
| differential level held, 50 ohm from each pad to ground | 149.5 mV | 133.9 mV | 165.8 mV |
| VDRV, 50 ohm from each pad to ground | 447.9 mV | 442.2 mV | 454.2 mV |
| vdd current with data held, 100 ohm across / 50 ohm to ground | 3.73 / 5.95 mA | 3.18 / 5.15 mA | 4.42 / 6.90 mA |

The common mode is the same for data 1 and data 0 to the last digit printed, and lies at VDRV/2. A termination of 50 ohm to ground keeps the swing but halves the common mode, moves every leg off the operating point at which it was trimmed, and draws 2.0 to 2.5 mA more through the regulator.

### Supply current

| State | tt | ss | ff |
|---|---|---|---|
| idle, clocks running | 2.497 mA, 1.748 mW | 2.113 mA, 1.405 mW | 3.003 mA, 2.207 mW |
| idle, clocks stopped | 2.491 mA, 1.744 mW | 2.107 mA, 1.401 mW | 2.996 mA, 2.202 mW |
| active, data held, clocks stopped | 3.730 mA, 2.611 mW | 3.184 mA, 2.117 mW | 4.417 mA, 3.246 mW |
| VDRV in idle | 451.4 mV | 447.9 mV | 457.2 mV |

The idle current is almost entirely the regulator feeding its idle dummy load, which draws the driver's mean current so that VDRV does not step at idle exit. The clocks add only 6 to 7 uA in idle, because the four phases are held in the clock buffer and only the ck2 pair and the retimer switch. For comparison, the lane's energy per bit with PRBS7 (0.242, 0.220 and 0.276 pJ/bit at tt, ss and ff, bench `lane` in the CI sign-off run of commit 7e18640) is a mean of 5.5, 5.3 and 6.0 mA at 16 Gb/s.

## Clock and data requirements that the results assume

The benches feed the slice with ideal-timed sources through a real impedance, and no bench varies the edge rate, duty cycle or phase spacing. The figures below are therefore the conditions under which the results hold, and only the placement of the stream edges against the four phases has a measured tolerance.

| Condition | Value in the benches | Where it is set or measured |
|---|---|---|
| clock and data source | 50 ohm, rail to rail (0 to vdd) | `SOURCE_OHM` in `mimet/lane.py`, and the same in `benches/clock.sp`, `mux.sp` and `retimer.sp` |
| edge rate | 15 ps linear ramps, 0 to 100% (12 ps 10 to 90%) | `EDGE` in `mimet/lane.py`, and the same in the block benches |
| duty cycle | 50% at vdd/2 at the pins, and 50.05, 50.16 and 50.01% for ck0 at the buffer output (tt, ss, ff) | `clock_source` in `mimet/lane.py`, and `ck0_duty_pct` of bench `clock` |
| spacing of the four ck4 phases | 62.5 ps at the pins, with 0.13, 0.40 and 0.03 ps of skew added by the buffers | `mimet/lane.py`, and `phase_skew_ps` of bench `clock` |
| ck2 against ck4 | ck2 rises 143.5 ps after ck4_0 at the pins, and ck2b is its complement with no skew | `CK2_AFTER_CK4` in `mimet/lane.py` |
| tolerated shift of the stream edges against ck4 | ±20 ps at tt, ss and ff with no error. The passing range found in shorter runs is -32 to +26 ps at ss and -34 to +24 ps at ff | stream edge sweep of bench `mux` (Quarter-rate 4:1 mux, section Stream edge sweep) |
| d arrival after ck2 rising | 0 to 250 ps at the pins | MIMET datasheet, section Timing of d, from bench `retimer` |
| jitter | none in any transient. The link model's error-rate estimate assumes 0.5 ps rms random jitter and 1.0 mV rms noise, and no deterministic jitter from the clocks | Link model, section Error-rate estimate |

The mux bench moves the stream edges, not ck2, and has no retimer, so its sweep does not stand for a shift of ck2: at ss the retimer's delay from ck2 to a stream is longer than at tt (retimer reference, results table), and with ck2 itself 20 ps late the mux makes bit errors there (a case run outside the project's benches). No tolerance of ck2 itself is characterised.

## Interface requirements

The table below is drafted for the datasheet. Each figure is the largest of tt, ss and ff from the results above, schematic.

| Item | Requirement or figure |
|---|---|
| far-end termination | 100 ohm differential with its common mode left open, or AC coupled. DC coupling to ground or to any common mode other than VDRV/2 is outside the conditions of every result. |
| output common mode | VDRV/2 for data 1 and data 0: 224.6 mV at tt, 221.8 mV at ss, 228.5 mV at ff (50 ohm to ground would pull it to 99 to 123 mV) |
| pads in idle | high impedance |
| input load of d[7:0] | at most 0.27 fF a pin, edge charge (d0 to d3 0.267 fF, d4 to d7 0.248 fF at ff) |
| input load of ck2, ck2b | at most 0.41 fF, edge charge |
| input load of ck4_0 .. ck4_270 | at most 0.69 fF, edge charge |
| input load of pu_code[k] | 0.43 fF a bit, every bit alike |
| input load of pd_code[k] | 0.22 fF a bit, every bit alike |
| input load of post_code[k] | 0.98 fF a bit |
| input load of cmp_trim[k] | 0.108 fF times 2^k, 6.9 fF for bit 6 |
| input load of idle | 55 fF |
| input load of cal_en, cal_sel0, cal_clk | 0.90, 0.79 and 0.41 fF |
| clock and data levels | rail to rail, 0 to vdd |
| clock and data source | results hold for 50-ohm sources with 15 ps edges (0 to 100%, 12 ps 10 to 90%). Slower edges are not characterised. |
| clock duty cycle | 50% at vdd/2, with no tolerance characterised |
| spacing of the four ck4 phases | 62.5 ps, with no skew tolerance characterised (the buffers add at most 0.40 ps) |
| ck2 against ck4 | ck2 rises 143.5 ps after ck4_0 at the pins, with no tolerance characterised (the `mux` bench moves the stream edges, not ck2, by ±20 ps). ck2b is the complement of ck2, with no skew tolerance characterised. |
| d arrival | 0 to 250 ps after the ck2 rising edge at the pins |
| jitter | no bench applies any. The error-rate estimate assumes 0.5 ps rms random jitter and 1.0 mV rms noise |
| idle power, clocks running | 1.75 mW at tt, 1.41 mW at ss, 2.21 mW at ff (2.50, 2.11 and 3.00 mA) |
| idle power, clocks stopped | 1.74 mW at tt, 1.40 mW at ss, 2.20 mW at ff |
| active power for comparison | 3.9 mW at tt with PRBS7 (lane), 2.6 mW with data held and the clocks stopped |
