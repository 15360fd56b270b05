# Channel NEXT was tuned on a ripple trough

The first cross-section was tuned for exactly -30 dB NEXT at 8 GHz. With a 250 ps delay, 8 GHz falls in a trough of the NEXT ripple, so the ripple peaks reached -26.3 dB right next to it. The coupling has been retuned so that the rms over 7 to 9 GHz, one ripple period, is -30 dB. The value at 8 GHz is now -32.1 dB and the highest value in that band is -28.4 dB. All three are printed. Shown by `python -m mimet.channel` (the channel has no corners).
