# Channel

The channel is a 40 mm coupled module route of three differential lanes, modelled as an RLGC ladder. Six traces of equal width lie at a uniform 47.4 µm pitch, 25 µm above the reference plane, in the order a1p a1n vp vn a2p a2n, so the victim pair sits between the two aggressor pairs. Aggressor 2 is the mirror image of aggressor 1 and couples to the victim identically. The reference plane is node 0.

`mimet/channel.py` builds the reference line from per-unit-length matrices, fits the ladder to it, writes `benches/channel.sp` and checks the ladder in ngspice. The netlist is generated and must never be edited by hand.

Subcircuit line: `channel a1_np a1_nn vi_np vi_nn a2_np a2_nn a1_fp a1_fn vi_fp vi_fn a2_fp a2_fn`.

| Port | Meaning |
|---|---|
| a1_np, a1_nn | aggressor 1, near end, p and n |
| vi_np, vi_nn | victim, near end (transmitter side) |
| a2_np, a2_nn | aggressor 2, near end |
| a1_fp .. a2_fn | the same six conductors at the far end (receiver side) |

The netlist carries no corner parameters. The route is off the die, so it is the same at every corner.

## Reference line

Inductive coupling falls off with trace distance d as 1/(1 + (d/h)²). The capacitance matrix is that of a homogeneous dielectric, inv(L)/v², with its mutual terms scaled by 0.66 because part of the coupling field runs in air. The inductive and capacitive coupling therefore differ, and this difference sets the far-end crosstalk. Conductor loss follows R_dc·sqrt(1 + jf/f_skin), which gives both the skin resistance and the internal inductance. The dielectric is a wideband Debye (Djordjevic-Sarkar) model, and its loss is applied to each trace's capacitance to the plane only. The coupling capacitance is taken as lossless.

| Parameter | Value |
|---|---|
| length | 40 mm |
| self inductance | 364 nH/m |
| nearest-neighbour coupling kL, kC | 0.218, 0.141 |
| v in inv(L)/v² | 1.625e8 m/s |
| R_dc | 95.6 ohm/m (a 20 µm by 9 µm copper trace) |
| f_skin | 18.9 MHz (1.39 kohm/m at 8 GHz) |
| permittivity | 3.6 at 1 GHz, tan δ 0.02 |

The line is solved as a 12-port from the modes of ZY in numpy, wrapped in a scikit-rf network and turned into mixed-mode parameters with 100-ohm differential references. At 8 GHz, conductor loss makes 5.4 dB of the 6.0 dB insertion loss.

## Ladder

The ladder has 72 symmetric sections of 3.4 ps each, and each end node carries half a shunt. Each conductor in a section has its DC resistance, three parallel R-L skin blocks (poles at 0.1, 0.65 and 8 GHz) and its self inductance, and the six inductances are coupled by 15 K elements. Each shunt node has the ground capacitance with two series R-C dielectric branches (2 and 40 GHz) and 15 coupling capacitors. The branch values come from non-negative least-squares fits between 10 MHz and 30 GHz, so every element is passive.

A lumped section attenuates (1 + (ωτ)²/8) times more than the line it replaces, where τ is the section delay. Both fits therefore aim at the line's loss divided by that factor, held at ωτ = 2. Without this correction, 40 sections still missed 0.5 dB at 16 GHz.

The section count is set by the group delay. A lumped section also delays the signal by that factor more than the line, and this excess cannot be fitted away. With 32 sections of 7.7 ps, the ladder's Sdd21 group delay was 258.7 ps at 16 GHz against the line's 238.8 ps. That is 19.9 ps, more than 1/16 UI, which is the step of the link model's aggressor-delay sweep. With 72 sections it is 241.4 ps. The skin poles set the low end of the band. With poles at 0.15, 1.2 and 9.6 GHz, the ladder was 7 ps off the line at 100 MHz at any section count. The poles at 0.1, 0.65 and 8 GHz bring every frequency from 100 MHz to 16 GHz within 3.1 ps. The choice of these poles is sensitive, because poles at 0.1, 0.7 and 8 GHz miss the check by 0.2 ps at 120 MHz. With the new poles, 64 sections would meet the check by 0.4 ps at 16 GHz and 56 sections would not.

Each conductor has 7 nodes a section (one shunt node, four along the series chain and two in the dielectric branches) plus 3 at the end node, which gives 6·(7N + 3) nodes, 3042 for N = 72. Its section cut-off is near 93 GHz.

