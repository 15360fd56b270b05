# Quarter-rate 4:1 mux

The mux turns the four 4 Gb/s streams s[3:0] into the 16 Gb/s main and post signals of the driver. Each stream is retimed by one `flop`, and `qsel` gives stream i the main window i and the inverted stream i-1 the same window as post. The flop of stream i samples on the rising edge of the phase that opens window i-1, so its output settles about 50 ps before window i opens and holds for 62.5 ps plus clock-to-output after post window i+1 closes. The same flop output feeds both selects.

| Block | Subcircuit line | Devices |
|---|---|---|
| `flop` | `flop d ck ckb q vdd vss` | 16 |
| `qsel` | `qsel q0 q1 q2 q3 ck0 ck90 ck180 ck270 dm dmb dp dpb vdd vss` | 192 (8 and four trees of 46) |
| `mux4to1` | `mux4to1 s0 s1 s2 s3 ck0 ck90 ck180 ck270 dm dmb dp dpb vdd vss` | 256 |

| Stream | Flop ck | Flop ckb | Main window | Post window |
|---|---|---|---|---|
| s0 | ck270 | ck90 | 0 (ck0·ck270) | 1 (ck90·ck0) |
| s1 | ck0 | ck180 | 1 | 2 (ck180·ck90) |
| s2 | ck90 | ck270 | 2 | 3 (ck270·ck180) |
| s3 | ck180 | ck0 | 3 | 0 |

## Flop

The flop is a static master-slave flip-flop with transmission gates, triggered on the rising edge of ck. ckb is the opposite 4 GHz phase, so the flop has no local clock inverter and its clock edges are those of the buffer. Clocked keepers hold the master while ck is high and the slave while ck is low. The master gate and its inverter are slvt with two fins, which puts the sampling aperture about 7 ps before the ck edge at ss; the rest is lvt. The output inverter has three fins for two select inputs and one inverter.

## Select

`qsel` inverts the four flop outputs and feeds four identical trees. A tree computes the complement of the OR over i of (window i AND its data input) with a NAND3 per window, a four-input NAND and an output buffer of three inverters. The buffer tapers from 3 n and 4 p fins through 11 n and 14 p fins to 26 n and 34 p fins, which drive the 48 predriver inputs (two fins of each type) and their wiring. The four-input NAND therefore sees seven fins and its own drains. The NAND used to drive a single output inverter directly. Once the outputs carried one wire load for each predriver input, it slowed at ss with doubled wires on data-dependent paths through its four-high stacks, which added up to 6 ps of spread to the output edges (see the design note on the lane at ss with doubled wires). The complement is taken at the input, so the trees run on the data as follows.

| Output | Tree data in window i |
|---|---|
| dm | qb_i |
| dmb | q_i |
| dp | q_(i-1) |
| dpb | qb_(i-1) |

Every output edge therefore passes the same five gates, and dm and dmb of one bit differ only in which adjacent window gate switches. In each NAND3 the opening phase is at the top of the stack, the closing phase in the middle and the data at the bottom, so the data settles long before the window opens. The four-input NAND is built from four two-fin stacks in rotated order, so every window and every pair of adjacent windows sees the same stack. Its five-fin pull-ups set the rising and falling output delays equal within 0.4 ps at tt.

With the four phases held low in idle no window is open, and all four outputs sit high. The flops keep no defined state while their clocks are held, so the first 4 GHz period after idle exit refills them. The driver is high-impedance through idle, so the predriver's idle gating decides what the slices see.

## Results

Figures are from `benches/mux.sp`, over 128 bits (PRBS7) after a lead-in of 8 bits. Delays are measured at vdd/2 from the phase that opens the window, at the mux pins, to the output, averaged over every output edge. Spread is the range of these delays over all edges, and skew is the largest difference between dm and dmb (or dp and dpb) crossings of one bit. Power is the mean current of the mux supply over 30 periods times vdd, including the charge of the predriver inputs.

| Corner | Main errors | Post errors | dp runts | clk to dm (ps) | dm rise / fall (ps) | dm spread (ps) | dm/dmb skew (ps) | dp/dpb skew (ps) | Flop clk to q (ps) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 31.6 | 31.7 / 31.4 | 0.8 | 0.8 | 0.6 | 11.0 | 144 |
| ss | 0 | 0 | 0 | 42.4 | 43.2 / 41.7 | 3.3 | 2.3 | 2.0 | 14.7 | 123 |
| ff | 0 | 0 | 0 | 25.2 | 25.0 / 25.3 | 0.9 | 0.6 | 0.7 | 9.0 | 172 |

The 20-80% output transition is about 14 ps (rise) and 12.5 ps (fall) at tt, and 21 and 18 ps at ss.

