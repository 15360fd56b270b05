# Lane started from a state no running clock has

The first transistor lane deck started every bench clock low until its first rising edge. At t = 0 ck4_0 and ck4_180 were then both low, which no running pair of complementary phases ever is, and the operating point put both pads at VDRV (txp and txn at 0.457 V). The bench clocks now start in the level they would have in a running clock: a phase that is high at t = 0 starts high and falls first, and ck2b is ck2 shifted by half a period. The operating point then has txp low and txn high as the data asks. Shown by the lane at tt.
