# Coarse offset search ran out of decks at ff with doubled wires

The lane bench at ff with doubled wires stopped in the chain model with "coarse comparator trips at trim [127] not found in 6 decks". The comparator offset at trim 127 was +176.8 mV there, against about 108 mV from the nominal trim step, so the first two strobes saturated the read differential and regula falsi needed eight decks to come within 1 mV. The coarse search now has 10 decks, and a unit test with a trim step of 2.8 mV a code fails with the old limit of 6. It was seen in `signoff sim signoff/mimet.toml lane --corner ff` (doubled wires, schematic, comparator with the trim inverters then under change) and repeated on the same decks.
