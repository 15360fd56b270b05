# Straight and swapped trim codes too far apart

The first joined-chain runs at tt ended in a calibration failure: the straight and swapped pull-up searches found codes 35 and 53, then 37 and 49, against the 8-code limit. The halves differ by twice the comparator offset left after its trim, counted in leg codes. The offset search took the first code that decided 1, which leaves up to a whole trim step (then about 2.5 to 3 mV), and the trim was not monotonic at midscale. Three changes were made. The trim bits became binary unit cells (see the trim note), the step was reduced to about 1.7 mV, and the offset trim now runs twice, with dhi and dlo (0.9 mV apart) on the inputs in both orders, and takes the code between the two results, which leaves at most about half a step. The halves then differed by 4 codes for both legs at tt.

At ss the pull-up search still fails, with halves at 97 and 111. The pull-up code sits near 100 there, where the slice's binary-weighted trim moves the leg by only about 0.1 ohm a code, so one code moves the tap by 0.11 mV against 0.30 mV near code 44 at tt. Eight codes are then 0.9 mV, so the comparator may keep at most 0.45 mV after its trim, a quarter of its step, and it kept 0.8 mV. The limit cannot be met at ss by this comparator trim and this leg trim together. It needs a leg step near 0.3 ohm over the whole range, or a comparator step under 0.9 mV, which would cut the trim range to about ±60 mV. It was seen in the `cal` command bench at tt and at ss.
