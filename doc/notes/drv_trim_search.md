# Driver bench stopped in the trim search

The bench stops before any driver deck when `mimet.cal.find_codes` fails, and then exits with 1 and prints no driver figure. The first run at tt stopped there because the pull-up search found a straight code of 37 and a swapped code of 49, more than the allowed 8 codes apart. After the calibration was changed, tt and ff passed (codes 43 and 47 at tt, 17 and 18 at ff).

At ss the pull-up search still fails, with straight and swapped codes of 97 and 111 (99 and 108 with wires doubled). The trace shows why. At ss one pull-up code moves the comparator input by only about 0.11 mV, while the comparator keeps about 0.7 mV of offset after its trim, so the two halves of the chopped search land about 14 codes apart. Their mean (104) sits where the input difference is near zero, so the chopping itself works and only the spread limit trips. The fix belongs to the calibration (a finer offset trim or a spread limit that follows the code step), and no driver figure was produced at ss by signoff. Shown by `drv` at ss and ss with `wire_scale` 2.
