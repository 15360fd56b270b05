# Link model

The link model predicts the far-end eye of the lane from two sources that never include the lane's own deck: transmitter block decks of the corner being judged, which drive tx_slice from its d pins into a reference load, and the 12-port network of the channel ladder that the lane simulates. The victim is a sum of edge responses, one for every change of its bits and one set for each of the four mux phases, and each aggressor adds its own crosstalk response for every change of its bits. The model trains the post code and each aggressor's delay on its worst-case eye, and gives three eyes at the trained point: the worst case, a statistical eye at an error rate of 1e-12, and the eye of one period of PRBS15. The lane judges the model against its transistors on the lane's own bits. The code is the package `mimet/link` (numpy, scipy, numba, scikit-rf), which imports no bench, and bench `model` runs it (`python3 -m mimet.link`).

## Equations

Time runs as in the lane deck, and t0 is the lane's first ck2 rising edge at the bench. Victim bit n has its slot at t0 + n·T at the d pins, with T = 62.5 ps, and is launched by mux phase n mod 4. With post code k, the far-end differential voltage of victim bits b0, b1, ... is

v(t) = v_low,k + A_k·b0 + Σ over n ≥ 1 with b_n ≠ b_n-1 of e_k,n mod 4(t − t0 − nT),

where e_k,p is the rising response r_k,p of phase p for a change to 1 and its falling response f_k,p for a change to 0. Each response holds its last value past its end. The driver's legs sum linearly in the pad voltage, so the post code enters as a blend of the two measured settings:

r_k = (1 − k/14)·r_0 + (k/14)·r_14, and likewise f_k, v_low,k and A_k.

Each aggressor a with bits c_m adds Σ over m with c_m ≠ c_m-1 of x_a(t − t_a − mT), where t_a is the start of its PWL ramp and x_a is its rising or falling crosstalk response at the victim's far end. Crosstalk has no DC path, so x_a ends at zero.

The sum is evaluated by numba on a grid of T/64, the same 64 phases at which the lane samples. A start that falls between grid points shifts the response by linear interpolation. The long-run eye and the model's eye on the lane's bits are read by the lane's own code in `mimet/measure.py` (sample, align, eye).

## Terms and their decks

