# Lane and edge decks lost their operating point at ff

In the CI sign-off run of commit 5c1bf7d, the first with the leaf cells netlisted from their xschem drawings, the link model's edge deck at k = 0 failed its transient operating point at ff, nominal and with doubled wires ("Timestep too small; initial timepoint: trouble with node pu0"). Bench `lane` stopped in its training at ff, and bench `model` at ff gave no figure. The drawings hold exactly the devices of the hand-written cells, but xschem writes them in another order and with an explicit `m=1`. The same deck had converged with source stepping in every earlier run, so its operating point at ff was close to failing already.

The lane's deck writer, which the edge decks share, now adds `rshunt=1e12` to its options, as the `drv` decks have since their own operating point failed at ff. A 1 Tohm shunt on every node draws under 1 pA at vdd. The failed deck of that run, rerun alone with the shunts, converged and finished in 77 CPU s, while the same deck without them failed again, as it did with gmin stepping allowed.
