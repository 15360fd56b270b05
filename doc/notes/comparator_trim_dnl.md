# StrongARM trim not monotonic at midscale

With each trim bit made of one capacitor and one switch sized 1, 1, 1, 1, 2, 4 and 8 fins, code 64 gave a trip point 2 mV above code 63, in the wrong direction. The switches' channel and junction capacitance added a weight to every bit that did not scale with the bit, so the six lower bits together outweighed the MSB. Each bit is now 2^i unit cells of one switch fin and one capacitor (`m=2^i`), and each capacitor is its share less its net's wire load, so every parasitic scales with the bit. The step from 63 to 64 is now positive. It was seen in a 0.5 mV input staircase on the comparator alone at tt.

The bench now reads the step from 63 to 64 at every corner. At the nominal wire load it is +0.25 mV at tt and +0.31 mV at ss, but -1.13 mV at ff, where the trim steps backwards by about two thirds of its average step. With every wire load doubled it is +1.19, +1.06 and +0.13 mV. The cause was not traced. The calibration met its halves rule at ff all the same, because the straight and swapped offset searches are taken with the same trim and their mean stays near zero offset, but near mid-scale at ff the offset left after the trim is no longer bounded by half a step. At ff a leg code moves the tap by 0.38 mV, so the 14-code rule still allows about 2.2 mV there. Shown by the `comparator` bench at tt, ss and ff with `wire_scale` 1 and 2.
