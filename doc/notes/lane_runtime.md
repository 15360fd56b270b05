# Lane transient too slow for CI

The first full lane at tt took 24 minutes: the operating point spent 2.5 minutes in gmin stepping, which failed twice before source stepping succeeded, and the transient with a 1 ps step ceiling took about 54 ms a time point for about 2500 BSIM-CMG devices and the 1362-node channel. The deck now skips gmin stepping (`gminsteps=0`), goes straight to source stepping under KLU, and caps the step at 2 ps. On the first 1.5 ns of the same deck the run fell from 188 s to 70 s, and the near-end waveform moved by 3 mV at most. The lead-in was cut from 24 to 16 bits and the tail from 24 to 8. A lane at tt then took about 17 minutes, of which 5 were the trim search. Shown by the lane at tt.

## Where the transient spent its time

The whole lane deck (tt, codes 43 and 47, post code 8, 10.74 ns) was run alone outside signoff and timed by ngspice's `rusage`. It held 2512 BSIM-CMG devices and 9402 equations.

| Part | Devices or share |
|---|---|
| driver, of which the 28 post predrivers and slices | 1200, 1120 |
| idle replica, of which its 48 slices | 833, 768 |
| mux, retimer, comparator, clock buffers, regulator, pads | 256, 80, 59, 38, 22, 24 |
| device evaluation (matrix load) | 84% of 976 s |
| factor and solve under KLU | 12% |
| operating point | 3 s |

The run took 7565 time points with none rejected and 3.6 Newton iterations a point. About 5400 of the points come from the 2 ps ceiling and the rest from the corners of the source waveforms. The channel with the pads and sources alone costs 1.6% of the whole deck over the same time, so its node count does not matter. The table written by `wrdata` is under 1 MB.

## Folded copies

The idle replica's 24 slices of each leg type see the same gate signal in the lane, as does every post slice with its predriver whose post bit is at the same level. The lane deck therefore includes folded copies of `replica` and `sst_driver`, written into the run folder by `mimet.merge.fold`, in which each group of such copies is one instance whose `mult` scales its devices and wire loads. The port lists are unchanged and the cells under `cells/` are not edited, so a deck that applies mismatch includes them as drawn. With post code 8 the deck holds 816 devices and 4438 equations, and the time points and iterations are the same as before.

| Lane at tt, 171.9 UI | Before | Folded |
|---|---|---|
| CPU time | 900 s | 299 s |
| CPU time a simulated UI | 5.2 s | 1.74 s |
| bit errors | 0 of 127 | 0 of 127 |
| eye height, eye width | 191.00 mV, 0.8438 UI | 191.00 mV, 0.8438 UI |
| energy | 0.2051 pJ/bit | 0.2051 pJ/bit |
| largest difference near end, far end | | 0.057 mV, 0.011 mV |

The `reg` deck has every post bit on, so each side folds its 14 post slices into one. At ss (codes 104 and 99) its CPU time fell from 633 s to 67 s, VDRV moved by less than 0.1 µV and the driver current by 3 µA at most, and every figure agreed to four digits.

## Cuts that were tried and dropped

A 3 ps step ceiling saved 24% on the first 2.5 ns of the folded deck but moved the near-end waveform by 12 mV and the far end by 6.7 mV, so the ceiling stays at 2 ps. A relative tolerance of 2e-3 saved 2%, and the project's 1e-3 was kept. Shown by the lane deck at tt with codes 43 and 47, run alone outside signoff before and after each change.

## The bench under signoff

The lane bench no longer runs the transistor trim search. It takes its codes from the logic run on the chain model of its corner and its post code and aggressor delay from the link model, then runs the folded lane deck. At ss, run alone under signoff, the codes took 113 s, the link model's training 146 s and the lane deck 394 s, 657 s of wall time and 777 CPU s in all, because the chain and the training each run two decks at once. Shown by the lane at ss.

## Profile under signoff, and the end of the run

