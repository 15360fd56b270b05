# MIMET

MIMET is a 16 Gb/s NRZ transmitter slice for the retimer of a four-lane optical module, designed on the ASAP7 predictive FinFET PDK at 0.70 V (0.665 to 0.735 V, -5 to 105 C). It drives a short differential trace to the modulator driver. The output stage is a source-series-terminated (SST) voltage-mode driver with a main and a post-cursor tap, 24 segments a side. Its supply VDRV comes from a PMOS-pass regulator that follows a bench reference. A replica of the driver legs, trimmed against a bench 50-ohm resistor by an offset-trimmed StrongARM comparator, sets the impedance of every leg, so swing and output impedance hold over corners.

Every block of the data path is transistors in ngspice. The lane bench carries PRBS7 from the 16:8 stage's output word through the retimer, the quarter-rate mux, the predrivers, the driver, the pads and a three-lane coupled channel with both neighbours switching, and compares the received bits with those sent. The SystemVerilog logic (sequencer, calibration loop, PRBS, registers, 16:8 stage and FFE setting) finds the trim codes in Icarus on a model of the trim chain that each bench characterises from its own transistor decks, and a bit-by-bit link model, built from the same corner's transmitter block decks and the channel ladder's own network, trains the post tap and each aggressor's delay on the height of its worst-case eye.

## Block diagram

```
 word[15:0] @1 GHz ─► rtl: PRBS, 16:8 ─ d[7:0] @2 GHz ─► retimer8to4 ─ s[3:0] ─► mux4to1 ─ dm, dp ─► predriver ─► sst_driver ─► esd_pad ─► channel ─► esd_pad ─► 100 ohm
 rtl: sequencer, calibration, registers ─ codes, post code ───────────────────────────────────────────┤        (3 lanes, 2 aggressors)
 ck2, ck2b, ck4 phases ─► clkbuf ─► retimer, mux                                                       │
 vref ─► regulator ─ VDRV ──────────────────────────────────────────────────────────────────────────────┤
 rcal ─► replica (codebuf, calswitch) ─► strongarm ─ cal_out ─► rtl ───────────────────────────────────┘
```

## Results

