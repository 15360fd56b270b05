# Trim search spent most of its time in operating points

Each decision deck of the `cal` bench starts from an operating point of the whole chain (48 slices, regulator, switches and comparator). Without a starting guess ngspice needed gmin stepping, 380 to 750 iterations, several seconds a deck. A guess taken from a deck with other switch settings was no better, because a singular matrix at the first iteration again led to gmin stepping. Each deck now dumps its operating point, the next deck uses it as `.nodeset`, and a change of `cal_sel` first runs one operating point alone for the new setting. The operating point of a decision then takes about 10 iterations. It was seen in the `cal` command bench at tt.
