# Chain points that fail with source stepping after the points before them

In the 20-seed run of the mismatch bench, one leg deck of seeds 6, 7, 10 and 15 failed its operating point with dynamic source stepping. ngspice then spent a long time in its transient operating point before giving up, and `chain.run_deck` ran the whole deck again with gmin stepping. Each of these seeds took 1081 to 2108 s for that one deck, about a third of the bench's CPU time.

The pull-up deck of seed 10 was run again as it was kept. Its first five points (pull-up codes 0 to 127) converged with source stepping in about 5 s each, and the sixth (code 64 with `cal_sel2` high) failed, as did the eighth. Run as the only point of a new ngspice run, from the same deck, the sixth point converged with source stepping in 5.3 s and the eighth in 8.7 s. The kept decks of the other seeds failed at one point each (seed 6 pull-up code 96, seed 7 pull-down code 96, seed 15 pull-up code 64), and each of these converged alone with source stepping in 7.3 to 7.7 s. Every point that converged alone lay within 3.5 uV of the value that the gmin stepping run had given. The failure therefore depends on what the points before it leave in the simulator, not on the point itself, and it is sensitive to the deck's exact numbers. The same seed-10 deck written from a tree whose emitted cells differed only in formatting converged at every point.

`chain.operating_points` now turns off the transient operating point in its decks (`optran 0 0 1 0 1n 0`, the same steps as before), so a failed point fails in seconds. The points that printed every node are kept, and the rest run again in a new deck that starts at the first point that failed. A point that also fails as the first point of a run goes on alone to gmin stepping, and if that fails the deck fails. A deck in which every point converges is run exactly as before. Commit 46b9326 holds the change.
