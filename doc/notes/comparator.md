# StrongARM comparator

The trim chain is judged by a StrongARM comparator with a PMOS input pair, because its inputs sit near VDRV/2 (0.2 to 0.4 V). While `clk` and `en` are high the tail conducts and the input pair charges the integration nodes p and q from vss. The side with the lower input charges faster, its cross-coupled PMOS turns on first, and the NMOS pair regenerates the outputs xp and xn to the rails. While `clk` is low, p, q, xp and xn are reset to vss. Each output drives one inverter, and the inverters set or reset a NAND latch, so `out` holds the decision of the last rising edge of `clk`.

Subcircuit line: `strongarm inp inn clk en trim0 .. trim6 out vdd vss`.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | inputs, 0.2 to 0.4 V |
| clk | in | strobe, evaluation while high |
| en | in | 0 holds the comparator in reset and clears `out` to 0 |
| trim0 .. trim6 | in | offset trim, offset binary, 64 is zero |
| out | out | 1 when inp was above inn at the last rising edge of clk |
| vdd, vss | supply | |

With `en` low the tail is off, every internal node is held at vss, and the latch is forced to 0, so `out` is a defined 0 and the comparator draws only leakage.

## Devices

| Instance | Device | Purpose |
|---|---|---|
| Mtail | pmos_slvt, 48 fins | tail, gated by the NAND of clk and en |
| Min1, Min2 | pmos_slvt, 24 fins | input pair |
| Mlp, Mlq | pmos_lvt, 2 fins | cross-coupled PMOS |
| Mnp, Mnq | nmos_lvt, 2 fins | cross-coupled NMOS |
| Mrp, Mrq | nmos_lvt, 8 fins | reset of p and q |
| Cfp, Cfq | 40 fF·cap_scale | integration load, sets the trim step |
| Msp*, Mpp*, Msq*, Mpq*, Ct* | nmos_slvt and pmos_slvt unit gates, 0.35 fF units | offset trim |

## Offset trim

Trim bit i switches a capacitor of 2^i units (0.35 fF each) onto p when set and onto q when clear. Extra capacitance on p slows the inp side, so a higher code moves the decision towards 1. The total trim capacitance on the two nodes is constant, so the code changes only the imbalance. Each bit is built from 2^i unit cells, each a transmission gate of one nmos_slvt and one pmos_slvt fin (`m=2^i`), and each capacitor is its share less the 0.15 fF wire load of its net. The parasitics of the gates and the wire load then scale with the bit, and the trim stays monotonic. The gate keeps the capacitor connected while p and q rise, which an NMOS switch alone does not do at ss. The step is set by the ratio of one unit to the capacitance of p or q, about 80 fF, and grows towards the ends of the range because the capacitance ratio grows faster than the code.

## Results

Bench `comparator` places six comparators beside each other, each with a 50-ohm source on one input and a copy of the replica's VDRV/2 divider (two 4 kohm resistors and 2 pF) on the other, at a common mode of 0.225 V. The 50-ohm side steps once a strobe (0.6 ns period, clock through 50 ohm with 15 ps edges), and four passes with steps of 32, 4, 0.5 and 0.0625 mV find each trip point. The first strobe of every pass is not read. The offset is the mean of the trip points in both input orders at code 64, and the kickback error is their common part, the amount by which the divider side seems raised at the decision. The trim step is taken from codes 48 and 80, and the range ends from codes 0 and 127 with only the 50-ohm input moving. The decision time runs from the clock edge to `out` at the first decision of the last pass, which has an overdrive below 0.07 mV.

| Figure | tt | ss | ff |
|---|---|---|---|
| offset_mv (code 64) | TT_OFFSET | SS_OFFSET | FF_OFFSET |
| trim_step_mv (codes 48 to 80) | TT_STEP | SS_STEP | FF_STEP |
| trip_code0_mv | TT_C0 | SS_C0 | FF_C0 |
| trip_code127_mv | TT_C127 | SS_C127 | FF_C127 |
| decision_ps | TT_DEC | SS_DEC | FF_DEC |
| kickback_mv | TT_KICK | SS_KICK | FF_KICK |

The range is narrower on the positive side because the 50-ohm input is raised towards 0.33 V there, which starves its half of the pair. An offset from mismatch moves neither input, so the range it sees lies between the two figures.

The trim step is held near 1.5 mV rather than 2 mV. The pull-up and pull-down legs step by about 0.25 ohm a code, which moves the tap by only 0.27 mV, so the rule that straight and swapped searches stay within 8 codes allows a residual comparator offset of about 1.1 mV. The trim resolves half a step at best, and a 2 mV step left halves 7 to 8 codes apart at tt. The cost is the range, which no longer reaches 128 mV on the positive side. Mismatch was not run on this bench.
