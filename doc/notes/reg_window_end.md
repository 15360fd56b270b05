# Final-value window ended past the last time point

The first ss run of the shortened bench simulated cleanly but printed no figures, because the window for the final value ended at the nominal stop time and the last time point of the transient lay a rounding error before it. The window check rejected the window as outside the waveform. An end within a relative 1e-9 of the last point is now taken as the last point, and a unit test covers the case. Shown by `reg` at ss, run outside signoff with `--codes 108 107`. The figures were then read again from the same waveform file.
