# Driver bench operating points fell back to a transient start

With the regulator in the deck, direct Newton iteration fails at every operating point of the whole driver. The first version kept gmin stepping off, as the slice bench does, so source stepping took over at once. At some points source stepping failed as well and ngspice went on to its transient operating point, which ran for more than six minutes on a single point. This happened at the transition level for k = 1 (tt, forced codes 43 and 46, cold start) and at the data-0 point (tt, codes 42 and 46 from the trim search, started from the data-1 nodeset). The bench now solves the data-1 operating point once in its own deck, passes every node voltage as `.nodeset` to the later decks, and leaves gmin stepping on. Dynamic gmin stepping then converges at almost every point in about 5 s, and where it fails, source stepping completes. The 32 points of the static deck take about 2.5 minutes at tt. Shown by `drv` at tt.

Later runs at tt took 297 CPU s for the static deck, about 9 s a point, because every point still started with a failed direct Newton iteration and then stepped gmin over all 1200 devices. The bench now writes one deck for each post setting, in which the post slices of a side are folded into one instance for the bits at 1 and one for those at 0. Each deck holds about 240 devices, solves its points cold with gmin stepping on, and takes 2 to 7 CPU s, so the nodeset deck was dropped. The return loss and swing decks hold every post bit at 0 and are folded the same way. At tt with codes 43 and 47 the bench fell from 430 to 75 CPU s, and every figure agreed with the previous run to four digits. Shown by `drv` at tt and ss, run alone outside signoff with fixed codes.
