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
