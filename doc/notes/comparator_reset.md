# StrongARM trim compressed by incomplete reset

The comparator bench measured a trim step of 0.48 mV a code and a range of only +35 to -52 mV at ss, against 1.56 mV a code at tt. The bench resets for 0.25 ns between strobes, and the 8-fin reset devices left part of the previous decision on p, q and the trim capacitors, which pulled each decision towards the last one and hid most of the trim. The reset devices of p and q are now 24 fins and those of xp and xn 2 fins. A staircase on the comparator alone with a 0.5 ns reset gave 1.9 mV a code at ss and 1.7 mV at tt, and the bench now agrees with it. It was seen in the `comparator` bench at ss, and again at tt while the trim cells were briefly built as transmission gates with a heavier integration load.
