# Flow threads spinning on a loaded machine

In the CI sign-off run of commit 2b8b94a the flow took 1736 CPU s beside the other benches, and the same flow took 1246 CPU s as the planted layout fault, which ran alone on the machine once the other faults had ended. Detailed routing accounted for 945 and 795 s of these. The other 790 s against 450 s were the stages that OpenROAD runs with OpenMP over short loops, global placement above all.

OpenMP threads that reach a barrier spin for a while before they sleep. With every core busy, a thread that waits for one that has been descheduled spins for its whole time slice. Global placement (`3_3_place_gp`) was run again on the placed design of that CI run, twice at once with 8 threads beside eight busy loops of the shell, once as the flow runs it and once with `OMP_WAIT_POLICY=PASSIVE`. The first took 85 s and 236 CPU s, the second 41 s and 25 CPU s. Run alone, one after the other, they took 16.7 and 17.4 s. The databases written by global placement, timing repair and clock tree synthesis were the same, byte for byte, in both runs and in the CI run. Detailed routing, run the same way, took 356 and 349 CPU s for its first pass, because its threads work on large boxes and seldom wait.

The flow bench now runs the flow with `OMP_WAIT_POLICY=PASSIVE`. The thread count is unchanged, because the routed design is the same at any count (the route and final DEF of the flow at 3 and at 8 threads were equal byte for byte at commit 061aea3).
