# Comparisons in the regulator testbench's control block

The first tt run of `benches/regulator.sp` stopped with "ambiguous output redirect", because ngspice reads `>` and `<` in a `.control` expression as a file redirect, and the settling figure was never computed. The comparisons are written with `gt` and `lt`. In the same block, `vdd` names the node vector of the transient, not the corner parameter, so `bias_uw` came out as a vector and was not printed. It uses `v(vdd)[0]` now.
