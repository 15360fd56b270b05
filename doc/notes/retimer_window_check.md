# Mid-slot sampling overstated the retimer's late arrival edge

In the first tt sweep of `benches/retimer.sp`, checked only by streams sampled mid-slot, every launch from 0 ps to the end of the sweep at 320 ps passed. A d[i] that arrives after ck2 falls still reaches the stream before mid-slot, but the stream first returns to the old bit and then changes late, so the flops of the mux can miss it. The pass check was therefore changed to levels beyond 30 or 70% of vdd at the four flop sampling instants, no vdd/2 crossing where the bit does not change, and a correct capture by every flop. At ss, a 260 ps launch then passed the level and crossing checks but left one flop error, because the late stream edge fell inside the flop's setup time, so the flop check stays in the criterion. With the full check, the late edge is 257.5 ps at tt, ss and ff.
