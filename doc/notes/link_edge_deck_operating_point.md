# Edge deck without the idle trim chain lost its operating point at ff

The edge decks first left out the replica chain and the comparator of tx_slice, which sit idle while data runs, and ran a quarter faster (69 against 92 CPU seconds at tt). At ff, with every d pin low at t = 0, source stepping then failed and the transient's operating point stopped at node ck4_0, while the same deck with the idle blocks in place settled. The edge decks now use the lane's own parents unchanged, so they share the lane's circuit and its operating point. Shown by bench `model` at ff with codes 28 and 26.
