# A strobe from the operating point trips away from repeated strobes

A StrongARM strobed once from the DC operating point tripped at -1.99 mV, while the second and later strobes of the same deck tripped at -1.59 to -1.64 mV, whether they came 0.5 ns, 1 ns or 8.5 ns (the sequencer's pace, 3 ns high) after the first. The previous decision had no effect within 0.02 mV. The operating point leaves the comparator's internal nodes where repeated strobes never return them, so the first decision of a deck is not that of the chip in a search. Every deck of the chain model and of the `cal` bench therefore strobes twice and reads only the second strobe. It was seen on the comparator alone at tt (code 64, tap-like and divider sources, schematic, before the trim capacitors were resized), and the one-strobe decks of the transistor search in `mimet/cal.py` carry the same shift.