## Figures

`make channel` (`python3 -m mimet.channel`) writes the netlist and `doc/img/channel_loss.png`, runs ngspice and prints the figures below. `make channel-check` (`--check`) rewrites nothing. It compares the committed netlist byte for byte with a fresh generation and then runs the same checks. The ngspice runs use `ngspice -b` with an empty start-up folder.

| Figure | Line | Ladder |
|---|---|---|
| differential insertion loss at 8 GHz | 6.00 dB | 6.10 dB |
| FEXT at 8 GHz, each aggressor | -26.0 dB | -26.4 dB |
| NEXT, rms over 7 to 9 GHz, each aggressor | -30.0 dB | -30.0 dB |
| NEXT at 8 GHz exactly | -32.1 dB | -32.0 dB |
| NEXT, highest over 7 to 9 GHz | -28.4 dB | -28.5 dB |
| phase delay at 8 GHz | 250.0 ps | 250.8 ps |
| Sdd21 group delay at 16 GHz | 238.8 ps | 241.4 ps |
| differential impedance at 8 GHz | 99.9 ohm | |

The NEXT ripples by about 2 dB because the round trip takes 500 ps, and 8 GHz falls in one of its troughs. It is therefore quoted as the rms over one ripple period.

| Check | Limit | Result |
|---|---|---|
| netlist_current | committed netlist equals a fresh generation | pass |
| ngspice | ac, delay, pulse and timing runs without error | pass |
| s21_match | ladder Sdd21 within 0.5 dB of the line, 0 to 16 GHz | 0.19 dB worst, at 10.9 GHz |
| group_delay_match | ladder Sdd21 group delay within 4 ps of the line's, 100 MHz to 16 GHz | -3.04 ps worst, at 140 MHz |
| pulse_match | transient pulse against the inverse FFT of the ladder's own Sdd21: peak error 2%, rms error 0.5% of the pulse peak | 2.9 mV and 0.33 mV on 344 mV |
| targets | at 8 GHz: loss 6 ± 0.5 dB, FEXT -26 ± 2 dB, NEXT -30 ± 2 dB; differential impedance 100 ± 10 ohm | pass |

The group delay is taken from a victim-only ac run from 20 MHz to 16.1 GHz in 20 MHz steps, as the central difference of the unwrapped phase of Sdd21, and the line is evaluated on the same grid. The ladder's figures and checks above and `doc/img/channel_loss.png` are from the generator at commit 66fe250. The channel has no corners.

The pulse is one 62.5 ps UI with 15 ps linear edges, driven as ±0.5 V behind 50 ohm on the victim's near end, with every other end loaded by 50 ohm. The ac sweep runs from DC to 100 GHz in 125 MHz steps, which is also the spectrum used for the 8 ns inverse FFT. The transient uses a 1 ps step.

Against the inverse FFT of the line's own Sdd21, the transient pulse differs by 21.9 mV peak and 1.8 mV rms (printed as `pulse_line_*`, not checked). It was 44 mV and 4.6 mV with 32 sections. Above 20 GHz, the line's modes beat and hold its Sdd21 near -17 to -20 dB out to 50 GHz, while the ladder falls off towards its cut-off. With both responses rolled off by the same cos² window to 20 GHz, the pulses of the 32-section ladder and the line differed by 6.7 mV peak. This was not measured again for 72 sections.

## Cost

