# Model stopped on a driver that inverts

With the planted fault that feeds the txn main predrivers from dm and dp, the edge deck at post code 14 drives the far end the wrong way, so the first extraction found no rising crossing of 0 V after the rising bit and the bench stopped. A bench that stops catches no fault. An edge now arrives where the far end first crosses half of its largest excursion from the level at the bit's slot, of either sign, and each step is lined up with the channel's tail twice, first on that excursion and then on its fitted final value. The bench then ran to the end and printed an eye of 1.5 mV at ss. Shown by bench `model` at ss on a patched copy of the tree, with codes 97 and 91.
