# Clock bench lost its operating point

After the master gate of `flop` was changed to slvt, `benches/clock.sp` at tt stopped at the operating point ("Transient op failed, timestep too small"). Every bench source started low, so both clock pins of each flop and latch sat at 0 and their pass gates were half on, with the retimer outputs feeding the flops. The mux alone converges in that state at tt, ss and ff, with the flops passing their data through the p devices and 40 nA drawn at tt. The bench now starts ck180, ck270 and ck2b high, so the operating point is an ordinary clocked state, and the run converges at every corner. A deck that starts with all phases low (idle at time zero) may meet the same difficulty.