10 ns of transient at a 1 ps step, with all six near ends driven through 50 ohm (`tran_cpu_s_10ns`, ngspice's default sparse solver, one thread), took 57 and 70 CPU seconds in two runs with 72 sections, and 17 and 20 s with the 32 sections of commit d715cbb, on the same machine under the same load of other work. A whole run of the generator takes about 90 s.

The lane bench at tt was run before and after the change with `signoff sim`, one simulation at a time on a machine shared with other work (schematic). The 32-section ladder is commit d715cbb and the 72-section ladder is commit 66fe250. CPU times are ngspice's own for the transient and the bench's total from `times`.

| Figure | 32 sections | 72 sections | 32 sections, wires doubled | 72 sections, wires doubled |
|---|---|---|---|---|
| lane transient, CPU s (`transient_cpu_s`) | 207.1 | 225.9 | 192.4 | 226.7 |
| training stage (edge and channel decks), CPU s | 198.1 | 240.3 | 162.5 | 212.0 |
| whole bench, CPU s | 449.6 | 504.2 | 386.4 | 471.0 |
| trained post code, aggressor delay | 8, 0.375 UI | 8, 0.625 UI | 8, 0.4375 UI | 8, 0.625 UI |
| bit errors | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| far-end eye height | 158.85 mV | 162.10 mV | 159.04 mV | 160.49 mV |
| far-end eye width | 0.906 UI | 0.938 UI | 0.906 UI | 0.922 UI |
| near-end swing | 0.4835 Vppd | 0.4810 Vppd | 0.4758 Vppd | 0.4748 Vppd |
| model eye on the lane's bits, error | 160.29 mV, 0.90% | 161.01 mV, 0.67% | 159.71 mV, 0.42% | 157.71 mV, 1.74% |

The codes (58, 57, 64 nominal and 57, 56, 64 with doubled wires), the energy (0.2547 and 0.2742 pJ/bit), the latency and VDRV (449.9 mV) did not change. Every row of the lane at tt was met before and after.

The lane's eye figures moved, because the model now trains for a different aggressor delay and the lane runs there. The 32-section ladder held the high frequencies late (by 4.7 ps at 8 GHz and 10.2 ps at 12 GHz), and with them the far-end crosstalk, which is mostly high frequency. In the terms that the model measured in each run, an aggressor edge's far-end crosstalk now peaks 5.9 ps earlier and is 15% higher (17.7 mV against 15.4 mV), while the victim's edge crosses its mid level 1.9 ps earlier. The notch of the model's long-run eye against aggressor delay therefore moved from 0.375 UI to 0.625 UI. Its depth at post code 8 changed by 0.4 mV (138.8 mV before and 139.2 mV after, recomputed from the terms that each run recorded).

The lane was also run at ss and ff with 72 sections (commit 66fe250, schematic, two simulations at a time). No run of the 32-section ladder at these corners was made here, so the first column of each pair is the CI sign-off run of commit 9863df6, which had 32 sections and ran beside the other benches.

| Figure | ss, CI 9863df6 | ss, 72 sections | ff, CI 9863df6 | ff, 72 sections |
|---|---|---|---|---|
| trained post code, aggressor delay | 8, 0.375 UI | 8, 0.5625 UI | 7, 0.4375 UI | 8, 0.625 UI |
| bit errors | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| far-end eye height and width | 153.91 mV, 0.891 UI | 151.80 mV, 0.938 UI | 170.85 mV, 0.906 UI | 166.18 mV, 0.922 UI |
| model eye on the lane's bits, error | 155.8 mV, 1.25% | 154.02 mV, 1.46% | 172.0 mV, 0.7% | 165.61 mV, 0.35% |
| energy | 0.230 pJ/bit | 0.2299 pJ/bit | 0.287 pJ/bit | 0.2894 pJ/bit |
| eye height and width, wires doubled | 153.1 mV, 0.844 UI | 151.53 mV, 0.891 UI | 163.8 mV, 0.922 UI | 163.79 mV, 0.938 UI |
| model error, wires doubled | 6.1% | 8.49% | 0.6% | 0.89% |
| lane transient, CPU s | | 215.1 | | 255.5 |
| whole bench, CPU s | 453 | 470.1 | 473 | 524.9 |

The codes did not change. Every row of the lane at ss and ff was met, nominal and with doubled wires. The trained aggressor delay moved at both corners, for the reason given above. At ff the model now trains post code 8 instead of 7. With doubled wires at ss it trains post code 9, and the model's error on that lane rose from 6.1% to 8.49%.

The model bench, which measures its edge and channel decks through the ladder, was run at tt, ss and ff with 72 sections as well (commit 66fe250, model). Its first column is again the CI run of commit 9863df6.

| Corner | Long-run eye, CI 9863df6 | Long-run eye, 72 sections | log10 error rate, CI and 72 sections | Bench CPU s, CI and 72 sections |
|---|---|---|---|---|
| tt | 138.8 mV, 0.828 UI | 139.22 mV, 0.906 UI | -962, -945.2 | 232, 247.5 |
| ss | 133.8 mV, 0.828 UI | 134.64 mV, 0.906 UI | -877, -906 | 219, 264.4 |
| ff | 144.2 mV, 0.844 UI | 143.81 mV, 0.906 UI | -1086, -1005.4 | 245, 270.3 |

Every row of the model bench was met at the three corners.
