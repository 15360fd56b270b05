# Logic too slow for a single 2 GHz clock

The first version of the logic ran every register on `ck2` at 2 GHz, with the word rate as a take strobe on every second cycle. A pre-placement timing check (Yosys mapping to the ASAP7 RVT cells, OpenROAD repair_design and repair_timing without placement, slow-corner libraries with a 5% derate) left -164 ps of setup slack. The worst paths ran from the sequencer state through the search start into the trial code, from the 16-bit time-out and settling counters into the state logic, and from the PRBS checker's mismatch word through the bit count into the error counter. The cause was the clock, not one path, because a 500 ps period leaves about ten gates at the slow corner. The logic now runs on a 1 GHz word clock `clk`, and only the output side of the 16:8 stage stays on `ck2`, as the data path was planned. The counters also flag their last clock a cycle ahead, the straight and swapped halves are judged over two clocks, and the PRBS word and the error count are registered. The same check on the present RTL, with repair_timing asked for 300 ps of margin, leaves 261 ps of setup slack on `clk` and on `ck2`, with no placement or routing, so the figures are estimates ahead of the flow.
