# 8:4 retimer

The retimer turns the eight 2 Gb/s bits d[7:0] into four 4 Gb/s streams s[3:0] with four identical 2:1 serializers on ck2. In serializer i, a negative latch (`latch` with ck = ck2b and ckb = ck2) is transparent while ck2 is low and holds d[i+4] while ck2 is high. The clock pins are driven by `clkbuf`, about 10 ps after the ck2 edge at the slice pins. A selector (`sel2` with a = d[i], b = the held bit, ck = ck2) passes d[i] while ck2 is low and the held d[i+4] while ck2 is high. Stream i therefore carries d[i] of word W from the ck2 falling edge and d[i+4] of W from the next rising edge. Both stream edges are launched by a ck2 edge, because d[i] has settled before ck2 falls and the latch output settles during the low half of ck2.

| Block | Subcircuit line | Devices |
|---|---|---|
| `latch` | `latch d ck ckb q vdd vss` | 18 |
| `sel2` | `sel2 a b ck ckb y vdd vss` | 14 |
| `retimer8to4` | `retimer8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b s0 s1 s2 s3 vdd vss` | 128 |

## Cells

The latch has a hold stage on d, a transmission-gate input (nmos on ck, pmos on ckb) into the storage node, a storage inverter, a clocked keeper that is enabled while ck is low, and an output inverter, so q follows d without inversion while ck is high. Every device is one fin of lvt. The latch has half a ck2 period to settle and drives only one selector input, so it needs no more. The hold stage is two inverters, each with two single-fin devices in series on both sides, and delays d by about 21 ps at ff, 26 ps at tt and 35 ps at ss. It keeps the held bit while new data arrives in the first picoseconds after the ck2 edge at the slice pins, before the buffered clock has closed the latch.

The selector has a hold stage on a, two clocked inverters into one node and an output inverter. The a inverter is enabled while ck is low and the b inverter while ck is high, and the clock devices sit next to the shared node to limit charge sharing. The hold stage is two inverters of two fins on each side and delays d[i] by about 7.5 ps at ff, 14 ps at ss with doubled wires. It keeps the old bit on the shared node when the next word's d[i] arrives with the ck2 edge at the slice pins, before the buffered clock has shut the a inverter. The late edge of the window loses the same delay, so the stage has no stacked devices like those of the latch. The clocked inverters have three fins and the output inverter four, which drive one `flop` data input and 0.3 fF of wire in about 11 ps at tt. With two fins the streams settled after the first sampling instant of the mux flops at ss with doubled wires. Every device is lvt. Each stream edge passes one n stack and one p stage (or the reverse), so rise and fall delays stay within 2 ps of each other at every corner.

The parent holds the eight instances and a wire load on each held net (held4 to held7).

## Timing and power

Figures are from `benches/retimer.sp` with d launched 40 ps after each ck2 rising edge, the clocks passed through `clkbuf` with the slice's wire loads on its outputs (8 on ck2 and ck2b, 12 on each phase) and the four `flop` cells of the mux as stream loads, printed by bench `retimer` under `signoff sim` at commit 07b1c8d (schematic, runs while designing). Delays run from the 50% point of ck2 at the retimer's clock pin (the buffer output) to the 50% point of the stream, averaged over every stream edge of the pattern (maximum in parentheses). Power is the mean current of the retimer's own vdd over six ck2 periods, times vdd. The clock pins are charged by the buffer and are not in that figure. The ck2 load is the charge into the retimer's ck2 pin over its rising edge divided by vdd.

| Run | ck2 to s rise (ps) | ck2 to s fall (ps) | Stream errors | Flop errors | Power (uW) | ck2 load (fF) |
|---|---|---|---|---|---|---|
| tt | 10.8 (12.7) | 11.1 (12.7) | 0 | 0 | 8.30 | 0.83 |
| ss | 14.6 (17.2) | 15.3 (17.7) | 0 | 0 | 7.62 | 0.76 |
| ff | 8.5 (10.0) | 8.5 (9.8) | 0 | 0 | 9.67 | 0.96 |
| ss, doubled wires | 19.8 (23.8) | 21.0 (24.8) | 0 | 0 | 10.87 | 0.79 |
| ff, doubled wires | 10.6 (12.6) | 11.0 (12.7) | 0 | 0 | 12.87 | 0.98 |

## Arrival window of d

The arrival of d is the 50% point of its edge at the slice pins, measured from the 50% point of the ck2 rising edge at the slice pins, so the clock buffer delay is inside the window. Data may arrive anywhere in the window below. Two things set the early edge. New d[i+4] that passes the latch's hold stage before the latch has closed overwrites the held bit, and the next word's d[i] that passes the selector's hold stage before the a inverter is shut puts a runt on the stream at the start of the held slot. The runt comes first. The late edge is the setup of the straight path: d[i] that arrives after ck2 has fallen puts a runt of the old bit on the stream, or moves the stream edge past the flop's sampling point. At tt, ss and ff the runt sets it, and at ss with doubled wires the stream level at the first sampling instant.