The lane bench writes the CPU time of each stage and of each ngspice deck into `cpu.txt` in its run folder, and prints the transient's own CPU time (`transient_cpu_s`) beside the simulated span (`simulated_ui`). ngspice's time is read per process when it exits, so decks that run side by side are not mixed. The table is one run of the bench at tt and at ss under `signoff sim`, each beside its doubled-wire copy on a shared machine, at the cells with the fan-out wire loads, before the end of the run was moved.

| Stage or deck | tt CPU (s) | ss CPU (s) |
|---|---|---|
| codes: chain decks, logic calibration | 51.1 (decks 44.0) | 42.8 (decks 39.5) |
| training: `edges_k0`, `edges_k14` | 95.4, 94.5 | 94.4, 94.3 |
| training: `victim_step`, `crosstalk` | 14.6, 14.3 | 17.3, 16.7 |
| training: the model's sweep of post code and delay | 28.7 | 27.2 |
| lane transient | 376.3 (7707 points) | 345.8 (7560 points) |
| model against the lane | under 0.1 | under 0.1 |

The edge decks cost 43 ms a time point, as the lane does, and the channel decks 2.3 ms. The lane used to run two ck2 periods past its last word, 168 UI after the first ck2 edge, while the last checked bit reaches the far end 156 UI after it at a latency of 12 bits. The run now ends `LATENCY_ALLOWANCE_BITS` + 2 UI (18 UI) after the last checked bit leaves the d pins, 161 UI after the first ck2 edge, and a lane slower than that fails its comparison. The waveforms of the tt, tt doubled-wire and ss runs above, cut at 156 to 161 UI, give every figure of the full runs to the last digit (bit errors, eye height and width, energy, latency, VDRV, launched swing, model eye and error), because the transient is causal and every window of the evaluation ends before the cut. The simulated span falls from 171.9 to 164.9 UI. The next runs, which also carried the larger ck2 drivers and mux output inverters, took 7411 time points at tt (370.3 CPU s) and 7221 at ss (354.8 CPU s), 3.8% and 4.5% fewer than above. Their CPU time a point was higher, because the machine was more heavily loaded, so the points are the measure of the cut.

Two other cuts were measured and dropped. A 3 ps step ceiling on the first 4 ns of the tt lane deck took 2287 time points against 2879 but moved the far end by 5.3 mV, the far end at the eye's sampling phase by 2.1 mV and the eye over the 31 bits of that span by 1.3 mV. A ceiling of 4 or 6 ps on the two channel decks cut each from about 14.5 to 6.2 or 4.7 CPU s, but the ladder rings under trapezoidal steps that long, and the trained post code moved from 8 to 7 (4 ps) and the worst delay from 0.375 to 0.5625 UI (6 ps), with the model's eye on the lane's own bits at 168.7 and 171.7 mV against 160.0 mV. The edge decks' lead-in and span set the fit of each edge's tail, and the lane's lead-in carries the ISI history of the first checked bits and the regulator's start, so neither was shortened.

## Source corners as breakpoints

ngspice makes every corner of a `pulse` or `pwl` source a breakpoint, lands a time point on it and restarts from a short step. The lane's six clocks, eight d lines and four aggressor legs have corners at unrelated instants, about six to a UI, so the run took 40% more time points than the 2 ps ceiling alone would give. The bench's sources are now B sources that follow the same corners as a function of time (`v=pwl(time, ...)`), which sets no breakpoints, behind the same source resistors. On the first 2.5 ns of the tt deck of the CI run of ccb4532, run alone outside signoff, the time points fell from 1756 to 1258 and the Newton iterations from 6192 to 4677, and the waveforms moved by 1.24 mV at most at the far end and 4.5 mV at the near end, where a 0.15 ps shift of a 30 mV/ps edge accounts for it.