## Stream edge sweep

The bench moves the stream edges by -20, 0 and +20 ps against the phases at each corner. Every pass had zero main and post errors and no runt on any output at tt, ss and ff (`worst_errors_sweep` = 0). Setup is the time from the stream edge to the ck270 edge of flop 0 and hold the time from the ck180 edge of flop 3 to the next stream edge, both at the flop pins.

| Corner | Setup at +20 ps (ps) | Hold at -20 ps (ps) | worst_errors_sweep |
|---|---|---|---|
| tt | 11.2 | 11.2 | 0 |
| ss | 13.5 | 8.9 | 0 |
| ff | 9.7 | 12.7 | 0 |

The phases of the bench are placed from the buffer delay at tt (11 ps) and are not moved at the other corners, so the buffer's own drift (13.3 ps at ss, 9.5 ps at ff) adds to the shift. Shorter runs of the same deck over 56 bits, outside the bench, found the edges of the passing range. At ss the streams may move from -32 to +26 ps (failing at -34 and +27), and at ff from -34 to +24 ps (failing at -38 and +26). The nominal stream edge therefore sits 3 to 6 ps later than the centre of the passing range, because the flop aperture lies a few picoseconds before its clock edge.

At commit 07b1c8d, whose `sel2` loads ck2 with larger clocked inverters, `signoff sim signoff/mimet.toml mux` passed at tt, ss and ff with no error or runt at any of the three shifts (schematic, runs while designing). The retimer reaches this bench only as the load on ck2 and ck2b. With the selector of commit e99d443 in the deck emitted at tt, every figure of the mux was the same to its last printed digit, and only the power of the clock buffer moved, from 34.41 to 34.95 uW. Setup and hold of the sweep are those of the table above, but the delays differ from the results table, which predates the loads named below: clk to dm 36.1, 48.1 and 29.3 ps and flop clock to q 12.8, 17.5 and 10.1 ps at tt, ss and ff.

## Testbench

The four phases and the ck2 pair come from bench pulse sources through 50 ohm with 15 ps edges and pass through `clkbuf`. A `retimer8to4` with its data held low loads ck2 and ck2b. The streams are PWL sources through 50 ohm with 15 ps edges, all changing once per 250 ps, 156.25 ps after ck0 at the flops at tt (`tbuf`). Each side carries its real next stage: one `predriver` with mult=34 on the main tap and one with mult=14 switched to the post tap, with 1 fF a slice on gu and 0.3 fF on gd for the slice gates, and 5 fF of wiring on each output. In `tx_slice` each output carries one wire load for each of the 48 predriver inputs it reaches (7.2 fF at nominal wire) and each phase twelve, and the bench has not been run with those loads. Each flop output carries four (its own keeper, the selector's inverter and two window inputs) in `mux4to1` itself. The figures of this reference predate those loads, the output buffer and the two-fin predriver inputs.

Each bit is sampled at the centre of its output window, placed by the measured delay of one lone transition. A runt is any vdd/2 crossing between two bit centres beyond the one that a change of bit needs, counted on dp and dpb (`dp_runt_count`) and on dm and dmb (`dm_runt_count`). One run of the deck does the three shifts with `alterparam` and takes about 5.5 minutes of CPU at each corner.

Run with `signoff sim signoff/mimet.toml mux --corner tt` (and ss, ff).

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. Every other setting is that of the locked corner. The mux passes when every error and runt count of the three shifts is zero. Figures are from the schematic. The first three columns ran at commit d86ddc8 as `signoff sim` of the locked corner with `--at`, and the last at commit 0b4be5e with the crossing as a corner of its own. The cells are the same in both.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| main and post errors, runts | 0 | 0 | 0 | 0 |
| worst_errors_sweep | 0 | 0 | 0 | 0 |
| clk to dm (ps) | 38.4 | 30.3 | 40.1 | 26.4 |
| dm rise / fall (ps) | 38.8 / 38.0 | 30.4 / 30.3 | 40.6 / 39.5 | 26.4 / 26.5 |
| dm spread (ps) | 1.8 | 0.6 | 2.5 | 0.7 |
| dm/dmb skew (ps) | 1.4 | 0.6 | 1.8 | 0.5 |
| dp/dpb skew (ps) | 1.2 | 0.4 | 1.6 | 0.6 |
| flop clk to q (ps) | 13.4 | 10.7 | 14.1 | 9.2 |
| setup at +20 ps (ps) | 12.9 | 11.1 | 13.4 | 9.8 |
| hold at -20 ps (ps) | 9.6 | 11.4 | 9.1 | 12.6 |
| power (uW) | 121 | 140 | 114 | 184 |

The mux passes at all four crossings. Each run took 10 to 12 CPU minutes.