Every figure below comes from the schematic, transistors in ngspice with ideal resistors and capacitors spread over corners and 0.15 fF on every local net, except the rows marked (layout) and (model). All of them were printed by the CI sign-off run of commit 8823cc7 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/mimet.toml`), with the leaf cells netlisted from their xschem drawings, by the bench named in the last column, except the three rows of the routed logic, which are from the CI run of commit f167ea7 after the fifth routing attempt. Every other figure was the same to its last digit in both runs. The serializer and clock nets carry one wire load for each gate line that they reach (48 on each mux output, 12 on each phase, 8 on ck2 and ck2b, 4 on each mux flop output), and the replica's code lines one for each of the 96 half slices that they reach. The codes come from the logic run on each bench's own chain model, and the post code and each aggressor's delay from the link model of the same corner, which takes its terms from transmitter block decks and the ladder's own network (link model reference). The lane compares 127 bits of PRBS7 after a lead-in of 16, so its error count proves no low error rate; the model's rates are estimates with 1.0 mV rms of noise at the sampler (receiver and driver) and 0.5 ps rms of random jitter assumed. Rows marked (own) are the project's own rows.

| Figure | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| codes pu, pd, cmp_trim |  | 58, 57, 64 | 95, 87, 64 | 30, 31, 64 | `lane` |
| post code, delay of each aggressor |  | 8, 0.6875 UI | 8, 0.6875 UI | 8, 0.6875 UI | `lane` (model) |
| d launch after ck2 | within 0 to 250 ps | 60 ps | 250 ps | 0 ps | `lane` |
| PRBS7 bit errors, both aggressors on | 0 | 0 of 127 | 0 of 127 | 0 of 127 | `lane` |
| far-end eye height | at least 80 mV at ss | 170.69 mV | 166.44 mV | 175.21 mV | `lane` |
| far-end eye width, read at the aggressor delay trained for eye height (other delays narrow it at ss, link model reference, Margin scans at ss) | at least 0.55 UI at ss | 0.938 UI | 0.922 UI | 0.922 UI | `lane` |
| energy, regulator, replica and clock buffers included | at most 0.8 pJ/bit at tt | 0.255 pJ/bit | 0.230 pJ/bit | 0.290 pJ/bit | `lane` |
| model eye height on the lane's own bits, error against transistors | at most 20% | 163.86 mV, 4.00% | 158.43 mV, 4.81% | 169.40 mV, 3.32% | `lane` (model) |
| model error at post code 4, and with the aggressors 0.25 UI off (own) | at most 20% each |  | 7.77%, 2.29% |  | `lane` (model) |
| bit errors, every wire load doubled | 0 | 0 of 127 | 0 of 127 | 0 of 127 | `lane` |
| eye height and width, every wire load doubled, width read at the trained aggressor delay | 80 mV and 0.55 UI at ss | 168.84 mV, 0.922 UI | 148.55 mV, 0.891 UI | 173.11 mV, 0.938 UI | `lane` |
| model error, every wire load doubled |  | 5.62% | 10.41% | 4.72% | `lane` (model) |
| energy, every wire load doubled | at most 0.8 pJ/bit at tt | 0.274 pJ/bit | 0.253 pJ/bit | 0.310 pJ/bit | `lane` |
| long-run eye height and width (PRBS15 victim, PRBS15 aggressors) | 80 mV and 0.55 UI at ss | 139.92 mV, 0.875 UI | 130.86 mV, 0.891 UI | 144.98 mV, 0.891 UI | `model` |
| worst-case eye height and width |  | 115.79 mV, 0.839 UI | 111.09 mV, 0.830 UI | 120.70 mV, 0.845 UI | `model` |
| statistical eye at 1e-12, height and width (own) | 80 mV and 0.55 UI at ss | 119.90 mV, 0.791 UI | 114.91 mV, 0.778 UI | 124.94 mV, 0.793 UI | `model` |
| the same width with the worst mismatch seed's phase errors (own) | at least 0.55 UI at ss |  | 0.738 UI |  | `model` |
| estimated error rate, log10, at the best phase and level | at most -12 (stretch) | below -16 (not resolved) | below -16 (not resolved) | below -16 (not resolved) | `model` |
| leg after trim, lowest and highest | 45 to 55 ohm | 49.71, 49.73 ohm | 50.34, 51.10 ohm | 49.07, 49.13 ohm | `drv` |
| differential return loss to 8 GHz | at least 8 dB | 10.15 dB | 10.10 dB | 10.05 dB | `drv` |
| the same, every wire load doubled | at least 8 dB | 9.98 dB | 9.87 dB | 9.72 dB | `drv` |
| de-emphasis range and largest step | 0 to at least 6 dB, steps of at most 1.5 dB | 0 to 7.61 dB, 0.83 dB | 0 to 7.62 dB, 0.83 dB | 0 to 7.62 dB, 0.83 dB | `drv` |
| launched swing, de-emphasis off | at least 0.35 Vppd, within 10% of tt | 0.4525 Vppd | 0.4436 Vppd | 0.4617 Vppd | `drv` |
| VDRV settling after idle exit at k=14, nominal and doubled wires | within 2% in 10 ns | 0 ns, 0 ns | 0 ns, 0 ns | 0 ns, 0 ns | `reg` |
| largest VDRV excursion after idle exit, ripple under PRBS7 |  | 1.81 mV, 0.76 mV | 3.63 mV, 0.76 mV | 1.19 mV, 0.80 mV | `reg` |
| legs at the codes found, joined transistor chain (own) | 45 to 55 ohm | 49.78, 49.68 ohm | 50.40, 50.81 ohm | 49.19, 49.07 ohm | `cal` |
| wrong decisions after a code step, nominal and doubled wires (own) | 0 | 0 of 14, 0 of 14 | 0 of 14, 0 of 14 | 0 of 14, 0 of 14 | `strobe` |
| slowest code line at the strobe, share of its swing left (own) |  | 1.45e-04 | 1.57e-04 | 9.75e-05 | `strobe` |
| earliest and latest d after ck2 that the retimer takes (own) | at most 0 and at least 250 ps | -5.0, 260.0 ps | -7.5, 265.0 ps | -2.5, 257.5 ps | `retimer` |
| comparator trim step through mid-scale, code 63 to 64 (own) | at least 0 | 1.688 mV | 1.750 mV | 1.875 mV | `comparator` |
| logic bench failures in its cases, unknown outputs after reset | 0 in at least 8, 0 | 0 in 38, 0 |  |  | `logic` |
| mismatch samples (20 seeds, 15 mV threshold sigma), failed calibrations | at least 20 | 20, 0 |  |  | `mismatch` |
| leg after trim over mismatch samples, lowest and highest | 45 to 55 ohm | 49.27, 50.35 ohm |  |  | `mismatch` |
| launched swing over mismatch samples, lowest | at least 0.35 Vppd | 0.4267 Vppd |  |  | `mismatch` |
| comparator offset before trim over mismatch samples, sigma and worst |  | 19.2 mV, -46.1 mV |  |  | `mismatch` |
| legs on the joined chain with VDRV near 387 mV, codes (own) | 45 to 55 ohm |  | 50.27, 50.62 ohm, pu 111, pd 92 |  | `cal` |
| routed logic: worst setup and hold slack, 5% derate (slow and fast library) | at least 0 |  | 16.74 ps, 42.97 ps | 127.58 ps, 10.45 ps | `flow` (layout) |
| routed logic: arrival of d after ck2, latest at slow and earliest at fast (own) | 0 to 250 ps |  | 213.26 ps | 88.25 ps | `flow` (layout) |
| routed logic: violations after detailed routing, derate applied, routing passes (own) | 0, at least 5%, at most 2 | 0, 5%, 3 |  |  | `flow` (layout) |

The comparator's own rows also hold the mid-scale step at tt, ss and ff with doubled wires (2.000, 2.188 and 2.063 mV) and at three crossed corners (ff at 0.665 V and 105 C 1.813 mV, ss with passives low 1.812 mV, ff with passives high 1.813 mV), all from the same run. The serializer's phase errors that the mismatch width takes (worst seed 8 of 20 at tt: -0.37, +1.35, -1.36 and +0.38 ps) come from `make serializer` at commit 631d65c, outside CI, and are committed with a digest of their inputs.

Every code keeps at least 29 codes to either end of its range at every corner, nominal and with doubled wires, and at least 37 over the mismatch samples. The margins table of the datasheet sets each figure with doubled wires beside its nominal one. The margin scans at ss set the model's eye against post code and aggressor delay beside the lane's transistor points, the trained one and four forced ones, each with 0 errors in 127 bits, run by `make margins` on the rebuilt model (link model reference, margin scans).

The far-end eye at tt, the channel's loss and crosstalk, the post-code training and the bathtub of the link model at ss (written by benches `lane` and `model` in the CI run of commit 0d75db0), the calibration's strobes on the ss chain model, the margin scans at ss, and the routed logic:

![far-end eye at tt](doc/img/eye_tt.png)

![channel loss and crosstalk](doc/img/channel_loss.png)

![eye against post code at ss, model](doc/img/link_training_ss.png)

![bathtub at ss, model](doc/img/link_bathtub_ss.png)

![calibration trace at ss](doc/img/calibration_ss.png)

![eye against post code at ss, model and lane](doc/img/margin_post_ss.png)

![eye against aggressor delay at ss, model and lane](doc/img/margin_delay_ss.png)

![routed logic, metal layers](doc/img/logic_layout.png)

## Run time

Each bench finds its own codes: it characterises the trim chain at its corner, and the logic calibrates on that model in Icarus. The lane and the link model then run their transistor decks with identical slices folded into one instance with a multiplier, which the architecture allows in a deck that applies no mismatch. In the CI run below the lane's transient at tt took 252.8 CPU s for 164.9 simulated UI, 1.53 CPU s a simulated UI and 1.66 s a bit sent (152 bits), beside the other benches. In the CI run of commit f167ea7, on a faster machine, it took 166.6 CPU s, and in that of commit 9863df6, on a slower machine and with the 32-section ladder, 222.6 CPU s.

The table gives each bench run of the CI sign-off run of commit 81de8c3, the last one, on a clean clone with an empty HOME and nothing else on the machine. The eye heights, widths and energies that its six lanes printed equal those of the results table to the last digit. The CPU time is that of the bench and every simulator it ran, from the shell's `times` at the end of each command bench. The retimer and comparator are plain decks that log no CPU time, so only their wall time is given, which includes waiting for the machine. Every run shared the 8 cores with up to seven others and with the tests, so the wall times read up to twice what a run alone takes.

| Bench | Run | CPU s (bench and its simulators) | Wall s | Start (min after the first bench) |
|---|---|---|---|---|
| `drv` | ff | 84 | 103 | 0.0 |
| `drv` | ss | 63 | 78 | 0.0 |
| `drv` | tt | 74 | 87 | 0.0 |
| `reg` | ss | 100 | 151 | 0.0 |
| `reg` | tt | 107 | 165 | 0.0 |
| `lane` | ff | 505 | 784 | 0.0 |
| `lane` | ss | 888 | 1121 | 0.0 |
| `lane` | tt | 463 | 712 | 0.0 |
| `reg` | ff | 111 | 200 | 1.3 |
| `mismatch` | tt | 2763 | 954 | 1.5 |
| `model` | ss | 203 | 263 | 1.7 |
| `model` | tt | 210 | 271 | 2.5 |
| `model` | ff | 246 | 291 | 2.8 |
| `logic` | tt | 31 | 56 | 4.6 |
| `flow` | tt | 1130 | 837 | 5.6 |
| `lane` | tt, wires doubled | 426 | 674 | 6.1 |
| `lane` | ss, wires doubled | 408 | 664 | 7.0 |
| `lane` | ff, wires doubled | 423 | 676 | 7.6 |
| `drv` | tt, wires doubled | 58 | 95 | 11.9 |
| `drv` | ss, wires doubled | 64 | 115 | 13.1 |
| `drv` | ff, wires doubled | 77 | 155 | 13.4 |
| `reg` | tt, wires doubled | 69 | 133 | 15.0 |
| `reg` | ss, wires doubled | 78 | 127 | 16.0 |
| `reg` | ff, wires doubled | 88 | 131 | 17.2 |
| `strobe` | tt | 168 | 156 | 17.3 |
| `strobe` | ss | 156 | 133 | 17.4 |
| `strobe` | ff | 416 | 305 | 18.1 |
| `strobe` | tt, wires doubled | 268 | 229 | 18.1 |
| `strobe` | ss, wires doubled | 190 | 163 | 18.7 |
| `strobe` | ff, wires doubled | 256 | 212 | 18.9 |
| `retimer` | tt | not logged (deck) | 164 | 19.4 |
| `retimer` | ss | not logged (deck) | 222 | 19.5 |
| `retimer` | ff | not logged (deck) | 170 | 19.6 |
| `comparator` | tt | not logged (deck) | 53 | 19.9 |
| `comparator` | ss | not logged (deck) | 61 | 20.8 |
| `comparator` | ff | not logged (deck) | 46 | 21.4 |
| `comparator` | tt, wires doubled | not logged (deck) | 52 | 21.8 |
| `comparator` | ss, wires doubled | not logged (deck) | 46 | 22.0 |
| `comparator` | ff, wires doubled | not logged (deck) | 40 | 22.1 |
| `comparator` | ff temp 105 vdd 0.665 | not logged (deck) | 42 | 22.2 |
| `comparator` | ss cap scale 0.9 res scale 0.85 | not logged (deck) | 41 | 22.4 |
| `comparator` | ff cap scale 1.1 res scale 1.15 | not logged (deck) | 36 | 22.4 |
| `cal` | tt | 58 | 49 | 22.7 |
| `cal` | ss | 41 | 34 | 22.7 |
| `cal` | ff | 66 | 51 | 22.8 |
| `cal` | ss vref scale 0.8596 | 41 | 30 | 22.9 |

The whole `.ci/run` took 1762 s (29.4 minutes) on 8 cores, against the aim of 30 minutes, and ended SIGNOFF OPEN (61 of 62 spec items met, the other on the pending list, 4 of 4 planted faults caught, 12 of 12 netlists rebuilt equal), with 695 tests passed in 1482 s beside the sign-off. Set-up and the netlists took about 55 s, the spec rows 1418 s and the faults 289 s.

The spec rows are bound by work, not by one chain of runs. `signoff run` starts the benches in the order of the rows, so the lanes, drivers, regulators, link model and mismatch bench start first, the flow after about six minutes, and then the project's own rows, longest first (strobe, retimer, comparator, cal). The eight cores stay busy until the last `cal` run ends: the command benches took 10329 CPU s and the comparator and retimer decks ran for 973 s of wall time, about 11300 s of work in all, or 1413 s on eight cores against the 1418 s of the spec rows. The longest single run is the lane at ss, 1121 s, because it runs its transient three times, the last two side by side (trained, then post code 4 and aggressors 0.25 UI off), and it ends well before the spec rows do. The faults then run on a machine left almost idle, and the layout fault's second flow sets their 289 s. Less work shortens the spec rows, and a faster flow the faults.

This machine is slower than that of the CI runs of commits 8823cc7, 0d75db0 and f167ea7, which took 979, 995 and 1080 s with the same benches: the command benches of the spec rows took 10329 CPU s here against 6094 in the run of f167ea7, and the tests 1482 s against 870 s. It is about as fast as the machine of the project's CI run of commit 5f1bda3 (1910 s, before the retimer's searches were moved), so on such a machine CI meets the 30-minute aim with under a minute to spare, and a new lane would take it past the aim. Every bench's time limit in `signoff/mimet.toml` is at least twice its wall time in this run (the lane at ss: 45 minutes against 18.7).

## Status

Built and run at tt, ss and ff, nominal and with doubled wires: every transistor block with its wire loads counted by fan-out, the settling of the code lines before the comparator strobe, the trim network shared by both legs, the VDRV ready check, the logic with its cocotb bench and reset test, the chain model, the link model with training and the aggressor sweep, the mismatch bench over 20 seeds, the leaf cells drawn in xschem with their netlists generated, the planted logic fault and two planted circuit faults (one moves the model's eye, the other the return loss), and the logic placed and routed by the stock OpenROAD flow with its planted layout fault (hold repair left off, which fails the fast-corner hold row). The crossed corners of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors) were run on every block bench by `make crossed`, outside CI, and recorded in the block references with the commit each ran on. Only the comparator failed there: its trim stepped backwards at mid-scale at three crossings (and at ff). It was mended and is now held by the project's own rows at the locked corners, with doubled wires and at those three crossings. The retimer, the comparator and the `cal` bench were run again at all four crossings (commits f7b4f92, 7e18640 and e66e186), and each passed at every one. Since then the serializer and clock nets carry their wire loads by fan-out, the clock buffer's ck2 drivers, the mux output buffer, the predriver's tap select, the first input of `sel2` and the code buffers were resized, and the crossings have not been run again on these cells. One of the project's own rows is not met and stands on the pending list with its figure: the detailed router needs three passes where its row allows two, after five recorded attempts (design note on the routing passes). The earliest d that the retimer takes is before the ck2 edge (-5, -7.5 and -2.5 ps at tt, ss and ff) with the hold stage and faster inverters of `sel2` (design note on the early edge). The link model takes its terms from transmitter block decks and the ladder's own network, trains each aggressor's delay on a worst-case eye and gives a statistical eye at 1e-12 with the serializer's phase errors over mismatch (link model reference). The planted fault `txn_main_data` is measured by the rebuilt model rather than refused, and fails `model_eye_height` (design note on the slow driver fault). The results table and the run-time table are those of the CI runs named above. The margin scans were run again on the rebuilt model (`make margins`, link model reference). The crossed corners have not been run again on the resized cells.

## Use

Two commands set up a fresh machine and run the design. The first runs the whole lane at the typical corner, the second runs the tests.

```
make lane
make test
```

Both first run `tools/setup.sh`, as `.ci/run` does. It installs the Debian packages that the project uses when they are missing (make, ngspice, Icarus Verilog, patch, xschem, Python with its venv module) and the Python environment in `build/venv` from `requirements.txt`, whose versions are pinned to those of the last CI run. `make lane` runs `signoff sim signoff/mimet.toml lane --corner tt` and prints the lane's figures; it takes about 10 minutes on two cores, because the doubled-wire copy runs beside it. A block bench runs at one corner with `make bench BENCH=mux CORNER=ss`. `signoff run` runs only the benches that a row names (lane, model, drv, reg, cal, strobe, retimer, comparator, mismatch, logic and flow), so the block benches mux, clock, slice, pad, regulator, pins, serializer and comparator_full are run this way, by hand, and their figures are recorded in the block references. `make comparator-full` runs the comparator over every characterised trim code at each corner, `make serializer` runs the serializer's 20 mismatch seeds at tt and writes the phase errors that the link model reads at ss, `make crossed` runs every block bench at the crossed corners, `make chain-cases` regenerates the committed chain models for the logic bench, `make plots` redraws the committed figures, `make margins` redraws the margin scans at ss with their forced lane runs, `make netlists` writes the leaf cells' netlists from their xschem schematics, `make flow` places and routes the logic in `build/flow` and prints its slack, `make layout-png` draws the routed logic, and `make channel` regenerates the channel netlist and its loss plot.

The project needs these tools on the machine: ngspice 45 with OSDI support, the ASAP7 PDK under `$PDK_ROOT`, xschem 3.4, Icarus Verilog, Yosys with its slang front end, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module (for the layout picture only), Python 3.11, GNU make, and `signoff`, the sign-off command of this design flow. `signoff run signoff/mimet.toml` runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints with the reason for each entry.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols with their generated netlists, parents as hand-written SPICE subcircuits |
| `benches/` | block benches (ngspice decks) and the generated channel netlist |
| `rtl/` | the SystemVerilog logic, one module a file |
| `flow/` | the logic's OpenROAD flow settings, constraints, hooks and layout picture script |
| `verif/` | the cocotb bench of the logic |
| `mimet/` | lane, driver and regulator benches, chain model, codes, link model (`mimet/link`), channel generator, measurement code |
| `tests/` | pytest suites, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the install step shared by make and CI |
| `doc/` | block references, datasheet, design review table and design notes |
