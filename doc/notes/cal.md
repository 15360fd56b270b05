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

One decision is one deck: an operating point and a transient of 285 ps with a 1 ps step, in which `cal_clk` rises once at 10 ps. `cal_out`, xp and xn are read at 280 ps. The comparator must have resolved (one output above vdd/2, the other below vdd/10) and `cal_out` must agree with it, or the search stops with an error. Each deck writes its operating point, which the next deck uses as `.nodeset`. The legs are then measured in the same chain at the final codes, from the current in the 50-ohm resistor next to the leg, with VDRV/4 across the leg.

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
| trim_straight / trim_swapped / cmp_trim | 62 / 63 / 62 | SS_TRIM | FF_TRIM |
| pu_straight / pu_swapped / pu_code | 46 / 41 / 43 | SS_PU | FF_PU |
| pd_straight / pd_swapped / pd_code | 44 / 50 / 47 | SS_PD | FF_PD |
| pu_ohm | 49.85 | SS_PUOHM | FF_PUOHM |
| pd_ohm | 49.76 | SS_PDOHM | FF_PDOHM |
| pu_leg_mv / pd_leg_mv | 107.8 / 107.7 | SS_LEG | FF_LEG |
| vdrv_mv | 449.0 | SS_VDRV | FF_VDRV |
| decisions | 36 | 36 | 36 |
| CPU time of the bench (s) | 357 | SS_CPU | FF_CPU |

At tt the comparator, trimmed to code 62, tripped at an input between +0.70 and +0.94 mV in the straight pull-up search and between +0.50 and +0.86 mV in the swapped one. The error common to both orders, which includes kickback, therefore lies between -0.08 and +0.22 mV at the tap, under one code.

The search takes about 6 CPU minutes a corner, well over the one to two minutes planned. Nearly all of it is the 36 transients, about 300 steps each over roughly 900 BSIM-CMG devices, at 1 ps steps. No mismatch run has been made.