Every term comes from decks of the corner being judged (`mimet/link/tx.py` and `mimet/link/farend.py`), with `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the codes that the logic found on the corner's chain model.

| Deck or step | Circuit | Gives |
|---|---|---|
| `tx_edges_k0`, `tx_edges_k14` | tx_slice as in the lane (d pins and clocks from 50-ohm bench sources with 15 ps edges, post groups folded, regulator, replica and comparator idle, its own pads), each pad through 50 ohm to a bench source at half the VDRV that the regulator is set to; eight edges 4 or 5 UI apart after 8 bits of zeros, so that each mux phase launches one rising and one falling edge | the launched edge of each phase and direction, from its slot at the d pins, at k = 0 and 14; the pipeline latency |
| `held_k0`, `held_k14` | the same slice settled on a held 1, in four decks of one analysis each: an operating point, `.ac` with 1 A between the pads, `.ac` with 0.5 A into each, and `.noise` across the pads, 250 MHz to 64 GHz | the levels of the driver's inputs; the driver's differential and common-mode impedance, the reference load taken out; its differential noise density |
| pad | one `esd_pad` biased at VDRV/2, `.ac` | the admittance of each bench pad |
| ladder | `benches/channel.sp` read element by element and cascaded section by section in numpy, 0 to 64 GHz in 20 MHz steps | the ladder's 12-port S-parameters |

Each launched edge is cut from one UI before it leaves the pads, where the edge before it has settled, until the next edge is about to leave, and is zero before the cut. An edge that steps the wrong way, that has not settled within 1% over its last UI, or a launched wave that moves before its first edge stops the bench. A held deck's operating point must hold its bit on the driver's inputs within 5% of the rails and launch the edge deck's level within 1%, because a latch that sits between its states at DC would give an impedance and a noise of no real state.

The terminations are the lane's own: the victim's near end sees the driver's impedance, each aggressor's near end its 45-ohm legs and pads, and every far end its pads and 100 ohm differential with the common mode open (`mimet/link/network.py`, nodal analysis on the 12-port). The launched edge was read into 100 ohm differential, so the victim's source is that edge times (Zout + 100)/100. Each far-end response is the inverse FFT of the transfer times the spectrum of the edge's derivative, with the bulk delay taken out before the transform and put back after it and a raised-cosine roll-off from 48 to 64 GHz, and is then integrated, so the held end of an edge never wraps round the FFT window. The responses run 320 UI. The phases' settled steps differ by a few tenths of a millivolt, so each response is scaled to end exactly on the mean step, and a long stream never drifts. The aggressors' source is their bench edge, from 0 to VDRV on one pin and back on the other with a 20 ps ramp.

The ladder's cascade agrees with ngspice's `.ac` of the same netlist to a part in 1e6 (`tests/test_link_ladder.py`), and a far-end edge from the network agrees with a transient of the ladder with 50-ohm ends within 1% of its step (`tests/test_link_network.py`). The channel generator holds the ladder's differential group delay within 4 ps of the line's up to 16 GHz (channel block reference).

## Noise and jitter

The driver's noise is its launched density at the held 1 of k = 0, carried to the far end as a Thevenin density through the same transfer and integrated to 64 GHz. A receiver noise of 1.0 mV rms is stated, not simulated, and added in power. The random jitter is a stated 0.5 ps rms. ngspice's devices make no noise in a transient, so neither enters the lane. At ss the statistical eye is also read with the serializer's phase errors over mismatch as fixed per-phase timing offsets (serializer bench reference): the worst seed's errors less those of the run with no draws, because the block decks' edges of the four phases already carry the nominal errors.

## Aggressor delay

The aggressor delay is the time from a victim bit boundary to the next aggressor bit boundary, both taken where the differential voltage crosses half of its step at the near-end pads. It is given in UI, in 16 steps from 0 to 15/16, and each aggressor has its own. The edge decks give the victim launch D_v, from a slot to its launched crossing, and the terminated network gives the aggressor launch D_a, from the start of a PWL ramp to its near-end crossing. The lane starts each aggressor's PWL sources at

t_a = t0 + D_v − D_a + delay_a·T,

moved by whole UI into the range T to 2T (`mimet.link.aggressor_start`).

## Training

For every post code from 0 to 14 and every pair of the two aggressors' delays (16 by 16), the worst-case eye height is read. The post code whose worst pair gives the highest eye is chosen, and that code's worst pair is taken as the aggressors' delays. The first is taken on a tie. The lane runs at the trained code and delays. The long-run eye is one whole period of PRBS15 on the victim after a lead-in of 320 bits, with each aggressor on its own PRBS15 seed (0x1D2B and 0x5A17) at its own delay, read through the whole eye code.

## Worst-case and statistical eyes

`mimet/link/eyes.py` computes two eyes of the four-phase transmitter directly from its terms, with no bit stream. The victim is given by a rising and a falling edge response for each mux phase (bit n is launched by phase n mod 4), and each aggressor by its rising and falling crosstalk and its own delay in UI from the victim's bits. Every response is on the grid of T/64 and starts at its bit's slot. A victim response must settle to +A or −A about v_low, and a crosstalk response to zero, within 1% of A over its last UI. A victim response must end at ±A to within 1e-5·A, and an aggressor's rise and fall must end at opposite values to the same accuracy, because every older bit adds what is left and a long stream would drift. A response that does not settle, a value that is not finite, a phase count other than four or a noise that is not positive stops the call with `EyeError`.

The sum of edge responses is rewritten bit by bit. Bit n, launched by phase p, adds

b_n·h_p(t − nT) + b_n·b_n−1·g_p(t − nT), with h_p(t) = r_p(t) + f_p+1(t − T) and g_p(t) = −(r_p(t) + f_p(t)).

Here h_p is the pulse of a lone 1, and the pair term g_p vanishes where the rising and falling edges are mirror images. The rewriting is exact for any pair of edges, and both terms settle to zero, so bits older than the responses drop out. The aggressors are rewritten in the same way after their delay is applied. A whole UI of aggressor delay only renames the aggressor's independent bits, so only the fraction of a UI is used.

A fixed timing offset of a phase delays both edges that the phase launches, by linear interpolation between grid points, before the rewriting. The sampled bit's own eye and the eyes of its neighbours therefore move together.

The eye is read over one UI of 64 sampling phases. By default the window is centred between the half-peak crossings of the mean pulse of the four phases, and the caller can set its first phase instead.

### Worst-case eye

The 12 bits nearest the sampled bit (one later bit and ten earlier ones by default) are enumerated for each of the four phases that can launch the sampled bit, with the pair terms among them, so unequal edges and unequal phases are exact over those bits. Every other victim bit and every aggressor bit adds its peak-distortion bound, the sum of the negative parts of its h and g terms for the lowest 1 and of the positive parts for the highest 0. At each sampling phase the inner levels are the lowest 1 and the highest 0 over the four phases. The height is their difference at the best phase, and the width is the span of phases around it with a positive height, with the zero crossings interpolated linearly. A closed eye has a negative height and a width of zero.

For a sweep of aggressor delays, `worst_case_heights` gives the height at the best phase for every combination of the aggressors' delays. The victim's part is computed once, and each aggressor's bound at each delay is added to it, since the bounds of the aggressors and of the victim add.

### Statistical eye

All bits are independent and equally likely. At each sampling phase and for each phase of the sampled bit, the 2048 patterns of the other enumerated bits give equally likely levels of a received 1 and a received 0, placed on a voltage grid of 0.1 mV. Everything else is convolved in through its characteristic function on the same grid. The older victim bits, the later victim bits and the bits of each aggressor are each walked as a chain of two-valued contributions whose pair terms depend on the neighbouring bit, so the pair terms of unequal edges are exact there too. The ends of the victim's chains are conditioned on the enumerated bits next to them, so the statistical eye does not depend on how many bits are enumerated, apart from the binning of their levels. The Gaussian noise multiplies the spectrum, and one inverse FFT gives the distribution of each level, taken as the mean over the four phases because each phase launches a quarter of the bits.

| Grid | Value | Reason |
|---|---|---|
| voltage step | 0.1 mV, or a quarter of the noise sigma if finer | noise of less than a few steps would ring after the inverse FFT |
| voltage span | the peak-distortion range and 12 noise sigmas either side | no probability wraps around the FFT |
| highest angular frequency | 9/σn | the noise spectrum is below 1e-17 beyond it |
| contributions left out | below 1 µV, replaced by their mean | their spread is far below the noise |
| jitter weights | the Gaussian integral over each T/64 cell, out to 9 sigma | a sampling phase stands for its cell |

The random jitter mixes the distributions of neighbouring sampling phases with Gaussian weights. The error rate at a sampling phase and a decision level is then ½·P(1 below the level) + ½·P(0 above it), with the levels placed between grid cells. Because a sampling phase stands for its whole cell, an eye edge in time is resolved to half a cell (0.5 ps). Error rates below about 1e-16 are lost in the rounding of the FFT and are not resolved.

Heights and levels are in volts.

| Figure | Meaning |
|---|---|
| `height` | at the best phase, the span of decision levels whose error rate is at most the target (1e-12 by default), with the crossings interpolated in log10 of the rate |
| `level` | the decision level at the centre of that span |
| `width_ui` | the span of sampling phases around the best one at which the error rate at that level is at most the target |
| `bathtub` | log10 of the error rate against sampling phase at that level |
| `log10_error` | log10 of the error rate against sampling phase and decision level, whose contour at the target is the eye |

A late phase narrows the width by a little less than its offset, because only the quarter of the bits that it launches open late.

## Model against the lane

`mimet.link.model_error_pct` runs the model on the lane's own victim bits (PRBS7, 127 checked after a lead-in of 16), its aggressor streams and its aggressors' starts, and reads both waveforms with the same eye code. It returns 100·|model − transistor|/transistor on eye height, which the lane prints as `model_error_pct` with the model's eye on the same bits. At ss the lane runs twice more, once at post code 4 and once with both aggressors 0.25 UI from their trained delays, and prints `model_error_low_post_pct` and `model_error_delay_pct` for them (rows `model_agreement_low_post` and `model_agreement_delay`).

## Bench

Bench `model` takes its codes from `mimet.codes.find_codes` (the logic's search on the chain model of the corner), runs the two edge decks side by side and then the held decks and the pad, trains, and prints the figures below. It exits non-zero when a deck fails, its output cannot be read or a check of its terms fails. The decks and `terms.json`, a record of the terms, are written to the run folder, with the training trace and the bathtub as PNGs, which `--plots DIR` sends to another folder. `--codes PU,PD,CMP_TRIM` replaces the calibration in development runs.

| Figure | Meaning |
|---|---|
| pu_code, pd_code, cmp_trim | codes found by the logic on the chain model |
| post_k | trained post code |
| aggressor_delay_a1_ui, aggressor_delay_a2_ui | each aggressor's delay worst for the worst-case eye height at post_k |
| worst_case_height_mv, worst_case_width_ui | worst-case eye at the trained point |
| eye_height_1e12_mv, eye_width_1e12_ui | statistical eye at 1e-12 at the trained point |
| eye_width_mismatch_ui | the same width with the serializer's phase errors of the worst mismatch seed, at ss |
| eye_height_mv, eye_width_ui | long-run eye (PRBS15) at the trained point |
| log10_ber | lowest error rate of the statistical eye, an estimate |
| noise_mv, driver_noise_mv, jitter_ps | noise at the sampler (driver and receiver), the driver's share, random jitter |
| eye_k0_mv .. eye_k14_mv | worst-case eye height at each post code, at its own worst pair of delays |
| eye_delay0_mv .. eye_delay15_mv | worst-case eye height at post_k with both aggressors at each delay |
| far_end_swing_mv | A at k = 0 |
| victim_launch_ps, aggressor_launch_ps, far_delay_ps | D_v, D_a, and the bulk delay of the terminated ladder |
| cpu_s | CPU time of the bench and its simulations |

## Figures

The figures are from the CI sign-off run of commit 8823cc7. Bench `model` ran at tt, ss and ff (model, built on schematic block decks), each on the codes that the logic found on the chain model of its own corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| pu_code, pd_code, cmp_trim | 58, 57, 64 | 95, 87, 64 | 30, 31, 64 |
| trained post code | 8 | 8 | 8 |
| delay of each aggressor, a1 and a2 | 0.6875, 0.6875 UI | 0.6875, 0.6875 UI | 0.6875, 0.6875 UI |
| worst-case eye height, width | 115.79 mV, 0.839 UI | 111.09 mV, 0.830 UI | 120.70 mV, 0.845 UI |
| statistical eye at 1e-12, height, width | 119.90 mV, 0.791 UI | 114.91 mV, 0.778 UI | 124.94 mV, 0.793 UI |
| the same width with the serializer's phase errors |  | 0.7375 UI |  |
| PRBS15 eye height, width | 139.92 mV, 0.875 UI | 130.86 mV, 0.891 UI | 144.98 mV, 0.891 UI |
| log10 of the estimated error rate | below -16 | below -16 | below -16 |
| noise at the sampler, the driver's share | 1.017, 0.183 mV | 1.016, 0.180 mV | 1.015, 0.174 mV |
| far-end swing at k = 0 | 435.7 mV | 427.4 mV | 444.5 mV |
| victim launch D_v | 447.86 ps | 474.00 ps | 432.29 ps |
| aggressor launch D_a | 15.33 ps | 15.58 ps | 15.07 ps |
| bulk delay of the terminated ladder | 265.87 ps | 267.10 ps | 265.68 ps |
| cpu_s | 93 s | 91 s | 100 s |

Every corner trains to post code 8 with both aggressors 0.6875 UI from the victim's bit boundary. The worst-case eye lies 3.8 to 4.2 mV below the statistical eye at 1e-12, which takes the noise and jitter but not the worst run of bits that the worst-case eye assumes, and 19.8 to 24.3 mV below the PRBS15 eye, whose longest run is 15 bits. The error-rate estimates reach the 1e-16 below which the statistical eye's FFT cannot resolve a rate, so they say only that the rate is lower. The serializer's phase errors of seed 8 (-0.37, +1.35, -1.36 and +0.38 ps, `make serializer` at commit 631d65c, outside CI) narrow the width at 1e-12 at ss from 0.778 to 0.7375 UI.

Bench `lane` (schematic) trains on the same model at its own corner and wire scale, runs its transistors at the trained code and delays, and then runs the model on its own 127 bits. The table gives what it printed in the same CI run.

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| pu_code, pd_code, cmp_trim | 58, 57, 64 | 95, 87, 64 | 30, 31, 64 | 57, 56, 64 | 95, 87, 64 | 29, 30, 64 |
| trained post code, delay of each aggressor | 8, 0.6875 UI | 8, 0.6875 UI | 8, 0.6875 UI | 8, 0.6875 UI | 9, 0.625 UI | 8, 0.6875 UI |
| bit errors | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 |
| lane eye height | 170.69 mV | 166.44 mV | 175.21 mV | 168.84 mV | 148.55 mV | 173.11 mV |
| lane eye width | 0.938 UI | 0.922 UI | 0.922 UI | 0.922 UI | 0.891 UI | 0.938 UI |
| model on the lane's bits | 163.86 mV | 158.43 mV | 169.40 mV | 159.36 mV | 164.01 mV | 164.93 mV |
| model_error_pct | 4.00% | 4.81% | 3.32% | 5.62% | 10.41% | 4.72% |

At ss the lane ran twice more in the same run: at post code 4 it read 160.76 mV against the model's 173.25 mV (`model_error_low_post_pct` 7.77%), and with both aggressors 0.25 UI from their trained delays 196.05 mV against 200.54 mV (`model_error_delay_pct` 2.29%). The model now lies below the lane at every nominal corner (3.3 to 4.8%), where the model built on the lane's own deck lay 0.7 to 1.3% above it. Its edges come from decks that drive 50 ohm to a held VDRV/2, where the lane drives the channel, and its channel from the ladder's network; which of the two moves the eye was not isolated. The largest error is again at ss with every wire load doubled, where the model lies 15.5 mV above the lane's eye, from the serializer's data-dependent edge timing under its full load, which an isolated edge response does not show (design note on the serializer fan-out at ss).

The planted fault `txn_main_data` (tests/faults), which feeds the 34 main half slices of txn from dm and dp, is meant to make `model_eye_height` fail at ss, and `signoff run` checks that it does. In the same CI run it failed that row (faults 4 of 4 caught). On a copy with the fault applied, bench `model` at ss printed a PRBS15 eye of 3.29 mV at post code 2; its driver inverts from post code 8 on, and those codes have no eye (design note on the slow driver fault). A fault that touches only the post tap may not fail that row, because the training then settles on a low post code: at ss the worst-case eye at k = 0 is 71.26 mV, and the PRBS15 eye that the row reads was not computed at k = 0.

![post code training at ss](../img/link_training_ss.png)

![error-rate bathtub at ss](../img/link_bathtub_ss.png)

Both figures were written by bench `model` at ss in the CI sign-off run of commit 0d75db0, on the codes that the logic found there (95 and 87); its figures are those of the table above. The bathtub is centred on the middle of its opening at 1e-12.

## Margin scans at ss

The scans show how far the trained point at ss lies from the edges of the eye, against the aggressor delay and against the post code. Each curve is the model's worst-case eye as bench `model` prints it, `eye_delay0_mv` to `eye_delay15_mv` at the trained post code with both aggressors at each delay, and `eye_k0_mv` to `eye_k14_mv` at each code's own worst pair of delays. The points are transistor lanes at ss on the logic's codes (95, 87 and 64): the sign-off lane at its trained point (k = 8, both aggressors at 0.6875 UI) and four lanes with the post code or the delay forced. The doubled-wire lane trained to k = 9 and 0.625 UI, on neither scan's line, so it is given in the table only. Every lane eye is read over 127 bits of PRBS7, which holds no run longer than 7 bits, so the lane points lie above the worst-case curve. The open markers give the model on each lane's own bits and are the figure to compare a lane point with.

`make margins` runs bench `model` and bench `lane` at ss with `signoff sim`, and then `python3 -m mimet.margins`, which runs the forced lanes two at a time and draws both figures. A forced lane is `python3 -m mimet.lane` with `--codes`, `--post`, `--delay` and `--terms`. It skips the calibration and the training, and places the aggressors with the terms that the sign-off lane measured (`link/terms.json`). The script adds each forced lane as a bench of its own to a copy of the configuration in `build/margins`, so that `signoff sim` gives it the corner's header, netlist and environment exactly as in a sign-off run. A forced lane is a development run, not a sign-off result.

| Run | Post code | Delay of each aggressor | Bit errors | Eye height | Eye width | Model on the lane's bits | CPU time |
|---|---|---|---|---|---|---|---|
| `lane`, trained | 8 | 0.6875 UI | 0 of 127 | 166.44 mV | 0.922 UI | 158.43 mV | see below |
| `lane`, wires doubled, trained | 9 | 0.625 UI | 0 of 127 | 148.55 mV | 0.891 UI | 164.01 mV | see below |
| `lane_k4` | 4 | 0.6875 UI | 0 of 127 | 160.8 mV | 0.859 UI | 173.2 mV | 141 s |
| `lane_k12` | 12 | 0.6875 UI | 0 of 127 | 154.8 mV | 0.891 UI | 151.5 mV | 135 s |
| `lane_d3` | 8 | 0.1875 UI | 0 of 127 | 207.6 mV | 0.828 UI | 211.7 mV | 133 s |
| `lane_d15` | 8 | 0.9375 UI | 0 of 127 | 196.1 mV | 0.859 UI | 200.5 mV | 134 s |

At the trained code the trained delay gives the lowest lane eye of the three delays run, where the worst-case curve has its minimum, and the model on the lane's own bits lies within 2.2% of the lane at the other two delays and 4.8% below it at the trained one. Against the post code the lane's eye is highest at the trained k = 8 of the three codes run, as the curve is. The model misses most at k = 4, where it reads 173.2 mV against the lane's 160.8 mV (7.7%, as `model_error_low_post_pct` gives in CI), and at k = 12 it lies 2.1% below the lane.

![eye height against aggressor delay at ss](../img/margin_delay_ss.png)

![eye height against post code at ss](../img/margin_post_ss.png)

All runs were made by `make margins` at commit 54f8d87, whose figures and cells are those of the CI run of commit 0d75db0, with uncommitted edits of this reference in the tree. The model run (`signoff sim -j 1`) took 127 CPU s (`cpu_s`), and the trained lanes at ss, nominal and with doubled wires, 565 and 235 CPU s (the shell's `times` in their logs, calibration, training and, for the nominal lane, its two extra transients at ss included). The CPU times of the forced lanes are those of each `signoff sim` process and every process under it, two at a time. Every point is from the schematic, and the curves are from the model, built on schematic block decks.

## Cost

In the CI sign-off run of commit 0d75db0 the bench took 98, 97 and 106 CPU seconds at tt, ss and ff (`cpu_s`), calibration on the chain model included, on a machine about twice as fast as that of the earlier runs (README, run time). Of a run, the two edge decks take about 29 CPU s each and the eight held decks about 1 s each (the lane's run record of the same CI run at tt, where the lane trains on the same decks).
