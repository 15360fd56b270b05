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
| Mrp, Mrq | nmos_lvt, 24 fins | reset of p and q, complete within 0.25 ns |
| Cfp, Cfq | 30 fF·cap_scale | integration load, sets the trim step |
| Msp*, Msq*, Ct* | nmos_lvt unit switches, 0.35 fF units | offset trim |
| Mti*, Mtp*, Mdi*, Mdp* | one-fin inverter pair a unit cell | gate drive of the trim switches |

## Offset trim

Trim bit i switches a capacitor of 2^i units (0.35 fF each) onto p when set and onto q when clear. Extra capacitance on p slows the inp side, so a higher code moves the decision towards 1. The total trim capacitance on the two nodes is constant, so the code changes only the imbalance. Each bit is built from 2^i unit cells of one nmos_lvt switch fin (`m=2^i`), each with its own 0.2 fF capacitor and its own wire, so the node of bit i carries 2^i wire loads. A unit is 0.35 fF with the nominal wire. The switch parasitics and the wire load then scale with the bit, the trim stays binary when the wire load changes, and a doubled wire load makes every unit heavier and the step larger, as a layout with more wire would. The gates of the switches scale with the bit too. Each unit cell has its own pair of one-fin inverters, the first giving `trimb` to the q switch and the second giving `trimd` to the p switch, so every gate is held alike on both sides whatever drives the trim pins. This matters because the switches have no junction capacitance and much of their load on p and q is gate-to-channel capacitance. A gate net that is held weakly follows its node during evaluation and lightens its bit. The step is set by the ratio of one unit to the capacitance of p or q, about 70 fF, and grows towards the ends of the range because the capacitance ratio grows faster than the code.

## Results

Bench `comparator` measures one comparator at a time. Parameters set its trim code and input order, and its full deck takes code 64 in both orders and codes 48, 63, 80, 0 and 127 in the straight order, one after the other. One input sees a 50-ohm source and the other a copy of the replica's VDRV/2 divider (two 4 kohm resistors and 2 pF), at a common mode of 0.225 V. In the swapped order the two networks change places, and the branch that an input does not use is left open through 1 Tohm. Both inputs carry the wire load of the comparator input nets. The 50-ohm side steps once a strobe (0.6 ns period, clock through 50 ohm with 15 ps edges), and four passes with steps of 32, 4, 0.5 and 0.0625 mV find each trip point. The first strobe of every pass is not read, and a pass ends at the read of the strobe on which the comparator first flips. The first pass starts each code a whole number of 32 mV steps above -240 mV, on the grid that a start at -240 mV would step through. Code 64 in the straight order starts at -112 mV and code 127 at -240 mV. Each of the other codes starts one step below the trip point expected from the codes measured before it: the swapped order at the mirror of code 64, code 63 at code 64, codes 48 and 80 at code 64 plus or minus 16 times the step from 64 to 63, and code 0 at code 64 plus 64 times the average step from codes 48 and 80. Where that start lies above the trip point, the first read already shows the flip and the first pass runs again from a fixed start: -112 mV for codes 48, 63 and 64, -144 mV for code 80 and -16 mV for code 0, each at least 100 mV below the trip point of its code at every corner, crossing and wire load run so far. A trip point below the fixed start is reported as a sweep that found no single flip, and the later passes of that code then start from -240 mV in their finer steps. The first pass only brackets each trip point to 32 mV, so the later passes see the same levels whatever the start. The transient steps are at most 2 ps, because above about 3 ps the quiet clock and integration nodes start a growing numerical oscillation that stops the run at ff. The offset is the mean of the trip points in both input orders at code 64, and the kickback error is their common part, the amount by which the divider side seems raised at the decision. The trim step is taken from codes 48 and 80, the step at mid-scale from codes 63 and 64, and the range ends from codes 0 and 127 with only the 50-ohm input moving. The decision time runs from the clock edge to `out` at the first decision of the last pass, which has an overdrive below 0.07 mV.

| Figure | tt | ss | ff | tt, wire_scale 2 | ss, wire_scale 2 | ff, wire_scale 2 |
|---|---|---|---|---|---|---|
| offset_mv (code 64) | -0.84 | -0.88 | -0.94 | -1.00 | -1.09 | -1.03 |
| trim_step_mv (codes 48 to 80) | 1.75 | 1.82 | 1.81 | 2.07 | 2.17 | 2.14 |
| trim_mid_step_mv (codes 63 to 64) | 1.69 | 1.75 | 1.88 | 2.00 | 2.19 | 2.06 |
| trip_code0_mv | +100.3 | +105.3 | +104.0 | +117.7 | +123.8 | +121.0 |
| trip_code127_mv | -137.0 | -141.2 | -143.4 | -173.2 | -178.2 | -180.3 |
| decision_ps | 170 | 242 | 126 | 197 | 286 | 139 |
| kickback_mv | -0.06 | -0.03 | -0.22 | -0.09 | 0 | -0.19 |