The first version of the change broke the lane. ngspice's `pwl()` function extends its last segment beyond its last point, and the last segment of a d line or an aggressor leg is a ramp, so the source ran away once the wave had no corners left (1.4 A of supply current at 9 ns, 8 bit errors at tt). Every wave now ends with a point 1 s later at its last level, and a test checks it.

| Lane under `signoff sim` (schematic) | tt before | tt after | tt, wires doubled, before | after |
|---|---|---|---|---|
| bit errors | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| eye height, eye width | 158.3 mV, 0.906 UI | 158.85 mV, 0.906 UI | 158.4 mV, 0.906 UI | 159.04 mV, 0.906 UI |
| energy | 0.255 pJ/bit | 0.2547 pJ/bit | 0.274 pJ/bit | 0.2742 pJ/bit |
| post code, worst aggressor delay | 8, 0.375 UI | 8, 0.375 UI | 8, 0.4375 UI | 8, 0.4375 UI |
| model eye on the lane's bits, error | 160.4 mV, 1.3% | 160.29 mV, 0.9% | 0.8% | 159.71 mV, 0.42% |
| edge decks k0 and k14, CPU | 95.6, 95.9 s | 75.3, 64.8 s | | 60.3, 66.6 s |
| lane transient, CPU | 361.8 s | 220.0 s | | 239.5 s |
| whole bench, CPU | 659 s | 452 s | 637 s | 457 s |

The before columns are the CI run of ccb4532, the after columns one run at commit 83b6b3b while designing, on a machine loaded about three times over by other runs, which raises the CPU time of a run.

The energy is read from the IP's own vdd source, which is still a plain voltage source, and it moved by 0.0003 pJ/bit. In the retimer deck the same change of its bench sources moved the power read from those sources' currents by 5%, so the retimer keeps its pulse sources (retimer block reference).

The model bench at ss runs the same edge decks. At the same commit it printed an eye of 133.75 mV and 0.8281 UI (133.79 mV and 0.8281 UI in the CI run of ccb4532), log10 of the error rate -877.3 (-878.5), post code 8 and a worst delay of 0.375 UI as before, for 177 CPU s against 289.

The B sources also drive the edge decks from which the link model trains, so the trained point moved at one corner. The table sets every lane of the CI sign-off run of commit ccb4532 beside the same lane in the CI sign-off run of commit 9863df6 (schematic). At ff the model's eye at post code 7 now lies 0.41 mV above that at post code 8 (144.18 and 143.77 mV), where code 8 had led before, so the lane at ff trains to code 7 and a delay of 0.4375 UI. The eye widths move by one step of the eye's 1/64 UI grid where they move.

| Lane | eye height, width before | after | post code, delay before | after | model error before | after |
|---|---|---|---|---|---|---|
| tt | 158.3 mV, 0.906 UI | 158.85 mV, 0.906 UI | 8, 0.375 UI | 8, 0.375 UI | 1.3% | 0.90% |
| ss | 153.8 mV, 0.906 UI | 153.91 mV, 0.891 UI | 8, 0.375 UI | 8, 0.375 UI | 1.4% | 1.25% |
| ff | 162.6 mV, 0.875 UI | 170.85 mV, 0.906 UI | 8, 0.375 UI | 7, 0.4375 UI | 1.2% | 0.66% |
| tt, wires doubled | 158.4 mV, 0.906 UI | 159.04 mV, 0.906 UI | 8, 0.4375 UI | 8, 0.4375 UI | 0.8% | 0.42% |
| ss, wires doubled | 152.4 mV, 0.844 UI | 153.10 mV, 0.844 UI | 8, 0.4375 UI | 8, 0.4375 UI | 6.5% | 6.12% |
| ff, wires doubled | 163.2 mV, 0.906 UI | 163.81 mV, 0.922 UI | 8, 0.4375 UI | 8, 0.4375 UI | 1.0% | 0.63% |

Every lane still got 0 of 127 bits wrong. The model bench at ff trains to the same point and prints a long-run eye of 144.18 mV and 0.8438 UI (143.9 mV and 0.828 UI before).
