# Driver bench operating points fell back to a transient start

With the regulator in the deck, direct Newton iteration fails at every operating point of the whole driver. The first version kept gmin stepping off, as the slice bench does, so source stepping took over at once. At some points source stepping failed as well and ngspice went on to its transient operating point, which ran for more than six minutes on a single point. This happened at the transition level for k = 1 (tt, forced codes 43 and 46, cold start) and at the data-0 point (tt, codes 42 and 46 from the trim search, started from the data-1 nodeset). The bench now solves the data-1 operating point once in its own deck, passes every node voltage as `.nodeset` to the later decks, and leaves gmin stepping on. Dynamic gmin stepping then converges at almost every point in about 5 s, and where it fails, source stepping completes. The 32 points of the static deck take about 2.5 minutes at tt. Shown by `drv` at tt.
