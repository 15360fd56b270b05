# Channel pulse against the line's FFT

The ladder's transient pulse differed from the inverse FFT of the reference line's Sdd21 by 44 mV peak on a 347 mV pulse. Most of this comes from above 20 GHz. There the line's modes beat and hold its Sdd21 near -17 to -20 dB out to 50 GHz, while the ladder falls off towards its section cut-off near 41 GHz. With both spectra rolled off to 20 GHz, the difference is 6.7 mV. The pulse check therefore compares the transient with the inverse FFT of the ladder's own ngspice ac response, from DC to 100 GHz, which tests the transient and its 1 ps step (1.8 mV peak). The line comparison is still printed, and the line is held by the 0.5 dB Sdd21 check to 16 GHz. Shown by `python -m mimet.channel` (the channel has no corners).
