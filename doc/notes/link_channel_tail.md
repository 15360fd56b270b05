# Edge decks too short for the channel's tail

A step through the channel and its pads reaches only 96% of its final value 24 UI after the edge, 99.5% after 64 UI and 99.9997% after 200 UI, because of the skin effect's slow tail. An edge deck that held the whole tail of both edges would run about seven times longer than the 57 UI now simulated, and a response cut 16 UI after the edge leaves each step 4% short, which a long PRBS turns into a wandering level. Each measured response is now carried past the end of its deck by the step shape of a linear run of the channel alone, with its final value fitted over the last 8 UI of the transistor part. Shown by a linear ngspice run of a victim step at tt (20 ns, 2 ps step).
