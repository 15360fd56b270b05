# StrongARM trim not monotonic at midscale

With each trim bit made of one capacitor and one switch sized 1, 1, 1, 1, 2, 4 and 8 fins, code 64 gave a trip point 2 mV above code 63, in the wrong direction. The switches' channel and junction capacitance added a weight to every bit that did not scale with the bit, so the six lower bits together outweighed the MSB. Each bit is now 2^i unit cells of one switch fin and one capacitor (`m=2^i`), and each capacitor is its share less its net's wire load, so every parasitic scales with the bit. The step from 63 to 64 is now positive. It was seen in a 0.5 mV input staircase on the comparator alone at tt.
