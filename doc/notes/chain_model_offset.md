# Chain model halves one code from the transistor halves

At tt the logic on the chain model found the offset-trim halves of the transistor chain exactly, but its pull-up and pull-down halves lay up to one code from those of the joined transistor deck, in opposite directions for the two orders (model minus transistor -1 and 0 for the pull-up, +1 and -1 for the pull-down). An error that changes sign with the order is an offset, so the model's comparator offset at trim 62 is about 0.1 to 0.4 mV away from the one the comparator has inside the chain. The first offset deck drove seven comparators from one clock resistor and tied their enable and trim pins to the rails. Giving each its own 50-ohm clock and 1-kohm enable and trim resistors, as in the chain, moved the offset at trim 62 by 0.06 mV and the step from code 63 to 64 from 0.22 to 0.04 mV, but left the halves as they were. The comparator inputs in the chain sit behind the select gates and swing about 6 mV in common mode at each edge, while the offset deck holds them on 2 pF directly, which is the likely remainder. It was seen in `signoff sim signoff/mimet.toml cal --corner tt` (schematic).
