# Straight and swapped trim codes too far apart at tt

The first joined-chain runs at tt ended in a calibration failure: the straight and swapped pull-up searches found codes 35 and 53, then 37 and 49, against the 8-code limit. The legs step by about 0.25 ohm a code, which moves the tap by 0.27 mV, so 8 codes allow only about 1.1 mV of comparator offset after its trim. The offset search took the first code that decided 1, which leaves up to a whole trim step (then about 2.5 to 3 mV), and the trim was not monotonic at midscale. Three changes were made. The trim bits became binary unit cells (see the trim note), the step was reduced to about 1.5 mV, and the offset trim now runs twice, with dhi and dlo (0.9 mV apart) on the inputs in both orders, and takes the code between the two results. The halves then differed by 5 and 6 codes at tt. It was seen in the `cal` command bench at tt.
