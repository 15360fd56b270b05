# Pins bench lost its last operating point with the new selector

With the hold stage and the larger inverters of `sel2` (commit 07b1c8d), `signoff sim signoff/mimet.toml pins --corner tt` failed. The transient and the operating points with the clocks stopped converged, but the last one, with every static pin flipped ahead of the second 1 GHz AC run, did not. Source stepping failed on a singular matrix at an output device of the mux select tree (xmux.xsel.xmainb), and the transient operating point that followed stopped with "timestep too small". The deck emitted at that commit with the selector of commit e99d443 put back converged, so the new devices only moved the solver's path, and that operating point had been close to failing already.

The deck's shunts were 1 Tohm on every node, with gmin stepping off as in the lane. Allowing gmin stepping did not help, because both dynamic and true gmin stepping failed as well. With 10 Gohm shunts (70 pA a node at vdd) the bench converges at tt, ss and ff, and `benches/pins.sp` now uses them. At tt every figure but the d pin charges moved by less than 0.1% against the run with 1 Tohm and the old selector. The edge charge of d4 to d7 rose from 0.209 to 0.218 fF at tt and from 0.248 to 0.264 fF at ff with either selector, so that shift comes from the shunts, most likely through the internal nodes of the latch's stacked hold stage, which the weaker shunts leave at another voltage before the edge. Runs of `signoff sim ... pins` at commit 07b1c8d with the changed deck, and of the same decks with the old selector, while designing.
