# Driver bench stopped in the trim search

The first run of `drv` at tt ended in the trim search, before any driver deck, because the pull-up search of `mimet.cal` found a straight code of 37 and a swapped code of 49, which differ by more than the allowed 8 codes. The bench exited with 1 and printed no figure, as intended. The search belongs to the calibration and was changed there, and the next runs found pu_code 42 and pd_code 46 at tt (43 and 47 with wires doubled). While the search did not pass, the driver decks were checked with codes forced by `--codes`. Shown by `drv` at tt and tt with `wire_scale` 2.
