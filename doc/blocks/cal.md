# Trim search on transistors

`mimet/cal.py` finds the comparator trim and the pull-up and pull-down codes on the joined chain in ngspice: regulator, replica (48 slices, switches and divider) and StrongARM in one deck. It runs as the command bench `cal`, and `find_codes(header, netlist, workdir, corner_params)` serves the benches that need codes (`drv`, `reg`, `lane`).

Every deck includes the signoff header and netlist and `cells/replica.sp`. VDRV comes from the `regulator` with vref from a bench source of 0.45 V·vref_scale through 1 kohm and idle held at 1. rcal is a bench resistor of 50 ohm·rcal_scale with an `esd_pad` on its pin. Codes and `cal_sel` are static levels through 1 kohm, and `cal_clk` is a bench pulse through 50 ohm with 15 ps edges.

## Sequence

| Step | Setting | Search |
|---|---|---|
| offset trim | cal_sel2 = 1, dhi on inp, then on inn | cmp_trim, 7 decisions, then 5 in a 32-code window |
| pull-up | cal_sel0 = 0, straight then swapped | pu code, 7 then 5 decisions |
| pull-down | cal_sel0 = 1, pull-up at its code, straight then swapped | pd code, 7 then 5 decisions |

Each search is a successive approximation over 7 bits. It ends on the last code that decided low, and the trip code is the next one. The second half of each pair searches a 32-code window centred on the first, which finds every pair up to 15 codes apart. A search that ends at an end of the range or of its window fails, as do halves more than 8 codes apart. Both trip codes lie just past zero, so zero lies half a step below their mean and the code used is `(straight + swapped) // 2`. For the offset trim the two halves see +0.9 mV and -0.9 mV, so the same rule picks the code nearest zero offset. At each code the polarity is chosen so that a decision of 1 means the leg is stronger than its reference (or, for the trim, that the comparator leans to 1).

One decision is one deck: an operating point and a transient of 335 ps with a 1 ps step, in which `cal_clk` rises once at 10 ps. `cal_out`, xp and xn are read at 330 ps, 80 ps after the slowest decision seen in the comparator bench (250 ps at ss with under 0.07 mV of input). The comparator must have resolved (one output above vdd/2, the other below vdd/10) and `cal_out` must agree with it, or the search stops with an error. Each deck writes its operating point, which the next deck uses as `.nodeset`. The legs are then measured in the same chain at the final codes, from the current in the 50-ohm resistor next to the leg, with VDRV/4 across the leg.

`trace.txt` in the work folder lists every decision with its setting and the comparator input difference.

## Figures

| Figure | Meaning |
|---|---|
| trim_straight, trim_swapped, cmp_trim | offset trim halves and the code used |
| pu_straight, pu_swapped, pu_code | pull-up halves and the code used |
| pd_straight, pd_swapped, pd_code | pull-down halves and the code used |
| decisions | comparator decisions simulated |
| pu_ohm, pd_ohm | legs at the codes used, at their operating point |
| pu_leg_mv, pd_leg_mv | voltage across each leg there |
| vdrv_mv | VDRV with the chain on and the driver idle |

Results, `PATH=/work/venv/bin:$PATH signoff sim signoff/mimet.toml cal --corner CORNER` (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_straight / trim_swapped / cmp_trim | 62 / 63 / 62 | 63 / 64 / 63 | 61 / 62 / 61 |
| pu_straight / pu_swapped / pu_code | 45 / 41 / 43 | 97 / 111 / failed | 18 / 17 / 17 |
| pd_straight / pd_swapped / pd_code | 45 / 49 / 47 | not run | 17 / 19 / 18 |
| pu_ohm | 49.85 | | 49.52 |
| pd_ohm | 49.76 | | 49.21 |
| pu_leg_mv / pd_leg_mv | 107.8 / 107.7 |  | 118.7 / 118.1 |
| vdrv_mv | 449.0 |  | 455.1 |
| decisions | 36 | 24 (stopped) | 36 |
| CPU time of the bench (s) | 356 | 254 (stopped) | 291 |

At tt the comparator, trimmed to code 62, tripped at an input between +0.37 and +0.70 mV in the straight pull-up search and between +0.49 and +0.86 mV in the swapped one. The error common to both orders, which includes kickback, therefore lies between -0.24 and +0.11 mV at the tap, under one code (0.30 mV). In the pull-down searches it lies between -0.17 and +0.12 mV.

The ss and ff runs read the comparator at 280 ps, before the read was moved to 330 ps, and every decision in them had resolved by then. At ss the bench fails: the pull-up halves are 14 codes apart, because a code moves the tap by only 0.11 mV near code 100 (see the note on the halves spread). The pull-down search was not reached there.

The search takes 4 to 7 CPU minutes a corner on this shared machine, well over the one to two minutes planned. Nearly all of it is the 36 transients, about 300 steps each over roughly 900 BSIM-CMG devices, at 1 ps steps. No mismatch run has been made.

## Crossed corners

Outside CI, `make crossed` runs the bench once at four crossed corners. Each keeps the process of a locked corner and moves supply, temperature or the passives to the other end of the specification's range. The columns below are ss at -5 C, ff at 0.665 V and 105 C, ss with resistors 15% and capacitors 10% low, and ff with both high by the same amounts. vref and rcal stay 1% to the worse side as at the locked corner. The chain passes when both legs read 45 to 55 ohm at the codes found, as the project's own rows require. Figures are from the schematic at commit c262730, run in a clean copy of that commit.

| Figure | ss, -5 C | ff, 0.665 V, 105 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| trim_straight / trim_swapped / cmp_trim | 63 / 65 / 64 | 61 / 62 / 61 | 62 / 63 / 62 | 62 / 63 / 62 |
| pu_straight / pu_swapped / pu_code | 84 / 92 / 88 | 33 / 31 / 32 | 47 / 45 / 46 | 72 / 74 / 73 |
| pd_straight / pd_swapped / pd_code | 88 / 81 / 84 | 30 / 32 / 31 | 40 / 42 / 41 | 75 / 73 / 74 |
| pu_ohm / pd_ohm | 50.29 / 50.38 | 49.32 / 50.10 | 50.35 / 50.72 | 49.41 / 49.27 |
| pu_leg_mv / pd_leg_mv | 98.4 / 98.7 | 117.4 / 118.3 | 112.7 / 113.2 | 102.7 / 102.5 |
| vdrv_mv | 441.3 | 455.5 | 440.8 | 456.8 |
| decisions | 38 | 38 | 38 | 38 |
| CPU time of the bench (s) | 962 | 929 | 899 | 847 |

The chain passes at all four crossings. The widest halves are at ss and -5 C (8 codes on the pull-up, 7 on the pull-down), where a code moves the tap the least. The offset trim ends at codes 61 to 64, next to the mid-scale step that the comparator bench finds reversed at three of these crossings, and the searches still ended within 2 codes of each other there.
