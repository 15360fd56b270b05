# Model bench refused the planted txn fault instead of measuring it

With the rebuilt link model, the planted fault `txn_main_data` (the txn main predrivers take dm and dp) stopped bench `model` at ss three times in turn, so CI counted the fault as not caught (CI runs of commits 882dd82 and 5f1bda3):

1. The faulty driver settles slowly: after its first rising edge at post code 0 the launched wave peaks at 68.2 mV two UI after the zero crossing and is still 67.4 mV a UI later, on its way down (edge deck of bench `model` at ss on a copy with the fault applied). The transmitter deck asked a cut's last UI to move less than 1% of its step, and stopped with "the launched wave has not settled 724 ps after its slot". Both the UI before an edge and the cut's last UI may now drift by a tenth of the step (`FLATNESS` in `mimet/link/tx.py`); the response is held at its last level past the cut, and rows `model_agreement_*` measure what that costs on the healthy slice, which drifted under 1% at every corner.
2. The held deck's DC level (63.87 mV) then missed the edge deck's level (67.23 mV) by more than 1%. The edge deck's level is read at a cut's end, which may still drift by that tenth, so the two may now differ by as much; a latch between its states is still caught by its inputs' rails.
3. At post code 14 the faulty driver inverts, and at code 7 the main and post slices cancel (far-end step 5 uV). The eyes refused the code-7 terms, because the aggressors' residue of 0.45 uV was judged against that swing, and codes 8 to 14 have a negative step. A response's residue is now judged against the larger of the swing and its own peak, and training gives a code whose far-end step is not positive no eye (its heights are NaN, it is never picked, and the bench prints a comment line for it in place of `eye_kK_mv`).

After the three fixes, bench `model` at ss on a copy of the tree with the fault applied printed a PRBS15 eye of 3.29 mV and 0.156 UI at post code 2, a worst-case eye of -8.35 mV and a rate estimate of 1e-4.9, so rows `model_eye_height`, `model_eye_width`, `model_ber` and the 1e-12 rows fail as they should (schematic, codes 95/87/64). Row `model_eye_width_mismatch` gave no value there, because the serializer's phase errors are committed against a digest of the slice's netlists, which the fault changes. The healthy slice's figures do not change: every check that was loosened had passed on it.
