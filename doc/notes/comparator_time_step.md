# Comparator bench stopped by a numerical oscillation at long time steps

To cut the bench's CPU time its forced 1 ps step was relaxed. With a maximum step of 5 or 20 ps the transient stopped with "Timestep too small" at the clock node: the quiet clock and the integration nodes started an oscillation that grew from pass to pass (at tt after two passes, at ff within 0.29 ns), and at 3 ps it could already be seen building at tt. The deck now steps at most 2 ps, which ran cleanly at tt, ss, ff, with doubled wires and at the four crossings, and each pass ends at the read of the strobe on which the last comparator flips. The figures are those of the 1 ps deck except trim_step_mv and trip_code127_mv at tt and trim_step_mv at ff with doubled wires, which moved by one or two steps of the last search pass.
