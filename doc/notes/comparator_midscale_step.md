# StrongARM trim step at mid-scale set by the trim gate drive

The StrongARM trim stepped backwards from code 63 to code 64 at ff (-1.13 mV in the `comparator` bench) and at three crossed corners, although every capacitance of a trim bit scaled with its 2^i unit cells. The gate drive did not scale. The switch that puts a bit on p took its gate straight from the trim pin, and the switch that puts it on q took its gate from one inverter of one fin a bit, so the inverter of bit 6 held 64 switch gates and that of bit 0 held one. The BSIM-CMG switches have no junction capacitance, so much of a switch's load on its node is gate-to-channel capacitance that ends on the gate net. While q rose during evaluation it pulled the weakly held gate of bit 6 along, and bit 6 weighed several units less on q than its capacitors. The inverters of bits 0 to 5 carried fewer gates each and held them better. Moving bits 0 to 5 from q to p therefore shifted the trip point more than moving bit 6 alone, and code 63 tripped below code 64.

The trip points below were found at ff with the bench's own staircase search on diagnostic decks (schematic, nominal wires). Each single bit seen from code 0 looks binary because every bit then leaves the weak side, but codes 63 and 64 show the fault. With the q-side gates driven from ideal sources in place of the inverters, the step from 63 to 64 was +1.81 mV and that from 31 to 32 was +1.62 mV, which placed the fault in the gate drive. Leakage was ruled out, because the step was worse at -5 C than at 105 C.

| Trim code | 0 | 1 | 2 | 4 | 8 | 16 | 31 | 32 | 63 | 64 |
|---|---|---|---|---|---|---|---|---|---|---|
| Trip point, mV | +101.29 | +99.67 | +98.05 | +94.81 | +88.39 | +75.62 | +51.13 | +50.14 | -3.55 | -2.55 |

Each unit cell now has its own one-fin inverter pair (`m=2^i` on both inverters of bit i), and both switches of a bit take their gates from it, the p switch from the second inverter. Every unit gate is then held alike on both sides, whatever drives the trim pins, and the trim nets carry one wire load per unit cell as the capacitor nodes do. The capacitors and their wire loads are unchanged, so the rows with doubled wires still see the load of layout on the trim. On the diagnostic deck at ff the step from 63 to 64 became +1.81 mV and that from 31 to 32 +1.62 mV. The `comparator` bench at commit 0b1fffc (schematic, `signoff sim signoff/mimet.toml comparator` with `--corner` and `--at`) then gave a step from 63 to 64 of +1.69 mV at tt, +1.88 mV at ff, +2.06 mV at ff with doubled wires, and +1.81 mV at each of the three crossings, against average steps of 1.74 to 2.13 mV. The block reference lists every figure of those runs.
