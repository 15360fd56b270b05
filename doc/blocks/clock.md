# Clock buffers

`clkbuf` buffers the 2 GHz pair and the four 4 GHz phases from their bench pins to the retimer and the mux. Every path is a NAND2 followed by an inverter, so all six have the same two stages and track each other over the corners. On the phase paths the second NAND input is the complement of idle, so idle = 1 forces the four phases low while ck2 and ck2b keep running. On the ck2 paths that input is tied to vdd. Idle is not synchronised to the phases, so entering or leaving it can cut a phase pulse short, and the bits around an idle change are not data.

Subcircuit line: `clkbuf ck2_i ck2b_i ck0_i ck90_i ck180_i ck270_i idle ck2 ck2b ck0 ck90 ck180 ck270 vdd vss` (38 devices).

| Port | Direction | Description |
|---|---|---|
| ck2_i, ck2b_i | in | 2 GHz bench clock pair |
| ck0_i .. ck270_i | in | 4 GHz bench phases |
| idle | in | 1 holds ck0 .. ck270 low |
| ck2, ck2b | out | to the clock pins of `retimer8to4` (four `latch` and four `sel2`) |
| ck0 .. ck270 | out | to `mux4to1`: ck of one flop, ckb of another, and eight NAND3 inputs of `qsel` |
| vdd, vss | supply | |

## Sizing

| Path | NAND2 pull-down stack (fins each) | NAND2 pull-ups (fins each) | Driver n / p (fins) |
|---|---|---|---|
| ck0 .. ck270 | 6 | 4 | 9 / 10 |
| ck2, ck2b | 3 | 3 | 5 / 7 |

A phase drives 52 gate fins of the mux (12 on two flops and 40 on eight NAND3 inputs), and ck2 drives 32 fins of the retimer. The phase paths are sized so that rising and falling delays agree, because each window of the mux closes on a falling phase while the next opens on a rising one, and any difference becomes window overlap and dm/dmb skew. The ck2 paths were then sized to the same delay on their own load. In `tx_slice` each phase carries 12 wire loads and ck2 and ck2b 8 each, one for every gate line they reach. The ck2 drivers were first 3 n and 4 p fins, sized on the retimer's gates alone, and with the wire they fell 3.3 ps further behind the phases at ss with doubled wires, which broke the lane there (see the design note on the lane at ss with doubled wires). They now have 5 n and 7 p fins.

## Results

Figures are from `benches/clock.sp`, averaged over six 4 GHz periods, printed by bench `clock` under `signoff sim` at commit 07b1c8d (schematic, runs while designing). The deck carries no wire load on the buffer outputs. Delays run from the 50% point of the bench source to the 50% point of the buffer output, so they include the 50-ohm source. Phase skew is the largest difference among the eight rise and fall delays of the four phases, and the ck2 offset is the mean ck2 delay less the mean phase delay. Power is the mean current of the buffer's own supply while running, times vdd.

| Corner | ck2 rise / fall (ps) | ck0 rise / fall (ps) | Phase skew (ps) | ck2 offset (ps) | ck0 duty (%) | Phases in idle (mV) | Power (uW) |
|---|---|---|---|---|---|---|---|
| tt | 11.9 / 11.0 | 11.0 / 11.1 | 0.13 | 0.45 | 50.05 | 0.7 | 35.1 |
| ss | 14.5 / 13.6 | 13.2 / 13.6 | 0.40 | 0.60 | 50.16 | 0.8 | 29.3 |
| ff | 10.3 / 9.4 | 9.5 / 9.5 | 0.02 | 0.34 | 50.01 | 0.6 | 44.3 |

ck2b has the same delays as ck2 within 0.01 ps, and ck90, ck180 and ck270 lie within 0.02 ps of ck0. During idle the four phases stay below 1 mV, and ck2 keeps switching rail to rail. The buffer delay moves by +2.3 ps at ss and -1.5 ps at ff from tt, and the ck2 pair follows the phases within 0.6 ps at every corner. The larger clocked inverters of `sel2` in that commit added 0.5 to 0.75 ps to the ck2 delays. With the selector of commit e99d443 in the same decks the ck2 offset was -0.12 ps at tt, -0.14 ps at ss and -0.14 ps at ff.

## Testbench

Each input is a bench pulse source through 50 ohm with 15 ps edges. ck180, ck270 and ck2b start high, so the operating point is a clocked state. The outputs carry their real loads: a `retimer8to4` on ck2 and ck2b, and a `mux4to1` with its streams held by the retimer and 5 fF on each output on the four phases. Idle rises at 2331.25 ps, midway between the ck0 and ck90 rising edges, and stays high for the last 1 ns.

Run with `signoff sim signoff/mimet.toml clock --corner tt` (and ss, ff).

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. Every other setting is that of the locked corner. The buffer passes when the phases stay below vdd/10 during idle, ck2 swings over at least 90% of vdd and the ck0 duty cycle lies within 45 to 55%. Figures are from the schematic at commit 36b9af9.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| ck2 rise / fall (ps) | 12.8 / 11.9 | 10.7 / 9.9 | 13.2 / 12.3 | 9.5 / 8.8 |
| ck0 rise / fall (ps) | 12.6 / 12.8 | 10.8 / 10.9 | 13.1 / 13.5 | 9.6 / 9.6 |
| phase skew (ps) | 0.13 | 0.05 | 0.38 | 0.03 |
| ck2 offset (ps) | -0.35 | -0.59 | -0.54 | -0.46 |
| ck0 duty (%) | 50.05 | 50.02 | 50.15 | 50.01 |
| phases in idle (mV) | 0.7 | 0.8 | 0.9 | 0.7 |
| power (uW) | 26.7 | 35.5 | 27.9 | 43.0 |

The buffer passes at all four crossings. Its delays stay inside the span of the locked corners, and ss at -5 C is 0.5 ps faster than ss at 105 C.
