# Channel coupling law could not meet FEXT and NEXT together

The first cross-section set each mutual capacitance proportional to the inductive coupling of the same trace pair. Tuned for -26 dB FEXT and -30 dB NEXT at 8 GHz, it needed the capacitive coupling to exceed the inductive one (scale 1.52) and a negative skin corner frequency, which is not a passive conductor. The intra-pair coupling made the differential capacitive coupling weaker than the single-ended one. The capacitance matrix is now the homogeneous one, inv(L)/v², with its mutual terms scaled by 0.66. This meets both targets with a positive skin corner of 18.9 MHz. Shown by the tuning runs of `mimet/channel.py` (the channel has no corners).
