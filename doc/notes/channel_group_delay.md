# Channel ladder's group delay was 20 ps late at 16 GHz

With 32 sections, the ladder's Sdd21 group delay was 258.7 ps at 16 GHz against the reference line's 238.8 ps. The loss check passed, because the fits aim at the line's loss divided by the lumping factor, but the delay has no such correction. A lumped section delays the signal (1 + (ωτ)²/8) times more than the line it replaces. The excess held the crosstalk late against the victim's edge by more than the model's 1/16 UI step of aggressor delay. The skin fit added an error of its own below 1 GHz, 7 ps at 100 MHz, which more sections did not change. The ladder now has 72 sections and skin poles at 0.1, 0.65 and 8 GHz, and the generator checks the group delay within 4 ps of the line from 100 MHz to 16 GHz. The worst difference is -3.04 ps, at 140 MHz. Shown by `python -m mimet.channel` (the channel has no corners).
