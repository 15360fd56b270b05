# Operating points of the new trim network need gmin stepping at every code

With the shared pad-side trim network, a DC sweep of the leg code through the joined chain fell back to gmin stepping at every code and, from code 0, failed gmin and source stepping altogether. An operating point with a `.nodeset` taken at the same code converged in 4 iterations, but the same guess with one code bit changed needed 400, so neither a sweep nor an `alter` loop continues from the last solution. The chain model therefore measures each leg at five codes only (0, 32, 64, 96, 127), interpolates the finger conductance and the data switch between them, and anchors the tap at each trip code on the operating point of its kickback deck. The thirteen operating points still take about 95 of the 191 CPU seconds of a characterisation at tt. It was seen on the joined chain at tt (schematic).
