# Lane transient too slow for CI

The first full lane at tt took 24 minutes: the operating point spent 2.5 minutes in gmin stepping, which failed twice before source stepping succeeded, and the transient with a 1 ps step ceiling took about 54 ms a time point for about 2500 BSIM-CMG devices and the 1362-node channel. The deck now skips gmin stepping (`gminsteps=0`), goes straight to source stepping under KLU, and caps the step at 2 ps. On the first 1.5 ns of the same deck the run fell from 188 s to 70 s, and the near-end waveform moved by 3 mV at most. The lead-in was cut from 24 to 16 bits and the tail from 24 to 8. A lane at tt now takes about 17 minutes, of which 5 are the trim search. Shown by the lane at tt.
