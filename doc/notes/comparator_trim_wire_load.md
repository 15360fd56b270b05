# Comparator trim capacitors followed the wire-load scale

Each trim capacitor of the StrongARM was sized as its binary weight less the wire load of its net, and the subtraction was written with `wire_scale`, so the rows run with every wire load doubled saw no extra load on the trim. A drawn capacitor can't know the wire that layout will add. Sizing the capacitors for the nominal wire load alone, with one wire load a bit, would have broken the binary weights at `wire_scale` 2, because the added 0.15 fF is a much larger share of the low bits than of the MSB, and the trim would step backwards at mid-scale by about one step.

Each bit now stands for 2^i unit cells, each with a 0.2 fF capacitor and its own wire, so the node of bit i carries 2^i wire loads. A unit is 0.35 fF at nominal wire and 0.5 fF with the wire doubled. The trim stays binary and monotonic, and the doubled wire shows as a larger step (2.05 mV against 1.71 mV at tt) and a wider range. The bench deck itself had no wire load, so signoff refused to run it with `--at wire_scale=1,2`. Its input nets now carry the wire load of the comparator inputs, as `tx_slice` gives them. Found by reading the cell after the first sign-off runs, and shown by the `comparator` bench at tt with `wire_scale` 1 and 2.
