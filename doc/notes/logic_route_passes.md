# Detailed routing of the logic took four passes

With the first floorplan (40% utilisation, placement density 0.60, pins placed by the flow's defaults) the detailed router needed four passes to clear the logic, and detailed routing was most of the flow's time. The run of commit 063c67b while designing, with 3 threads, reproduced the 959 violations of the first pass seen in CI. Of these, 743 were on M2 (426 end-of-line keep-out, 170 left for recheck, 72 end-of-line spacing, 48 shorts), 159 on M3 and 37 on M1. Only 17 were on the pin layers M4 and M5 or their vias.

The pins were crowded. The flow had put 53 pins on the top edge, about 50 of them inside 5.5 um at a pitch of two M5 tracks, and the word buses were packed the same way on the left. They were not the cause of the violations, however. A route stopped after its second pass left 139 violations, none of them within 4 um of the die edge. They lay in the core, where the cells sat at 50 to 64% in squares of 4 um against a mean of 40%, and 52 of the markers touched one of the 81 AO221x1 gates. That gate has five input pins 54 nm apart on M1, under which only three M2 tracks pass, so the vias and M2 line ends to its pins break the end-of-line rules of M2. The other markers were spread over AND3x1, AO21x1, the flops and the other AO and OA gates of five or six inputs. Pin access also took 192 s at each of its two calls, in global and in detailed routing.

The floorplan now places each group of ports on its own side, in the middle 80% of the edge, with pins at least 0.6 um apart. Cells are placed at a density of 0.55 with one free site on each side of every cell, so they fill the core at 32 to 56% in squares of 4 um. Synthesis no longer uses the AO and OA gates of five inputs or more. The flow's checks, libraries, corners, constraints and routing rules are unchanged. In the run while designing at commit 12e4a85 (bench `flow`, layout), the passes left 749, 58, 29 and 0 violations, pin access took 11 s at each call, and every timing figure still passed with 14.38 ps of setup slack at the slow corner. The router still needs four passes, so the row of at most two passes is not met and stands on the pending list. The violations left after the second pass on the new layout have not been located yet, and that is the next step.

## Second and third attempts

Two more floorplans were routed while designing on the settings of commit 2f8d67b, each a copy of the flow settings with 2 threads, with every check as it is. At 25% utilisation and a placement density of 0.40 the passes left 508, 32, 13, 2, 2 and 0 violations (six passes), and at 30% utilisation, a density of 0.45 and two free sites on each side of every cell they left 765, 38, 5 and 0 (four passes). Every timing figure passed in both. Spreading the cells further cuts the violations of the first pass but leaves a few stubborn ones that only the router's later tile passes clear, and the first pass is most of the routing time whatever its count (1501 and 1864 CPU s of user time for the whole flow). After three recorded attempts the row of at most two passes stays on the pending list with its best figure, four passes, and the floorplan of the first attempt is kept, because it has the smaller die at the same count.

## Fourth attempt

The fourth attempt looked at the global routes. With the platform's settings every layer from M2 to M7 keeps 75% of its capacity for global routing, and the guides put almost every wire on M2 and M3 (6544 um and 8625 um of the 17008 um routed, against 1449 um on M4 and 368 um on M5). The first pass of the detailed router left 834 violations on the settings of commit 061aea3, of which 354 were end-of-line keep-out on M2, 218 were left for recheck and 60 were shorts, nearly all on M2. Each of the first three passes rips up and reroutes every net of each tile that holds a violation, and with violations spread over the whole core nearly every tile is routed again in the second pass, which took more CPU time than the first.

Global routing now keeps 30% of M2 and 50% of M3, so the long wires go up to M4 and M5 and the M2 tracks around the cell pins are left to the stubs that reach them. The change is made just before global routing, so placement still sees the platform's capacities and is unchanged. Routed wire on M2 falls to 4279 um and on M3 to 7609 um, and M4 and M5 carry 3511 um and 1270 um. The first pass leaves 597 violations (246 of them end-of-line keep-out on M2), and the later passes have far less to repair. Every check, library, corner, constraint and routing rule is as before, and the router's iterations are not limited.

| Pass | Before: violations left | Before: CPU s | After: violations left | After: CPU s |
|---|---|---|---|---|
| 0 | 834 | 364 | 597 | 374 |
| 1 | 50 | 533 | 19 | 431 |
| 2 | 17 | 177 | 8 | 55 |
| 3 | 0 | 26 | 0 | 7 |

The figures are from two runs of bench `flow` (layout) with 3 threads each on this machine while designing, the settings of commit 061aea3 before and those of commit eea9aed after, both on the same RTL. The 19 violations left by the second pass lie apart from each other all over the core: 11 end-of-line violations on M2, 6 spacing violations on M1 to M4 (three of them to the power grid) and 2 cut spacing violations on V3, one of them at a pin of `word` on the die edge. The row of at most two passes is therefore still not met, with four passes as before.

Only detailed routing got faster. The other steps are unchanged apart from the noise of a shared machine. A run of the settings of commit 061aea3 with 8 threads on the same machine took 1532 CPU s and 791 s, of which detailed routing took 1189 CPU s and 516 s. The new settings were not run with 8 threads. The planted layout fault (hold repair left off) on the new settings took 1261 CPU s and 604 s with 3 threads, and its passes left 617, 40, 12 and 0 violations.

| Step | Before: elapsed s | Before: CPU s | After: elapsed s | After: CPU s |
|---|---|---|---|---|
| synthesis | 18 | 18 | 21 | 21 |
| floorplan | 35 | 35 | 38 | 38 |
| placement | 59 | 75 | 64 | 80 |
| clock tree | 26 | 40 | 32 | 45 |
| global routing | 34 | 66 | 38 | 71 |
| detailed routing | 484 | 1146 | 341 | 925 |
| fill and final reports | 46 | 49 | 42 | 47 |
| whole bench | 729 | 1456 | 606 | 1257 |

Four other settings were routed while designing, each with 3 threads and with every check as it is. Holding back M2 alone (half of it kept) left 698, 52, 17, 1, 1 and 0 violations in six passes. Keeping 20% of M2 and 30% of M3 left 643, 16, 6 and 0, with the same CPU time as the setting chosen. Routing the clock on M2 to M7 as well, where the platform keeps it on M4 to M7, left 650, 38, 20 and 0 on the chosen layers, with 848 CPU s of detailed routing against 925 CPU s and every timing figure within 1.7 ps of the chosen setting. It was not kept, because it saves less than a tenth of the routing time, leaves the count of passes as it is and puts the clock leaves on the thinner layers. Synthesis without the AND, OR and OA gates whose four or five inputs sit on neighbouring M1 tracks (AND4, AND5x1, OR4, OR5, OA211 and OA22), on top of the chosen layers, left 659, 36, 4 and 0. In the first pass of the chosen setting the 150 OA211x2 gates touched 74 violations, the 546 AO21x1 touched 94, the 253 AND3x1 touched 53 and the 541 AND2x2 only 3. Without the gates of four and five inputs, however, synthesis used 93 more AND3x1 and 83 more OR3x1, whose three inputs are also on neighbouring tracks, so the change was not kept. After four recorded attempts the row of at most two passes stays on the pending list with its best figure, four passes.
