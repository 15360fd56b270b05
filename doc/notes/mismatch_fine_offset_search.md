# Fine offset search started on the wrong side of code 64

The first two-seed run of the mismatch bench stopped at seed 2 with "fine comparator trips at trim [64] not found in 14 decks". That seed's StrongARM trips at +23.5 mV at trim 64, and the trim moves the trip by about -1.8 mV a code, so the trip crosses zero near code 77.

`chain.comparator_offsets` placed its fine codes at `zero = CENTRE - trips[CENTRE] / slope`, with `slope = (trips[0] - trips[127]) / 127`. The trip falls as the code rises, so the code where it crosses zero is `CENTRE + trips[CENTRE] / slope`. The wrong sign put the fine search as far below 64 as the zero lay above it (code 51 for seed 2, where the trip is +45 mV). The widening step then added one code a deck towards the real zero, and a seed whose zero lay more than a few codes from 64 ran out of its 14 fine decks. Without mismatch the offset at code 64 is under 1 mV, so the search started one code off and the widening hid the error.

The sign was corrected in the chain model in commit 2db68bd, with the fine codes expected by its test updated. The 20-seed run in the mismatch bench's reference ran on a tree with the same correction, and seed 2 then calibrated at trim 77.
