# Driver bench operating point failed at ff

The first sign-off run with every corner stopped the `drv` bench at ff, nominal and with doubled wires, in the static deck for post setting 2: gmin stepping, then source stepping, then the transient operating point all failed, after singular-matrix warnings at the predriver select nodes and the folded slices' finger nodes. The decks for post settings 0 and 1 had passed, and tt and ss passed at every setting. Dynamic source stepping alone (as in the chain model's decks) and KLU with gmin stepping switched off failed the same way. A shunt of 1 Tohm on every node (`.option rshunt=1e12`) let the same deck converge at once, with or without KLU, and it carries under 1 pA at these levels, so every `drv` deck now has it. Shown by the `drv` bench at ff in the CI sign-off run of commit ebc229b, and by that run's static deck rerun by hand in ngspice with each option (schematic).