| Run | d_arrival_min_ps | d_arrival_max_ps |
|---|---|---|
| tt | -5.0 | 260.0 |
| ss | -7.5 | 265.0 |
| ff | -2.5 | 257.5 |
| ss, doubled wires | -10.0 | 257.5 |
| ff, doubled wires | -5.0 | 260.0 |

The edges are from the runs of the timing table and are resolved to 2.5 ps. The window is narrowest at ff, where it reaches one step beyond 0 ps and three beyond 250 ps. Before the selector had its hold stage and its larger clocked and output inverters, the early edge lay at 2.5 ps at tt, ss and ff once the clocks carried the slice's wire loads, and at ss with doubled wires the nominal launch failed, because the streams settled after the first sampling instant (design note on the early edge under the clock loads). The routed logic delivers d no earlier than 89 ps after the ck2 edge at the fast corner, so the lane's own logic is not affected.

## Testbench

ck2 and ck2b come from complementary 50-ohm sources with 15 ps edges and a 500 ps period, and reach the retimer through `clkbuf`, as in the slice. Each d input is a 50-ohm PWL source carrying eight words of PRBS7 (seed 97). The words were chosen so that, for each stream, the held bit changes in both directions between words and both runt cases (late d[i] and early next d[i]) occur. The four flops are clocked by bench 4 GHz phases through the same `clkbuf`. The phases are placed at the pins from the tt ck2-to-stream delay (`tck_tt`, 13 ps), so that ck2 rises 143.25 ps after ck4_0 at the pins and every stream edge sits 31.25 ps from the two nearest sampling edges, as in the lane. The checks expect each stream edge `tck_tt` plus the tt buffer delay (`tbuf_tt`, 11 ps) after the ck2 edge at the pins. These phases are not moved at ss or ff. The selector now takes about 11 ps from ck2 to a stream at tt, so the streams change about 2 ps ahead of the expected edges. The phases carry the flops and the slice's wire loads here, not the select gates of the mux.

A launch passes when every stream sits beyond 70% of vdd (for a 1) or below 30% (for a 0) at the four flop sampling instants of each slot, crosses vdd/2 only where its bit changes, and every flop captures its bit. `stream_errors` counts wrong values sampled mid-slot at the nominal launch. The search covers launch delays from -60 to 320 ps on a 2.5 ps grid. The early search starts at -7.5 ps and the late search at 260 ps, about where the edges lay at tt, ss and ff, nominal and with doubled wires, in the CI run of commit 882dd82 (early -10 to -2.5 ps, late 257.5 to 265 ps); the start sets how many launches the search takes, not the edge it finds. While the launch fails, the search steps back towards the nominal launch one grid point at a time, and while it passes, it steps outward by 1, 2, 4 and more grid points, until the result changes. The bracket so found is then bisected, which a search that came in from a failing launch never needs. Each edge is therefore a passing launch next to a failing one. As with the bisection it replaced, the search assumes that every launch between the nominal launch and an edge passes and every launch from the edge to the end of the range fails, as every 20 ps step of the earlier full sweep did at tt, ss and ff. The end of the range is simulated only if the search reaches it, and if it passes, the edge is reported at the end of the range. The nominal launch always runs the whole pattern. A search launch pauses after each slot, checks the new slots and is stopped at the first failure, because a failure in part of the pattern fails the whole of it. At a pause the crossings are counted up to the last sampling instant checked. With every level right, each stretch between two slots holds at least its own bit changes, so a count that differs there cannot come right over the whole pattern.

Every launch that passes runs the whole pattern, and a launch one step beyond an edge fails anywhere from its second to its ninth slot, so the cost is set mostly by the number of passing launches. The stepped search passes at the nominal launch and at one or two launches at each edge, against seven to nine passing launches of the bisection.

| Corner | Bisection: runs, CPU s | Stepped search: runs, CPU s |
|---|---|---|
| tt | 13, 352 | 5, 153 |
| ss | 14, 422 | 7, 237 |
| ff | 14, 432 | 5, 153 |

Both columns are from the schematic, at commit 2b70157 (runs while designing), with one thread a run and two runs at a time beside other jobs. The bisection is the deck of commit 063c67b run in ngspice on the decks that `signoff sim` emitted for the stepped search, with only the control section exchanged. Every figure that the bench prints (the timing figures and window edges above) was the same to its last printed digit for both searches at every corner, and every launch that both searches made gave the same result, down to the slot in which it failed.

The late search of commit 59f1f5a starts at 275 ps, where the deck of commit ae9a3fe started at 267.5 ps, and steps in one grid point at a time while the launch fails. A failing launch stops at its first failing slot, so at tt and ss the search no longer pays for passing launches beyond the edge. At ff, whose late edge is 265 ps, it takes four failing launches where the start at 267.5 ps took one, and the run costs more than before. The table gives the launches and the CPU time of each ngspice run, from the process table to within 1 s, for both decks under `signoff sim` at tt, ss and ff (schematic, one thread a run, two runs at a time beside other jobs, at a load of 5 to 17 on 8 cores). The nominal launch is counted as passed. The tt pair was also run side by side in ngspice alone on the decks that `signoff sim` emitted, and took 133 and 108 CPU s. Every figure that the bench prints (both delays and their maxima, the four error counts, power, ck2 load and both window edges) was the same for both decks to its last printed digit at every corner.

