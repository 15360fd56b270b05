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

## Fifth attempt

The fifth attempt changed the cells the router has to reach. Six runs of bench `flow` (layout) were made while designing, each with 3 threads on a copy of the flow settings of commit 54f8d87 with the changes below, and with every check, library, corner, constraint and routing rule as it is and no limit on the router's iterations. Runs 1 to 5 also wrote the markers left after each pass, by giving `DETAILED_ROUTE_ARGS` the flow's own arguments with a report step of 1, which only adds reports. Run 6 used the flow's arguments as they are. The settings of commit 54f8d87 were not run again.

| Run | Change | Violations left after each pass | Passes | Detailed routing CPU s | Detailed routing elapsed s |
|---|---|---|---|---|---|
| 1 | gates left out (below) | 481, 6, 5, 0 | 4 | 453 | 166 |
| 2 | via in pin on M1 (`VIA_IN_PIN_MIN_LAYER` and `VIA_IN_PIN_MAX_LAYER`) | 636, 21, 4, 0 | 4 | 495 | 178 |
| 3 | run 1 with pins 0.4 um long | 478, 8, 5, 0 | 4 | 386 | 140 |
| 4 | run 3 with 50% of M2 and 65% of M3 kept in global routing | 488, 10, 10, 0 | 4 | 425 | 154 |
| 5 | run 1 with HB4xp67 allowed | 360, 4, 0 | 3 | 403 | 143 |
| 6 | run 5 at 35% utilisation and a placement density of 0.50 | 470, 4, 0 | 3 | 408 | 145 |

The gates left out in runs 1 and 3 to 6 are AO21, AND3x1, AND3x2, AND4, AND5, OA21, OA211, OA22x2, OR3, OR4 and OR5. Each has two or more short input pins on neighbouring M1 tracks, 54 nm apart. The x2 variants of AO21, AND3 and OR3 have their inputs exactly where the x1 variants have them, so a wider variant alone does not space the pins. Synthesis maps the logic onto NAND2, AOI21, AND2, NOR2, AO22 and OAI21 gates instead, with 9% more cell area (563 um2 against 518 um2). The CPU and elapsed times are those the router printed for the whole of detailed routing. The whole bench took 317 to 362 s and 563 to 670 CPU s of user time in each run.

| Run | Setup slack, slow (ps) | Hold slack, fast (ps) | Latest d, slow (ps) | Earliest d, fast (ps) |
|---|---|---|---|---|
| 1 | 16.49 | 12.03 | 213.51 | 88.86 |
| 2 | 16.93 | 13.24 | 213.07 | 89.47 |
| 3 | 15.03 | 17.49 | 214.97 | 88.76 |
| 4 | 14.23 | 19.68 | 215.77 | 89.07 |
| 5 | 16.74 | 10.45 | 213.26 | 88.25 |
| 6 | 16.98 | 17.05 | 213.02 | 89.17 |

These are the worst figures of each run. Setup slack at the fast corner was 126.49 to 127.58 ps and hold slack at the slow corner 42.97 to 67.17 ps. Every run ended with no violations and a derate of 5%, so every timing row passed in all six.

Leaving the gates out took the markers of run 1 off the cell pins. After its second pass none of the six was on M1 or M2. Two were cut spacing violations at ports near the die edge (`word[11]` on V3, `cal_clk` on V4), three were on the clock (V4 of `clknet_0_clk` and `clknet_2_3__leaf_clk`, M5 of `clknet_0_clk`) and one was M3 spacing to VSS. Via in pin on M1 with the former gates left more violations after its first two passes than the 597 and 19 recorded above for the current settings, and 17 of the 21 markers left after its second pass were on M2, 12 of them end-of-line keep-out.

The ports on the left edge are the stubborn part. In runs 1, 3 and 4 a V3 cut of a `word` or `rx_word` net just past the end of its pin was left after the second and third passes, and only the fourth pass, which no longer keeps to the guides, cleared it. A longer pin moved the marker to the new end of the pin and no further. In the final route of run 3 the M4 track of `word[12]` is taken by another net from 3.0 to 4.2 um, and `word[12]` leaves its pin two tracks lower through M3. The markers fit the same change of track made to the next track, where two V3 cuts of one net at the M4 pitch of 48 nm would be closer than the 34 nm of the cut spacing table. The other recurring marker is M3 spacing or a short to VDD or VSS at the stacked vias under the M5 straps (x of 7.8, 13.2, 18.6, 24.0, 29.4 and 34.8 um). Run 4, with more M3 kept for global routing, had seven of them after its second pass (six spacing violations and a short), against one in run 1.

Hold repair had used BUFx2 for every hold buffer (488 in run 1), because the platform's list leaves out every xp cell and so every delay cell. With HB4xp67 allowed (run 5) hold repair chose it, the hold buffers fell to 107, 103 of them HB4xp67, and the first pass left 360 violations. The second pass left 4 (two V3 cut spacing violations inside the core, V4 at `pd_code[5]` near its pin on the top edge and M3 spacing to VSS), and the third pass cleared them, so the router needed three passes. At 35% utilisation (run 6, a die of 44.1 um) the second pass left 4 spacing violations on M1, whose places were not written, and the router again needed three passes.

No run reached two passes, so the row stays on the pending list. The best setting found, the gates above left out with HB4xp67 allowed, is kept in `flow/config.mk`: it needs three passes where four were needed, with every timing row passing, and hold repair places 107 buffers where it placed 488 in run 1. The settings before the fifth attempt were not counted. On the kept settings, with the flow's own routing arguments and 4 threads, bench `flow` under `signoff sim` (layout, commit cfc0192) printed the figures of run 5 to the last digit: three passes, 16.74 and 127.58 ps of setup slack, 42.97 and 10.45 ps of hold slack, d at 213.26 ps latest at slow and 88.25 ps earliest at fast. Detailed routing took 451 CPU s of user time and 141 s, and the whole bench 619 CPU s. The planted layout fault, with its patch moved to the new lines of the settings, still fails its row on them: hold slack -55.83 ps at the fast corner and -94.6 ps at the slow one in the same kind of run.