The figures were printed by bench `comparator` in the CI sign-off run of commit 7e18640 (schematic).

The rows read only the step at mid-scale, so the bench that CI runs (`benches/comparator.sp`) takes code 64 in both orders and code 63, and prints offset_mv, trim_mid_step_mv, decision_ps and kickback_mv. Codes 48, 80, 0 and 127, for trim_step_mv and the ends of the trim range, run in `benches/comparator_full.sp`, which `python3 -m mimet.comparator_full` generates from the bench by giving it every code, and which `make comparator-full` runs at tt, ss and ff with nominal and doubled wires. A test compares the committed full deck with its generator. `make comparator-full` at commit 75dbd5b (schematic, two runs at a time beside other work) printed every figure of the table above to its printed digits at all six runs. Under `signoff sim` at tt (schematic, two runs at a time beside other work, at the commit that made the change) the bench printed the four figures of the CI run of commit 9863df6 to their last digit at tt and at tt with doubled wires, and its five runs at tt (nominal, doubled wires and the three crossings' settings) took 210 CPU s together, about 42 s a run, against 78 to 136 s of wall time a run of one thread in that CI run.

The deck of commit d84eecf ends each pass early and steps at up to 2 ps. Run with ngspice alone on the netlists of the CI run of commit b42b3e7, it printed the same seven figures as that run at ss, ff and the three crossings that the rows name. At tt it printed trim_step_mv 1.748 and trip_code127_mv -137.0 in place of 1.744 and -136.9, because the trip points of codes 48, 80 and 127 moved by one or two steps of the last pass (0.0625 mV), and the other five figures were the same. Those six runs took 209 to 271 CPU s each on a shared machine, against 462 to 550 s for the previous deck at tt and ss. Run side by side at tt, the new and the previous deck took 250 and 490 CPU s, with 37563 and 79202 Newton iterations. In the CI sign-off run of commit 7e18640 the doubled-wire variants printed the figures of the previous deck too, except trim_step_mv at ff, 2.137 mV against 2.133 mV.

The first pass of the deck of commit d84eecf ran to its twelfth or thirteenth strobe (8.05 to 8.65 ns), because code 0 started 340 mV below its trip point, and took about a third of the simulated time. With the starts above it ends at the sixth strobe (4.45 ns). The simulated time of a run fell by 3.6 to 4.2 ns, from 24 to 26 ns to 20 to 22 ns, and its CPU time by 4 to 22%. The table gives the CPU time of each run, from the process table to within 2 s, at commit 312a5b6 (runs while designing, schematic, one thread a run and two runs at a time beside other jobs). The earlier deck was run on the netlists that `signoff sim` emitted for the new one. Both decks printed the same seven figures, to the last digit, in every run of the table. The new deck also printed, under `signoff sim` at tt, ss and ff, every figure of the table above and of the three crossings that the rows name, to the digits given there.

| Run | Earlier deck: CPU s, simulated time | New deck: CPU s, simulated time |
|---|---|---|
| tt | 242, 25.0 ns | 232, 21.4 ns |
| tt, wire_scale 2 | 251, 23.8 ns | 211, 19.6 ns |
| ss | 264, 24.4 ns | 205, 20.8 ns |
| ff | 250, 25.6 ns | 218, 22.0 ns |
| ff, 0.665 V and 105 C | 253, 25.0 ns | 224, 21.4 ns |

The deck of commit a477eb3 measures one comparator at a time where the deck of commit ae9a3fe placed the seven codes side by side. Every pass of the earlier deck ran until the last of the seven had flipped and took each time step for all seven, so the cost of a run was set by the slowest code. The table gives the CPU time of each ngspice run, from the process table to within 1 s, with both decks run under `signoff sim` on this machine at tt and at ff (schematic, one thread a run, two runs at a time beside other jobs, at a load of 8 to 17 on 8 cores). With `--corner` each corner also takes the settings of the three crossings, so the tt rows with a crossing and ff with low passives are not runs of CI. The first three rows were timed again in ngspice alone on the decks that `signoff sim` had emitted, two runs at a time at a load of about 5, because the earlier deck's runs there were not timed one by one.

| Run | Deck of ae9a3fe: CPU s | Deck of a477eb3: CPU s |
|---|---|---|
| tt | 137 | 83 |
| tt, wire_scale 2 | 122 | 81 |
| tt, 0.665 V and 105 C | 121 | 87 |
| tt, passives low | 135 | 83 |
| tt, passives high | 141 | 80 |
| ff | 152 | 77 |
| ff, wire_scale 2 | 149 | 73 |
| ff, 0.665 V and 105 C | 158 | 103 |
| ff, passives low | 165 | 99 |
| ff, passives high | 147 | 92 |

Of the 70 figures of these ten runs, three moved, each by one unit of its last printed digit: trim_step_mv at tt with doubled wires (2.074 to 2.076 mV), decision_ps at tt with 0.665 V and 105 C (194 to 193 ps) and decision_ps at ff with doubled wires (139 to 138 ps). Every other figure was the same to its last printed digit, and no first pass had to run again from its fixed start. The moves come from the time steps, which the single comparator takes for itself. A trip point that lies within a fraction of the last pass's 0.0625 mV step of a level can fall on either side of it, which moves trim_step_mv by 0.002 mV, and `out` is read on a 1 ps grid.

The bench clock and staircase as B sources of time, whose corners set no breakpoints, were tried on the deck of commit a477eb3 (schematic, at tt under `signoff sim`) and left out. The five runs at tt took 405 CPU s together against 404 s with the pulse and pwl sources, because a strobe period holds six source corners against 300 steps of at most 2 ps. Their figures were those of the pulse and pwl deck except trim_step_mv at tt with doubled wires, which printed 2.074 mV as the earlier deck did.

The range is narrower on the positive side because the 50-ohm input is raised to about 0.33 V there, which starves its half of the pair. An offset from mismatch moves neither input, so the range it sees lies between the two figures.

The trim step is near 1.8 mV at the nominal wire load and 2.1 mV with every wire load doubled. A leg code moves the tap by 0.225 mV at ss, the smallest of any corner, and the offset trim leaves at most about half its step, so the straight and swapped leg searches of a healthy chain stay within 2·1.05/0.225 + 2 = 11.5 codes even with every wire load doubled. The calibration's halves rule of 14 codes sits above that. The step from code 63 to 64, where the offset trim lands, is now close to the average step, because every unit gate of the trim is driven alike (see the design note on the trim step at mid-scale). The rows `cmp_trim_mid_step` and `cmp_trim_mid_step_wire2` hold it positive at every corner. Mismatch was not run on this bench.

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. Every other setting is that of the locked corner. The comparator passes when it decides within 320 ps of the clock edge, which is where the trim search reads it, and when both the average trim step and the step from code 63 to 64 are positive.

Figures are from the schematic, run by `make crossed BENCHES="comparator"` at commit 7e18640 (the deck of commit d84eecf) with each crossing as a corner of its own under `signoff sim`, one thread per run and two runs at a time, on a clean working tree.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| offset_mv (code 64) | -0.75 | -0.91 | -0.91 | -0.91 |
| trim_step_mv (codes 48 to 80) | 1.49 | 1.77 | 1.82 | 1.81 |
| trim_mid_step_mv (codes 63 to 64) | 1.50 | 1.81 | 1.81 | 1.81 |
| trip_code0_mv | +85.4 | +103.8 | +105.4 | +103.8 |
| trip_code127_mv | -115.7 | -135.9 | -140.7 | -143.8 |
| decision_ps | 251 | 157 | 230 | 139 |
| kickback_mv | -0.03 | -0.19 | -0.06 | -0.19 |

Every crossing passes by the comparator rules of the crossed-corner script. At each crossing `signoff sim` also runs the bench at the settings of the bench's own rows (doubled wires, 0.665 V and 105 C, and both sets of passives), in folders of their own. The script first rejected each folder of five runs, and it now reads only the crossing's own log; its summary, made again from the same runs after that change, gives a pass at all four. The three crossings that the rows `cmp_trim_mid_step_ff_hot`, `cmp_trim_mid_step_ss_low_passives` and `cmp_trim_mid_step_ff_high_passives` name print the same figures as the runs of the previous deck at commit 0b1fffc. At ss and -5 C, the first run of this crossing after the change to the trim gates, the step from code 63 to 64 is 1.50 mV against 1.00 mV before it, and the decision takes 251 ps. With every wire load doubled at that crossing the decision takes 302 ps, the slowest of the twenty runs and 18 ps inside the read time.

The CPU time of each `signoff sim` call, from its run record, covers the crossing and the four row settings. The crossing's own simulation was timed from the process table and its log during the run, to within about 5 s. The runs shared the machine with other jobs.

| Crossing | Simulations | CPU time of the call (s) | Crossing's own simulation (s) |
|---|---|---|---|
| ss, -5 C | 5 | 1055 | 200 |
| ff, 0.665 V, 105 C | 5 | 1003 | 178 |
| ss, passives low | 5 | 1121 | 220 |
| ff, passives high | 5 | 1103 | 193 |
