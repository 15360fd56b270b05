# Channel ladder lost too much at 16 GHz

With 40 plain sections, the ladder's Sdd21 fell 0.51 dB below the reference line at 15.4 GHz, so the 0.5 dB check failed. The fits of the skin and dielectric branches alone were within 0.1 dB. The excess came from the lumping itself, because a symmetric LC section attenuates (1 + (ωτ)²/8) times more than the line it replaces. Both fits now aim at the line's loss divided by that factor. The ladder then stays within 0.30 dB up to 16 GHz with only 32 sections. Shown by `python -m mimet.channel` (the channel has no corners).
