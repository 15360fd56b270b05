# Operating points of the trim network need source stepping

With the shared pad-side trim network, Newton failed on every operating point of the joined chain, whether it started from nothing or from a `.nodeset` of the solution one code away, and ngspice fell back to dynamic gmin stepping at about 630 iterations a point. A `.nodeset` at the same code converged in 4 iterations, so neither a sweep nor an `alter` loop continues from the last solution. Every chain and comparator deck of the chain model therefore skips Newton and gmin stepping and uses dynamic source stepping (`.option noopiter gminsteps=0 srcsteps=1`), which found each point in about a fifth of the time. Source stepping in 20 fixed steps failed on the pull-up deck at ss, and a deck whose operating point fails is run again with gmin stepping. The leg is still measured at five codes only (0, 32, 64, 96, 127), with the finger conductance and the data switch interpolated between them. It was seen on the joined chain at tt and ss (schematic).