| Corner | Deck of ae9a3fe: launches passed and failed, CPU s | Deck of a477eb3: launches passed and failed, CPU s |
|---|---|---|
| tt | 4 and 3, 136 (whole command) | 3 and 3, 108 (whole command) |
| ss | 5 and 4, 148 | 3 and 2, 94 |
| ff | 3 and 2, 98 | 3 and 5, 113 |

The third selector (sel2 with its two-fin hold stage) moved the edges in to -10 to -2.5 ps and 257.5 to 265 ps, and the searches of commit 882dd82, which still started at 0 and 275 ps, took up to seven failing launches on the late edge and four on the early one; the retimer runs took 250 to 280 s of wall time each in the CI run of commit 882dd82, beside the rest (the deck logs no CPU time). Commit d99a0a4 starts them at -7.5 and 260 ps. At tt, `signoff sim` of the bench alone (schematic, one thread, beside one model run) then made five launches (40, -7.5, -5, 260 and 262.5 ps; the two failing ones stopped after slots 2 and 5) in 49 s and printed -5 and 260 ps, the window of commit 882dd82. The other corners' runs are in the CPU table of the README.

Bench clocks and d waves as B sources of time, whose corners set no breakpoints, were tried on the deck of commit a477eb3 (schematic) and left out. Run side by side in ngspice on the decks that `signoff sim` emitted, they cut the transient time points by 11% (16672 against 18682 at tt, 19350 against 21659 at ff) and the CPU time from 89 to 80 s at tt and from 117 to 99 s at ff. On a nominal launch with steps of at most 0.25 ps, every node voltage stayed within 0.2 mV of the deck with pulse and pwl sources, but the mean currents of the supply and clock sources did not. The retimer supply current read 5% higher (power 6.129 against 5.832 uW at tt). The likely cause is the step-to-step ringing of the trapezoidal rule in source currents, which the restart of the integration at every source corner had damped. At the bench's 1 ps steps the figures read from currents moved too. The ck2 load went from 0.64646 to 0.64485 fF at tt (0.64629 fF with 0.25 ps steps and pulse and pwl sources), from 0.58471 to 0.58436 fF at ss and from 0.74283 to 0.74471 fF at ff, the power moved by up to 0.1% and the delays by less than 0.01 ps. With only ck2 and ck2b left as pulse sources, the delays moved by less than 0.0001 ps and the nominal launch still took 8.7% fewer time points, but the ck2 load at tt read 0.6446 fF.

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. Every other setting is that of the locked corner. The retimer passes when every check of the nominal launch is clean (stream, edge, extra-crossing and flop errors all 0) and the arrival window covers 0 to 250 ps, as the project's own rows require.

Figures are from the schematic, run by `make crossed BENCHES="retimer"` at commit f7b4f92 with each crossing as a corner of its own under `signoff sim`, one thread per run and two runs at a time. The working tree held an uncommitted edit of the comparator bench only, which the retimer deck does not read, so the run records mark the sources as changed.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| ck2 to s rise (ps) | 15.3 (18.8) | 11.3 (14.0) | 15.3 (19.1) | 10.0 (12.3) |
| ck2 to s fall (ps) | 15.6 (18.6) | 11.2 (13.6) | 15.7 (19.0) | 10.0 (12.0) |
| stream, edge, extra-crossing and flop errors | 0 | 0 | 0 | 0 |
| d_arrival_min_ps | 0.0 | 0.0 | 0.0 | 0.0 |
| d_arrival_max_ps | 272.5 | 267.5 | 272.5 | 265.0 |
| power (uW) | 5.07 | 5.72 | 4.91 | 7.27 |
| ck2 load (fF) | 0.58 | 0.73 | 0.58 | 0.75 |

Every crossing passes by the rules of the crossed-corner script. As at the locked corners, the early edge lies at 0 ps with no margin beyond the 2.5 ps resolution of the search. At every crossing a launch at -2.5 ps fails on extra vdd/2 crossings of the stream in the first two slots, with every level, mid-slot sample and flop capture correct up to the point where the search stopped it. The late edge lies 15 to 22.5 ps beyond the required 250 ps, and at the ss crossings it is 2.5 ps later than at the locked ss corner.

The CPU time of each run, from its run record, is given below. The runs shared the machine with other jobs.

| Crossing | Transient runs | CPU time (s) |
|---|---|---|
| ss, -5 C | 14 | 453 |
| ff, 0.665 V, 105 C | 13 | 368 |
| ss, passives low | 14 | 411 |
| ff, passives high | 14 | 410 |
